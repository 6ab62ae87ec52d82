"""Output noise beside the carrier from the I tail's noise current, an estimate.

The I tail's noise current comes from `.noise` and is turned into output sidebands by a
conversion measured in a transient with a small tail modulation. ngspice has no periodic
noise analysis, so the figures are an estimate from `.noise` and not a periodic noise result.
"""

import re
import sys
from pathlib import Path

import numpy as np

from . import bench, spice
from .measure import FREQUENCY, MeasurementError

OFFSETS = {"10khz": 1e4, "100khz": 1e5, "1mhz": 1e6, "10mhz": 1e7}
I_CODE = 63
TAP_DBM = 0.0

# the modulation period is exactly 20 carrier periods
RATIO = 20
MODULATION = FREQUENCY / RATIO
MODULATION_AMPS = 10e-6
MODULATION_PERIODS = 2
RECORD_POINTS = MODULATION_PERIODS * RATIO * bench.POINTS_PER_PERIOD
STOP = bench.RAMP + bench.SETTLE + MODULATION_PERIODS * RATIO * bench.PERIOD

SENSED_NET = "i_dac"
CORE_NET = "i_dac_core"
NOTE = (
    "carrier_noise: estimate from .noise of the I tail current times a transient conversion, "
    "because ngspice has no periodic noise analysis"
)


def splice_tail_sense(netlist, extra=""):
    """Put a 0 V sense source and a 1 V/A CCVS between the I DAC and the core's i_dac pin."""
    sense = "htailsense tail_sense vss vtailsense 1\n" + extra
    return bench.splice_core_senses(netlist, {SENSED_NET: (CORE_NET, "vtailsense")}, sense)


def tail_noise(header, cells, workdir):
    """Noise current density of the I tail at each offset, A/rtHz, and each block's share of it."""
    deck = (
        "* carrier noise: I tail noise current\n" + header + splice_tail_sense(cells) + bench.DUT + "\n"
        + "vsupply vdd 0 {vdd}\n" + bench.tx_source(ac=True) + bench.HELD_OUTPUTS
        + bench.code_sources(I_CODE, 0)
        + ".control\n"
        + f"noise v(xdut.tail_sense) vtx dec 1 {min(OFFSETS.values()):g} {max(OFFSETS.values()):g} 1\n"
        + "setplot noise1\nwrdata tail_noise.txt onoise_spectrum\n"
        + "set filetype=ascii\nwrite contributions.raw\n.endc\n.end\n"
    )
    spice.run(deck, workdir, "tail_noise")
    densities = read_tail_noise(Path(workdir) / "tail_noise.txt")
    names, values = read_raw(Path(workdir) / "contributions.raw")
    return densities, block_shares(names, values)


def read_raw(path):
    """Vector names and values (points by vectors) of an ASCII ngspice raw file of real vectors."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"missing raw file {path}")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        stop = lines.index("Values:")
    except (StopIteration, ValueError) as error:
        raise MeasurementError(f"{path} is not an ASCII raw file: {error}") from None
    names = [line.split()[1] for line in lines[start:stop]]
    if len(names) != count:
        raise MeasurementError(f"{path} lists {len(names)} vectors, its header says {count}")
    words = " ".join(lines[stop + 1:]).split()
    if len(words) != points * (count + 1):
        raise MeasurementError(f"{path} holds {len(words)} numbers, expected {points * (count + 1)}")
    try:
        table = np.array(words, dtype=float).reshape(points, count + 1)
    except ValueError as error:
        raise MeasurementError(f"{path} is garbled: {error}") from None
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path} holds NaN or infinite values")
    return names, table[:, 1:]


# blocks of the noise breakdown, the first match wins
BLOCKS = (
    ("line filters", r"xdut\.xbias\.xrf"),
    ("reference and replicas", r"xdut\.xbias\."),
    ("I DAC", r"xdut\.xidac\."),
    ("Q DAC", r"xdut\.xqdac\."),
    ("core", r"xdut\.xvm\."),
    ("input network", r"xdut\.(xatt|xiq)\."),
    ("bench", r""),
)


def block_shares(names, values):
    """Share of the noise power of each block at each point, from the per-device noise vectors.

    A device's total is the vector whose name no other vector's name extends by a part. The
    totals must add up to onoise_spectrum, so that no device is left out, and the line filter
    resistors must make noise, because a silent resistor model would hide them.
    """
    index = {name: column for column, name in enumerate(names)}
    if "onoise_spectrum" not in index:
        raise MeasurementError("the noise plot has no onoise_spectrum")
    contributions = [name for name in names if name.startswith("onoise") and name != "onoise_spectrum"]
    present = set(contributions)
    totals = [name for name in contributions if not _extends(name, present)]
    power = {}
    for name in totals:
        block = next(label for label, pattern in BLOCKS if re.search(pattern, name))
        power[block] = power.get(block, 0.0) + values[:, index[name]] ** 2
    total = values[:, index["onoise_spectrum"]] ** 2
    summed = sum(power.values())
    if not np.all(np.abs(summed / total - 1) < 0.01):
        raise MeasurementError("the device noise contributions do not add up to the total")
    if not np.all(power.get("line filters", np.zeros_like(total)) > 0):
        raise MeasurementError("the line filter resistors make no noise")
    return {block: share / total for block, share in power.items()}


def _extends(name, present):
    """Whether the name is a part of another vector's name, such as its thermal or flicker noise."""
    for cut in range(len(name) - 1, 0, -1):
        if name[cut] in "._" and name[:cut] in present:
            return True
    return False


def read_tail_noise(path):
    """Density at each offset from a wrdata record of frequency and density."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"missing noise record {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasurementError(f"{path} is garbled: {error}") from None
    if data.shape[0] == 0 or data.shape[1] != 2:
        raise MeasurementError(f"{path} holds shape {data.shape}, expected frequency and density columns")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path} holds NaN or infinite values")
    densities = {}
    for name, offset in OFFSETS.items():
        rows = np.flatnonzero(np.abs(data[:, 0] / offset - 1) < 1e-6)
        if rows.size != 1:
            raise MeasurementError(f"{path} has {rows.size} points at {offset:g} Hz, expected one")
        value = data[rows[0], 1]
        if value <= 0:
            raise MeasurementError(f"{path} gives a density of {value:g} at {offset:g} Hz")
        densities[name] = float(value)
    return densities


def tone(samples, cycles):
    """Complex peak amplitude of the component with `cycles` whole cycles over the record."""
    values = np.asarray(samples, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise MeasurementError("expected a one-dimensional, non-empty record")
    if not np.all(np.isfinite(values)):
        raise MeasurementError("record holds NaN or infinite values")
    if not 0 < cycles < values.size / 2:
        raise MeasurementError(f"{cycles} cycles do not fit {values.size} samples")
    phase = np.exp(-2j * np.pi * cycles * np.arange(values.size) / values.size)
    return 2.0 * np.sum(values * phase) / values.size


def sidebands(current, tail):
    """Lower and upper sideband of the output and the tail modulation, from whole modulation periods."""
    carrier = MODULATION_PERIODS * RATIO
    lower = tone(current, carrier - MODULATION_PERIODS)
    upper = tone(current, carrier + MODULATION_PERIODS)
    modulation = tone(tail, MODULATION_PERIODS)
    return lower, upper, modulation


def conversion_from(lower, upper, modulation):
    """Mean output sideband per unit of tail modulation."""
    if abs(modulation) == 0:
        raise MeasurementError("the tail carries no modulation")
    return 0.5 * (abs(lower) + abs(upper)) / abs(modulation)


def read_sideband_record(path):
    """Output current and tail current over the last whole modulation periods of a wrdata record."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"missing waveform {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasurementError(f"{path} is garbled: {error}") from None
    if data.shape[1] != 4:
        raise MeasurementError(f"{path} holds {data.shape[1]} columns, expected two signals with their times")
    if data.shape[0] < RECORD_POINTS:
        raise MeasurementError(f"{path} holds {data.shape[0]} points, fewer than {RECORD_POINTS}")
    data = data[-RECORD_POINTS:]
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path} holds NaN or infinite values")
    return data[:, 1], data[:, 3]


def conversion(header, cells, workdir):
    """Mean output sideband per amp of tail current, from a transient with a tail modulation."""
    injection = f"itailmod vss {SENSED_NET} sin(0 {MODULATION_AMPS:g} {MODULATION:.10g})"
    deck = (
        "* carrier noise: tail to sideband conversion\n" + header + splice_tail_sense(cells, injection)
        + bench.DUT + "\n" + "vsupply vdd 0 {vdd}\n" + bench.tx_source(TAP_DBM) + bench.HELD_OUTPUTS
        + bench.code_sources(I_CODE, 0)
        + bench.transient_lines("1e-5", STOP)
        + ".control\nrun\nlet current = i(vsense_p) - i(vsense_n)\nlet tail = v(xdut.tail_sense)\n"
        + "linearize current tail\nwrdata sidebands.txt current tail\n.endc\n.end\n"
    )
    spice.run(deck, workdir, "sidebands")
    current, tail = read_sideband_record(Path(workdir) / "sidebands.txt")
    lower, upper, modulation = sidebands(current, tail)
    carrier = tone(current, MODULATION_PERIODS * RATIO)

    # large-signal reference: a mixer linear in its tail gives half the carrier per tail amp
    reference = abs(carrier) / abs(np.mean(tail)) / 2
    print(
        f"carrier_noise: sidebands {abs(lower) * 1e6:.4g} and {abs(upper) * 1e6:.4g} uA for "
        f"{abs(modulation) * 1e6:.4g} uA in the tail (injected {MODULATION_AMPS * 1e6:g} uA), "
        f"carrier over twice the tail current {reference:.4g}",
        file=sys.stderr,
    )
    return conversion_from(lower, upper, modulation)


def figures(densities, gain):
    """Output sideband noise in pA/rtHz from tail densities (A/rtHz) and the conversion."""
    missing = set(OFFSETS) - set(densities)
    if missing:
        raise MeasurementError(f"no tail noise at {', '.join(sorted(missing))}")
    if not np.isfinite(gain) or gain <= 0:
        raise MeasurementError(f"unusable conversion {gain!r}")
    result = {f"noise_{name}_pa": densities[name] * gain * 1e12 for name in OFFSETS}
    result["tail_noise_1mhz_na"] = densities["1mhz"] * 1e9
    result["conversion"] = float(gain)
    return result


def measure(workdir):
    print(NOTE, file=sys.stderr)
    header, cells = bench.cells_and_header()
    densities, shares = tail_noise(header, cells, workdir)
    for point, (name, offset) in enumerate(OFFSETS.items()):
        parts = ", ".join(f"{block} {share[point] * 100:.1f} %" for block, share in shares.items())
        print(f"carrier_noise: tail noise power at {offset:g} Hz from {parts}", file=sys.stderr)
    gain = conversion(header, cells, workdir)
    return figures(densities, gain)


def main(argv=None):
    return bench.command("carrier_noise", __doc__, measure, argv)


if __name__ == "__main__":
    sys.exit(main())
