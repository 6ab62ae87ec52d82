"""Calibration at one corner: AC map, code search and confirming transients."""

import argparse
import math
import os
import re
import sys
import threading
import time
from functools import partial
from pathlib import Path

import numpy as np

from . import bench, spice
from .fixture import DEFAULT as DEFAULT_FIXTURE, load as load_fixture, read as read_fixture
from .measure import FREQUENCY, rejection_db
from .search import best_pair, code_value, leak_share, signed_codes

LEVELS_DBM = {"m10": -10.0, "m30": -30.0, "p0": 0.0}

# seconds between looks at a running session's progress file
POLL = 2.0


def progress(text, source="calibrate"):
    # one write a line, so that lines from simulations run at once are not spliced
    sys.stderr.write(f"{source}: {text}\n")
    sys.stderr.flush()


# AC runs

# The map's sessions start every point's operating point from a nodeset of the zero-code
# operating point. From ngspice's own start each op failed plain Newton and went through
# dynamic gmin stepping (300 to 400 iterations, 96 % of a point's time); from the nodeset
# it takes 7 to 100. Newton from near the answer stops as soon as it meets the tolerance,
# which at the default reltol of 1e-3 left the DAC lines 0.3 % of full scale off the
# gmin-stepped answer, so the sessions tighten it to the transients' 1e-5.
AC_OPTIONS = ".options reltol=1e-5\n"
START_RAW = "start_op.raw"
# ngspice's last resort for a failed op is a short transient, whose end is not the DC
# solution here: the bias lines are filtered near 1 kHz. Such a point is refused.
TRANSIENT_OP = "transient op started"
GMIN_STEPPING = "starting dynamic gmin stepping"
# Pins that every point sets itself get no nodeset, and neither do the nets that sit at a
# rail in the start point: those are logic that the codes drive, and a nodeset at the
# zero-code level pulls them the wrong way. Leaving them out cut the points that needed
# gmin stepping at ss_n40C_1v62 from 13 to 8 of 44, and the session's time by a quarter.
CODE_NET = re.compile(r"v\((?:c_)?(?:[iq]_(?:sign|mag\d)|fine|en)\)")
RAIL_VOLTS = 0.05
POINT = re.compile(r"point (\d+)((?: \S+)+)")

# Sessions of the map and of each refine round run at once, and so do the transients. CI
# runs the corners at once on 8 cores, so two each; `make calibrate` runs one corner and
# gives it every core through the environment variable.
DEFAULT_JOBS = 2
JOBS_VARIABLE = "CALIBRATE_JOBS"

# ranges, by the level of the fine pin
RANGES = {0: "coarse", 1: "fine"}

# ISM band and its channel centres
BAND = (2.400e9, 2.4835e9)
CHANNEL_FIRST = 2.402e9
CHANNEL_STEP = 2e6
CHANNEL_COUNT = 40
CONFIRMED_CHANNELS = (2.402e9, 2.440e9, 2.480e9)
CHANNEL_REACH = 2
CHANNEL_TABLE = "channel_table.csv"

# A range whose best map pair leaves more than a tenth of the leakage is not refined, unless
# it is the better range: the refine moves a pick by a few percent of the leakage at most.
REFINE_FLOOR_DB = 20.0


class CalibrationError(ValueError):
    pass


def ac_deck(header, cells, title, control, fixture=None, nodeset=""):
    """The AC bench with zero codes, `nodeset` lines and `control` lines."""
    return (
        f"* {title}\n" + header + cells + bench.DUT + "\n" + "vsupply vdd 0 {vdd}\n"
        + bench.tx_source(ac=True) + (read_fixture() if fixture is None else fixture)
        + bench.code_sources(0, 0, fine=0, en=1) + bench.SOLVER + AC_OPTIONS + nodeset
        + ".control\n" + control + ".endc\n.end\n"
    )


def warm_start(header, cells, workdir, fixture=None, source="calibrate"):
    """Nodeset lines of the analog nets at the zero-code operating point, found the slow way once."""
    workdir = Path(workdir)
    raw = workdir / START_RAW
    raw.unlink(missing_ok=True)
    control = f"op\nset filetype=ascii\nwrite {START_RAW} all\n"
    begun = time.monotonic()
    log = spice.run(ac_deck(header, cells, "calibration start point", control, fixture), workdir, "start_op")
    check_ops(log, "start_op")
    lines = nodeset_lines(read_operating_point(raw), bench.vdd_value(header))
    progress(f"start point: zero-code operating point in {time.monotonic() - begun:.0f} s, "
             f"{len(lines.splitlines())} nets to start from", source)
    return lines


def read_operating_point(path):
    """{vector: value} of an ascii raw file of one real operating point."""
    path = Path(path)
    if not path.is_file():
        raise spice.SimulationError(f"missing operating point {path}")
    lines = path.read_text().splitlines()
    try:
        plot = next(line.split(":", 1)[1].strip() for line in lines if line.startswith("Plotname:"))
        count = int(next(line.split(":", 1)[1] for line in lines if line.startswith("No. Variables:")))
        points = int(next(line.split(":", 1)[1] for line in lines if line.startswith("No. Points:")))
        names_at = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError):
        raise spice.SimulationError(f"{path} is not an ascii raw file") from None
    if plot != "Operating Point" or points != 1:
        raise spice.SimulationError(f"{path} holds {plot!r} with {points} points, not one operating point")
    names = [line.split()[1] for line in lines[names_at:names_at + count]]
    fields = " ".join(lines[values_at:]).split()
    if len(names) != count or len(fields) != count + 1 or fields[0] != "0":
        raise spice.SimulationError(f"{path} holds {len(fields) - 1} values for {count} vectors")
    values = [float(field) for field in fields[1:]]
    if not all(math.isfinite(value) for value in values):
        raise spice.SimulationError(f"{path} holds a value that is not finite")
    return dict(zip(names, values))


def nodeset_lines(values, vdd):
    """A .nodeset line for each analog net; device-internal nodes, pins and nets at a rail are left out.

    A circuit whose nets all sit at a rail, as the Verilog-A model's do, gets no line.
    """
    nets = {name: value for name, value in values.items() if name.startswith("v(") and "#" not in name}
    if not nets:
        raise spice.SimulationError("the operating point holds no net voltage to start from")
    lines = [
        f".nodeset {name}={value:.10g}\n"
        for name, value in nets.items()
        if not CODE_NET.fullmatch(name) and abs(value) > RAIL_VOLTS and abs(value - vdd) > RAIL_VOLTS
    ]
    return "".join(lines)


def check_ops(log, name):
    """Refuse a session in which an operating point came from ngspice's transient fallback."""
    if TRANSIENT_OP in log.lower():
        raise spice.SimulationError(f"{name}: an operating point failed and came from a transient")
    return log.lower().count(GMIN_STEPPING)


def split_points(count, parts):
    """Indices 0 to count-1 in at most `parts` runs of consecutive points, as even as can be."""
    if count < 1 or parts < 1:
        raise ValueError(f"cannot split {count} points in {parts} parts")
    parts = min(parts, count)
    edges = [round(part * count / parts) for part in range(parts + 1)]
    return [list(range(edges[part], edges[part + 1])) for part in range(parts)]


def merge_points(chunks, values, count, name):
    """The `count` points in order from each chunk's indices and values; a missing or doubled point fails."""
    merged = {}
    for indices, chunk_values in zip(chunks, values, strict=True):
        if len(indices) != len(chunk_values):
            raise spice.SimulationError(f"{name}: a session gave {len(chunk_values)} values for {len(indices)} points")
        for index, value in zip(indices, chunk_values):
            if index in merged:
                raise spice.SimulationError(f"{name}: point {index} comes from two sessions")
            merged[index] = value
    if sorted(merged) != list(range(count)):
        raise spice.SimulationError(f"{name}: the sessions gave {len(merged)} of {count} points")
    return np.array([merged[index] for index in range(count)])


def ac_residuals(header, cells, workdir, name, pairs, fixture=None, report=None, jobs=1, nodeset="",
                 frequencies=None, fines=None):
    """Residual per volt of source for each ((sign, magnitude), (sign, magnitude)) pair.

    One value a pair at 2.44 GHz, or a row over `frequencies` when they are given. `fines`
    gives the fine pin's level for each pair (low by default). The pairs are split in up
    to `jobs` sessions run at once, each starting its operating points from `nodeset`.
    `report(done, total)` is called as the points come out.
    """
    if fines is not None and len(fines) != len(pairs):
        raise ValueError(f"{len(fines)} fine levels for {len(pairs)} pairs")
    width = None if frequencies is None else len(frequencies)
    chunks = split_points(len(pairs), jobs)
    names = [name] if len(chunks) == 1 else [f"{name}_{part}" for part in range(len(chunks))]
    counters = [Path(workdir) / f"{session}.progress" for session in names]
    vdd = bench.vdd_value(header)
    runs = []
    for session, counter, indices in zip(names, counters, chunks):
        steps = point_steps(
            [pairs[index] for index in indices], vdd, "v(tank_p) - v(tank_n)", counter.name if report else None,
            indices, frequencies, None if fines is None else [fines[index] for index in indices],
        )
        deck = ac_deck(header, cells, f"calibration AC {session}", steps, fixture, nodeset)
        runs.append(partial(spice.run, deck, workdir, session))

    def run_sessions():
        return list(bench.run_all(dict(enumerate(runs)), workers=len(runs)).values())

    logs = run_sessions() if report is None else watched(run_sessions, counters, len(pairs), report)
    values = []
    stepped = 0
    for session, log, indices in zip(names, logs, chunks):
        stepped += check_ops(log, f"AC run {session}")
        values.append(read_points(log, len(pairs), f"AC run {session}", indices, width))
    if stepped:
        progress(f"{name}: {stepped} of {len(pairs)} operating points needed gmin stepping")
    return merge_points(chunks, values, len(pairs), f"AC run {name}")


def ac_command(frequencies=None):
    """The ac card for one frequency, 2.44 GHz by default, or for evenly spaced `frequencies`."""
    frequencies = [FREQUENCY] if frequencies is None else [float(value) for value in frequencies]
    if not frequencies:
        raise ValueError("no frequency to run AC at")
    first, last = frequencies[0], frequencies[-1]
    if len(frequencies) > 1:
        step = (last - first) / (len(frequencies) - 1)
        even = all(abs(value - (first + index * step)) <= 1e-9 * last for index, value in enumerate(frequencies))
        if step <= 0 or not even:
            raise ValueError("AC frequencies must rise in even steps")
    return f"ac lin {len(frequencies)} {first:.10g} {last:.10g}\n"


def point_steps(states, vdd, expression, counter=None, indices=None, frequencies=None, fines=None):
    """Control lines of one AC session: each pair of (sign, magnitude) states, then `expression`.

    Each point is echoed as 'point N', the real parts over `frequencies` (2.44 GHz by default)
    and then the imaginary parts, N from `indices` (0 up by default). `fines` sets the fine
    pin before each point. N is appended to `counter` when a progress file is wanted.
    """
    indices = range(len(states)) if indices is None else indices
    if len(indices) != len(states):
        raise ValueError(f"{len(indices)} point numbers for {len(states)} points")
    if fines is not None and len(fines) != len(states):
        raise ValueError(f"{len(fines)} fine levels for {len(states)} points")
    analysis = ac_command(frequencies)
    steps = []
    for position, (index, pair) in enumerate(zip(indices, states)):
        steps.append(bench.pin_steps(pair, vdd))
        if fines is not None:
            steps.append(bench.mode_steps(vdd, fine=fines[position]))
        steps.append(
            analysis
            + f"let point_re = real({expression})\n"
            + f"let point_im = imag({expression})\n"
            + f"echo point {index} $&point_re $&point_im\n"
            + "destroy all\n"
        )
        if counter is not None:
            steps.append(f'echo "{index}" >> {counter}\n')
    return "".join(steps)


def read_points(log, count, name, indices=None, width=None):
    """The complex points of a session's log, in the order of `indices` (0 to count-1 by default).

    A point is one value, or a row of `width` values over frequency. A missing, doubled,
    garbled or non-finite point, or one that the session does not hold, fails.
    """
    expected = list(range(count)) if indices is None else list(indices)
    found = {}
    for line in log.splitlines():
        if not line.startswith("point "):
            continue
        match = POINT.fullmatch(line.strip())
        if not match:
            raise spice.SimulationError(f"{name}: unparsed line {line!r}")
        index = int(match.group(1))
        fields = match.group(2).split()
        if len(fields) != 2 * (width or 1):
            raise spice.SimulationError(f"{name}: point {index} holds {len(fields)} numbers, not {2 * (width or 1)}")
        try:
            numbers = [float(field) for field in fields]
        except ValueError:
            raise spice.SimulationError(f"{name}: unparsed line {line!r}") from None
        half = len(numbers) // 2
        value = np.array(numbers[:half]) + 1j * np.array(numbers[half:])
        if not np.all(np.isfinite(value)):
            raise spice.SimulationError(f"{name}: point {index} is not finite")
        if index in found:
            raise spice.SimulationError(f"{name}: point {index} appears twice")
        found[index] = value if width else complex(value[0])
    if sorted(found) != sorted(expected):
        raise spice.SimulationError(f"{name} gave {len(found)} of {len(expected)} points")
    return np.array([found[index] for index in expected])


def watched(job, counters, total, report):
    """Run `job` while passing on the count of lines that the sessions append to `counters`.

    spice.run returns the log only at the end, so each session also echoes each point's index
    into a file of its own, which we read while it runs. `counters` is a path or a list of them.
    """
    counters = [Path(counters)] if isinstance(counters, (str, Path)) else [Path(counter) for counter in counters]
    for counter in counters:
        counter.parent.mkdir(parents=True, exist_ok=True)
        counter.unlink(missing_ok=True)
    outcome = {}

    def target():
        try:
            outcome["log"] = job()
        except BaseException as error:
            outcome["error"] = error

    thread = threading.Thread(target=target, daemon=True)
    thread.start()
    # the counters are read once more after the job ends, because a fast job can end before
    # the first look and its last count would go unreported
    shown = 0
    while True:
        thread.join(POLL)
        done = sum(len(counter.read_text().split()) for counter in counters if counter.is_file())
        if done != shown:
            shown = done
            report(done, total)
        if not thread.is_alive():
            break
    if "error" in outcome:
        raise outcome["error"]
    return outcome["log"]


def every_share(label, total, source="calibrate", shares=8):
    """A reporter that prints the count at each eighth of the points, and the time taken so far."""
    start = time.monotonic()
    step = max(1, total // shares)
    last = 0

    def report(done, _total):
        nonlocal last
        if done // step > last // step or done == total:
            progress(f"{label}: {done} of {total} points, {time.monotonic() - start:.0f} s", source)
        last = done

    return report


# map and code search

def map_pairs():
    """The map's 256 pairs: each signed code of I with Q at zero, then each of Q with I at zero."""
    zero = (0, 0)
    return [(code, zero) for code in signed_codes()] + [(zero, code) for code in signed_codes()]


def ac_map(header, cells, workdir, fixture=None, source="calibrate", jobs=1, nodeset=None, frequencies=None,
           fines=(0,)):
    """Every signed code of each axis with the other at zero, in each range of `fines`, in one run.

    Returns {fine: (I map, Q map)}, each map holding 128 values, or 128 rows over
    `frequencies`. `nodeset` is warm_start's, found here when not given.
    """
    if nodeset is None:
        nodeset = warm_start(header, cells, workdir, fixture, source)
    fines = tuple(fines)
    pairs = map_pairs() * len(fines)
    levels = [fine for fine in fines for _ in map_pairs()]
    sessions = len(split_points(len(pairs), jobs))
    where = (f"{FREQUENCY / 1e9:g} GHz" if frequencies is None
             else f"{len(frequencies)} frequencies from {frequencies[0] / 1e9:.4g} to {frequencies[-1] / 1e9:.4g} GHz")
    ranges = " and ".join(RANGES[fine] for fine in fines)
    progress(f"AC map: {len(pairs)} points of the {ranges} range{'s' if len(fines) > 1 else ''} at {where} "
             f"in {sessions} session{'s' if sessions > 1 else ''} at once, started", source)
    begun = time.monotonic()
    report = every_share("AC map", len(pairs), source)
    values = ac_residuals(header, cells, workdir, "ac_map", pairs, fixture, report, jobs, nodeset, frequencies,
                          levels if fines != (0,) else None)
    leakage = values[0] if frequencies is None else values[0][len(frequencies) // 2]
    progress(f"AC map: done in {time.monotonic() - begun:.0f} s, leakage {abs(leakage):.4g} V/V", source)
    return {fine: (values[256 * k:256 * k + 128], values[256 * k + 128:256 * (k + 1)]) for k, fine in enumerate(fines)}


def range_picks(maps, column=None):
    """Each range's best map pair with its predicted residual, and the leakage, at one frequency.

    `maps` is ac_map's; `column` picks a frequency of a map over frequency. Returns
    ({fine: (signed code pair, predicted residual)}, leakage), the leakage being the coarse
    map's zero code.
    """
    picks = {}
    leakage = None
    for fine, (i_map, q_map) in maps.items():
        if column is not None:
            i_map, q_map = i_map[:, column], q_map[:, column]
        i_choice, q_choice, predicted = best_pair(i_map, q_map, i_map[0])
        picks[fine] = ((code_value(*i_choice), code_value(*q_choice)), predicted)
        if leakage is None or fine == 0:
            leakage = i_map[0]
    return picks, leakage


def ranges_to_refine(picks, leakage):
    """The ranges whose map picks are worth a refine: the best one, and any within REFINE_FLOOR_DB."""
    depths = {level: rejection_db(leakage, predicted) for level, (_, predicted) in picks.items()}
    best = max(depths, key=depths.get)
    return [level for level in picks if level == best or depths[level] >= REFINE_FLOOR_DB]


def window(center, reach):
    """Signed code pairs within `reach` of `center` on both axes."""
    return [
        (center[0] + di, center[1] + dq)
        for di in range(-reach, reach + 1)
        for dq in range(-reach, reach + 1)
        if abs(center[0] + di) <= 63 and abs(center[1] + dq) <= 63
    ]


def refine(header, cells, workdir, start, rounds=4, reach=3, fixture=None, jobs=1, nodeset=None, fine=0,
           frequency=None):
    """Local search by direct AC runs around the mapped choice, `start`, in the range `fine`.

    The axis maps are taken with the other axis at zero, while the lower-pair gate load of
    one axis changes the drive of the other, so the sum of two map entries can be off by a
    few percent of the leakage. We settle the last codes by measuring pairs directly.
    `nodeset` is warm_start's, found here when not given.
    """
    if nodeset is None:
        nodeset = warm_start(header, cells, workdir, fixture)
    frequencies = None if frequency is None else [frequency]
    label = f"{RANGES[fine]} refine"
    best = start
    residual = None
    for round_index in range(rounds):
        center = best
        values = window(center, reach)
        progress(f"{label} round {round_index + 1}: {len(values)} pairs around {pair_text(center)}")
        pairs = [(code_state(i), code_state(q)) for i, q in values]
        results = ac_residuals(
            header, cells, workdir, f"ac_refine_{RANGES[fine]}_{round_index}", pairs, fixture, jobs=jobs,
            nodeset=nodeset, frequencies=frequencies, fines=None if fine == 0 else [fine] * len(pairs),
        )
        if frequencies is not None:
            results = results[:, 0]
        index = int(np.argmin(np.abs(results)))
        best, residual = values[index], results[index]
        progress(f"{label} round {round_index + 1}: best {pair_text(best)}, residual {abs(residual):.4g} V/V")
        on_edge = max(abs(best[0] - center[0]), abs(best[1] - center[1])) == reach
        if not on_edge:
            break
    return best, residual


def refine_channels(header, cells, workdir, starts, frequencies, rounds=4, reach=CHANNEL_REACH, fixture=None,
                    jobs=1, nodeset=""):
    """Refine every channel's picks at once: each pair is run once over every frequency.

    `starts` maps (column of `frequencies`, fine) to a signed pair. Each round runs the
    pairs of every unsettled window that have not run yet, and each window takes its best
    pair at its own frequency. Returns {(column, fine): (pair, residual)} and every run
    {(fine, pair): row over frequency}.
    """
    best = {key: (tuple(pair), None) for key, pair in starts.items()}
    measured = {}
    unsettled = set(best)
    for round_index in range(rounds):
        wanted = sorted({
            (fine, pair) for column, fine in unsettled for pair in window(best[column, fine][0], reach)
        } - set(measured))
        progress(f"channel refine round {round_index + 1}: {len(unsettled)} windows, {len(wanted)} new pairs")
        if wanted:
            results = ac_residuals(
                header, cells, workdir, f"ac_channels_{round_index}",
                [(code_state(i), code_state(q)) for _, (i, q) in wanted], fixture,
                every_share(f"channel refine round {round_index + 1}", len(wanted)), jobs, nodeset, frequencies,
                [fine for fine, _ in wanted],
            )
            measured.update(zip(wanted, results))
        settled = set()
        for column, fine in unsettled:
            center = best[column, fine][0]
            pairs = window(center, reach)
            residuals = [measured[fine, pair][column] for pair in pairs]
            index = int(np.argmin(np.abs(residuals)))
            best[column, fine] = (pairs[index], residuals[index])
            if max(abs(pairs[index][0] - center[0]), abs(pairs[index][1] - center[1])) < reach:
                settled.add((column, fine))
        unsettled -= settled
        if not unsettled:
            break
    return best, measured


def code_state(code):
    return (1 if code < 0 else 0, abs(int(code)))


def pair_text(pair):
    return f"I {pair[0]:+d} Q {pair[1]:+d}"


# frequencies

def parse_frequency(text):
    """A frequency in Hz from '2.44e9', '2440M' or '2.44G'."""
    scale = {"k": 1e3, "m": 1e6, "g": 1e9}
    text = text.strip()
    number = text[:-2] if text.lower().endswith("hz") else text
    factor = scale.get(number[-1:].lower(), 1.0)
    number = number[:-1] if factor != 1.0 else number
    try:
        value = float(number) * factor
    except ValueError:
        raise CalibrationError(f"{text!r} is not a frequency") from None
    if not math.isfinite(value):
        raise CalibrationError(f"{text!r} is not a frequency")
    return value


def band_frequency(text):
    """A frequency inside the ISM band, for --frequency."""
    try:
        value = parse_frequency(text)
    except CalibrationError as error:
        raise argparse.ArgumentTypeError(str(error)) from None
    if not BAND[0] <= value <= BAND[1]:
        raise argparse.ArgumentTypeError(
            f"{value / 1e9:.6g} GHz is outside the band, {BAND[0] / 1e9:g} to {BAND[1] / 1e9:g} GHz"
        )
    return value


def channel_frequencies():
    """The 40 channel centres, 2.402 to 2.480 GHz in 2 MHz steps."""
    return [CHANNEL_FIRST + CHANNEL_STEP * index for index in range(CHANNEL_COUNT)]


def channel_list(text):
    """Channel centres for --channels: 'all', or frequencies separated by commas, each a channel centre."""
    if text == "all":
        return channel_frequencies()
    chosen = []
    for part in text.split(","):
        try:
            value = parse_frequency(part)
        except CalibrationError as error:
            raise argparse.ArgumentTypeError(str(error)) from None
        column = channel_column(value)
        if column is None:
            raise argparse.ArgumentTypeError(
                f"{value / 1e9:.6g} GHz is not a channel centre (2.402 to 2.480 GHz in 2 MHz steps)"
            )
        if channel_frequencies()[column] in chosen:
            raise argparse.ArgumentTypeError(f"channel {value / 1e9:.6g} GHz is named twice")
        chosen.append(channel_frequencies()[column])
    return sorted(chosen)


def channel_column(frequency):
    """The index of a channel centre among channel_frequencies(), or None."""
    index = round((frequency - CHANNEL_FIRST) / CHANNEL_STEP)
    if 0 <= index < CHANNEL_COUNT and abs(frequency - channel_frequencies()[index]) < 1e3:
        return index
    return None


# transients

# The output common mode, (v(outp)+v(outn))/2, is judged over 2 ns windows of the -10 dBm
# record with the chosen code: the first starts at the end of the 1 ns ramp, the last ends
# at the end of the record.
CM_WINDOW = 2e-9
CM_LEVEL = "m10"


def transient_residual(header, cells, workdir, name, i_code, q_code, dbm, fixture=None, common_mode=False, fine=0,
                       frequency=FREQUENCY):
    """Complex fundamental of the tank's differential voltage in a settled transient.

    Only the nets read are saved. With `common_mode` the outputs' common mode is also
    written, to `{name}_cm.txt`, and its swings (cm_swings) come back beside the residual.
    """
    nets = ["v(tank_p)", "v(tank_n)"] + (["v(outp)", "v(outn)"] if common_mode else [])
    control = f"run\nlinearize {' '.join(nets)}\nwrdata {name}.txt v(tank_p)-v(tank_n)\n"
    if common_mode:
        control += f"wrdata {name}_cm.txt (v(outp)+v(outn))/2\n"
    deck = (
        f"* calibration transient {name}\n" + header + cells + bench.DUT + "\n" + "vsupply vdd 0 {vdd}\n"
        + bench.tx_source(dbm, frequency=frequency) + (read_fixture() if fixture is None else fixture)
        + bench.code_sources(i_code, q_code, fine=fine, en=1)
        + bench.transient_lines("1e-5", frequency=frequency) + f".save {' '.join(nets)}\n"
        + ".control\n" + control + ".endc\n.end\n"
    )
    spice.run(deck, workdir, name)
    residual = bench.read_fundamental(Path(workdir) / f"{name}.txt")
    if not common_mode:
        return residual
    return residual, cm_swings(Path(workdir) / f"{name}_cm.txt", stop=bench.stop_time(frequency), frequency=frequency)


def cm_swings(path, start=bench.RAMP, stop=bench.STOP, window=CM_WINDOW, frequency=FREQUENCY):
    """Peak-to-peak in mV of a wrdata record of one signal over [start, start + window] and [stop - window, stop].

    A missing record, one with a gap, or one that does not cover both windows, fails.
    """
    path = Path(path)
    if not path.is_file():
        raise spice.SimulationError(f"missing waveform {path}")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] < 2 or data.shape[0] < 2:
        raise spice.SimulationError(f"{path} holds no record of a signal")
    times, values = data[:, 0], data[:, 1]
    if not np.all(np.isfinite(data[:, :2])):
        raise spice.SimulationError(f"{path} holds a value that is not finite")
    step = 1.0 / (frequency * bench.POINTS_PER_PERIOD)
    slack = step / 2
    if times[0] > start + slack or times[-1] < stop - slack:
        raise spice.SimulationError(
            f"{path} runs from {times[0] * 1e9:.3g} to {times[-1] * 1e9:.3g} ns, "
            f"short of {start * 1e9:.3g} to {stop * 1e9:.3g} ns"
        )
    if np.any(np.diff(times) <= 0) or np.max(np.diff(times)) > 1.5 * step:
        raise spice.SimulationError(f"{path} has a gap or is not in time order")
    swings = []
    for low, high in ((start, start + window), (stop - window, stop)):
        inside = values[(times >= low - slack) & (times <= high + slack)]
        swings.append(1e3 * float(np.ptp(inside)))
    return tuple(swings)


def announced(name, job):
    progress(f"transient {name}: started")
    begun = time.monotonic()
    result = job()
    residual = result[0] if isinstance(result, tuple) else result
    progress(f"transient {name}: done in {time.monotonic() - begun:.0f} s, residual {abs(residual):.4g} V")
    return result


# calibration of one channel

def calibrate(workdir, fixture=DEFAULT_FIXTURE, jobs=DEFAULT_JOBS, frequency=None, channels=None, table=None,
              levels=None):
    """The calibration at one frequency (2.44 GHz unless `frequency`), or a channel table with `channels`.

    `levels` picks the confirming transients' tap levels from LEVELS_DBM; -10 dBm is always run.
    """
    if channels is not None:
        return calibrate_channels(workdir, fixture, jobs, channels, table)
    if table is not None:
        raise CalibrationError("--table goes with --channels")
    load = load_fixture(fixture)
    header, cells = bench.cells_and_header()
    frequency = FREQUENCY if frequency is None else frequency
    progress(f"corner {os.environ.get('SIGNOFF_CORNER', 'tt_27C_1v80')}, fixture {fixture}, "
             f"{frequency / 1e9:.6g} GHz, run folder {workdir}, {jobs} simulation{'s' if jobs > 1 else ''} at once")

    nodeset = warm_start(header, cells, workdir, load)
    frequencies = None if frequency == FREQUENCY else [frequency]
    maps = ac_map(header, cells, workdir, load, jobs=jobs, nodeset=nodeset, frequencies=frequencies,
                  fines=tuple(RANGES))
    column = None if frequencies is None else 0
    picks, leakage = range_picks(maps, column)
    i_map, q_map = maps[0] if column is None else (maps[0][0][:, 0], maps[0][1][:, 0])
    share, angle = leak_share(i_map[63], q_map[63], i_map[0])
    progress(f"leakage at {share:.1f} % of the coarse full scale and {angle:.1f} deg")

    # Both ranges are refined, because a map pick near full scale can predict well and still
    # sit at the edge of its range once both axes run together.
    refined = {}
    chosen = ranges_to_refine(picks, leakage)
    for level, (pair, predicted) in picks.items():
        progress(f"{RANGES[level]} range: map pick {pair_text(pair)}, "
                 f"predicted cancellation {rejection_db(leakage, predicted):.1f} dB"
                 + ("" if level in chosen else ", not refined"))
        if level in chosen:
            refined[level] = refine(header, cells, workdir, pair, fixture=load, jobs=jobs, nodeset=nodeset,
                                    fine=level, frequency=None if frequencies is None else frequency)
    fine = min(refined, key=lambda level: abs(refined[level][1]))
    codes, predicted = refined[fine]
    progress(f"range {RANGES[fine]}, {pair_text(codes)}")

    figures = {"fine": fine, "code_i": codes[0], "code_q": codes[1], "leak_fs_pct": share, "leak_angle_deg": angle}
    for level, (_, residual) in picks.items():
        residual = refined[level][1] if level in refined else residual
        figures[f"predicted_{RANGES[level]}_db"] = rejection_db(leakage, residual)
    figures["predicted_db"] = rejection_db(leakage, predicted)
    runs = {}
    levels = LEVELS_DBM if levels is None else {name: LEVELS_DBM[name] for name in levels}
    for level, dbm in levels.items():
        for label, pair in (("zero", (0, 0)), ("code", codes)):
            name = f"tran_{label}_{level}"
            common_mode = (level, label) == (CM_LEVEL, "code")
            job = partial(transient_residual, header, cells, workdir, name, *pair, dbm, load, common_mode,
                          fine if label == "code" else 0, frequency)
            runs[level, label] = partial(announced, name, job)
    residuals = bench.run_all(runs, workers=jobs)
    residuals[CM_LEVEL, "code"], (cm_start, cm_end) = residuals[CM_LEVEL, "code"]
    figures["cancel_db"] = rejection_db(residuals["m10", "zero"], residuals["m10", "code"])
    for level, name in (("m30", "cancel_m30_db"), ("p0", "cancel_p0_db")):
        if level in levels:
            figures[name] = rejection_db(residuals[level, "zero"], residuals[level, "code"])
    figures["prediction_error_db"] = abs(figures["cancel_db"] - figures["predicted_db"])
    figures["cm_start_mv"] = cm_start
    figures["cm_end_mv"] = cm_end
    if frequencies is not None:
        figures["frequency_ghz"] = frequency / 1e9
    return figures


# channel table

def table_path(workdir, table=None):
    """Where the channel table goes, made writable before any simulation runs."""
    path = Path(table) if table is not None else Path(workdir) / CHANNEL_TABLE
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
        with path.open("w"):
            pass
    except OSError as error:
        raise CalibrationError(f"the channel table cannot be written at {path}: {error.strerror or error}") from None
    return path


def write_table(path, rows):
    """The channel table as CSV, one row a channel; an unconfirmed channel has no confirmed figure."""
    fields = ("frequency_ghz", "range", "code_i", "code_q", "predicted_db", "confirmed_db")
    lines = [",".join(fields)]
    for row in rows:
        confirmed = row.get("confirmed_db")
        lines.append(
            f"{row['frequency_ghz']:.3f},{RANGES[row['fine']]},{row['code_i']},{row['code_q']},"
            f"{row['predicted_db']:.2f},{'' if confirmed is None else f'{confirmed:.2f}'}"
        )
    try:
        Path(path).write_text("\n".join(lines) + "\n")
    except OSError as error:
        raise CalibrationError(f"the channel table cannot be written at {path}: {error.strerror or error}") from None


def calibrate_channels(workdir, fixture=DEFAULT_FIXTURE, jobs=DEFAULT_JOBS, channels=None, table=None):
    """A code pair for each channel centre: one AC map over the band, a refine and transients at the edges and centre."""
    channels = channel_frequencies() if channels is None else list(channels)
    grid = channel_frequencies()
    columns = []
    for frequency in channels:
        column = channel_column(frequency)
        if column is None:
            raise CalibrationError(f"{frequency / 1e9:.6g} GHz is not a channel centre")
        columns.append(column)
    path = table_path(workdir, table)
    load = load_fixture(fixture)
    header, cells = bench.cells_and_header()
    progress(f"corner {os.environ.get('SIGNOFF_CORNER', 'tt_27C_1v80')}, fixture {fixture}, {len(columns)} "
             f"channel{'s' if len(columns) > 1 else ''}, run folder {workdir}, table {path}, "
             f"{jobs} simulation{'s' if jobs > 1 else ''} at once")

    nodeset = warm_start(header, cells, workdir, load)
    maps = ac_map(header, cells, workdir, load, jobs=jobs, nodeset=nodeset, frequencies=grid, fines=tuple(RANGES))
    starts = {}
    leakages = {}
    for column in columns:
        picks, leakages[column] = range_picks(maps, column)
        starts.update({(column, level): picks[level][0] for level in ranges_to_refine(picks, leakages[column])})
    windows, measured = refine_channels(header, cells, workdir, starts, grid, fixture=load, jobs=jobs,
                                        nodeset=nodeset)
    best = {}
    for column in columns:
        fine = min((level for level in RANGES if (column, level) in windows),
                   key=lambda level: abs(windows[column, level][1]))
        best[column] = (fine, *windows[column, fine])

    confirmed = [column for column in columns if grid[column] in CONFIRMED_CHANNELS]
    runs = {}
    for column in confirmed:
        fine, pair, _ = best[column]
        for label, codes, level in (("zero", (0, 0), 0), ("code", pair, fine)):
            name = f"tran_{label}_{grid[column] / 1e6:.0f}"
            job = partial(transient_residual, header, cells, workdir, name, *codes, LEVELS_DBM["m10"], load, False,
                          level, grid[column])
            runs[column, label] = partial(announced, name, job)
    residuals = bench.run_all(runs, workers=jobs)

    rows = []
    for column in columns:
        fine, pair, residual = best[column]
        row = {"frequency_ghz": grid[column] / 1e9, "fine": fine, "code_i": pair[0], "code_q": pair[1],
               "predicted_db": rejection_db(leakages[column], residual)}
        if column in confirmed:
            row["confirmed_db"] = rejection_db(residuals[column, "zero"], residuals[column, "code"])
        rows.append(row)
    write_table(path, rows)
    progress(f"channel table: {len(rows)} channels written to {path}")
    return channel_figures(rows, best, measured, leakages, grid)


def channel_figures(rows, best, measured, leakages, grid):
    """Worst predicted and confirmed cancellation, and the centre channel's code at the band edges."""
    worst = min(rows, key=lambda row: row["predicted_db"])
    figures = {
        "channels": len(rows),
        "fine_channels": sum(row["fine"] for row in rows),
        "predicted_worst_db": worst["predicted_db"],
        "predicted_worst_ghz": worst["frequency_ghz"],
    }
    confirmed = [row for row in rows if "confirmed_db" in row]
    for row in confirmed:
        figures[f"cancel_{row['frequency_ghz'] * 1e3:.0f}_db"] = row["confirmed_db"]
    if confirmed:
        figures["cancel_channel_db"] = min(row["confirmed_db"] for row in confirmed)

    # the centre channel's code held at the edges, from the refine's AC runs
    centre, edges = channel_column(FREQUENCY), [channel_column(CONFIRMED_CHANNELS[0]), channel_column(CONFIRMED_CHANNELS[-1])]
    if centre in best and all(edge in leakages for edge in edges):
        fine, pair, _ = best[centre]
        figures["cancel_one_code_db"] = min(
            rejection_db(leakages[edge], measured[fine, pair][edge]) for edge in edges
        )
    return figures


def level_list(text):
    """Transient levels for --levels: dBm values among LEVELS_DBM, separated by commas."""
    names = {value: name for name, value in LEVELS_DBM.items()}
    chosen = {"m10"}
    for part in text.split(","):
        try:
            value = float(part)
        except ValueError:
            raise argparse.ArgumentTypeError(f"{part!r} is not a level in dBm") from None
        if value not in names:
            raise argparse.ArgumentTypeError(f"{value:g} dBm is not one of -10, -30 and 0 dBm")
        chosen.add(names[value])
    return [name for name in LEVELS_DBM if name in chosen]


def positive_jobs(text):
    try:
        jobs = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number") from None
    if jobs < 1:
        raise argparse.ArgumentTypeError(f"{jobs} is not a count of simulations")
    return jobs


def options(parser):
    parser.add_argument(
        "--fixture", default=str(DEFAULT_FIXTURE),
        help="LNA-output load and leakage network in the form of bench/fixture.spice",
    )
    parser.add_argument(
        "--jobs", type=positive_jobs, default=os.environ.get(JOBS_VARIABLE, str(DEFAULT_JOBS)),
        help=f"simulations at once: AC sessions and transients (default ${JOBS_VARIABLE}, else {DEFAULT_JOBS}, "
        "as CI runs the corners at once on 8 cores)",
    )
    mode = parser.add_mutually_exclusive_group()
    mode.add_argument(
        "--frequency", type=band_frequency,
        help="calibrate one channel at this frequency (2.44e9, 2440M or 2.44G), 2.400 to 2.4835 GHz",
    )
    mode.add_argument(
        "--channels", type=channel_list, nargs="?", const="all",
        help="a channel table: every channel centre from 2.402 to 2.480 GHz, or those listed (2.402G,2.44G)",
    )
    parser.add_argument("--table", help=f"where --channels writes its table (default RUN_FOLDER/{CHANNEL_TABLE})")
    parser.add_argument(
        "--levels", type=level_list,
        help="tap levels of the confirming transients, from -10, -30 and 0 dBm (default all three; -10 always runs)",
    )


def main(argv=None):
    return bench.command("calibrate", __doc__, calibrate, argv, options)


if __name__ == "__main__":
    sys.exit(main())
