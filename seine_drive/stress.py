"""Largest terminal voltages of every MOS device of the buffer, from operating points and
transients that ngspice wrote as ASCII raw files, against the netlists of the blocks."""

import argparse
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from seine_drive import measure
from seine_drive.measure import MeasurementError

MOS = {"sg13_hv_nmos", "sg13_hv_pmos"}
ROOT = Path(__file__).resolve().parent.parent
TOP_NETS = ["vdd", "0", "inp", "out", "t4", "t3", "t2", "t1", "t0"]
SAVES = ROOT / "benches/blocks/stress_saves.spice"

# 3.3 V gate to source and gate to drain, for HV MOS no shorter than these
RATING_V = 3.3
SHORTEST_UM = {"sg13_hv_nmos": 0.6, "sg13_hv_pmos": 0.5}
LABELS = ("gate_source", "gate_drain", "drain_source", "gate_bulk")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


@dataclass
class Cell:
    ports: list
    devices: list    # (name, model, [d, g, s, b], {parameter: text})
    instances: list  # (name, cell, nets)


@dataclass
class Device:
    name: str
    model: str
    nets: dict       # terminal letter: top-level net
    length_um: float

    @property
    def threshold(self):
        return f"@n.{self.name}.n{self.model}[vth]"


def number(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text)
    if not match:
        raise MeasurementError(f"'{text}' is not a number")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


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
                parameters = dict(word.split("=", 1) for word in words[1:] if "=" in word)
                model, nets = nets[-1], nets[:-1]
                if model in MOS:
                    current.devices.append((words[0], model, nets, parameters))
                else:
                    current.instances.append((words[0], model, nets))
    return cells


def flatten(cells, cell, path, nets):
    """Every MOS device under cell, with its terminals on top-level nets."""
    if cell not in cells:
        raise MeasurementError(f"subcircuit {cell} is not in the netlists")
    definition = cells[cell]
    if len(nets) != len(definition.ports):
        raise MeasurementError(f"{path or cell} connects {len(nets)} nets to {len(definition.ports)} ports")
    mapping = dict(zip(definition.ports, nets))

    def net(name):
        return mapping.get(name, f"{path}.{name}" if path else name)

    found = []
    for name, model, terminals, parameters in definition.devices:
        full = f"{path}.{name}" if path else name
        if "l" not in parameters:
            raise MeasurementError(f"{full} has no length")
        length = number(parameters["l"]) * 1e6
        found.append(Device(full, model, dict(zip("dgsb", map(net, terminals))), length))
    for name, child, child_nets in definition.instances:
        if child in cells:
            found += flatten(cells, child, f"{path}.{name}" if path else name, [net(n) for n in child_nets])
    return found


def buffer_devices():
    cells = read_cells(sorted((ROOT / "netlist").glob("*.spice")))
    return flatten(cells, "seine_drive", "xdut", TOP_NETS)


def read_raw(path):
    """Every vector of an ASCII raw file as arrays over its points; v(...) is dropped from node
    and device-parameter names, and 0 and gnd read 0 V."""
    vectors = measure.read_raw(path)
    points = len(next(iter(vectors.values())))
    named = {"0": np.zeros(points), "gnd": np.zeros(points)}
    for name, values in vectors.items():
        named[name[2:-1] if name.startswith("v(") else name] = values
    return named


def terminal_voltages(devices, vectors):
    """Per device, |Vgs|, |Vgd|, |Vds| and |Vgb| over the points, and whether a channel is formed."""
    rows = []
    for device in devices:
        try:
            d, g, s, b = (np.asarray(vectors[device.nets[key]], dtype=float) for key in "dgsb")
        except KeyError as error:
            raise MeasurementError(f"no voltage for net {error} of {device.name}") from error
        if device.threshold not in vectors:
            raise MeasurementError(f"no threshold {device.threshold} for {device.name}")
        threshold = np.abs(np.asarray(vectors[device.threshold], dtype=float))

        # An n-channel inverts with the gate above bulk and above either end by more than the
        # threshold, a p-channel the other way round.
        sign = 1.0 if device.model == "sg13_hv_nmos" else -1.0
        drive = np.maximum(sign * (g - s), sign * (g - d))
        formed = (drive > threshold) & (sign * (g - b) > 0)
        rows.append((device, np.abs(g - s), np.abs(g - d), np.abs(d - s), np.abs(g - b), formed))
    return rows


def judge(devices, records):
    """Largest figure of each device over every point of every record, and what is wrong with it."""
    worst = {}
    failures = []
    channel = {}
    for device in devices:
        if device.length_um < SHORTEST_UM[device.model] - 1e-9:
            failures.append(f"{device.name} is {device.length_um:g} um long, the 3.3 V rating starts at "
                            f"{SHORTEST_UM[device.model]} um")
    for record, vectors in records:
        time = vectors.get("time")
        for device, *values, formed in terminal_voltages(devices, vectors):
            for index, label in enumerate(LABELS):
                point = int(np.argmax(values[index]))
                value = float(values[index][point])
                when = None if time is None else float(time[point])
                if (device.name, label) not in worst or value > worst[device.name, label][0]:
                    worst[device.name, label] = (value, record, when)

            # gate to bulk above the rating is allowed only while the channel screens the bulk
            above = values[3] > RATING_V
            if np.any(above & ~formed):
                point = int(np.argmax(np.where(~formed, values[3], 0.0)))
                failures.append(f"{device.name} gate_bulk {values[3][point]:.3f} V with no channel "
                                f"in {place(record, time, point)}")
            elif np.any(above):
                largest = float(np.max(values[3]))
                channel[device.name] = max(channel.get(device.name, 0.0), largest)
    for (name, label), (value, record, when) in worst.items():
        if label in ("gate_source", "gate_drain") and value > RATING_V:
            failures.append(f"{name} {label} {value:.3f} V above {RATING_V} V in {place(record, when)}")
    return worst, channel, failures


def place(record, time, point=None):
    if time is None:
        return record
    moment = time if point is None else time[point]
    return f"{record} at {moment * 1e6:.4g} us"


def write_saves(devices, path):
    nets = sorted({net for device in devices for net in device.nets.values()} - {"0"})
    lines = ["* stress_saves: node voltages at every MOS terminal of seine_drive and each device's threshold",
             "* Typed out by python3 -m seine_drive.stress --write-saves. Regenerate it after a netlist change.",
             ".control"]
    lines += [f"save v({net})" for net in nets]
    lines += [f"save {device.threshold}" for device in devices]
    lines += [".endc", ""]
    Path(path).write_text("\n".join(lines))


def records(folder, names):
    paths = []
    for name in names or ["."]:
        path = folder / name
        if path.is_dir():
            found = sorted(path.glob("*.raw"))
            if not found:
                raise MeasurementError(f"no *.raw records in {path}")
            paths += found
        elif path.is_file():
            paths.append(path)
        else:
            raise MeasurementError(f"missing record {path}")
    return paths


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("records", nargs="*", help="raw files or folders of them, under --dir (default: all of --dir)")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--write-saves", metavar="FILE", help="type out the save list of the stress benches")
    args = parser.parse_args(argv)

    try:
        devices = buffer_devices()
        if args.write_saves:
            write_saves(devices, args.write_saves)
            return 0
        paths = records(Path(args.dir), args.records)
        worst, channel, failures = judge(devices, [(path.name, read_raw(path)) for path in paths])
    except (MeasurementError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for label in LABELS:
        name = max((key for key in worst if key[1] == label), key=lambda key: worst[key][0])[0]
        value, record, when = worst[name, label]
        print(f"{label}_max_v = {value:.4g}")
        print(f"note: {label} largest on {name} in {place(record, when)}")
    for name in sorted(channel):
        print(f"note: {name} gate_bulk {channel[name]:.3f} V, channel formed")
    print(f"gate_bulk_channel_formed = {len(channel)}")
    print(f"devices_over_rating = {len({line.split()[0] for line in failures})}")
    print(f"devices = {len(devices)}")
    print(f"records = {len(paths)}")
    for line in failures:
        print(f"error: {line}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
