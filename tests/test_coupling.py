from pathlib import Path

import pytest

from canceller.coupling import DRAINS, OUTPUTS, coupling, farads, main, output_to_drain
from canceller.measure import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build" / "extracted" / "vm_core.spice"

NETLIST = """* two outputs and four drains
.subckt vm_core i_dp i_dn q_dp q_dn outp outn vss
X1 outp g i_dp vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15
C1 outp i_dp 11.5f
C2 i_dp outp 1e-15
C3 outn I_DN 3.2e-15
C4 q_dp outp 0.5f
C5 outn vss 19f
.ends
"""


def test_units():
    assert farads("11.5f") == pytest.approx(11.5e-15)
    assert farads("2.5e-14") == pytest.approx(25e-15)
    assert farads("300a") == pytest.approx(0.3e-15)


def test_pairs_are_summed_in_either_order():
    values = output_to_drain(NETLIST)
    assert values["outp", "i_dp"] == pytest.approx(12.5e-15)
    assert values["outn", "i_dn"] == pytest.approx(3.2e-15)
    assert values["outp", "q_dp"] == pytest.approx(0.5e-15)
    assert values["outn", "q_dn"] == 0.0
    assert set(values) == {(out, drain) for out in OUTPUTS for drain in DRAINS}


def test_missing_net_fails():
    with pytest.raises(MeasurementError, match="q_dn"):
        output_to_drain(NETLIST.replace("q_dn", "q_x"))


@pytest.mark.parametrize("card", ["C9 outp i_dp", "C9 outp i_dp lots"])
def test_garbled_capacitor_fails(card):
    with pytest.raises(MeasurementError):
        coupling(NETLIST + card + "\n")


def test_missing_netlist_fails(tmp_path):
    assert main(["--core", str(tmp_path / "none.spice")]) == 1


# The drawn core, as extracted by `make extract`
def test_drawn_core_couples_each_output_to_each_lower_pair_drain_by_less_than_15_ff(capsys):
    assert main(["--core", str(EXTRACTED)]) == 0
    print(capsys.readouterr().out)
    values = output_to_drain(EXTRACTED.read_text())
    worst = max(values, key=values.get)
    assert values[worst] < 15e-15, f"{worst}: {values[worst] * 1e15:.1f} fF"
