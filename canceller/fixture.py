"""Bench loads: the generator of the three bench fixtures, and the reader and checker of any fixture."""

import argparse
import cmath
import math
import re
from pathlib import Path

from . import bench, spice
from .measure import FREQUENCY

BENCH = spice.ROOT / "bench"
DEFAULT = BENCH / "fixture.spice"
WEAK = BENCH / "fixture_weak.spice"
DELAY = BENCH / "fixture_delay.spice"

CORNER = "tt_27C_1v80"
TANK_OHMS = 400.0
TANK_Q = 8.0
OMEGA = 2.0 * math.pi * FREQUENCY
BLOCK_FARADS = 100e-12

# leakage of each fixture, share of full scale and angle between the I and Q weights
LEAK_SHARE = 0.70
LEAK_ANGLE_DEG = 30.0
WEAK_SHARE = 0.10
WEAK_ANGLE_DEG = 50.0
DELAY_SHARE = 0.50
DELAY_ANGLE_DEG = 20.0

# delayed coupling path
LINE_DELAY = 1e-9
LINE_OHMS = 50.0

DESCRIPTIONS = {
    DEFAULT: "Bench load: output sense sources, LNA-output tank and the passive leakage network.",
    WEAK: (
        f"Bench load with a weak leakage, {WEAK_SHARE * 100:g} % of the weaker axis's full scale "
        f"at {WEAK_ANGLE_DEG:g} degrees."
    ),
    DELAY: (
        f"Bench load with a leakage delayed by {LINE_DELAY * 1e9:g} ns, as through an antenna and a duplexer, "
        f"{DELAY_SHARE * 100:g} % of the weaker axis's full scale at {DELAY_ANGLE_DEG:g} degrees."
    ),
}

# checks of a user's file
SENSE_SOURCES = {"vsense_p": ("tank_p", "outp"), "vsense_n": ("tank_n", "outn")}
# fewest fields of each element a fixture may hold, its name included
ELEMENT_FIELDS = {
    "b": 4, "c": 4, "d": 4, "e": 4, "f": 5, "g": 4, "h": 5, "i": 3,
    "k": 4, "l": 4, "m": 6, "q": 5, "r": 4, "t": 5, "v": 3, "x": 2,
}
DOT_CARDS = {".subckt", ".ends", ".param", ".model", ".func"}
# A behavioural controlled source reads its nodes in an expression, so a fixture that
# reaches the tap only through one is still connected to it.
BEHAVIOURAL = re.compile(r"(value|vol|cur)\s*=")
POLYNOMIAL = re.compile(r"poly\((\d+)\)$")
VOLTAGE_PROBE = re.compile(r"\bv\(\s*([^\s,()]+)\s*(?:,\s*([^\s,()]+)\s*)?\)")
BENCH_ELEMENTS = {"xdut", "vsupply", "vtx", "rtx", "btx"}


class FixtureError(ValueError):
    pass


# reading and checking

def read(path=None):
    """Text of a fixture, bench/fixture.spice by default."""
    return Path(path or DEFAULT).read_text()


def load(path):
    """Text of a fixture file, refused unless the benches' decks can take it."""
    path = Path(path)
    if not path.is_file():
        raise FixtureError(f"no fixture file at {path}")
    text = read(path)
    check(text, str(path))
    return text


def check(text, source="fixture"):
    elements = {}
    depth = 0
    for number, fields in cards(text, source):
        where = f"{source} line {number}"
        card = fields[0].lower()
        if card.startswith("."):
            if card not in DOT_CARDS:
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
    others = [nodes for name, nodes in elements.items() if name not in SENSE_SOURCES]
    for node in ("tank_p", "tank_n", "tap"):
        if not any(node in nodes for nodes in others):
            raise FixtureError(f"{source}: no element but the sense sources is connected to {node}")


def cards(text, source="fixture"):
    """(line number, fields) of each card, comments dropped and continuations joined."""
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        line = re.split(r";|\s\$", line, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not found:
                raise FixtureError(f"{source} line {number}: a continuation with nothing before it")
            found[-1][1].extend(line[1:].split())
        else:
            found.append((number, line.split()))
    return found


def element_nodes(letter, fields):
    if letter == "k":
        return []
    if letter == "x":
        return [field for field in fields[1:-1] if "=" not in field]
    if letter == "b" or (letter in "eg" and BEHAVIOURAL.match(" ".join(fields[3:]))):
        return fields[1:3] + probed_nodes(" ".join(fields[3:]))
    polynomial = POLYNOMIAL.match(fields[3]) if letter in "eg" else None
    if polynomial:
        return fields[1:3] + fields[4:4 + 2 * int(polynomial.group(1))]
    count = {"e": 4, "g": 4, "m": 4, "q": 3, "t": 4}.get(letter, 2)
    return fields[1:1 + count]


def probed_nodes(expression):
    """Nodes whose voltage an expression reads, as v(a) or v(a, b)."""
    return [node for pair in VOLTAGE_PROBE.findall(expression) for node in pair if node]


# sizing

def tank_inductance():
    """Differential inductance for a Q of 8 across the differential resistor."""
    return TANK_OHMS / (TANK_Q * OMEGA)


def sizing_deck(header, cells, body, probes):
    prints = "\n".join(f'echo "{name} $&re_{name} $&im_{name}"' for name in probes)
    lets = "\n".join(
        f"let re_{name} = real({expr})\nlet im_{name} = imag({expr})" for name, expr in probes.items()
    )
    return (
        "* fixture sizing\n" + header + cells + bench.DUT + "\n" + "vsupply vdd 0 {vdd}\n" + body
        + ".control\n"
        + f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}\n"
        + lets + "\n" + prints + "\n.endc\n.end\n"
    )


def full_scale_gains(header, cells, workdir):
    """Canceller current per volt of TX source at full scale on each axis, outputs held."""
    gains = {}
    for axis, codes in (("i", (63, 0)), ("q", (0, 63))):
        body = bench.tx_source(ac=True) + bench.HELD_OUTPUTS + bench.code_sources(*codes)
        probes = {"g": "i(vsense_p) - i(vsense_n)", "tap": "v(tap)"}
        log = spice.run(sizing_deck(header, cells, body, probes), workdir, f"gain_{axis}")
        values = bench.parse_complex(log, probes)
        gains[axis] = values["g"]
        gains["tap"] = values["tap"]
    return gains


def full_scale_target(gains, share, angle_deg):
    """Canceller current that cancels a leakage at `share` of each axis's own full scale."""
    angle = math.radians(angle_deg)
    return share * (math.cos(angle) * gains["i"] + math.sin(angle) * gains["q"])


def weaker_target(gains, share, angle_deg):
    """Canceller current at `share` of the weaker axis's full scale, `angle_deg` from the I weight towards the Q."""
    angle = math.radians(angle_deg)
    weaker = min(abs(gains["i"]), abs(gains["q"]))
    direction = math.cos(angle) * gains["i"] / abs(gains["i"]) + math.sin(angle) * gains["q"] / abs(gains["q"])
    return share * weaker * direction


def weights(target, gains):
    """Real weights (a, b) of full scale that give `target` = a g_i + b g_q."""
    d_i, d_q = gains["i"], gains["q"]
    determinant = d_i.real * d_q.imag - d_i.imag * d_q.real
    if abs(determinant) < 1e-30:
        raise ValueError("the I and Q full-scale gains are parallel")
    a = (target.real * d_q.imag - target.imag * d_q.real) / determinant
    b = (d_i.real * target.imag - d_i.imag * target.real) / determinant
    return a, b


def line_transfer(frequency=FREQUENCY):
    """Voltage at the far end of the matched line per volt of tap."""
    return 0.5 * cmath.exp(-2j * math.pi * frequency * LINE_DELAY)


def leakage_elements(admittance):
    """Series R with C or L, and the tank side, that pass `admittance` from tap to tank."""
    impedance = 1.0 / admittance
    side = "p"
    if impedance.real < 0:
        impedance, side = -impedance, "n"
    reactance = impedance.imag + 1.0 / (OMEGA * BLOCK_FARADS)
    if reactance < 0:
        reactive = ("c", -1.0 / (OMEGA * reactance))
    else:
        reactive = ("l", reactance / OMEGA)
    return impedance.real, reactive, side


def leakage_lines(resistance, reactive, side, source="tap"):
    kind, value = reactive
    return (
        f"rleak {source} leak_a {resistance:.6g}\n"
        f"cleak_block leak_a leak_b {BLOCK_FARADS:g}\n"
        f"{kind}leak leak_b tank_{side} {value:.6g}\n"
    )


def line_lines():
    return (
        "ebuffer_in line_drive 0 tap 0 1\n"
        f"rline_source line_drive line_a {LINE_OHMS:g}\n"
        f"tline line_a 0 line_b 0 z0={LINE_OHMS:g} td={LINE_DELAY:g}\n"
        f"rline_load line_b 0 {LINE_OHMS:g}\n"
        "ebuffer_out leak_in 0 line_b 0 1\n"
    )


def cancelling_current(path, gains):
    """Canceller current that cancels the leakage of a generated fixture."""
    if path == DEFAULT:
        return full_scale_target(gains, LEAK_SHARE, LEAK_ANGLE_DEG)
    if path == WEAK:
        return weaker_target(gains, WEAK_SHARE, WEAK_ANGLE_DEG)
    if path == DELAY:
        return weaker_target(gains, DELAY_SHARE, DELAY_ANGLE_DEG)
    raise ValueError(f"no fixture is generated at {path}")


def leakage_text(path, gains):
    """Leakage section of a generated fixture, sized from the full-scale gains and the unloaded tap."""
    # The leakage path's short-circuit current must equal the canceller current it is
    # cancelled by. Both scale alike with the tap's loading, so the unloaded tap serves.
    current = cancelling_current(path, gains)
    if path != DELAY:
        return (
            "\n* leakage network from the tap, DC blocked as the real coupling path is\n"
            + leakage_lines(*leakage_elements(current / gains["tap"]))
        )
    admittance = current / (gains["tap"] * line_transfer())
    return (
        f"\n* coupling path: buffer, {LINE_OHMS:g} ohm line of {LINE_DELAY * 1e9:g} ns matched at both ends, "
        "buffer, then the leakage network\n"
        "* The buffers and the line are ideal because they stand for the board, as the tank does.\n"
        + line_lines() + leakage_lines(*leakage_elements(admittance), source="leak_in")
    )


def fixture_text(path, leak_text, capacitance, inductance, core=None):
    command = "python3 -m canceller.fixture" + (f" --core {core}" if core else "")
    return (
        f"* Generated by `make fixture` ({command}); edit the generator, not this file.\n"
        f"* {DESCRIPTIONS[path]}\n"
        "\n* sense sources, canceller current is i(vsense_p) - i(vsense_n)\n"
        "vsense_p tank_p outp 0\n"
        "vsense_n tank_n outn 0\n"
        f"\n* LNA-output tank, {TANK_OHMS:g} ohm differential, Q of {TANK_Q:g}, tuned with the canceller attached\n"
        f"ltank_p vdd tank_p {inductance / 2:.6g}\n"
        f"ltank_n vdd tank_n {inductance / 2:.6g}\n"
        f"rtank tank_p tank_n {TANK_OHMS:g}\n"
        f"ctank tank_p tank_n {capacitance:.6g}\n"
        + leak_text
    )


def tank_capacitance(header, cells, workdir, leak_text, inductance, name="tank"):
    """Differential tank capacitance that resonates with the rest at 2.44 GHz."""
    body = (
        "vtx txsrc 0 dc 0\nrtx txsrc tap 50\n"
        "vsense_p tank_p outp 0\nvsense_n tank_n outn 0\n"
        f"ltank_p vdd tank_p {inductance / 2:.6g}\nltank_n vdd tank_n {inductance / 2:.6g}\n"
        f"rtank tank_p tank_n {TANK_OHMS:g}\n"
        "iprobe tank_n tank_p dc 0 ac 1\n"
        + leak_text + bench.code_sources(63, 63)
    )
    probes = {"z": "v(tank_p) - v(tank_n)"}
    log = spice.run(sizing_deck(header, cells, body, probes), workdir, name)
    admittance = 1.0 / bench.parse_complex(log, probes)["z"]
    capacitance = -admittance.imag / OMEGA
    if capacitance <= 0:
        raise spice.SimulationError(f"the canceller alone tunes the tank above 2.44 GHz ({admittance})")
    return capacitance


def generate(workdir, core=None):
    """Text of each generated fixture by its path, and the full-scale gains they are sized from."""
    header = spice.header(CORNER)
    cells = spice.full_netlist(core)
    gains = full_scale_gains(header, cells, workdir)
    inductance = tank_inductance()
    texts = {}
    for path in (DEFAULT, WEAK, DELAY):
        leak_text = leakage_text(path, gains)
        capacitance = tank_capacitance(header, cells, workdir, leak_text, inductance, f"tank_{path.stem}")
        texts[path] = fixture_text(path, leak_text, capacitance, inductance, core)
    return texts, gains


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default=str(BENCH), help="folder of the fixtures, bench/ by default")
    parser.add_argument("--workdir", default=str(spice.ROOT / "build" / "fixture"))
    parser.add_argument("--core", help="vm_core netlist in place of its schematic, such as the extracted core")
    args = parser.parse_args(argv)
    texts, gains = generate(args.workdir, args.core)
    for axis in ("i", "q"):
        print(f"full scale {axis}: {abs(gains[axis]) * 1e3:.4f} mA per V of source, "
              f"{math.degrees(cmath.phase(gains[axis])):.2f} deg")
    weaker = min(abs(gains["i"]), abs(gains["q"]))
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for path, text in texts.items():
        current = cancelling_current(path, gains)
        i_weight, q_weight = weights(current, gains)
        (out / path.name).write_text(text)
        print(f"wrote {out / path.name}: leakage {abs(current) / weaker * 100:.1f} % of the weaker full scale, "
              f"weights I {i_weight * 100:+.1f} % and Q {q_weight * 100:+.1f} % of full scale "
              f"({math.hypot(i_weight, q_weight) * 100:.1f} % at {math.degrees(math.atan2(q_weight, i_weight)):.1f} deg)")


if __name__ == "__main__":
    main()
