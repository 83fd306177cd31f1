"""Largest terminal voltages of every MOS device of the buffer, from operating points that
ngspice wrote as ASCII raw files, against the netlists of the blocks."""

import re
import sys
from dataclasses import dataclass
from pathlib import Path

from seine_drive.measure import MeasurementError

MOS = {"sg13_hv_nmos", "sg13_hv_pmos"}


@dataclass
class Cell:
    ports: list
    devices: list    # (name, model, [d, g, s, b])
    instances: list  # (name, cell, nets)


def read_cells(paths):
    cells = {}
    current = None
    for path in paths:
        for raw in Path(path).read_text().splitlines():
            line = raw.split("$")[0].strip().lower()
            if not line or line.startswith("*"):
                continue
            words = line.split()
            if words[0] == ".subckt":
                current = cells[words[1]] = Cell(words[2:], [], [])
            elif words[0] == ".ends":
                current = None
            elif current is not None and words[0].startswith("x"):
                nets = [word for word in words[1:] if "=" not in word]
                model, nets = nets[-1], nets[:-1]
                if model in MOS:
                    current.devices.append((words[0], model, nets))
                else:
                    current.instances.append((words[0], model, nets))
    return cells


def flatten(cells, cell, path, nets):
    """Every MOS device under cell, as (hierarchical name, model, {terminal: top-level net})."""
    if cell not in cells:
        raise MeasurementError(f"subcircuit {cell} is not in the netlists")
    definition = cells[cell]
    if len(nets) != len(definition.ports):
        raise MeasurementError(f"{path or cell} connects {len(nets)} nets to {len(definition.ports)} ports")
    mapping = dict(zip(definition.ports, nets))

    def net(name):
        return mapping.get(name, f"{path}.{name}" if path else name)

    found = []
    for name, model, terminals in definition.devices:
        found.append((f"{path}.{name}" if path else name, model, dict(zip("dgsb", map(net, terminals)))))
    for name, child, child_nets in definition.instances:
        if child in cells:
            found += flatten(cells, child, f"{path}.{name}" if path else name, [net(n) for n in child_nets])
    return found


def read_raw(path):
    """Node voltages of an operating point from an ngspice ASCII raw file."""
    text = Path(path).read_text()
    match = re.search(r"Variables:\n(.*?)\nValues:\n(.*)", text, re.S)
    if not match:
        raise MeasurementError(f"{path} is not an ASCII raw file")
    names = [line.split()[1].lower() for line in match.group(1).splitlines() if line.strip()]
    numbers = match.group(2).split()
    try:
        values = [float(word) for word in numbers[1:]]
    except ValueError as error:
        raise MeasurementError(f"{path}: {error}") from error
    if len(values) != len(names):
        raise MeasurementError(f"{path} has {len(values)} values for {len(names)} variables")
    voltages = {"0": 0.0, "gnd": 0.0}
    for name, value in zip(names, values):
        voltages[name[2:-1] if name.startswith("v(") else name] = value
    return voltages


def terminal_voltages(devices, voltages):
    rows = []
    for name, model, nets in devices:
        try:
            d, g, s, b = (voltages[nets[key]] for key in "dgsb")
        except KeyError as error:
            raise MeasurementError(f"no voltage for net {error} of {name}") from error
        rows.append((name, abs(g - s), abs(g - d), abs(d - s), abs(g - b)))
    return rows


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0]) if argv else Path(".")
    root = Path(__file__).resolve().parent.parent
    cells = read_cells(sorted((root / "netlist").glob("*.spice")))
    devices = flatten(cells, "seine_drive", "xdut", ["vdd", "0", "inp", "out", "t4", "t3", "t2", "t1", "t0"])
    raws = sorted(folder.glob("stress_code*"))
    if not raws:
        print(f"error: no stress_code* files in {folder}", file=sys.stderr)
        return 1
    worst = {}
    for raw in raws:
        for name, *values in terminal_voltages(devices, read_raw(raw)):
            worst[name] = [max(pair) for pair in zip(worst.get(name, values), values)]
    labels = ("gate_source", "gate_drain", "drain_source", "gate_bulk")
    for index, label in enumerate(labels):
        name = max(worst, key=lambda key: worst[key][index])
        print(f"{label}_max_v = {worst[name][index]:.4g}")
        print(f"note: {label} largest on {name}")
    over = sorted(name for name, values in worst.items() if max(values[:2]) > 3.3)
    print(f"devices_over_rating = {len(over)}")
    for name in over:
        print(f"note: {name} sees more than 3.3 V gate to source or drain")
    print(f"devices = {len(devices)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
