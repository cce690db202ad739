import re
from collections import Counter

# Drawn device area per kind, from the instance parameters in um
KINDS = {
    "cap_cmim": "mim",
    "rppd": "rppd",
    "sg13_lv_nmos": "mos",
    "sg13_lv_pmos": "mos",
}

_SIZE = re.compile(r"^(w|l|m)=([0-9.eE+-]+)(u?)$")


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError("continuation line with nothing to continue")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def read_cells(text):
    """Subcircuits of a SPICE netlist as {name: [instance lines as word lists]}."""
    cells, body, name = {}, None, None
    for line in _logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if body is not None:
                raise ValueError(f"subcircuit {words[1]} opens inside {name}")
            name, body = words[1], []
        elif keyword == ".ends":
            if body is None:
                raise ValueError(".ends with no open subcircuit")
            cells[name], body = body, None
        elif body is not None and keyword.startswith("x"):
            body.append(words)
    if body is not None:
        raise ValueError(f"subcircuit {name} is not closed")
    return cells


def _device_area(words, model):
    sizes = {"m": 1.0}
    for word in words:
        match = _SIZE.match(word.lower())
        if match:
            key, value, micro = match.groups()
            scale = 1.0 if micro or key == "m" else 1e6
            sizes[key] = float(value) * scale
    if "w" not in sizes or "l" not in sizes:
        raise ValueError(f"{words[0]} ({model}) has no w and l")
    return sizes["w"] * sizes["l"] * sizes["m"]


def cell_area(cells, name):
    """Device area of a cell and everything below it, in um2 per kind of device.

    MIM and rppd areas are their drawn bodies and MOS areas their gates, so the sum is a floor
    under the drawn area, which adds diffusion, wells, spacing and routing.
    """
    if name not in cells:
        raise ValueError(f"no subcircuit {name}")
    total = Counter()
    for words in cells[name]:
        target = [word for word in words[1:] if "=" not in word][-1]
        if target not in cells and target not in KINDS:
            raise ValueError(f"{words[0]} in {name} names no known device or subcircuit ({target})")
        if target in KINDS:
            total[KINDS[target]] += _device_area(words, target)
        else:
            total.update(cell_area(cells, target))
    return total


# DEVICE AREA OF THE MACRO
if __name__ == "__main__":
    import sys
    from pathlib import Path

    top, *paths = sys.argv[1:] or ["tbpf"]
    paths = paths or sorted(Path(__file__).resolve().parents[1].glob("cells/*.spice"))
    area = cell_area(read_cells("".join(Path(path).read_text() for path in paths)), top)
    for kind in sorted(area):
        print(f"{kind}_um2 = {area[kind]:.0f}")
    print(f"total_um2 = {sum(area.values()):.0f}")
