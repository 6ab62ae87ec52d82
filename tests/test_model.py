import math
import re

import numpy as np
import pytest

from canceller import bench, model, spice
from canceller.measure import MeasurementError


def two_tone_record(tone, im3_low, im3_high, record_time=1e-7, points=40000):
    time = np.arange(points) * record_time / points
    low, high = model.TONE_FREQUENCIES
    wave = tone * np.cos(2 * np.pi * low * time) + tone * np.cos(2 * np.pi * high * time + 0.3)
    wave += im3_low * np.cos(2 * np.pi * (2 * low - high) * time)
    wave += im3_high * np.sin(2 * np.pi * (2 * high - low) * time)
    return wave, record_time


def test_im3_known_answer():
    wave, record_time = two_tone_record(1e-3, 1e-5, 3e-6)
    assert model.im3_dbc(wave, record_time) == pytest.approx(-40.0, abs=0.01)


def test_im3_takes_the_larger_product_in_both_orders():
    first, record_time = two_tone_record(1e-3, 2e-5, 5e-6)
    second, _ = two_tone_record(1e-3, 5e-6, 2e-5)
    expected = 20 * math.log10(2e-5 / 1e-3)
    assert model.im3_dbc(first, record_time) == pytest.approx(expected, abs=0.01)
    assert model.im3_dbc(second, record_time) == pytest.approx(expected, abs=0.01)


def test_im3_refuses_partial_periods_and_garbage():
    wave, record_time = two_tone_record(1e-3, 1e-5, 1e-5)
    with pytest.raises(MeasurementError):
        model.im3_dbc(wave[: len(wave) // 3], record_time / 3)
    with pytest.raises(MeasurementError):
        model.im3_dbc(np.full(100, np.nan), record_time)
    with pytest.raises(MeasurementError):
        model.im3_dbc([], record_time)


def test_agreement_known_answer_and_worst_axis_in_both_orders():
    transistors = {"i": 1e-3 + 0j, "q": 1j * 1e-3}
    assert model.agreement_pct({"i": 1.02e-3, "q": 1j * 1e-3}, transistors) == pytest.approx(2.0)
    # a sign slip is an error of 200 %, a quarter turn about 141 %
    assert model.agreement_pct({"i": -1e-3, "q": 1j * 1e-3}, transistors) == pytest.approx(200.0)
    assert model.agreement_pct({"i": 1e-3j, "q": 1j * 1e-3}, transistors) == pytest.approx(141.42, abs=0.01)
    assert model.agreement_pct({"i": 1.03e-3, "q": 1.01j * 1e-3}, transistors) == pytest.approx(3.0)
    assert model.agreement_pct({"i": 1.01e-3, "q": 1.03j * 1e-3}, transistors) == pytest.approx(3.0)


def test_agreement_refuses_missing_axis_and_zero_reference():
    with pytest.raises(MeasurementError):
        model.agreement_pct({"i": 1e-3}, {"i": 1e-3, "q": 1e-3})
    with pytest.raises(MeasurementError):
        model.agreement_pct({"i": 1e-3, "q": 1e-3}, {"i": 0, "q": 1e-3})
    with pytest.raises(MeasurementError):
        model.agreement_pct({"i": complex("nan"), "q": 1e-3}, {"i": 1e-3, "q": 1e-3})


def test_tanh_gain_small_and_large_signal():
    assert model.tanh_gain(1e-4, 1.0) == pytest.approx(1.0, abs=1e-6)
    # third-order term of tanh: gain 1 - a^2/4 for a small drive a
    assert model.tanh_gain(0.1, 1.0) == pytest.approx(1 - 0.01 / 4, abs=2e-5)


def test_compression_knee_inverts_the_tanh_law():
    knee = model.compression_knee(0.05, model.tanh_gain(0.05, 0.2))
    assert knee == pytest.approx(0.2, rel=1e-4)
    assert model.compression_knee(0.05, 1.0) > 10


def test_compression_knee_refuses_expansion_and_bad_drive():
    with pytest.raises(MeasurementError):
        model.compression_knee(0.05, 1.2)
    with pytest.raises(MeasurementError):
        model.compression_knee(0.05, 0.3)
    with pytest.raises(MeasurementError):
        model.compression_knee(0.0, 0.9)


def test_drive_network_keeps_a_dc_path():
    capacitive = model.drive_network("i", complex(100, -80), "vdrive_i src_i vcm dc 0")
    assert "rdrive_i src_i i" in capacitive and "cdrive_i" in capacitive
    inductive = model.drive_network("q", complex(100, 80), "vdrive_q src_q vcm dc 0")
    assert "ldrive_q" in inductive
    with pytest.raises(MeasurementError):
        model.drive_network("i", complex(-5, 10), "vdrive_i src_i vcm dc 0")


def test_load_weights_known_answer_and_projection():
    start, full = 0.04 - 0.07j, -0.005 + 0.003j
    load = {"00": {"h_i": start}, "10": {"h_i": start + full}}
    for code, share in zip(model.TABLE_CODES[1:-1], (0.3, 0.5, 0.7, 0.9, 0.97)):
        # a part at right angles to the full move must not count
        load[f"i{code}"] = {"h_i": start + share * full + 0.2 * share * 1j * full}
    weights = model.load_weights(load, "i")
    assert weights[0] == 0.0 and weights[63] == 1.0
    assert weights[16] == pytest.approx(0.7)
    assert weights[48] == pytest.approx(0.97)


def test_load_weights_refuse_a_load_that_does_not_move():
    load = {"00": {"q": 0, "h_q": 0.1j}, "01": {"h_q": 0.1j}}
    with pytest.raises(MeasurementError):
        model.load_weights(load, "q")


def range_runs(gain_63, knee, dc_full_scale, h_full_scale):
    """Block results of one range: the gate transfer moves linearly with code, the gain too."""
    load = {}
    for key, (i_code, q_code) in model.LOAD_CORNERS.items():
        load[key] = {"y_tap": 3e-3 + 2e-3j, "h_i": 0.3 - 0.2j + (h_full_scale - 0.3 + 0.2j) * i_code / 63,
                     "h_q": 0.3 + 0.2j}
    for code in model.TABLE_CODES[1:-1]:
        load[f"i{code}"] = {"h_i": 0.3 - 0.2j + (h_full_scale - 0.3 + 0.2j) * code / 63}
        load[f"q{code}"] = {"h_q": 0.3 + 0.2j}
    load["01"]["h_q"] = 0.3 + 0.25j
    amplitude = 0.05
    core, large = {}, {}
    for axis in ("i", "q"):
        gain = {code: gain_63 * code / 63 for code in model.SHAPE_CODES}
        core[axis] = {"gain": gain, "y_out": 1e-4 + 2e-4j, "dc_full_scale": dc_full_scale}
        large[axis] = (gain_63 * model.tanh_gain(amplitude, knee), amplitude)
    return load, core, large


def both_ranges():
    coarse = range_runs(20e-3 - 5e-3j, 0.3, 3.1e-3, 0.2 - 0.3j)
    fine = range_runs(5e-3 - 3e-3j, 0.15, 0.8e-3, 0.25 - 0.25j)
    return [{"coarse": c, "fine": f} for c, f in zip(coarse, fine)]


def test_parameters_put_each_range_under_its_own_names():
    load, core, large = both_ranges()
    card = model.parameters(load, core, large, 1.8)
    assert card["ti_re_63"] == pytest.approx(20e-3) and card["ti_im_63"] == pytest.approx(-5e-3)
    assert card["tq_re_63_fine"] == pytest.approx(5e-3) and card["tq_im_63_fine"] == pytest.approx(-3e-3)
    assert card["ti_re_32_fine"] == pytest.approx(5e-3 * 32 / 63)
    assert card["rhoi_re"] == pytest.approx(-1.0) and card["rhoq_re_fine"] == pytest.approx(-1.0)
    assert card["kneei"] == pytest.approx(0.3, rel=1e-3)
    assert card["kneeq_fine"] == pytest.approx(0.15, rel=1e-3)
    assert card["idci"] == pytest.approx(3.1e-3) and card["idcq_fine"] == pytest.approx(0.8e-3)
    assert card["hi_re_10"] == pytest.approx(0.2) and card["hi_im_10_fine"] == pytest.approx(-0.25)
    assert card["hq_im_01"] == pytest.approx(0.25)
    assert card["wi_16"] == pytest.approx(16 / 63) and card["wi_16_fine"] == pytest.approx(16 / 63)
    # the card sets exactly the parameters that the Verilog-A model declares
    model.check_card(card)


def test_parameters_refuse_a_missing_range():
    load, core, large = both_ranges()
    del large["fine"]
    with pytest.raises(MeasurementError):
        model.parameters(load, core, large, 1.8)
    load, core, large = both_ranges()
    with pytest.raises(MeasurementError):
        model.parameters(load["coarse"], core, large, 1.8)


def test_check_card_refuses_missing_undeclared_and_non_finite_values():
    load, core, large = both_ranges()
    card = model.parameters(load, core, large, 1.8)
    for change in ({"ti_re_63_fine": None}, {"kneei_fine2": 1.0}, {"idcq_fine": float("nan")},
                   {"gtap_00": 1e-3 + 1e-4j}):
        broken = dict(card)
        for name, value in change.items():
            if value is None:
                del broken[name]
            else:
                broken[name] = value
        with pytest.raises(MeasurementError):
            model.check_card(broken)


def test_declared_parameters_reads_lists_and_refuses_garbage(tmp_path):
    source = tmp_path / "cell.va"
    source.write_text("module x(a);\n    parameter real g = 1m from [0:inf), c_fine = 0;\n"
                      "    parameter real f0 = 2.44e9;\nendmodule\n")
    assert model.declared_parameters(source) == {"g", "c_fine", "f0"}
    source.write_text("module x(a);\n    parameter real g = 1m, 2m;\nendmodule\n")
    with pytest.raises(MeasurementError):
        model.declared_parameters(source)
    source.write_text("module x(a);\nendmodule\n")
    with pytest.raises(MeasurementError):
        model.declared_parameters(source)


def test_axis_figures_take_the_worst_axis():
    transistors = {"i": 1e-3 + 0j, "q": 1j * 1e-3}
    coarse = model.axis_figures({"i": 1.01e-3, "q": 1.04j * 1e-3}, transistors)
    assert coarse["model_error_pct"] == pytest.approx(4.0) and coarse["model_error_i_pct"] == pytest.approx(1.0)
    assert coarse["gain_q_ms"] == pytest.approx(1.0)
    swapped = model.axis_figures({"i": 1.04e-3, "q": 1.01j * 1e-3}, transistors)
    assert swapped["model_error_pct"] == pytest.approx(4.0) and swapped["model_error_q_pct"] == pytest.approx(1.0)


def test_chain_codes_hold_both_ranges():
    assert model.CHAIN_CODES["i"] == (63, 0, 0) and model.CHAIN_CODES["q"] == (0, 63, 0)
    assert model.CHAIN_CODES["fine"] == (63, 63, 1)


# the compiled model against its own card

def synthetic_card():
    card = {name: 0.0 for name in model.declared_parameters()}
    card.update({"f0": model.FREQUENCY, "vth_scale": 0.02, "vdd_nominal": 1.8})
    for name in ("kneei", "kneeq", "kneei_fine", "kneeq_fine"):
        card[name] = 1e3
    for name in ("rhoi_re", "rhoq_re", "rhoi_re_fine", "rhoq_re_fine"):
        card[name] = -1.0
    for corner in model.LOAD_CORNERS:
        card[f"gtap_{corner}"] = card[f"gtap_{corner}_fine"] = 2e-3
        card[f"hi_re_{corner}"] = 0.5
        card[f"hi_re_{corner}_fine"], card[f"hi_im_{corner}_fine"] = 0.4, -0.2
    for code in model.TABLE_CODES:
        card[f"ti_re_{code}"], card[f"ti_im_{code}"] = 2e-3 * code / 63, 1e-3 * code / 63
        card[f"ti_re_{code}_fine"] = 0.5e-3 * code / 63
    card.update({"idci": 3e-3, "idci_fine": 0.8e-3, "idcq": 3e-3, "idcq_fine": 0.8e-3})
    return card


def test_compiled_model_follows_en_fine_and_sign(tmp_path):
    cells = model.model_netlist(synthetic_card(), tmp_path)
    states = {"coarse": (63, 0, 1), "fine": (63, 1, 1), "off": (63, 0, 0), "off_fine": (63, 1, 0),
              "negative": (-63, 0, 1), "zero": (0, 0, 1)}
    steps = []
    for label, (code, fine, en) in states.items():
        steps.append(bench.code_steps(code, 0, 1.8) + f"alter vc_fine dc = {1.8 * fine:g}\n"
                     + f"alter vc_en dc = {1.8 * en:g}\n")
        steps.append(f"ac lin 1 {model.FREQUENCY:g} {model.FREQUENCY:g}\n")
        steps.append(bench.echo_complex(f"g_{label}", "(i(vsense_p) - i(vsense_n)) / v(tap)"))
        steps.append("op\n" + f'echo "dc_{label} $&i(vsense_p) $&i(vsense_n)"\n' + "destroy all\n")
    deck = (
        "* compiled model, known answers\n.param vdd=1.8\n" + cells + bench.DUT + "\n" + "vsupply vdd 0 {vdd}\n"
        + "vtap tap 0 dc 0 ac 1\n" + bench.HELD_OUTPUTS + bench.code_sources(0, 0)
        + ".control\n" + "".join(steps) + ".endc\n.end\n"
    )
    log = spice.run(deck, tmp_path, "known_answers")
    gains = bench.parse_complex(log, [f"g_{label}" for label in states])
    dc = {label: sum(float(value) for value in re.search(rf"^dc_{label} (\S+) (\S+)$", log, re.M).groups())
          for label in states}

    # gate transfer times transconductance at full scale
    assert gains["g_coarse"] == pytest.approx(0.5 * (2e-3 + 1e-3j), rel=1e-6)
    assert gains["g_fine"] == pytest.approx((0.4 - 0.2j) * 0.5e-3, rel=1e-6)
    assert gains["g_negative"] == pytest.approx(-0.5 * (2e-3 + 1e-3j), rel=1e-6)
    assert abs(gains["g_zero"]) < 1e-12
    assert abs(gains["g_off"]) < 1e-12 and abs(gains["g_off_fine"]) < 1e-12
    assert dc["coarse"] == pytest.approx(3e-3, rel=1e-6) and dc["fine"] == pytest.approx(0.8e-3, rel=1e-6)
    assert abs(dc["off"]) < 1e-12 and abs(dc["off_fine"]) < 1e-12


def test_model_cells_refuse_an_incomplete_card(tmp_path):
    card = synthetic_card()
    del card["kneeq_fine"]
    with pytest.raises(MeasurementError):
        model.model_cells(card, tmp_path / "canceller.osdi")


def test_an_axis_without_a_large_signal_run_takes_the_other_knee():
    load, core, large = both_ranges()
    del large["fine"]["q"]
    card = model.parameters(load, core, large, 1.8)
    assert card["kneeq_fine"] == card["kneei_fine"] == pytest.approx(0.15, rel=1e-3)
    large["fine"].clear()
    with pytest.raises(MeasurementError, match="knee"):
        model.parameters(load, core, large, 1.8)
