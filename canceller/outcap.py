"""Output capacitance of the canceller with en high and low, and the shift of the bench tank.

The outputs are held at vdd through AC sources in antiphase, and the differential admittance
at 2.44 GHz gives the capacitance that the canceller puts across the LNA-output tank.
"""

import math
import re
import sys
from pathlib import Path

from . import bench, fixture, spice
from .measure import FREQUENCY, MeasurementError

OMEGA = 2.0 * math.pi * FREQUENCY

# (label, I code, Q code, en)
CASES = (("on_zero", 0, 0, 1), ("on_full", 63, 63, 1), ("off", 63, 63, 0))

DRIVE = (
    "* outputs at vdd, driven in antiphase\n"
    "vsense_p vdd outp dc 0 ac 0.5\n"
    "vsense_n vdd outn dc 0 ac 0.5 180\n"
)


def admittance_deck(header, cells, vdd):
    steps = []
    for label, i_code, q_code, en in CASES:
        steps.append(bench.code_steps(i_code, q_code, vdd) + bench.mode_steps(vdd, en=en))
        steps.append(f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}\n")
        # current into the canceller at each pin flows out of the sense source's negative node
        steps.append(bench.echo_complex(label, "(-i(vsense_p) + i(vsense_n)) / 2"))
        steps.append("destroy all\n")
    return (
        "* output capacitance\n" + header + cells + bench.DUT + "\n" + "vsupply vdd 0 {vdd}\n"
        + "vtx txsrc 0 0\nrtx txsrc tap 50\n" + DRIVE + bench.code_sources() + bench.SOLVER
        + ".control\n" + "".join(steps) + ".endc\n.end\n"
    )


def capacitance(current, volts=1.0):
    """Differential capacitance in farads from the differential current for `volts` across the pins."""
    if volts == 0:
        raise MeasurementError("no drive across the outputs")
    return (current / volts).imag / OMEGA


def tank_elements(text):
    """Differential inductance and capacitance of the tank in a bench load."""
    values = {}
    for name in ("ltank_p", "ltank_n", "ctank"):
        match = re.search(rf"^{name}\s+\S+\s+\S+\s+(\S+)\s*$", text, re.M)
        if not match:
            raise MeasurementError(f"the bench load has no {name}")
        values[name] = float(match.group(1))
    if not all(value > 0 for value in values.values()):
        raise MeasurementError("the tank elements must be positive")
    return values["ltank_p"] + values["ltank_n"], values["ctank"]


def centre_shift(inductance, tank_farads, on_farads, off_farads):
    """Centre frequency of the tank with the canceller on, and its move when it is off, in Hz."""
    on = 1.0 / (2.0 * math.pi * math.sqrt(inductance * (tank_farads + on_farads)))
    off = 1.0 / (2.0 * math.pi * math.sqrt(inductance * (tank_farads + off_farads)))
    return on, off - on


def measure(workdir, corner=None, core=None):
    if core is None:
        header, cells = bench.cells_and_header()
    else:
        header, cells = spice.header(corner), spice.full_netlist(core)
    vdd = bench.vdd_value(header)
    log = spice.run(admittance_deck(header, cells, vdd), workdir, "outcap")
    currents = bench.parse_complex(log, [label for label, *_ in CASES])
    farads = {label: capacitance(current) for label, current in currents.items()}
    inductance, tank = tank_elements(fixture.read())
    centre, shift = centre_shift(inductance, tank, farads["on_full"], farads["off"])
    return {
        "c_on_zero_ff": farads["on_zero"] * 1e15,
        "c_on_full_ff": farads["on_full"] * 1e15,
        "c_off_ff": farads["off"] * 1e15,
        "c_change_ff": (farads["on_full"] - farads["off"]) * 1e15,
        "tank_centre_ghz": centre * 1e-9,
        "tank_shift_mhz": shift * 1e-6,
    }


def options(parser):
    parser.add_argument("--corner", default="tt_27C_1v80")
    parser.add_argument("--core", help="vm_core netlist, the extracted one for the datasheet")


def main(argv=None):
    return bench.command("outcap", __doc__, measure, argv, options)


if __name__ == "__main__":
    sys.exit(main())
