"""Calibration at one corner: AC map, code search and confirming transients."""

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
from .measure import FREQUENCY, rejection_db
from .search import best_pair, code_value, leak_share, signed_codes

LEVELS_DBM = {"m10": -10.0, "m30": -30.0, "p0": 0.0}
DEFAULT_FIXTURE = spice.ROOT / "bench" / "fixture.spice"
POINT = re.compile(r"point (\d+) (\S+) (\S+)")
SENSE_SOURCES = {"vsense_p": ("tank_p", "outp"), "vsense_n": ("tank_n", "outn")}

# fewest fields of each element a fixture may hold, its name included
ELEMENT_FIELDS = {
    "b": 4, "c": 4, "d": 4, "e": 4, "f": 5, "g": 4, "h": 5, "i": 3,
    "k": 4, "l": 4, "m": 6, "q": 5, "r": 4, "t": 5, "v": 3, "x": 2,
}
FIXTURE_CARDS = {".subckt", ".ends", ".param", ".model", ".func"}
BENCH_ELEMENTS = {"xdut", "vsupply", "vtx", "rtx", "btx"}

# seconds between looks at a running session's progress file
POLL = 2.0


class FixtureError(ValueError):
    pass


def progress(text, source="calibrate"):
    print(f"{source}: {text}", file=sys.stderr, flush=True)


# bench load

def load_fixture(path):
    """Text of a user's LNA-output load and leakage network, refused unless the decks can take it."""
    path = Path(path)
    if not path.is_file():
        raise FixtureError(f"no fixture file at {path}")
    text = bench.fixture(path)
    check_fixture(text, str(path))
    return text


def check_fixture(text, source="fixture"):
    elements = {}
    depth = 0
    for number, fields in fixture_cards(text, source):
        where = f"{source} line {number}"
        card = fields[0].lower()
        if card.startswith("."):
            if card not in FIXTURE_CARDS:
                raise FixtureError(f"{where}: a fixture cannot hold {fields[0]}")
            if card == ".subckt":
                depth += 1
            elif card == ".ends":
                if depth == 0:
                    raise FixtureError(f"{where}: .ends without .subckt")
                depth -= 1
            continue
        letter = card[0]
        if letter not in ELEMENT_FIELDS:
            raise FixtureError(f"{where}: {fields[0]} is not an element a fixture may hold")
        if len(fields) < ELEMENT_FIELDS[letter]:
            raise FixtureError(f"{where}: {fields[0]} has {len(fields)} fields, fewer than {ELEMENT_FIELDS[letter]}")
        if depth:
            continue
        if card in elements:
            raise FixtureError(f"{where}: {fields[0]} is defined twice")
        if card in BENCH_ELEMENTS or card.startswith(("vc_", "rc_")):
            raise FixtureError(f"{where}: {fields[0]} has the name of a bench element")
        elements[card] = element_nodes(letter, [field.lower() for field in fields])
    if depth:
        raise FixtureError(f"{source}: .subckt without .ends")

    for name, nodes in SENSE_SOURCES.items():
        if name not in elements:
            raise FixtureError(f"{source}: no sense source {name}")
        if tuple(elements[name][:2]) != nodes:
            raise FixtureError(f"{source}: {name} must run from {nodes[0]} to {nodes[1]}")
    load = [nodes for name, nodes in elements.items() if name not in SENSE_SOURCES]
    for node in ("tank_p", "tank_n", "tap"):
        if not any(node in nodes for nodes in load):
            raise FixtureError(f"{source}: no element but the sense sources is connected to {node}")


def fixture_cards(text, source="fixture"):
    """(line number, fields) of each card, comments dropped and continuations joined."""
    cards = []
    for number, line in enumerate(text.splitlines(), 1):
        line = re.split(r";|\s\$", line, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not cards:
                raise FixtureError(f"{source} line {number}: a continuation with nothing before it")
            cards[-1][1].extend(line[1:].split())
        else:
            cards.append((number, line.split()))
    return cards


def element_nodes(letter, fields):
    if letter == "k":
        return []
    if letter == "x":
        return [field for field in fields[1:-1] if "=" not in field]
    count = {"e": 4, "g": 4, "m": 4, "q": 3, "t": 4}.get(letter, 2)
    return fields[1:1 + count]


# AC runs

def ac_residuals(header, cells, workdir, name, pairs, fixture=None, report=None):
    """Residual at 2.44 GHz per volt of source for each ((sign, magnitude), (sign, magnitude)) pair.

    `report(done, total)` is called as the points come out of the session.
    """
    counter = Path(workdir) / f"{name}.progress"
    steps = point_steps(pairs, bench.vdd_value(header), "v(tank_p) - v(tank_n)", counter.name if report else None)
    deck = (
        f"* calibration AC {name}\n" + header + cells + bench.DUT + "\n" + "vsupply vdd 0 {vdd}\n"
        + bench.tx_source(ac=True) + (bench.fixture() if fixture is None else fixture)
        + bench.code_sources(0, 0, fine=0, en=1) + bench.SOLVER
        + ".control\n" + steps + ".endc\n.end\n"
    )
    if report is None:
        log = spice.run(deck, workdir, name)
    else:
        log = watched(partial(spice.run, deck, workdir, name), counter, len(pairs), report)
    return list(read_points(log, len(pairs), f"AC run {name}"))


def point_steps(states, vdd, expression, counter=None):
    """Control lines of one AC session: each pair of (sign, magnitude) states, then `expression`.

    Each point is echoed as 'point N real imaginary', and its index is appended to `counter`
    when a progress file is wanted.
    """
    steps = []
    for index, pair in enumerate(states):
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


def read_points(log, count, name):
    """The `count` complex points of a session's log, in order; a missing, doubled or garbled point fails."""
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
    if sorted(found) != list(range(count)):
        raise spice.SimulationError(f"{name} gave {len(found)} of {count} points")
    return np.array([found[index] for index in range(count)])


def watched(job, counter, total, report):
    """Run `job` while passing on the count of lines that the session appends to `counter`.

    spice.run returns the log only at the end, so the session also echoes each point's index
    into a file of its own, which we read while it runs.
    """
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
    shown = 0
    while thread.is_alive():
        thread.join(POLL)
        done = len(counter.read_text().split()) if counter.is_file() else 0
        if done != shown:
            shown = done
            report(done, total)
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


def ac_map(header, cells, workdir, fixture=None, source="calibrate"):
    """Every signed code of each axis with the other at zero: 256 points in one session."""
    zero = (0, 0)
    pairs = [(code, zero) for code in signed_codes()] + [(zero, code) for code in signed_codes()]
    progress(f"AC map: {len(pairs)} points at {FREQUENCY / 1e9:g} GHz in one session, started", source)
    start = time.monotonic()
    report = every_share("AC map", len(pairs), source)
    values = np.array(ac_residuals(header, cells, workdir, "ac_map", pairs, fixture, report))
    progress(f"AC map: done in {time.monotonic() - start:.0f} s, leakage {abs(values[0]):.4g} V/V", source)
    return values[:128], values[128:]


def refine(header, cells, workdir, start, rounds=4, reach=3, fixture=None):
    """Local search by direct AC runs around the mapped choice.

    The axis maps are taken with the other axis at zero, while the lower-pair gate load of
    one axis changes the drive of the other, so the sum of two map entries can be off by a
    few percent of the leakage. We settle the last codes by measuring pairs directly.
    """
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
        results = ac_residuals(header, cells, workdir, f"ac_refine_{round_index}", pairs, fixture)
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

def transient_residual(header, cells, workdir, name, i_code, q_code, dbm, fixture=None):
    """Complex fundamental of the tank's differential voltage in a settled transient."""
    deck = (
        f"* calibration transient {name}\n" + header + cells + bench.DUT + "\n" + "vsupply vdd 0 {vdd}\n"
        + bench.tx_source(dbm) + (bench.fixture() if fixture is None else fixture)
        + bench.code_sources(i_code, q_code, fine=0, en=1)
        + bench.transient_lines("1e-5")
        + ".control\nrun\nlinearize v(tank_p) v(tank_n)\n"
        + f"wrdata {name}.txt v(tank_p)-v(tank_n)\n.endc\n.end\n"
    )
    spice.run(deck, workdir, name)
    return bench.read_fundamental(Path(workdir) / f"{name}.txt")


def announced(name, job):
    progress(f"transient {name}: started")
    start = time.monotonic()
    result = job()
    progress(f"transient {name}: done in {time.monotonic() - start:.0f} s, residual {abs(result):.4g} V")
    return result


def calibrate(workdir, fixture=DEFAULT_FIXTURE):
    load = load_fixture(fixture)
    header, cells = bench.cells_and_header()
    progress(f"corner {os.environ.get('SIGNOFF_CORNER', 'tt_27C_1v80')}, fixture {fixture}, run folder {workdir}")

    i_map, q_map = ac_map(header, cells, workdir, load)
    leakage = i_map[0]
    i_choice, q_choice, _ = best_pair(i_map, q_map, leakage)
    share, angle = leak_share(i_map[63], q_map[63], leakage)
    mapped = (code_value(*i_choice), code_value(*q_choice))
    progress(f"map pick {pair_text(mapped)}, leakage at {share:.1f} % of full scale and {angle:.1f} deg")
    codes, predicted = refine(header, cells, workdir, mapped, fixture=load)

    figures = {"code_i": codes[0], "code_q": codes[1], "leak_fs_pct": share, "leak_angle_deg": angle}
    figures["predicted_db"] = rejection_db(leakage, predicted)
    jobs = {}
    for level, dbm in LEVELS_DBM.items():
        for label, pair in (("zero", (0, 0)), ("code", codes)):
            name = f"tran_{label}_{level}"
            job = partial(transient_residual, header, cells, workdir, name, *pair, dbm, load)
            jobs[level, label] = partial(announced, name, job)
    residuals = bench.run_all(jobs)
    figures["cancel_db"] = rejection_db(residuals["m10", "zero"], residuals["m10", "code"])
    figures["cancel_m30_db"] = rejection_db(residuals["m30", "zero"], residuals["m30", "code"])
    figures["cancel_p0_db"] = rejection_db(residuals["p0", "zero"], residuals["p0", "code"])
    figures["prediction_error_db"] = abs(figures["cancel_db"] - figures["predicted_db"])
    return figures


def options(parser):
    parser.add_argument(
        "--fixture", default=str(DEFAULT_FIXTURE),
        help="LNA-output load and leakage network in the form of bench/fixture.spice",
    )


def main(argv=None):
    return bench.command("calibrate", __doc__, calibrate, argv, options)


if __name__ == "__main__":
    sys.exit(main())
