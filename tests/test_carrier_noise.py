import numpy as np
import pytest

from canceller import carrier_noise, spice
from canceller.carrier_noise import OFFSETS, RATIO, RECORD_POINTS
from canceller.measure import MeasurementError

TOP = spice.top_netlist()


def two_tone_record(lower, upper, modulation, carrier=1e-3, points=RECORD_POINTS):
    """Output with a carrier and unequal sidebands, tail with a modulation and DC, over the record."""
    phase = 2 * np.pi * np.arange(points) / points
    periods = carrier_noise.MODULATION_PERIODS
    current = (
        carrier * np.cos(periods * RATIO * phase)
        + lower * np.cos((periods * RATIO - periods) * phase + 0.4)
        + upper * np.sin((periods * RATIO + periods) * phase)
    )
    tail = 3e-3 + modulation * np.sin(periods * phase + 1.0)
    return current, tail


def test_sidebands_known_answer():
    current, tail = two_tone_record(2e-6, 1e-6, 10e-6)
    lower, upper, modulation = carrier_noise.sidebands(current, tail)
    assert abs(lower) == pytest.approx(2e-6, rel=1e-9)
    assert abs(upper) == pytest.approx(1e-6, rel=1e-9)
    assert abs(modulation) == pytest.approx(10e-6, rel=1e-9)


def test_sidebands_keep_their_side():
    current, tail = two_tone_record(1e-6, 3e-6, 10e-6)
    lower, upper, _ = carrier_noise.sidebands(current, tail)
    assert abs(lower) == pytest.approx(1e-6, rel=1e-9)
    assert abs(upper) == pytest.approx(3e-6, rel=1e-9)


def test_conversion_is_mean_sideband_over_modulation():
    current, tail = two_tone_record(1.0e-6, 1.4e-6, 10e-6)
    assert carrier_noise.conversion_from(*carrier_noise.sidebands(current, tail)) == pytest.approx(0.12, rel=1e-9)


def test_conversion_refuses_unmodulated_tail():
    with pytest.raises(MeasurementError, match="no modulation"):
        carrier_noise.conversion_from(1e-6, 1e-6, 0.0)


def test_figures_combine_noise_and_conversion():
    densities = {"10khz": 9.1e-9, "100khz": 4.2e-9, "1mhz": 2.1e-9, "10mhz": 0.84e-9}
    result = carrier_noise.figures(densities, 0.11)
    assert result["noise_10khz_pa"] == pytest.approx(1001.0)
    assert result["noise_100khz_pa"] == pytest.approx(462.0)
    assert result["noise_1mhz_pa"] == pytest.approx(231.0)
    assert result["noise_10mhz_pa"] == pytest.approx(92.4)
    assert result["tail_noise_1mhz_na"] == pytest.approx(2.1)
    assert result["conversion"] == pytest.approx(0.11)


def test_figures_refuse_missing_offset_and_bad_conversion():
    with pytest.raises(MeasurementError, match="10mhz"):
        carrier_noise.figures({"10khz": 9e-9, "100khz": 4e-9, "1mhz": 2e-9}, 0.11)
    with pytest.raises(MeasurementError, match="10khz"):
        carrier_noise.figures({"100khz": 4e-9, "1mhz": 2e-9, "10mhz": 1e-9}, 0.11)
    with pytest.raises(MeasurementError, match="conversion"):
        carrier_noise.figures({"10khz": 9e-9, "100khz": 4e-9, "1mhz": 2e-9, "10mhz": 1e-9}, float("nan"))


def test_splice_puts_sense_between_dac_and_core():
    spliced = carrier_noise.splice_tail_sense(TOP, "itailmod vss i_dac sin(0 1u 1meg)")
    lines = spliced.splitlines()
    card = next(line for line in lines if line.startswith("xvm"))
    assert " i_dac_core " in card and " i_dac " not in card
    assert "vtailsense i_dac_core i_dac 0" in lines
    assert "htailsense tail_sense vss vtailsense 1" in lines
    assert "itailmod vss i_dac sin(0 1u 1meg)" in lines
    assert lines.index("vtailsense i_dac_core i_dac 0") < lines.index(".ends canceller")
    assert any(line.startswith("xidac") and " i_dac " in line for line in lines)


def test_splice_follows_a_continued_card():
    top = TOP.replace("xvm i q vcm i_sign q_sign i_dac", "xvm i q vcm i_sign q_sign\n+ i_dac")
    spliced = carrier_noise.splice_tail_sense(top)
    assert "+ i_dac_core q_dac" in spliced
    assert spliced.index("vtailsense") > spliced.index("+ i_dac_core")


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("xvm ", "xcore ", "found 0 xvm"),
        (" i_dac q_dac", " i_tail q_dac", "0 times"),
        (".subckt canceller", ".subckt other", "found 0"),
    ],
)
def test_splice_fails_without_its_line(old, new, message):
    with pytest.raises(spice.SimulationError, match=message):
        carrier_noise.splice_tail_sense(TOP.replace(old, new, 1))


def write_noise(path, rows):
    path.write_text("".join(f" {frequency:.8e}  {value:.8e} \n" for frequency, value in rows))


def test_read_tail_noise_known_answer(tmp_path):
    write_noise(tmp_path / "noise.txt", [(1e4, 9.1e-9), (1e5, 4.2e-9), (1e6, 2.1e-9), (1e7, 8.4e-10)])
    assert carrier_noise.read_tail_noise(tmp_path / "noise.txt") == pytest.approx(
        {"10khz": 9.1e-9, "100khz": 4.2e-9, "1mhz": 2.1e-9, "10mhz": 8.4e-10}
    )


def test_read_tail_noise_refuses_missing_and_garbled(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        carrier_noise.read_tail_noise(tmp_path / "absent.txt")
    write_noise(tmp_path / "short.txt", [(1e4, 9e-9), (1e5, 4.2e-9), (1e6, 2.1e-9)])
    with pytest.raises(MeasurementError, match="0 points at 1e\\+07"):
        carrier_noise.read_tail_noise(tmp_path / "short.txt")
    (tmp_path / "text.txt").write_text(" 1e4 9e-9\n 1e5 4e-9\n 1e6 oops\n 1e7 1e-9\n")
    with pytest.raises(MeasurementError, match="garbled"):
        carrier_noise.read_tail_noise(tmp_path / "text.txt")
    write_noise(tmp_path / "nan.txt", [(1e4, 9e-9), (1e5, 4.2e-9), (1e6, float("nan")), (1e7, 8.4e-10)])
    with pytest.raises(MeasurementError, match="NaN"):
        carrier_noise.read_tail_noise(tmp_path / "nan.txt")
    write_noise(tmp_path / "zero.txt", [(1e4, 9e-9), (1e5, 4.2e-9), (1e6, 0.0), (1e7, 8.4e-10)])
    with pytest.raises(MeasurementError, match="density of 0"):
        carrier_noise.read_tail_noise(tmp_path / "zero.txt")


def write_record(path, current, tail, extra=0):
    time = np.arange(current.size) * 1e-12
    np.savetxt(path, np.column_stack([time, current, time, tail])[extra:])


def test_read_sideband_record_takes_the_last_points(tmp_path):
    current, tail = two_tone_record(2e-6, 1e-6, 10e-6)
    lead = np.full(300, 7.0)
    write_record(tmp_path / "wave.txt", np.concatenate([lead, current]), np.concatenate([lead, tail]))
    read_current, read_tail = carrier_noise.read_sideband_record(tmp_path / "wave.txt")
    assert np.allclose(read_current, current) and np.allclose(read_tail, tail)


def test_read_sideband_record_refuses_missing_short_and_garbled(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        carrier_noise.read_sideband_record(tmp_path / "absent.txt")
    current, tail = two_tone_record(2e-6, 1e-6, 10e-6)
    write_record(tmp_path / "short.txt", current, tail, extra=1)
    with pytest.raises(MeasurementError, match="fewer"):
        carrier_noise.read_sideband_record(tmp_path / "short.txt")
    np.savetxt(tmp_path / "one.txt", np.column_stack([np.arange(current.size), current]))
    with pytest.raises(MeasurementError, match="columns"):
        carrier_noise.read_sideband_record(tmp_path / "one.txt")
    current[5] = np.nan
    write_record(tmp_path / "nan.txt", current, tail)
    with pytest.raises(MeasurementError, match="NaN"):
        carrier_noise.read_sideband_record(tmp_path / "nan.txt")
    (tmp_path / "text.txt").write_text("0 1 0 2\n1 x 1 2\n")
    with pytest.raises(MeasurementError, match="garbled"):
        carrier_noise.read_sideband_record(tmp_path / "text.txt")


def test_command_fails_on_failed_simulation(tmp_path, monkeypatch, capsys):
    header = tmp_path / "header.spice"
    header.write_text("* broken models\n.include /nonexistent/models.spice\n.param vdd=1.8\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(spice.leaf_netlist())
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    assert carrier_noise.main(["--workdir", str(tmp_path / "run")]) == 1
    assert "tail_noise.sp" in capsys.readouterr().err


def write_raw(path, names, rows):
    header = ["Title: * test", "Plotname: Noise Spectral Density Curves", "Flags: real",
              f"No. Variables: {len(names) + 1}", f"No. Points: {len(rows)}", "Variables:",
              "\t0\tfrequency\tfrequency grid=3"]
    header += [f"\t{index + 1}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    body = ["Values:"]
    for point, row in enumerate(rows):
        body.append(f" {point}\t{1e4 * 10 ** point:.15e}")
        body += [f"\t{value:.15e}" for value in row]
    path.write_text("\n".join(header + body) + "\n")


NAMES = [
    "onoise.m.xdut.xbias.xmn1.msky130_fd_pr__nfet_01v8",
    "onoise.m.xdut.xbias.xmn1.msky130_fd_pr__nfet_01v8.1overf",
    "onoise.m.xdut.xbias.xmn1.msky130_fd_pr__nfet_01v8.id",
    "onoise_r.xdut.xbias.xrfbi.rbody",
    "onoise_r.xdut.xbias.xrfbi.rbody_thermal",
    "onoise.m.xdut.xidac.xub5.msky130_fd_pr__nfet_01v8",
    "onoise_rtx",
    "onoise_spectrum",
]


def test_block_shares_known_answer(tmp_path):
    # powers 9, 4, 2 and 1 at the first point, 1, 1, 1 and 1 at the second
    rows = [[3.0, 2.9, 0.5, 2.0, 2.0, 2 ** 0.5, 1.0, 4.0], [1.0, 0.9, 0.1, 1.0, 1.0, 1.0, 1.0, 2.0]]
    write_raw(tmp_path / "noise.raw", NAMES, rows)
    names, values = carrier_noise.read_raw(tmp_path / "noise.raw")
    assert names == ["frequency"] + NAMES and values.shape == (2, len(NAMES) + 1)
    assert values[:, 0] == pytest.approx([1e4, 1e5])
    shares = carrier_noise.block_shares(names, values)
    assert shares["reference and replicas"] == pytest.approx([0.5625, 0.25])
    assert shares["line filters"] == pytest.approx([0.25, 0.25])
    assert shares["I DAC"] == pytest.approx([0.125, 0.25])
    assert shares["bench"] == pytest.approx([0.0625, 0.25])


def test_block_shares_refuse_a_left_out_device_and_silent_filters(tmp_path):
    rows = [[3.0, 2.9, 0.5, 2.0, 2.0, 2 ** 0.5, 1.0, 5.0]]
    write_raw(tmp_path / "short.raw", NAMES, rows)
    with pytest.raises(MeasurementError, match="add up"):
        carrier_noise.block_shares(*carrier_noise.read_raw(tmp_path / "short.raw"))
    rows = [[3.0, 2.9, 0.5, 0.0, 0.0, 2 ** 0.5, 1.0, 12 ** 0.5]]
    write_raw(tmp_path / "silent.raw", NAMES, rows)
    with pytest.raises(MeasurementError, match="no noise"):
        carrier_noise.block_shares(*carrier_noise.read_raw(tmp_path / "silent.raw"))


def test_read_raw_refuses_missing_and_garbled(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        carrier_noise.read_raw(tmp_path / "absent.raw")
    write_raw(tmp_path / "good.raw", NAMES, [[1.0] * len(NAMES)])
    text = (tmp_path / "good.raw").read_text()
    (tmp_path / "cut.raw").write_text(text.rsplit("\n", 2)[0] + "\n")
    with pytest.raises(MeasurementError, match="numbers"):
        carrier_noise.read_raw(tmp_path / "cut.raw")
    (tmp_path / "word.raw").write_text(text.replace("1.000000000000000e+00", "oops", 1))
    with pytest.raises(MeasurementError, match="garbled"):
        carrier_noise.read_raw(tmp_path / "word.raw")
    (tmp_path / "plain.raw").write_text("0 1\n1 2\n")
    with pytest.raises(MeasurementError, match="not an ASCII raw"):
        carrier_noise.read_raw(tmp_path / "plain.raw")
