"""Stack headroom (Vds - Vdsat) at full scale and 0 dBm, both slow corners, schematic only.

Device probes are fine here: this is a design check on the schematic, never a signed-off bench.
"""

import argparse
import re
import sys

from . import bench, fixture, spice

CORNERS = ("ss_n40C_1v62", "ss_85C_1v62")
NFET = "msky130_fd_pr__nfet_01v8"
LVT = "msky130_fd_pr__nfet_01v8_lvt"

# stacked devices with both signs low: the on half of each quad, pairs, cascodes, DAC groups
DEVICES = {
    "I quad QI1": ("xdut.xvm.xqi1", LVT),
    "I quad QI3": ("xdut.xvm.xqi3", LVT),
    "I pair MIP": ("xdut.xvm.xmip", LVT),
    "I pair MIN": ("xdut.xvm.xmin", LVT),
    "I cascode MCI": ("xdut.xvm.xmci", NFET),
    "Q quad QQ1": ("xdut.xvm.xqq1", LVT),
    "Q quad QQ3": ("xdut.xvm.xqq3", LVT),
    "Q pair MQP": ("xdut.xvm.xmqp", LVT),
    "Q pair MQN": ("xdut.xvm.xmqn", LVT),
    "Q cascode MCQ": ("xdut.xvm.xmcq", NFET),
}


def dac_devices(netlist):
    """The DAC unit groups, found in the weight_dac schematic."""
    body = netlist.split(".subckt weight_dac", 1)[1].split(".ends", 1)[0]
    found = {}
    for axis in ("i", "q"):
        for name in re.findall(r"^(X\S*)\s.*sky130_fd_pr__nfet_01v8\s.*\bl=1\b", body, re.M | re.I):
            found[f"{axis.upper()} DAC {name}"] = (f"xdut.x{axis}dac.{name.lower()}", NFET)
    return found


def probe(path, model, quantity):
    return f"@m.{path}.{model}[{quantity}]"


def run_corner(corner, workdir):
    header = spice.header(corner)
    leaves = spice.leaf_netlist()
    cells = leaves + spice.top_netlist()
    devices = dict(DEVICES, **dac_devices(leaves))
    saves = " ".join(
        probe(path, model, quantity) for path, model in devices.values() for quantity in ("vds", "vdsat")
    )
    lets = []
    for index, (path, model) in enumerate(devices.values()):
        lets.append(
            f"let margin = {probe(path, model, 'vds')} - {probe(path, model, 'vdsat')}\n"
            f"meas tran low{index} min margin from={bench.RAMP + bench.SETTLE:g} to={bench.STOP:g}\n"
            f'echo "device {index} $&low{index}"\n'
        )
    deck = (
        f"* headroom {corner}\n" + header + cells + bench.DUT + "\nvsupply vdd 0 {vdd}\n"
        + bench.tx_source(0.0) + fixture.read()
        + bench.code_sources(63, 63) + bench.transient_lines("1e-4")
        + f".save {saves}\n.control\nrun\n" + "".join(lets) + ".endc\n.end\n"
    )
    log = spice.run(deck, f"{workdir}/{corner}", "headroom")
    margins = {}
    for index, name in enumerate(devices):
        match = re.search(rf"^device {index} (\S+)$", log, re.M)
        if not match:
            raise spice.SimulationError(f"no headroom figure for {name} at {corner}")
        margins[name] = float(match.group(1))
    return margins


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--workdir", default="build/headroom")
    args = parser.parse_args(argv)
    try:
        results = {corner: run_corner(corner, args.workdir) for corner in CORNERS}
    except spice.SimulationError as error:
        print(f"headroom: {error}", file=sys.stderr)
        return 1
    names = list(next(iter(results.values())))
    print("Least Vds - Vdsat over the settled 0 dBm transient, both weights at +63 (schematic), mV")
    print(f"{'device':<22}" + "".join(f"{corner:>15}" for corner in CORNERS))
    for name in names:
        print(f"{name:<22}" + "".join(f"{results[c][name] * 1e3:15.0f}" for c in CORNERS))
    worst = min(min(values.values()) for values in results.values())
    print(f"least margin {worst * 1e3:.0f} mV (target 50 mV)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
