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
POINT = re.compile(r"point (\d+) (\S+) (\S+)")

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
# pins that every point sets itself: no nodeset, so as not to pull them the wrong way
CODE_NET = re.compile(r"v\((?:c_)?[iq]_(?:sign|mag\d)\)")

# Sessions of the map and of each refine round run at once, and so do the transients. CI
# runs the four corners at once on 8 cores, so two each; `make calibrate` runs one corner
# and gives it every core through the environment variable.
DEFAULT_JOBS = 2
JOBS_VARIABLE = "CALIBRATE_JOBS"


def ac_deck(header, cells, title, control, fixture=None, nodeset=""):
    """The AC bench with zero codes, `nodeset` lines and `control` lines."""
    return (
        f"* {title}\n" + header + cells + bench.DUT + "\n" + "vsupply vdd 0 {vdd}\n"
        + bench.tx_source(ac=True) + (read_fixture() if fixture is None else fixture)
        + bench.code_sources(0, 0, fine=0, en=1) + bench.SOLVER + AC_OPTIONS + nodeset
        + ".control\n" + control + ".endc\n.end\n"
    )


def warm_start(header, cells, workdir, fixture=None, source="calibrate"):
    """Nodeset lines of every named net at the zero-code operating point, found the slow way once."""
    workdir = Path(workdir)
    raw = workdir / START_RAW
    raw.unlink(missing_ok=True)
    control = f"op\nset filetype=ascii\nwrite {START_RAW} all\n"
    begun = time.monotonic()
    log = spice.run(ac_deck(header, cells, "calibration start point", control, fixture), workdir, "start_op")
    check_ops(log, "start_op")
    lines = nodeset_lines(read_operating_point(raw))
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


def nodeset_lines(values):
    """A .nodeset line for each net voltage; device-internal nodes and the code pins are left out."""
    lines = [
        f".nodeset {name}={value:.10g}"
        for name, value in values.items()
        if name.startswith("v(") and "#" not in name and not CODE_NET.fullmatch(name)
    ]
    if not lines:
        raise spice.SimulationError("the operating point holds no net voltage to start from")
    return "\n".join(lines) + "\n"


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


def ac_residuals(header, cells, workdir, name, pairs, fixture=None, report=None, jobs=1, nodeset=""):
    """Residual at 2.44 GHz per volt of source for each ((sign, magnitude), (sign, magnitude)) pair.

    The pairs are split in up to `jobs` sessions run at once, each starting its operating
    points from `nodeset`. `report(done, total)` is called as the points come out.
    """
    chunks = split_points(len(pairs), jobs)
    names = [name] if len(chunks) == 1 else [f"{name}_{part}" for part in range(len(chunks))]
    counters = [Path(workdir) / f"{session}.progress" for session in names]
    vdd = bench.vdd_value(header)
    runs = []
    for session, counter, indices in zip(names, counters, chunks):
        steps = point_steps([pairs[index] for index in indices], vdd, "v(tank_p) - v(tank_n)",
                            counter.name if report else None, indices)
        deck = ac_deck(header, cells, f"calibration AC {session}", steps, fixture, nodeset)
        runs.append(partial(spice.run, deck, workdir, session))

    def run_sessions():
        return list(bench.run_all(dict(enumerate(runs)), workers=len(runs)).values())

    logs = run_sessions() if report is None else watched(run_sessions, counters, len(pairs), report)
    values = []
    stepped = 0
    for session, log, indices in zip(names, logs, chunks):
        stepped += check_ops(log, f"AC run {session}")
        values.append(read_points(log, len(pairs), f"AC run {session}", indices))
    if stepped:
        progress(f"{name}: {stepped} of {len(pairs)} operating points needed gmin stepping")
    return list(merge_points(chunks, values, len(pairs), f"AC run {name}"))


def point_steps(states, vdd, expression, counter=None, indices=None):
    """Control lines of one AC session: each pair of (sign, magnitude) states, then `expression`.

    Each point is echoed as 'point N real imaginary', N from `indices` (0 up by default),
    and N is appended to `counter` when a progress file is wanted.
    """
    indices = range(len(states)) if indices is None else indices
    if len(indices) != len(states):
        raise ValueError(f"{len(indices)} point numbers for {len(states)} points")
    steps = []
    for index, pair in zip(indices, states):
        steps.append(bench.pin_steps(pair, vdd))
        steps.append(
            f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}\n"
            f"let point_re = real({expression})\n"
            f"let point_im = imag({expression})\n"
            f'echo "point {index} $&point_re $&point_im"\n'
            "destroy all\n"
        )
        if counter is not None:
            steps.append(f'echo "{index}" >> {counter}\n')
    return "".join(steps)


def read_points(log, count, name, indices=None):
    """The complex points of a session's log, in the order of `indices` (0 to count-1 by default).

    A missing, doubled, garbled or non-finite point, or one that the session does not hold, fails.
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
        try:
            value = complex(float(match.group(2)), float(match.group(3)))
        except ValueError:
            raise spice.SimulationError(f"{name}: unparsed line {line!r}") from None
        if not (math.isfinite(value.real) and math.isfinite(value.imag)):
            raise spice.SimulationError(f"{name}: point {index} is not finite")
        if index in found:
            raise spice.SimulationError(f"{name}: point {index} appears twice")
        found[index] = value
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


def map_pairs():
    """The map's 256 pairs: each signed code of I with Q at zero, then each of Q with I at zero."""
    zero = (0, 0)
    return [(code, zero) for code in signed_codes()] + [(zero, code) for code in signed_codes()]


def ac_map(header, cells, workdir, fixture=None, source="calibrate", jobs=1, nodeset=None):
    """Every signed code of each axis with the other at zero: 256 points in `jobs` sessions.

    `nodeset` is warm_start's, found here when not given.
    """
    if nodeset is None:
        nodeset = warm_start(header, cells, workdir, fixture, source)
    pairs = map_pairs()
    sessions = len(split_points(len(pairs), jobs))
    progress(f"AC map: {len(pairs)} points at {FREQUENCY / 1e9:g} GHz in {sessions} "
             f"session{'s' if sessions > 1 else ''} at once, started", source)
    begun = time.monotonic()
    report = every_share("AC map", len(pairs), source)
    values = np.array(ac_residuals(header, cells, workdir, "ac_map", pairs, fixture, report, jobs, nodeset))
    progress(f"AC map: done in {time.monotonic() - begun:.0f} s, leakage {abs(values[0]):.4g} V/V", source)
    return values[:128], values[128:]


def refine(header, cells, workdir, start, rounds=4, reach=3, fixture=None, jobs=1, nodeset=None):
    """Local search by direct AC runs around the mapped choice, `start`.

    The axis maps are taken with the other axis at zero, while the lower-pair gate load of
    one axis changes the drive of the other, so the sum of two map entries can be off by a
    few percent of the leakage. We settle the last codes by measuring pairs directly.
    `nodeset` is warm_start's, found here when not given.
    """
    if nodeset is None:
        nodeset = warm_start(header, cells, workdir, fixture)
    best = start
    residual = None
    for round_index in range(rounds):
        center = best
        values = [
            (center[0] + di, center[1] + dq)
            for di in range(-reach, reach + 1)
            for dq in range(-reach, reach + 1)
            if abs(center[0] + di) <= 63 and abs(center[1] + dq) <= 63
        ]
        progress(f"refine round {round_index + 1}: {len(values)} pairs around {pair_text(center)}")
        pairs = [(code_state(i), code_state(q)) for i, q in values]
        results = ac_residuals(
            header, cells, workdir, f"ac_refine_{round_index}", pairs, fixture, jobs=jobs, nodeset=nodeset
        )
        index = int(np.argmin(np.abs(results)))
        best, residual = values[index], results[index]
        progress(f"refine round {round_index + 1}: best {pair_text(best)}, residual {abs(residual):.4g} V/V")
        on_edge = max(abs(best[0] - center[0]), abs(best[1] - center[1])) == reach
        if not on_edge:
            break
    return best, residual


def code_state(code):
    return (1 if code < 0 else 0, abs(int(code)))


def pair_text(pair):
    return f"I {pair[0]:+d} Q {pair[1]:+d}"


# transients

# The output common mode, (v(outp)+v(outn))/2, is judged over 2 ns windows of the -10 dBm
# record with the chosen code: the first starts at the end of the 1 ns ramp, the last ends
# at the end of the record.
CM_WINDOW = 2e-9
CM_LEVEL = "m10"


def transient_residual(header, cells, workdir, name, i_code, q_code, dbm, fixture=None, common_mode=False):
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
        + bench.tx_source(dbm) + (read_fixture() if fixture is None else fixture)
        + bench.code_sources(i_code, q_code, fine=0, en=1)
        + bench.transient_lines("1e-5") + f".save {' '.join(nets)}\n"
        + ".control\n" + control + ".endc\n.end\n"
    )
    spice.run(deck, workdir, name)
    residual = bench.read_fundamental(Path(workdir) / f"{name}.txt")
    if not common_mode:
        return residual
    return residual, cm_swings(Path(workdir) / f"{name}_cm.txt")


def cm_swings(path, start=bench.RAMP, stop=bench.STOP, window=CM_WINDOW):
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
    step = bench.PERIOD / bench.POINTS_PER_PERIOD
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


def calibrate(workdir, fixture=DEFAULT_FIXTURE, jobs=DEFAULT_JOBS):
    load = load_fixture(fixture)
    header, cells = bench.cells_and_header()
    progress(f"corner {os.environ.get('SIGNOFF_CORNER', 'tt_27C_1v80')}, fixture {fixture}, run folder {workdir}, "
             f"{jobs} simulation{'s' if jobs > 1 else ''} at once")

    nodeset = warm_start(header, cells, workdir, load)
    i_map, q_map = ac_map(header, cells, workdir, load, jobs=jobs, nodeset=nodeset)
    leakage = i_map[0]
    i_choice, q_choice, _ = best_pair(i_map, q_map, leakage)
    share, angle = leak_share(i_map[63], q_map[63], leakage)
    mapped = (code_value(*i_choice), code_value(*q_choice))
    progress(f"map pick {pair_text(mapped)}, leakage at {share:.1f} % of full scale and {angle:.1f} deg")
    codes, predicted = refine(header, cells, workdir, mapped, fixture=load, jobs=jobs, nodeset=nodeset)

    figures = {"code_i": codes[0], "code_q": codes[1], "leak_fs_pct": share, "leak_angle_deg": angle}
    figures["predicted_db"] = rejection_db(leakage, predicted)
    runs = {}
    for level, dbm in LEVELS_DBM.items():
        for label, pair in (("zero", (0, 0)), ("code", codes)):
            name = f"tran_{label}_{level}"
            common_mode = (level, label) == (CM_LEVEL, "code")
            job = partial(transient_residual, header, cells, workdir, name, *pair, dbm, load, common_mode)
            runs[level, label] = partial(announced, name, job)
    residuals = bench.run_all(runs, workers=jobs)
    residuals[CM_LEVEL, "code"], (cm_start, cm_end) = residuals[CM_LEVEL, "code"]
    figures["cancel_db"] = rejection_db(residuals["m10", "zero"], residuals["m10", "code"])
    figures["cancel_m30_db"] = rejection_db(residuals["m30", "zero"], residuals["m30", "code"])
    figures["cancel_p0_db"] = rejection_db(residuals["p0", "zero"], residuals["p0", "code"])
    figures["prediction_error_db"] = abs(figures["cancel_db"] - figures["predicted_db"])
    figures["cm_start_mv"] = cm_start
    figures["cm_end_mv"] = cm_end
    return figures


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
        "as CI runs four corners at once on 8 cores)",
    )


def main(argv=None):
    return bench.command("calibrate", __doc__, calibrate, argv, options)


if __name__ == "__main__":
    sys.exit(main())
