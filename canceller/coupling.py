"""Extracted capacitance from each output to each lower-pair drain of the drawn core."""

import argparse
import re
import sys
from pathlib import Path

from .measure import MeasurementError

OUTPUTS = ("outp", "outn")
DRAINS = ("i_dp", "i_dn", "q_dp", "q_dn")
UNITS = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
VALUE = re.compile(r"^([0-9.]+(?:e[-+]?\d+)?)([afpnum]?)$", re.I)


def farads(text):
    match = VALUE.match(text)
    if not match:
        raise MeasurementError(f"cannot read a capacitance from {text!r}")
    return float(match.group(1)) * UNITS.get(match.group(2).lower(), 1.0)


def coupling(text):
    """Capacitance between every pair of nets in a netlist's C cards, summed, keyed by the sorted pair."""
    pairs = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0][0] not in "cC":
            continue
        if len(words) < 4:
            raise MeasurementError(f"short capacitor card: {line!r}")
        key = tuple(sorted(word.lower() for word in words[1:3]))
        pairs[key] = pairs.get(key, 0.0) + farads(words[3])
    return pairs


def output_to_drain(text):
    """Capacitance from each output to each lower-pair drain, in F; every net must be in the netlist."""
    nets = {word.lower() for line in text.splitlines() for word in line.split()[1:]}
    missing = [net for net in OUTPUTS + DRAINS if net not in nets]
    if missing:
        raise MeasurementError(f"the netlist has no net {', '.join(missing)}")
    pairs = coupling(text)
    return {(out, drain): pairs.get(tuple(sorted((out, drain))), 0.0) for out in OUTPUTS for drain in DRAINS}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m canceller.coupling", description=__doc__)
    parser.add_argument("--core", default="build/extracted/vm_core.spice")
    args = parser.parse_args(argv)
    try:
        values = output_to_drain(Path(args.core).read_text())
    except (OSError, MeasurementError) as error:
        print(f"coupling: {error}", file=sys.stderr)
        return 1
    print("output " + " ".join(f"{drain:>7}" for drain in DRAINS) + "  (fF)")
    for out in OUTPUTS:
        print(f"{out:<6} " + " ".join(f"{values[out, drain] * 1e15:7.2f}" for drain in DRAINS))
    return 0


if __name__ == "__main__":
    sys.exit(main())
