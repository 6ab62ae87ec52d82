"""Deck pieces shared by the canceller's Python benches."""

import argparse
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import spice
from .measure import FREQUENCY, fundamental, tap_peak_volts

PERIOD = 1.0 / FREQUENCY
POINTS_PER_PERIOD = 64
RAMP = 1e-9
SETTLE = 6e-9
PERIODS = 20
STOP = RAMP + SETTLE + PERIODS * PERIOD

DUT = (
    "xdut tap outp outn i_sign i_mag5 i_mag4 i_mag3 i_mag2 i_mag1 i_mag0 "
    "q_sign q_mag5 q_mag4 q_mag3 q_mag2 q_mag1 q_mag0 en fine vdd 0 canceller"
)

# sense sources straight to vdd: no tank and no leakage path
HELD_OUTPUTS = "vsense_p vdd outp 0\nvsense_n vdd outn 0\n"

AXES = ("i", "q")

# KLU gave the same AC points and fundamentals as the default solver to 1e-7, and runs a
# third faster on the extracted core. It breaks .noise, so noise decks keep the default.
SOLVER = ".options klu\n"

# Independent transients run two at a time. Each takes about a minute on the extracted
# core, and a bench that runs alone, as a planted fault's rerun does, would leave cores idle.
WORKERS = 2


def code_sources(i_code=0, q_code=0, fine=0, en=1):
    """Code and mode pins driven through 1 kohm; a code is signed, -63 to +63."""
    lines = []
    for axis, code in zip(AXES, (i_code, q_code)):
        for pin, level in pin_levels(code).items():
            lines.append(f"vc_{axis}_{pin} c_{axis}_{pin} 0 dc {{vdd*{level}}}")
            lines.append(f"rc_{axis}_{pin} c_{axis}_{pin} {axis}_{pin} 1k")
    for pin, level in (("en", en), ("fine", fine)):
        if level not in (0, 1):
            raise ValueError(f"{pin} level {level!r} is not 0 or 1")
        lines.append(f"vc_{pin} c_{pin} 0 dc {{vdd*{level}}}")
        lines.append(f"rc_{pin} c_{pin} {pin} 1k")
    return "\n".join(lines) + "\n"


def pin_levels(code):
    """Sign and magnitude pin levels (0 or 1) for a signed code."""
    code = int(code)
    if not -63 <= code <= 63:
        raise ValueError(f"code {code} is outside -63 to +63")
    levels = {"sign": 1 if code < 0 else 0}
    for bit in range(6):
        levels[f"mag{bit}"] = (abs(code) >> bit) & 1
    return levels


def pin_steps(states, vdd):
    """Control lines that set each axis's pins to a (sign, magnitude) state between analyses."""
    steps = []
    for axis, (sign, magnitude) in zip(AXES, states):
        steps.append(f"alter vc_{axis}_sign dc = {sign * vdd:g}\n")
        for bit in range(6):
            steps.append(f"alter vc_{axis}_mag{bit} dc = {((magnitude >> bit) & 1) * vdd:g}\n")
    return "".join(steps)


def code_steps(i_code, q_code, vdd):
    """pin_steps for two signed codes."""
    return pin_steps([(1 if code < 0 else 0, abs(int(code))) for code in (i_code, q_code)], vdd)


def mode_steps(vdd, **levels):
    """Control lines that set the mode pins of code_sources (en, fine) to 0 or 1 between analyses."""
    steps = []
    for pin, level in levels.items():
        if pin not in ("en", "fine") or level not in (0, 1):
            raise ValueError(f"no mode pin {pin} at level {level!r}")
        steps.append(f"alter vc_{pin} dc = {level * vdd:g}\n")
    return "".join(steps)


def echo_complex(label, expression):
    """Control lines that print a complex AC value as 'label real imaginary'."""
    return (
        f"let re_{label} = real({expression})\nlet im_{label} = imag({expression})\n"
        f'echo "{label} $&re_{label} $&im_{label}"\n'
    )


def parse_complex(log, labels):
    """The values that echo_complex printed, by label; a missing one fails."""
    values = {}
    for label in labels:
        match = re.search(rf"^{re.escape(label)} (\S+) (\S+)$", log, re.M)
        if not match:
            raise spice.SimulationError(f"no value for {label} in the log")
        values[label] = complex(float(match.group(1)), float(match.group(2)))
    return values


def splice_core_senses(netlist, senses, extra=""):
    """Put a 0 V source between each named net and the core's pin on the xvm card.

    `senses` maps a net to the core-side net and the source name. The xvm card of the
    canceller subcircuit is rewired in the text, so a bench follows any change of the top
    netlist. `extra` lines go in beside the sense sources.
    """
    lines = netlist.splitlines()
    inside = False
    cards = []
    for index, line in enumerate(lines):
        words = line.lower().split()
        if words[:2] == [".subckt", "canceller"]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            inside = False
        elif inside and words[:1] == ["xvm"]:
            cards.append(index)
    if len(cards) != 1:
        raise spice.SimulationError(
            f"found {len(cards)} xvm lines in the canceller subcircuit, expected one to splice the sense into"
        )

    start = end = cards[0]
    while end + 1 < len(lines) and lines[end + 1].lstrip().startswith("+"):
        end += 1
    added = []
    for net, (core_net, source) in senses.items():
        pattern = re.compile(rf"(?<!\S){re.escape(net)}(?!\S)")
        hits = sum(len(pattern.findall(lines[index])) for index in range(start, end + 1))
        if hits != 1:
            raise spice.SimulationError(f"the xvm line holds net {net} {hits} times, expected once")
        for index in range(start, end + 1):
            lines[index] = pattern.sub(core_net, lines[index])
        added.append(f"{source} {core_net} {net} 0")
    added += [line for line in extra.splitlines() if line.strip()]
    lines[end + 1:end + 1] = added
    return "\n".join(lines) + "\n"


def tx_source(dbm=None, ac=False, frequency=FREQUENCY):
    """The 50 ohm TX source: AC 1 V, or a sine of available power `dbm` at `frequency` with a 1 ns ramp."""
    if ac:
        return "vtx txsrc 0 dc 0 ac 1\nrtx txsrc tap 50\n"
    amplitude = tap_peak_volts(dbm)
    return (
        f"btx txsrc 0 v = {amplitude:.6g}*min(time/{RAMP:g}, 1)*sin({2 * math.pi * frequency:.8g}*time)\n"
        "rtx txsrc tap 50\n"
    )


def stop_time(frequency=FREQUENCY):
    """End of a transient: the ramp, the settling time and PERIODS whole carrier periods."""
    return RAMP + SETTLE + PERIODS / frequency


def transient_lines(reltol="1e-5", stop=None, frequency=FREQUENCY):
    """Options and .tran card: POINTS_PER_PERIOD steps a carrier period, to `stop` or stop_time(frequency)."""
    step = 1.0 / (frequency * POINTS_PER_PERIOD)
    stop = stop_time(frequency) if stop is None else stop
    return f".options reltol={reltol}\n" + SOLVER + f".tran {step:.6g} {stop:.6g} 0 {step:.6g}\n"


def run_all(jobs, workers=WORKERS):
    """Run independent simulations, `jobs` mapping a key to a callable, `workers` at once; the first error is raised."""
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {key: pool.submit(job) for key, job in jobs.items()}
        return {key: future.result() for key, future in futures.items()}


def cells_and_header():
    """Models and cells: signoff's when run under it, the kit's and our own otherwise."""
    header_path = os.environ.get("SIGNOFF_HEADER")
    netlist_path = os.environ.get("SIGNOFF_NETLIST")
    if header_path or netlist_path:
        if not (header_path and netlist_path):
            raise spice.SimulationError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set together")
        header = Path(header_path).read_text()
        cells = Path(netlist_path).read_text()
    else:
        corner = os.environ.get("SIGNOFF_CORNER", "tt_27C_1v80")
        header = spice.header(corner)
        cells = spice.leaf_netlist()
    return header, cells + spice.top_netlist()


def read_fundamental(path):
    """Fundamental over the last 20 whole periods of a wrdata record of one signal."""
    path = Path(path)
    if not path.is_file():
        raise spice.SimulationError(f"missing waveform {path}")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] < 2:
        raise spice.SimulationError(f"{path} has no signal column")
    count = PERIODS * POINTS_PER_PERIOD
    if data.shape[0] < count:
        raise spice.SimulationError(f"{path} holds {data.shape[0]} points, fewer than {count}")
    return fundamental(data[-count:, 1], PERIODS)


def vdd_value(header):
    for line in header.splitlines():
        if line.startswith(".param vdd="):
            return float(line.split("=", 1)[1])
    raise spice.SimulationError("the model header sets no vdd")


def command(name, description, measure, argv=None, options=None):
    """Entry point of a Python bench: run `measure(workdir)` and print its figures.

    `options(parser)` may add arguments of the bench's own, whose values go to `measure` by
    keyword. Any failed simulation or unusable record prints the reason and returns 1, never a figure.
    """
    parser = argparse.ArgumentParser(prog=f"python3 -m canceller.{name}", description=description)
    parser.add_argument("--workdir", default=os.environ.get("SIGNOFF_DIR", f"build/{name}"))
    if options is not None:
        options(parser)
    args = vars(parser.parse_args(argv))
    workdir = args.pop("workdir")
    try:
        figures = measure(workdir, **args)
    except (spice.SimulationError, ValueError, OSError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    for key, value in figures.items():
        print(f"{key} = {value:.6g}" if isinstance(value, float) else f"{key} = {value}")
    return 0
