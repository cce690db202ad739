import os
import re
import subprocess
from pathlib import Path

# ngspice's batch mode goes on after most of these, so its exit code alone is not enough.
ERROR = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|interrupted due to error|"
                   r"timestep too small|no such command|undefined parameter|unable to open", re.I)


# Lines of ngspice's 'rusage all', for example "Total analysis time (seconds) = 165.681".
RUSAGE = re.compile(r"(?m)^([A-Z][\w ()]*?)\s*=\s*([\d.eE+-]+)\s*$")


class SimulationError(Exception):
    pass


def rusage(log):
    """Counts and times from ngspice's rusage in a log's text, the last of each name."""
    return {name: float(value) for name, value in RUSAGE.findall(log)}


def deck_body(deck):
    """The deck without its title line, its includes resolved from its own folder, with rusage."""
    body = []
    for line in Path(deck).read_text().splitlines()[1:]:
        words = line.split()
        if words and words[0].lower() == ".include" and not Path(words[1]).is_absolute():
            line = f".include {(Path(deck).parent / words[1]).resolve()}"
        if line.strip().lower() == ".endc" and not any("rusage all" in done for done in body):
            body.append("rusage all")
        body.append(line)
    return body


def simulate(name, deck, run_dir, title, header, netlist, params=None):
    """Runs a bench's deck with signoff's header and netlist in run_dir.

    Returns the log's text, the Newton iterations and the analysis seconds.
    """
    text = [title, f".include {header}", f".include {netlist}"]
    text += [f".param {key}={value}" for key, value in (params or {}).items()]
    text += deck_body(deck)
    path = Path(run_dir) / f"{name}.sp"
    path.write_text("\n".join(text) + "\n")
    log = Path(run_dir) / f"{name}.log"
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=run_dir, stdout=out,
                              stderr=subprocess.STDOUT, env=dict(os.environ, OMP_NUM_THREADS="1"))
    output = log.read_text(errors="replace")
    errors = [line.strip() for line in output.splitlines()
              if ERROR.search(line) and "measure" not in line.lower()]
    if done.returncode != 0 or errors:
        raise SimulationError(f"ngspice {name} failed (exit {done.returncode}): {errors[:2]}; see {log}")
    counts = rusage(output)
    if "Total iterations" not in counts:
        raise SimulationError(f"ngspice {name} printed no iteration count; see {log}")
    return output, int(counts["Total iterations"]), counts.get("Total analysis time (seconds)", float("nan"))
