import pytest

from seine_drive import stress
from seine_drive.measure import MeasurementError

NETLIST = """* two levels of hierarchy
.subckt leaf A B VSS
xm1 A B inner VSS sg13_hv_nmos w=1u l=1u ng=1 $ comment
xr inner VSS VSS rppd w=1u l=2u b=0
.ends leaf
.subckt top VDD VSS IN
xl1 VDD IN VSS leaf
xm2 IN VDD VDD VDD sg13_hv_pmos w=1u l=0.5u
.ends top
"""

NMOS_VTH = "@n.xdut.xl1.xm1.nsg13_hv_nmos[vth]"
PMOS_VTH = "@n.xdut.xm2.nsg13_hv_pmos[vth]"


def raw(names, points, plot="Operating Point"):
    """An ngspice ASCII raw file; each point lists its values in the order of names."""
    lines = ["Title: test", f"Plotname: {plot}", "Flags: real", f"No. Variables: {len(names)}",
             f"No. Points: {len(points)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for index, values in enumerate(points):
        lines.append(f" {index}\t{values[0]}")
        lines += [f"\t{value}" for value in values[1:]]
    return "\n".join(lines) + "\n"


NAMES = ["v(vdd)", "v(in)", "v(xdut.xl1.inner)", f"v({NMOS_VTH})", f"v({PMOS_VTH})", "i(vsup)"]


def devices(tmp_path, netlist=NETLIST):
    (tmp_path / "cells.spice").write_text(netlist)
    cells = stress.read_cells([tmp_path / "cells.spice"])
    return stress.flatten(cells, "top", "xdut", ["vdd", "0", "in"])


def test_terminal_voltages_through_the_hierarchy(tmp_path):
    (tmp_path / "op.raw").write_text(raw(NAMES, [[3.6, 1.0, 0.2, 0.7, -0.6, -1e-3]]))
    found = devices(tmp_path)
    assert [device.length_um for device in found] == pytest.approx([0.5, 1.0])
    rows = {device.name: values for device, *values in stress.terminal_voltages(found, stress.read_raw(tmp_path / "op.raw"))}

    # leaf NMOS: drain vdd, gate in, source the inner net; 0.8 V over a 0.7 V threshold
    *voltages, formed = rows["xdut.xl1.xm1"]
    assert [value[0] for value in voltages] == pytest.approx([0.8, 2.6, 3.4, 1.0])
    assert formed[0]
    # PMOS: drain in, gate, source and bulk on vdd, so no channel
    *voltages, formed = rows["xdut.xm2"]
    assert [value[0] for value in voltages] == pytest.approx([0.0, 2.6, 2.6, 0.0])
    assert not formed[0]


def test_transient_takes_the_largest_point(tmp_path):
    points = [[0.0, 0.0, 0.0, 0.0, 0.7, -0.6],
              [1e-6, 3.0, 2.9, 0.1, 0.7, -0.6],
              [2e-6, 3.3, 1.0, 0.2, 0.7, -0.6]]
    (tmp_path / "ramp.raw").write_text(raw(["time"] + NAMES[:5], points, "Transient Analysis"))
    vectors = stress.read_raw(tmp_path / "ramp.raw")
    assert vectors["time"] == pytest.approx([0.0, 1e-6, 2e-6])
    worst, channel, failures = stress.judge(devices(tmp_path), [("ramp.raw", vectors)])
    assert worst["xdut.xl1.xm1", "gate_source"] == pytest.approx((2.8, "ramp.raw", 1e-6))
    assert worst["xdut.xm2", "gate_drain"] == pytest.approx((2.3, "ramp.raw", 2e-6))
    assert failures == [] and channel == {}


def test_above_rating_fails(tmp_path):
    (tmp_path / "op.raw").write_text(raw(NAMES, [[3.6, 3.5, 0.1, 0.7, -0.6, 0.0]]))
    _, _, failures = stress.judge(devices(tmp_path), [("op.raw", stress.read_raw(tmp_path / "op.raw"))])
    assert failures == ["xdut.xl1.xm1 gate_source 3.400 V above 3.3 V in op.raw"]


def test_gate_bulk_with_a_channel_is_listed(tmp_path):
    # gate 3.5 V over bulk with the source at 1.5 V: 2.0 V drive, inverted, so a note
    (tmp_path / "op.raw").write_text(raw(NAMES, [[3.6, 3.5, 1.5, 0.7, -0.6, 0.0]]))
    _, channel, failures = stress.judge(devices(tmp_path), [("op.raw", stress.read_raw(tmp_path / "op.raw"))])
    assert failures == []
    assert channel == {"xdut.xl1.xm1": pytest.approx(3.5)}

    # the same gate with the source at 3.0 V and a 1.2 V threshold has no channel
    (tmp_path / "off.raw").write_text(raw(NAMES, [[3.6, 3.5, 3.0, 1.2, -0.6, 0.0]]))
    _, channel, failures = stress.judge(devices(tmp_path), [("off.raw", stress.read_raw(tmp_path / "off.raw"))])
    assert channel == {}
    assert failures == ["xdut.xl1.xm1 gate_bulk 3.500 V with no channel in off.raw"]


def test_short_device_is_outside_the_rating(tmp_path):
    found = devices(tmp_path, NETLIST.replace("w=1u l=1u", "w=1u l=0.45u"))
    (tmp_path / "op.raw").write_text(raw(NAMES, [[3.3, 1.0, 0.2, 0.7, -0.6, 0.0]]))
    _, _, failures = stress.judge(found, [("op.raw", stress.read_raw(tmp_path / "op.raw"))])
    assert failures == ["xdut.xl1.xm1 is 0.45 um long, the 3.3 V rating starts at 0.6 um"]


def test_missing_net_and_bad_files_fail(tmp_path):
    found = devices(tmp_path)
    with pytest.raises(MeasurementError, match="no voltage"):
        stress.terminal_voltages(found, {"vdd": 3.3, "0": 0.0})
    with pytest.raises(MeasurementError, match="no threshold"):
        stress.terminal_voltages(found, {"vdd": 3.3, "0": 0.0, "in": 1.0, "xdut.xl1.inner": 0.2})
    with pytest.raises(MeasurementError):
        stress.flatten(stress.read_cells([tmp_path / "cells.spice"]), "top", "xdut", ["vdd", "0"])
    (tmp_path / "bad.raw").write_text("Values:\n 0 1.0\n")
    with pytest.raises(MeasurementError):
        stress.read_raw(tmp_path / "bad.raw")
    (tmp_path / "short.raw").write_text(raw(NAMES, [[3.6, 1.0, 0.2, 0.7, -0.6, 0.0]]).replace("\t0.2\n", ""))
    with pytest.raises(MeasurementError):
        stress.read_raw(tmp_path / "short.raw")
    (tmp_path / "nan.raw").write_text(raw(NAMES, [[3.6, "nan", 0.2, 0.7, -0.6, 0.0]]))
    with pytest.raises(MeasurementError):
        stress.read_raw(tmp_path / "nan.raw")


def buffer_raw(path, supply, **levels):
    """An operating point of the whole buffer: every terminal net at 0 V unless given, thresholds 0.5 V."""
    found = stress.buffer_devices()
    nets = sorted({net for device in found for net in device.nets.values()} - {"0"})
    names = [f"v({net})" for net in nets] + [f"v({device.threshold})" for device in found]
    values = [levels.get(net, supply if net == "vdd" else 0.0) for net in nets] + [0.5] * len(found)
    path.write_text(raw(names, [values]))


def test_command_exit_codes(tmp_path, capsys):
    buffer_raw(tmp_path / "quiet.raw", 0.0)
    assert stress.main(["--dir", str(tmp_path), "quiet.raw"]) == 0
    assert f"devices = {len(stress.buffer_devices())}" in capsys.readouterr().out

    # every gate at 0 V under a 3.6 V supply: the PMOS gates see it all from their sources
    buffer_raw(tmp_path / "loud.raw", 3.6)
    assert stress.main(["--dir", str(tmp_path), "loud.raw"]) == 1
    assert "above 3.3 V" in capsys.readouterr().err

    assert stress.main(["--dir", str(tmp_path), "quiet.raw", "gone.raw"]) == 1
    assert "missing record" in capsys.readouterr().err

    empty = tmp_path / "empty"
    empty.mkdir()
    assert stress.main(["--dir", str(empty)]) == 1
    assert "no *.raw records" in capsys.readouterr().err


def test_missing_threshold_record_fails(tmp_path, capsys):
    buffer_raw(tmp_path / "op.raw", 0.0)
    text = (tmp_path / "op.raw").read_text()
    (tmp_path / "op.raw").write_text(text.replace("xmpo.nsg13_hv_pmos[vth]", "xmpo.nsg13_hv_pmos[ids]"))
    assert stress.main(["--dir", str(tmp_path), "op.raw"]) == 1
    assert "no threshold" in capsys.readouterr().err
