"""How far the sensed full-scale current moves when the tank and leakage path are attached.

The sense sources also carry what the tank voltage drives into the canceller's output
capacitance, and with the leakage path attached that voltage holds the leakage too. This
compares, per axis and corner, the full-scale current read with the outputs held at vdd
against the one read through the bench fixture.
"""

import argparse
import sys

from . import bench, fixture, spice
from .measure import tap_peak_volts


def sensed(corner, workdir):
    header = spice.header(corner)
    cells = spice.full_netlist()
    bench_load = fixture.read()
    probes = {"g": "i(vsense_p) - i(vsense_n)"}
    results = {}
    for axis, codes in (("i", (63, 0)), ("q", (0, 63))):
        for load, text in (("held", bench.HELD_OUTPUTS), ("fixture", bench_load)):
            body = bench.tx_source(ac=True) + text + bench.code_sources(*codes)
            log = spice.run(fixture.sizing_deck(header, cells, body, probes), f"{workdir}/{corner}", f"{axis}_{load}")
            results[axis, load] = bench.parse_complex(log, probes)["g"]
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--workdir", default="build/sense")
    args = parser.parse_args(argv)
    volts = tap_peak_volts(0.0)
    print("Full-scale canceller current at 0 dBm (AC, schematic), mA peak")
    print(f"{'corner':<14}{'axis':>5}{'held':>9}{'fixture':>9}{'change %':>10}")
    try:
        for corner in spice.CORNERS:
            results = sensed(corner, args.workdir)
            for axis in ("i", "q"):
                held, loaded = abs(results[axis, "held"]), abs(results[axis, "fixture"])
                print(f"{corner:<14}{axis.upper():>5}{held * volts * 1e3:9.3f}{loaded * volts * 1e3:9.3f}"
                      f"{(loaded / held - 1) * 100:10.1f}")
    except spice.SimulationError as error:
        print(f"sense: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
