from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# the top's ports as the loop bench ties them, code 16 on the trim pins
PORTS = {"vdd": "vdd", "vss": "0", "inp": "inp", "out": "out",
         "trim4": "vdd", "trim3": "0", "trim2": "0", "trim1": "0", "trim0": "0"}


def instances(lines):
    found = {}
    for raw in lines:
        words = raw.split("$")[0].lower().split()
        if words and words[0].startswith("x"):
            found[words[0]] = (words[-1], words[1:-1])
    return found


def top():
    lines = (ROOT / "netlist/seine_drive.spice").read_text().splitlines()
    start = next(i for i, line in enumerate(lines) if line.lower().startswith(".subckt seine_drive"))
    end = next(i for i, line in enumerate(lines) if line.lower().startswith(".ends"))
    ports = lines[start].lower().split()[2:]
    assert sorted(ports) == sorted(PORTS)
    return {name: (cell, [PORTS.get(net, net) for net in nets])
            for name, (cell, nets) in instances(lines[start + 1:end]).items()}


def test_loop_bench_wires_the_blocks_as_the_top_does():
    bench = instances((ROOT / "benches/loop.sp").read_text().splitlines())
    wired = top()
    assert bench.keys() == wired.keys()
    differences = [(name, index, wired[name][1][index], nets[index])
                   for name, (cell, nets) in bench.items()
                   for index in range(len(nets))
                   if cell == wired[name][0] and nets[index] != wired[name][1][index]]
    assert all(cell == wired[name][0] and len(nets) == len(wired[name][1]) for name, (cell, nets) in bench.items())

    # only the amplifier's inverting input moves, from FB to the probe's far side
    assert differences == [("xinput", 4, "fb", "inn")]


def test_loop_bench_closes_the_break_through_its_probe():
    text = (ROOT / "benches/loop.sp").read_text().lower().split()
    assert "vprobe" in text
    probe = text[text.index("vprobe"):text.index("vprobe") + 3]
    assert probe == ["vprobe", "fb", "inn"]
