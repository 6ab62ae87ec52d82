"""Verilog-A model of the canceller: parameters from block runs, agreement and two-tone IM3."""

import cmath
import math
import re
import shutil
import subprocess
import sys
from functools import partial
from pathlib import Path

import numpy as np

from . import bench, spice
from .measure import FREQUENCY, MeasurementError, db, dft_bin, fundamental, tap_peak_volts

OMEGA = 2.0 * math.pi * FREQUENCY
SOURCE = spice.ROOT / "model" / "canceller.va"

# code corners of the gate-load interpolation, (I code, Q code)
LOAD_CORNERS = {"00": (0, 0), "10": (63, 0), "01": (0, 63), "11": (63, 63)}

# code magnitudes of the model's transconductance table, and the small-signal core runs
TABLE_CODES = (0, 4, 8, 16, 32, 48, 63)
SHAPE_CODES = TABLE_CODES + (-63,)

# level of the fine pin, and the suffix of that range's names in the model card
RANGES = {"coarse": 0, "fine": 1}

# axes with a large-signal run of their own. The fine knees of I and Q agreed within 0.1 %
# at tt_27C_1v80 (extracted core), so the fine range measures I only.
KNEE_AXES = {"coarse": ("i", "q"), "fine": ("i",)}
CARD_SUFFIX = {"coarse": "", "fine": "_fine"}

FULL_SCALE_DBM = 0.0
TONE_DBM = -6.0
TONE_FREQUENCIES = (2.43e9, 2.45e9)
TONE_SPACING = TONE_FREQUENCIES[1] - TONE_FREQUENCIES[0]
# both tones and their IM3 products make whole periods in this record
TONE_RECORD = 1.0 / math.gcd(*(int(f) for f in TONE_FREQUENCIES))

LEAVES = {
    "network": "xatt tap att vcm 0 tap_attenuator\nxiq att i q vcm iq_split\n",
    "core": "xvm i q vcm i_sign q_sign i_dac q_dac vcasc outp outn vdd 0 vm_core\n",
    "dacs": (
        "xidac i_mag5 i_mag4 i_mag3 i_mag2 i_mag1 i_mag0 fine i_dac vbn_i vcasc vcm vdd 0 weight_dac\n"
        "xqdac q_mag5 q_mag4 q_mag3 q_mag2 q_mag1 q_mag0 fine q_dac vbn_q vcasc vcm vdd 0 weight_dac\n"
        "xbias en vbn_i vbn_q vcasc vcm vdd 0 bias\n"
    ),
}


PORTS = (
    "tap outp outn i_sign i_mag5 i_mag4 i_mag3 i_mag2 i_mag1 i_mag0 "
    "q_sign q_mag5 q_mag4 q_mag3 q_mag2 q_mag1 q_mag0 en fine vdd vss"
)


class ModelError(MeasurementError):
    pass


# ngspice sessions

def network_load(header, cells, workdir):
    """Tap admittance and transfer from tap to each gate, the core and its DACs as the load.

    The gate load of each lower pair grows with its tail current, so the input network is
    measured at the four corners of the code plane and the model interpolates between them.
    A fine range divides the tail current by four, so both ranges are measured.
    """
    vdd = bench.vdd_value(header)
    steps = ["op\n", 'echo "vcm_dc $&v(vcm)"\n']
    labels = []
    points = dict(LOAD_CORNERS)
    points.update({f"i{code}": (code, 0) for code in TABLE_CODES[1:-1]})
    points.update({f"q{code}": (0, code) for code in TABLE_CODES[1:-1]})
    for scale, fine in RANGES.items():
        steps.append(bench.mode_steps(vdd, fine=fine))
        for key, codes in points.items():
            steps.append(bench.code_steps(*codes, vdd))
            steps.append(f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}\n")
            for label, expression in (("tap", "v(tap)"), ("gi", "v(i) - v(vcm)"), ("gq", "v(q) - v(vcm)")):
                steps.append(bench.echo_complex(f"{label}_{scale}_{key}", expression))
                labels.append(f"{label}_{scale}_{key}")
            steps.append("destroy all\n")
    deck = (
        "* model block run: input network loaded by the core\n" + header + cells
        + LEAVES["network"] + LEAVES["core"] + LEAVES["dacs"] + "vsupply vdd 0 {vdd}\n"
        + bench.tx_source(ac=True) + bench.HELD_OUTPUTS + bench.code_sources(0, 0) + bench.SOLVER
        + ".control\n" + "".join(steps) + ".endc\n.end\n"
    )
    log = spice.run(deck, workdir, "network")
    values = bench.parse_complex(log, labels)
    match = re.search(r"^vcm_dc (\S+)$", log, re.M)
    if not match:
        raise spice.SimulationError("no vcm operating point in the network run")
    load = {"vcm": float(match.group(1))}
    for scale in RANGES:
        load[scale] = {}
        for key in points:
            tap = values[f"tap_{scale}_{key}"]
            load[scale][key] = {
                "y_tap": (1.0 - tap) / (50.0 * tap),
                "h_i": values[f"gi_{scale}_{key}"] / tap,
                "h_q": values[f"gq_{scale}_{key}"] / tap,
            }
    return load


def source_impedance(header, cells, workdir, vcm):
    """Impedance seen back into each gate node of the input network, tap on its 50 ohm source."""
    impedance = {}
    for axis in bench.AXES:
        deck = (
            f"* model block run: input network output impedance at {axis}\n" + header + cells
            + LEAVES["network"] + f"vcm vcm 0 dc {vcm:.6g}\n" + "vtx txsrc 0 dc 0\nrtx txsrc tap 50\n"
            + f"iprobe 0 {axis} dc 0 ac 1\n"
            + ".control\n" + f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}\n"
            + bench.echo_complex("z", f"v({axis}) - v(vcm)") + ".endc\n.end\n"
        )
        log = spice.run(deck, workdir, f"source_{axis}")
        impedance[axis] = bench.parse_complex(log, ["z"])["z"]
    return impedance


def drive_network(axis, impedance, source_line):
    """Gate drive: a source on vcm behind the input network's impedance, as a parallel R and C or L.

    A parallel form keeps the gate's DC path to vcm, which a series capacitor would break.
    """
    admittance = 1.0 / impedance
    if admittance.real <= 0:
        raise ModelError(f"the {axis} source impedance {impedance:.4g} has no resistive part")
    lines = [source_line, f"rdrive_{axis} src_{axis} {axis} {1.0 / admittance.real:.6g}"]
    if admittance.imag > 0:
        lines.append(f"cdrive_{axis} src_{axis} {axis} {admittance.imag / OMEGA:.6g}")
    elif admittance.imag < 0:
        lines.append(f"ldrive_{axis} src_{axis} {axis} {-1.0 / (OMEGA * admittance.imag):.6g}")
    return "\n".join(lines) + "\n"


def _core_deck(title, header, cells, impedance, drives, body):
    return (
        f"* model block run: {title}\n" + header + cells + LEAVES["core"] + LEAVES["dacs"]
        + "vsupply vdd 0 {vdd}\n" + bench.HELD_OUTPUTS
        + "".join(drive_network(axis, impedance[axis], drives[axis]) for axis in bench.AXES)
        + body
    )


def core_small_signal(header, cells, workdir, impedance, axis):
    """Transconductance of one axis against its signed code, and the output admittance at full scale.

    Both ranges come from one session, as {"coarse": ..., "fine": ...}.
    """
    vdd = bench.vdd_value(header)
    drives = {name: f"vdrive_{name} src_{name} vcm dc 0 ac {1 if name == axis else 0}" for name in bench.AXES}
    full_scale = (63, 0) if axis == "i" else (0, 63)
    steps = []
    labels = []
    for scale, fine in RANGES.items():
        steps.append(bench.mode_steps(vdd, fine=fine) + f"alter vdrive_{axis} acmag = 1\nalter vsense_p acmag = 0\n")
        for code in SHAPE_CODES:
            codes = (code, 0) if axis == "i" else (0, code)
            steps.append(bench.code_steps(*codes, vdd))
            steps.append(f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}\n")
            label = f"t_{scale}_{code + 63}"
            steps.append(bench.echo_complex(label, f"(i(vsense_p) - i(vsense_n)) / (v({axis}) - v(vcm))"))
            steps.append("destroy all\n")
            labels.append(label)

        # output admittance at full scale, drive off
        steps.append(bench.code_steps(*full_scale, vdd))
        steps.append(f"alter vdrive_{axis} acmag = 0\nalter vsense_p acmag = 1\n")
        steps.append(f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}\n")
        steps.append(bench.echo_complex(f"y_out_{scale}", "i(vsense_p) / v(outp)"))
        steps.append("destroy all\n")
        steps.append("op\n" + f'echo "dc_tail_{scale} $&i(vsense_p) $&i(vsense_n)"\n' + "destroy all\n")
        labels.append(f"y_out_{scale}")

    body = bench.code_sources(0, 0) + bench.SOLVER + ".control\n" + "".join(steps) + ".endc\n.end\n"
    log = spice.run(_core_deck(f"{axis} small signal", header, cells, impedance, drives, body), workdir, f"core_{axis}")
    values = bench.parse_complex(log, labels)
    core = {}
    for scale in RANGES:
        match = re.search(rf"^dc_tail_{scale} (\S+) (\S+)$", log, re.M)
        if not match:
            raise spice.SimulationError(f"no full-scale DC current of the {scale} range in the {axis} core run")
        core[scale] = {
            "gain": {code: values[f"t_{scale}_{code + 63}"] for code in SHAPE_CODES},
            "y_out": values[f"y_out_{scale}"],
            "dc_full_scale": float(match.group(1)) + float(match.group(2)),
        }
    return core


def core_large_signal(header, cells, workdir, impedance, axis, amplitude, fine=0):
    """Transconductance of one axis at full scale for a gate amplitude `amplitude` (peak volts)."""
    omega = f"{OMEGA:.8g}"
    drives = {name: f"vdrive_{name} src_{name} vcm dc 0" for name in bench.AXES}
    drives[axis] = (
        f"bdrive_{axis} src_{axis} vcm v = {amplitude:.6g}*min(time/{bench.RAMP:g}, 1)*sin({omega}*time)"
    )
    name = f"core_{axis}_large" + ("_fine" if fine else "")
    body = (
        bench.code_sources(*((63, 0) if axis == "i" else (0, 63)), fine=fine) + bench.transient_lines("1e-5")
        + ".control\nrun\nlet current = i(vsense_p) - i(vsense_n)\n"
        + f"let gate = v({axis}) - v(vcm)\nlinearize current gate\n"
        + f"wrdata {name}_current.txt current\nwrdata {name}_gate.txt gate\n.endc\n.end\n"
    )
    spice.run(_core_deck(f"{axis} large signal", header, cells, impedance, drives, body), workdir, name)
    current = bench.read_fundamental(Path(workdir) / f"{name}_current.txt")
    gate = bench.read_fundamental(Path(workdir) / f"{name}_gate.txt")
    return current / gate, abs(gate)


# codes of each whole-chain run: one axis at full scale, or both in the fine range
CHAIN_CODES = {"i": (63, 0, 0), "q": (0, 63, 0), "fine": (63, 63, 1)}


def chain_gain(header, cells, workdir, axis, name=None):
    """Whole-chain canceller current per volt of tap at 0 dBm, at the codes of CHAIN_CODES[axis]."""
    name = name or f"chain_{axis}"
    i_code, q_code, fine = CHAIN_CODES[axis]
    deck = (
        f"* model agreement, whole chain, {axis}\n" + header + cells
        + bench.DUT + "\n" + "vsupply vdd 0 {vdd}\n" + bench.tx_source(FULL_SCALE_DBM) + bench.HELD_OUTPUTS
        + bench.code_sources(i_code, q_code, fine=fine) + bench.transient_lines("1e-5")
        + ".control\nrun\nlet current = i(vsense_p) - i(vsense_n)\nlet tapv = v(tap)\nlinearize current tapv\n"
        + f"wrdata {name}_current.txt current\nwrdata {name}_tap.txt tapv\n.endc\n.end\n"
    )
    spice.run(deck, workdir, name)
    current = bench.read_fundamental(Path(workdir) / f"{name}_current.txt")
    tap = bench.read_fundamental(Path(workdir) / f"{name}_tap.txt")
    return current / tap


# parameters

def tanh_gain(amplitude, knee, points=256):
    """Describing-function gain of knee*tanh(x/knee) for a sine of peak `amplitude`."""
    phase = 2.0 * math.pi * np.arange(points) / points
    wave = knee * np.tanh(amplitude * np.cos(phase) / knee)
    return abs(fundamental(wave, 1)) / amplitude


def compression_knee(amplitude, ratio):
    """Knee voltage of the tanh law whose gain at `amplitude` is `ratio` of its small-signal gain."""
    if not 0.0 < amplitude < 10.0:
        raise ModelError(f"gate amplitude {amplitude!r} V is not a usable drive")
    if not 0.5 < ratio <= 1.0:
        if 1.0 < ratio < 1.005:
            return 1e3
        raise ModelError(f"large-signal gain is {ratio:.4f} of the small-signal one, outside the tanh law")
    low, high = amplitude * 1e-2, amplitude * 1e4
    if tanh_gain(amplitude, high) < ratio:
        return high
    for _ in range(80):
        middle = math.sqrt(low * high)
        if tanh_gain(amplitude, middle) < ratio:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def load_weights(load, axis):
    """How far the gate load of `axis` has moved from code 0 towards 63, at each table code.

    The lower pair's gate capacitance rises steeply as its tail turns on, so the share is
    taken from the I or Q transfer measured at each code, projected on the full move.
    """
    corner = "10" if axis == "i" else "01"
    start = load["00"][f"h_{axis}"]
    full = load[corner][f"h_{axis}"] - start
    if abs(full) == 0:
        raise ModelError(f"the {axis} gate load does not move with the code")
    weights = {0: 0.0, 63: 1.0}
    for code in TABLE_CODES[1:-1]:
        move = load[f"{axis}{code}"][f"h_{axis}"] - start
        weights[code] = (move * full.conjugate()).real / abs(full) ** 2
    return weights


def range_parameters(load, core, large):
    """Card values of one range from its block runs, named without the range's suffix."""
    card = {}
    for axis in bench.AXES:
        for code, weight in load_weights(load, axis).items():
            if 0 < code < 63:
                card[f"w{axis}_{code}"] = weight
    for key in LOAD_CORNERS:
        y = load[key]["y_tap"]
        card[f"gtap_{key}"] = y.real
        card[f"ctap_{key}"] = y.imag / OMEGA
        for axis in bench.AXES:
            h = load[key][f"h_{axis}"]
            card[f"h{axis}_re_{key}"] = h.real
            card[f"h{axis}_im_{key}"] = h.imag
    y_out = []
    for axis in bench.AXES:
        gain = core[axis]["gain"]
        for code in TABLE_CODES:
            card[f"t{axis}_re_{code}"] = gain[code].real
            card[f"t{axis}_im_{code}"] = gain[code].imag
        rho = (gain[-63] - gain[0]) / (gain[63] - gain[0])
        card[f"rho{axis}_re"] = rho.real
        card[f"rho{axis}_im"] = rho.imag
        if axis in large:
            big, amplitude = large[axis]
            card[f"knee{axis}"] = compression_knee(amplitude, abs(big) / abs(gain[63]))
        card[f"idc{axis}"] = core[axis]["dc_full_scale"]
        y_out.append(core[axis]["y_out"])

    # an axis without its own large-signal run takes the other's knee
    measured = [axis for axis in bench.AXES if axis in large]
    if not measured:
        raise ModelError("no large-signal run gives the compression knee")
    for axis in bench.AXES:
        card.setdefault(f"knee{axis}", card[f"knee{measured[0]}"])
    mean_out = sum(y_out) / len(y_out)
    card["gout"] = max(mean_out.real, 0.0)
    card["cout"] = mean_out.imag / OMEGA
    return card


def parameters(load, core, large, vdd):
    """Model card values from the block runs of both ranges.

    `load`, `core` and `large` each hold a range's runs under "coarse" and "fine".
    """
    card = {"f0": FREQUENCY, "vth_scale": 0.02, "vdd_nominal": vdd}
    for scale, suffix in CARD_SUFFIX.items():
        if not all(isinstance(runs, dict) and scale in runs for runs in (load, core, large)):
            raise ModelError(f"the block runs of the {scale} range are missing")
        values = range_parameters(load[scale], core[scale], large[scale])
        card.update({name + suffix: value for name, value in values.items()})
    return card


def declared_parameters(source=SOURCE):
    """Names of the parameters that the Verilog-A model declares, several to a statement or one."""
    names = []
    for statement in re.findall(r"\bparameter\s+real\s+([^;]*);", Path(source).read_text()):
        for declaration in statement.split(","):
            match = re.match(r"\s*(\w+)\s*=", declaration)
            if not match:
                raise ModelError(f"unparsed parameter declaration {declaration.strip()!r} in {source}")
            names.append(match.group(1))
    if not names:
        raise ModelError(f"no parameters declared in {source}")
    return set(names)


def check_card(card, source=SOURCE):
    """A card must set every declared parameter to a finite number, and nothing else.

    A parameter left out would silently take its placeholder default in the model.
    """
    declared = declared_parameters(source)
    missing = sorted(declared - set(card))
    unknown = sorted(set(card) - declared)
    if missing or unknown:
        raise ModelError(f"model card lacks {missing} and sets undeclared {unknown}")
    bad = sorted(name for name, value in card.items()
                 if isinstance(value, (complex, bool)) or not math.isfinite(value))
    if bad:
        raise ModelError(f"model card values of {bad} are not finite real numbers")


# the model in ngspice

def compile_model(workdir):
    """Compile model/canceller.va with OpenVAF into the run folder."""
    if shutil.which("openvaf") is None:
        raise spice.SimulationError("openvaf is not on PATH")
    if not SOURCE.is_file():
        raise spice.SimulationError(f"no model source at {SOURCE}")
    target = Path(workdir).resolve() / "canceller.osdi"
    result = subprocess.run(
        ["openvaf", str(SOURCE), "-o", str(target)], capture_output=True, text=True, timeout=600
    )
    (Path(workdir) / "openvaf.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not target.is_file():
        raise spice.SimulationError(f"openvaf failed on {SOURCE}: {(result.stdout + result.stderr)[-400:]}")
    return target


def model_cells(card, osdi):
    """A `canceller` subcircuit made of the compiled model, for the benches' own decks."""
    check_card(card)
    values = " ".join(f"{key}={value:.9g}" for key, value in sorted(card.items()))
    ports = PORTS
    return (
        f".control\npre_osdi {osdi}\n.endc\n"
        f".model canceller_va canceller_va {values}\n"
        f".subckt canceller {ports}\nnmodel {ports} canceller_va\n.ends canceller\n"
    )


def two_tone_deck(header, cells, name, record_start, record_stop, step):
    """Two tones of -6 dBm each from the 50 ohm source, full-scale weights on both axes."""
    amplitude = tap_peak_volts(TONE_DBM)
    tones = " + ".join(f"sin({2 * math.pi * f:.8g}*time)" for f in TONE_FREQUENCIES)
    return (
        f"* model two-tone IM3\n" + header + cells + bench.DUT + "\n" + "vsupply vdd 0 {vdd}\n"
        + f"btx txsrc 0 v = {amplitude:.6g}*min(time/{bench.RAMP:g}, 1)*({tones})\nrtx txsrc tap 50\n"
        + bench.HELD_OUTPUTS + bench.code_sources(63, 63)
        + f".options reltol=1e-6\n.tran {step:.6g} {record_stop:.6g} {record_start:.6g} {step:.6g}\n"
        + ".control\nrun\nlet current = i(vsense_p) - i(vsense_n)\nlinearize current\n"
        + f"wrdata {name}.txt current\n.endc\n.end\n"
    )


def im3_dbc(samples, record_time):
    """IM3 against one tone, from a DFT over a record of whole periods of both tones."""
    values = np.asarray(samples, dtype=float)
    if values.ndim != 1 or values.size < 16 or not np.all(np.isfinite(values)):
        raise ModelError("the two-tone record is empty, short or not finite")
    cycles = record_time * TONE_SPACING
    if abs(cycles - round(cycles)) > 1e-6 or round(cycles) < 1:
        raise ModelError(f"the record of {record_time:g} s holds no whole period of the tone spacing")
    low, high = TONE_FREQUENCIES
    bins = {}
    for label, frequency in (("f1", low), ("f2", high), ("low", 2 * low - high), ("high", 2 * high - low)):
        periods = frequency * record_time
        if abs(periods - round(periods)) > 1e-6:
            raise ModelError(f"{frequency:g} Hz has no whole number of periods in the record")
        bins[label] = abs(dft_bin(values, int(round(periods))))
    tone = min(bins["f1"], bins["f2"])
    return db(max(bins["low"], bins["high"]) / tone)


def error_pct(value, reference):
    """|value - reference| / |reference| in percent, for complex gains."""
    value, reference = complex(value), complex(reference)
    if not (cmath.isfinite(value) and cmath.isfinite(reference)) or reference == 0:
        raise ModelError(f"no usable gain ({value}, {reference})")
    return 100.0 * abs(value - reference) / abs(reference)


def agreement_pct(model_gains, transistor_gains):
    """The larger over the axes of |g_model - g_transistors| / |g_transistors|, in percent."""
    if set(model_gains) != set(bench.AXES) or set(transistor_gains) != set(bench.AXES):
        raise ModelError("both axes are needed from the model and from the transistors")
    return max(error_pct(model_gains[axis], transistor_gains[axis]) for axis in bench.AXES)


# the bench

def block_parameters(header, cells, workdir, extra_jobs=None):
    """Run the block simulations at one corner and return the model card.

    `extra_jobs` run in the same pool, so the whole-chain transients of the agreement share
    the cores with the block runs; their results come back as the second value.
    """
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    load = network_load(header, cells, workdir)
    impedance = source_impedance(header, cells, workdir, load["vcm"])

    jobs = {("core", axis): partial(core_small_signal, header, cells, workdir, impedance, axis) for axis in bench.AXES}
    for scale, fine in RANGES.items():
        for axis, corner in (("i", "10"), ("q", "01")):
            if axis not in KNEE_AXES[scale]:
                continue
            full_scale = load[scale][corner]
            tap_volts = tap_peak_volts(FULL_SCALE_DBM) / abs(1.0 + 50.0 * full_scale["y_tap"])
            amplitude = abs(full_scale[f"h_{axis}"]) * tap_volts
            jobs["large", scale, axis] = partial(
                core_large_signal, header, cells, workdir, impedance, axis, amplitude, fine
            )
    jobs.update(extra_jobs or {})
    results = bench.run_all(jobs)

    core = {scale: {axis: results["core", axis][scale] for axis in bench.AXES} for scale in RANGES}
    large = {scale: {axis: results["large", scale, axis] for axis in KNEE_AXES[scale]} for scale in RANGES}
    card = parameters({scale: load[scale] for scale in RANGES}, core, large, bench.vdd_value(header))
    (workdir / "model_card.txt").write_text("".join(f"{key} = {value:.9g}\n" for key, value in sorted(card.items())))
    return card, {key: results[key] for key in (extra_jobs or {})}


def model_netlist(card, workdir):
    """The compiled model as a `canceller` subcircuit with this card."""
    return model_cells(card, compile_model(workdir))


def two_tone_im3(header, cells, workdir):
    step = 1.0 / (200 * max(TONE_FREQUENCIES))
    start = bench.RAMP + bench.SETTLE
    spice.run(two_tone_deck(header, cells, "two_tone", start, start + TONE_RECORD, step), workdir, "two_tone")
    path = Path(workdir) / "two_tone.txt"
    if not path.is_file():
        raise spice.SimulationError(f"missing waveform {path}")
    record = np.loadtxt(path, ndmin=2)
    if record.ndim != 2 or record.shape[1] < 2 or record.shape[0] < 16:
        raise spice.SimulationError(f"{path} is not a two-column record")
    uniform = np.linspace(start, start + TONE_RECORD, int(round(TONE_RECORD / step)), endpoint=False)
    return im3_dbc(np.interp(uniform, record[:, 0], record[:, 1]), TONE_RECORD)


def axis_figures(model_gains, transistor_gains):
    """Error vector of the worst axis and of each axis, with the transistors' gain magnitudes."""
    figures = {"model_error_pct": agreement_pct(model_gains, transistor_gains)}
    for axis in bench.AXES:
        figures[f"model_error_{axis}_pct"] = error_pct(model_gains[axis], transistor_gains[axis])
        figures[f"gain_{axis}_ms"] = float(abs(transistor_gains[axis]) * 1e3)
    return figures


def measure(workdir):
    """Coarse agreement axis by axis, fine agreement on both axes at once, all at 0 dBm.

    The fine figure takes one whole-chain transient with both axes at +63, which checks the
    fine tables and knees together for half the time of one run per axis.
    """
    header, cells = bench.cells_and_header()
    chain = {("chain", axis): partial(chain_gain, header, cells, workdir, axis) for axis in CHAIN_CODES}
    card, results = block_parameters(header, cells, workdir, chain)

    cells_model = model_netlist(card, workdir)
    runs = {axis: partial(chain_gain, header, cells_model, workdir, axis, f"model_{axis}") for axis in CHAIN_CODES}
    model_gains = bench.run_all(runs)

    figures = axis_figures(
        {axis: model_gains[axis] for axis in bench.AXES},
        {axis: results["chain", axis] for axis in bench.AXES},
    )
    figures["model_error_fine_pct"] = error_pct(model_gains["fine"], results["chain", "fine"])
    figures["gain_fine_ms"] = float(abs(results["chain", "fine"]) * 1e3)
    figures["im3_dbc"] = two_tone_im3(header, cells_model, workdir)
    return figures


def main(argv=None):
    return bench.command("model", __doc__, measure, argv)


if __name__ == "__main__":
    sys.exit(main())
