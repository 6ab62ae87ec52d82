"""ngspice decks and runs for the canceller's own scripts."""

import os
import shutil
import subprocess
import threading
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LEAF_CELLS = ("tap_attenuator", "iq_split", "vm_core", "weight_dac", "bias")

# process, supply, temperature, resistor and capacitor corner
CORNERS = {
    "tt_27C_1v80": ("tt", 1.8, 27, "typ", "typ"),
    "ss_n40C_1v62": ("ss", 1.62, -40, "high", "high"),
    "ss_85C_1v62": ("ss", 1.62, 85, "low", "low"),
    "ff_85C_1v98": ("ff", 1.98, 85, "low", "low"),
    "ss_n40C_1v62_low": ("ss", 1.62, -40, "low", "low"),
}

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set ngbehavior=hsa
"""


class SimulationError(RuntimeError):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    return Path(root)


def header(corner, mismatch=False, seed=1):
    """Model includes for one corner, in the order that signoff writes them."""
    if corner not in CORNERS:
        raise SimulationError(f"unknown corner {corner!r}; known: {', '.join(CORNERS)}")
    process, vdd, temp, res, cap = CORNERS[corner]
    combined = pdk_root() / "sky130A/libs.tech/combined"
    if not combined.is_dir():
        raise SimulationError(f"no sky130A model folder at {combined}")
    nominal = {"typ": "nom"}
    rescap = "res_typical__cap_typical" if res == "typ" else f"res_{res}__cap_{cap}"
    lines = [
        f"* {corner}",
        f".param MC_MM_SWITCH={1 if mismatch else 0}",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {combined}/continuous/parameters_fet_{process}.spice",
        f".include {combined}/continuous/parameters_res_{nominal.get(res, res)}.spice",
        f".include {combined}/continuous/parameters_cap_{nominal.get(cap, cap)}.spice",
    ]
    for name in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {combined}/continuous/models_{name}.spice")
    lines += [
        f".include {combined}/corners/{process}.spice",
        f".include {combined}/corners/{process}/specialized_cells.spice",
        f".include {combined}/rescap/{rescap}.spice",
        f".include {combined}/rescap/{rescap}__lin.spice",
        f".option seed={seed}",
        f".temp {temp}",
        f".param vdd={vdd}",
    ]
    return "\n".join(lines) + "\n"


def leaf_netlist(core=None):
    """The five leaf cells as the project's schematics, or with `core` as the vm_core netlist."""
    paths = {cell: ROOT / "netlist" / f"{cell}.spice" for cell in LEAF_CELLS}
    if core is not None:
        paths["vm_core"] = Path(core)
        if not paths["vm_core"].is_file():
            raise SimulationError(f"no core netlist at {core}")
    return "".join(paths[cell].read_text() + "\n" for cell in LEAF_CELLS)


def top_netlist():
    """The top cell, which only wires the leaves and is included by every bench."""
    return (ROOT / "netlist" / "canceller.spice").read_text()


def full_netlist(core=None):
    return leaf_netlist(core) + top_netlist()


def run(deck, workdir, name="run", timeout=3600):
    """Run one deck in batch mode; return the log text, raising on any ngspice error."""
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    write_init(workdir)
    path = workdir / f"{name}.sp"
    path.write_text(deck)
    try:
        result = subprocess.run(
            ["ngspice", "-b", path.name], cwd=workdir, capture_output=True, text=True, timeout=timeout
        )
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{path} ran over {timeout} s") from error
    log = result.stdout + result.stderr
    (workdir / f"{name}.log").write_text(log)
    bad = [line for line in log.splitlines() if _is_error(line)]
    if result.returncode != 0 or bad:
        detail = "; ".join(bad[:5]) or f"exit code {result.returncode}"
        raise SimulationError(f"{path}: {detail}")
    return log


def write_init(workdir):
    """Put SPICEINIT in `workdir` for ngspice to read, never leaving it empty or half written.

    Runs started at once in one folder each call this. A plain rewrite truncates the file
    first, and an ngspice starting at that moment read an empty one and ran without hsa
    compatibility (seen with eight AC sessions at once), so the new text is swapped in whole.
    """
    path = Path(workdir) / ".spiceinit"
    try:
        if path.read_text() == SPICEINIT:
            return
    except OSError:
        pass
    temporary = path.with_name(f".spiceinit.{os.getpid()}.{threading.get_ident()}")
    temporary.write_text(SPICEINIT)
    os.replace(temporary, path)


def _is_error(line):
    text = line.lower()
    return (
        text.startswith("error")
        or "fatal" in text
        or "singular matrix" in text
        or "timestep too small" in text
        or "could not find a valid modelname" in text
        or "no such vector" in text
        or "not available or has zero length" in text
        or "no such variable" in text
        or "simulation(s) aborted" in text
        # SPICEINIT selects hsa compatibility; without it the run did not read the file
        or "no compatibility mode selected" in text
    )
