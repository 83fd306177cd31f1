"""Offset before and after the production trim, on one mismatch sample of the whole buffer."""

import sys
from pathlib import Path

from seine_drive import instrument, trim
from seine_drive.bench import environment

ROOT = Path(__file__).resolve().parent.parent

DECK = """* offset: one sample of seine_drive on a tester
.include {header}
.include {netlist}
.include {top}

vsup vdd 0 {{vdd}}

* 0.75 V input through 1 kOhm
vsrc src 0 0.75
rsrc src inp 1k

* trim pins, written by the trim procedure
vtrim4 trim4 0 0
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
xdut vdd 0 inp out trim4 trim3 trim2 trim1 trim0 seine_drive

* rated load
rload out mid 10k
cload out mid 20p
vmid mid 0 1.5

.option method=gear reltol=1e-4
.end
"""


def figures(result):
    """The bench's figures. The untrimmed offset keeps its sign for the sigma; the trimmed one
    is a magnitude, so a residual of -2 mV reads 2 mV and cannot pass a one-sided max."""
    return {
        "trim_code": result.code,
        "offset_untrimmed_mv": result.untrimmed_mv,
        "offset_trimmed_mv": abs(result.offset_mv),
    }


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    supply = float(environment("SIGNOFF_VDD"))
    deck = folder / "offset.sp"
    deck.write_text(DECK.format(header=environment("SIGNOFF_HEADER"), netlist=environment("SIGNOFF_NETLIST"),
                                top=ROOT / "netlist/seine_drive.spice"))

    with open(folder / "offset.log", "w") as log:
        session = instrument.SpiceSession(log)
        try:
            session.command("set num_threads=1")
            for line in instrument.osdi_commands(instrument.kit_root()):
                session.command(line)
            session.command(f"source {deck}")
            tester = instrument.BufferTester(session, supply)
            result = trim.trim(tester)

            # the production code at the ends of the temperature range, signed
            drift = {}
            for name, celsius in (("offset_trimmed_cold_mv", -40), ("offset_trimmed_hot_mv", 105)):
                tester.set_temperature(celsius)
                tester.write_code(result.code)
                drift[name] = tester.measure_offset_mv()
            tester.set_temperature(float(environment("SIGNOFF_TEMP")))
        except (instrument.SpiceError, trim.TrimError) as error:
            print(f"error: {error}", file=sys.stderr)
            return 1

    for code, value in result.measurements:
        print(f"code {code:2d}: {value:+.4f} mV")
    for name, value in {**figures(result), **drift}.items():
        print(f"{name} = {value:.5g}")
    if result.at_limit:
        print("note: the search ended at the end of the trim range")
    return 0


if __name__ == "__main__":
    sys.exit(main())
