import re
import statistics
import sys
from collections import defaultdict
from pathlib import Path

RUNGS = {0: ("0.25", "1e-3", "14"), 1: ("0.1", "3e-4", "7"), 2: ("0.05", "1e-4", "7"), 3: ("0.025", "3e-5", "7")}


def parameters(deck):
    found = {}
    for name, value in re.findall(r"(?m)^\.param\s+(\w+)\s*=\s*(\S+)", deck.read_text()):
        found[name] = value
    return found


def figures(log):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", log.read_text())}


def main(folders):
    runs = defaultdict(list)
    for folder in folders:
        for deck in sorted(Path(folder).glob("spec/ringdown/*/run.sp")):
            post = deck.parent / "post.log"
            if not post.exists():
                raise SystemExit(f"{deck.parent}: no post.log")
            values = figures(post)
            if "q" not in values:
                raise SystemExit(f"{deck.parent}: no Q in post.log")
            given = parameters(deck)
            corner = deck.read_text().splitlines()[0].removeprefix("* run at ")
            runs[(corner, int(float(given["code"])), int(float(given["rung"])))].append(values)
    if not runs:
        raise SystemExit("no ringdown runs found")
    header = ("corner", "CODE", "step (ns)", "reltol", "trtol", "kicks", "Q mean", "Q spread (%)", "f0 (MHz)",
              "points a us", "iterations")
    rows = []
    for (corner, code, rung), values in sorted(runs.items()):
        q = [value["q"] for value in values]
        f0 = [value["f0_mhz"] for value in values]
        mean = statistics.mean(q)
        spread = 100 * (max(q) - min(q)) / mean
        rows.append((corner, str(code), *RUNGS[rung], str(len(q)), f"{mean:.2f}", f"{spread:.1f}",
                     f"{statistics.mean(f0):.4f}", f"{statistics.mean(v['points_per_us'] for v in values):.0f}",
                     f"{statistics.mean(v['iterations'] for v in values):.0f}"))
    widths = [max(len(text) for text in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    print(rule)
    print("  ".join(text.ljust(width) for text, width in zip(header, widths)))
    print(rule)
    for row in rows:
        print("  ".join(text.ljust(width) for text, width in zip(row, widths)))
    print(rule)


if __name__ == "__main__":
    main(sys.argv[1:])
