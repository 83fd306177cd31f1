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
xm2 IN VDD VDD VDD sg13_hv_pmos w=1u l=1u
.ends top
"""

RAW = """Title: test
Plotname: Operating Point
Flags: real
No. Variables: 4
No. Points: 1
Variables:
	0	v(vdd)	voltage
	1	v(in)	voltage
	2	v(xdut.xl1.inner)	voltage
	3	i(vsup)	current
Values:
 0	3.6
	1.0
	0.2
	-1e-3
"""


def test_terminal_voltages_through_the_hierarchy(tmp_path):
    (tmp_path / "cells.spice").write_text(NETLIST)
    (tmp_path / "op.raw").write_text(RAW)
    cells = stress.read_cells([tmp_path / "cells.spice"])
    devices = stress.flatten(cells, "top", "xdut", ["vdd", "0", "in"])
    rows = {name: values for name, *values in stress.terminal_voltages(devices, stress.read_raw(tmp_path / "op.raw"))}

    # leaf NMOS: drain vdd, gate in, source the inner net
    assert rows["xdut.xl1.xm1"] == pytest.approx([0.8, 2.6, 3.4, 1.0])
    # PMOS: drain in, gate, source and bulk on vdd
    assert rows["xdut.xm2"] == pytest.approx([0.0, 2.6, 2.6, 0.0])


def test_missing_net_and_bad_files_fail(tmp_path):
    (tmp_path / "cells.spice").write_text(NETLIST)
    cells = stress.read_cells([tmp_path / "cells.spice"])
    devices = stress.flatten(cells, "top", "xdut", ["vdd", "0", "in"])
    with pytest.raises(MeasurementError):
        stress.terminal_voltages(devices, {"vdd": 3.3, "0": 0.0})
    with pytest.raises(MeasurementError):
        stress.flatten(cells, "top", "xdut", ["vdd", "0"])
    (tmp_path / "bad.raw").write_text("Values:\n 0 1.0\n")
    with pytest.raises(MeasurementError):
        stress.read_raw(tmp_path / "bad.raw")
    (tmp_path / "short.raw").write_text(RAW.replace("\t0.2\n", ""))
    with pytest.raises(MeasurementError):
        stress.read_raw(tmp_path / "short.raw")
