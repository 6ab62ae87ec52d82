import pytest

from canceller import bench, spice


def test_pin_levels_signed():
    assert bench.pin_levels(-37) == {"sign": 1, "mag0": 1, "mag1": 0, "mag2": 1, "mag3": 0, "mag4": 0, "mag5": 1}
    assert bench.pin_levels(37)["sign"] == 0


@pytest.mark.parametrize("code", [64, -64])
def test_pin_levels_range(code):
    with pytest.raises(ValueError):
        bench.pin_levels(code)


def test_header_refuses_unknown_corner():
    with pytest.raises(spice.SimulationError, match="nokit"):
        spice.header("nokit")


def test_run_reports_ngspice_errors(tmp_path):
    deck = "* broken\nr1 a 0 1k\n.control\nop\nprint v(nonexistent)\n.endc\n.end\n"
    with pytest.raises(spice.SimulationError):
        spice.run(deck, tmp_path, "broken")


def test_leaf_netlist_takes_the_given_core(tmp_path):
    core = tmp_path / "vm_core.spice"
    core.write_text(".subckt vm_core i q vcm i_sign q_sign i_dac q_dac vcasc outp outn vdd vss\n* drawn\n.ends\n")
    text = spice.leaf_netlist(core)
    assert "* drawn" in text
    assert text.count(".subckt vm_core") == 1
    assert ".subckt bias" in text


def test_leaf_netlist_refuses_a_missing_core(tmp_path):
    with pytest.raises(spice.SimulationError, match="no core netlist"):
        spice.leaf_netlist(tmp_path / "absent.spice")


def test_run_all_keeps_each_result_with_its_key():
    jobs = {("a", 1): lambda: 3.0, ("b", 2): lambda: -1.5, ("c", 3): lambda: 0.25}
    assert bench.run_all(jobs) == {("a", 1): 3.0, ("b", 2): -1.5, ("c", 3): 0.25}


def test_run_all_raises_a_failed_simulation():
    def failing():
        raise spice.SimulationError("deck x failed")

    with pytest.raises(spice.SimulationError, match="deck x failed"):
        bench.run_all({"good": lambda: 1.0, "bad": failing})


def test_mode_steps_set_the_sources_of_code_sources():
    sources = bench.code_sources(fine=1, en=0)
    assert "vc_fine c_fine 0 dc {vdd*1}" in sources and "vc_en c_en 0 dc {vdd*0}" in sources
    assert bench.mode_steps(1.8, fine=1, en=0) == "alter vc_fine dc = 1.8\nalter vc_en dc = 0\n"
    with pytest.raises(ValueError, match="mode pin"):
        bench.mode_steps(1.8, fine=2)
    with pytest.raises(ValueError, match="mode pin"):
        bench.mode_steps(1.8, sign=1)
