import pytest

from canceller import mismatch
from canceller.measure import MeasurementError


def make_sample(root, bench, index, figures, corner="ss_n40C_1v62", log="command.log"):
    folder = root / "spec" / bench / f"{corner}_sample_{index}"
    folder.mkdir(parents=True)
    (folder / log).write_text("note line\n" + "".join(f"{name} = {value}\n" for name, value in figures.items()))
    return folder


def linearity_figures(full_scale, sign_error, fine_ratio=0.25):
    return {"full_scale_ma": full_scale, "full_scale_i_ma": full_scale, "full_scale_q_ma": 0.75,
            "compression_db": 0.2, "sign_error_deg": sign_error,
            "full_scale_fine_ma": full_scale * fine_ratio, "fine_ratio": fine_ratio}


@pytest.mark.parametrize("first, second", [((0.70, 0.1), (0.65, 0.3)), ((0.65, 0.3), (0.70, 0.1))])
def test_worst_picks_the_right_sample_in_both_orders(tmp_path, first, second):
    make_sample(tmp_path, "linearity", 1, linearity_figures(*first))
    make_sample(tmp_path, "linearity", 2, linearity_figures(*second))
    figures = mismatch.collect(tmp_path / "spec" / "linearity", "linearity", 2)
    index = 1 if first[0] < second[0] else 2
    assert mismatch.worst(figures, "full_scale_ma", min) == (0.65, ("ss_n40C_1v62", index))
    assert mismatch.worst(figures, "sign_error_deg", max) == (0.3, ("ss_n40C_1v62", index))
    lines = mismatch.report("linearity", figures)
    assert f"worst linearity.full_scale_ma = 0.65 at ss_n40C_1v62 sample {index} of 2" in lines


@pytest.mark.parametrize("ratios", [(0.22, 0.27, 0.25), (0.27, 0.25, 0.22)])
def test_fine_ratio_gives_both_ends_in_any_order(tmp_path, ratios):
    for index, ratio in enumerate(ratios, 1):
        make_sample(tmp_path, "linearity", index, linearity_figures(0.7, 0.1, ratio))
    lines = mismatch.report("linearity", mismatch.collect(tmp_path / "spec" / "linearity", "linearity", 3))
    low, high = ratios.index(0.22) + 1, ratios.index(0.27) + 1
    assert f"lowest linearity.fine_ratio = 0.22 at ss_n40C_1v62 sample {low} of 3" in lines
    assert f"highest linearity.fine_ratio = 0.27 at ss_n40C_1v62 sample {high} of 3" in lines


def test_linearity_sample_without_fine_figures_fails(tmp_path):
    figures = linearity_figures(0.7, 0.1)
    del figures["fine_ratio"]
    make_sample(tmp_path, "linearity", 1, figures)
    with pytest.raises(MeasurementError, match="no fine_ratio"):
        mismatch.collect(tmp_path / "spec" / "linearity", "linearity", 1)


def test_deck_bench_figures_come_from_post_log(tmp_path):
    for index, value in ((1, 0.12), (2, 0.31)):
        make_sample(tmp_path, "dnl", index, {"dnl_lsb": value, "inl_lsb": 0.5}, log="post.log")
    lines = mismatch.report("dnl", mismatch.collect(tmp_path / "spec" / "dnl", "dnl", 2))
    assert "worst dnl.dnl_lsb = 0.31 at ss_n40C_1v62 sample 2 of 2" in lines


def test_missing_sample_fails(tmp_path):
    make_sample(tmp_path, "dnl", 1, {"dnl_lsb": 0.1, "inl_lsb": 0.5})
    with pytest.raises(MeasurementError, match="expected 1 to 2"):
        mismatch.collect(tmp_path / "spec" / "dnl", "dnl", 2)


def test_missing_figure_fails(tmp_path):
    make_sample(tmp_path, "dnl", 1, {"dnl_lsb": 0.1})
    with pytest.raises(MeasurementError, match="no inl_lsb"):
        mismatch.collect(tmp_path / "spec" / "dnl", "dnl", 1)


@pytest.mark.parametrize("value, message", [("0.1x", "garbled"), ("nan", "not finite")])
def test_garbled_figure_fails(tmp_path, value, message):
    make_sample(tmp_path, "dnl", 1, {"dnl_lsb": value, "inl_lsb": 0.5})
    with pytest.raises(MeasurementError, match=message):
        mismatch.collect(tmp_path / "spec" / "dnl", "dnl", 1)


def test_command_fails_on_missing_sweep(tmp_path, capsys):
    assert mismatch.main([f"{tmp_path}/absent:dnl:30"]) == 1
    assert "expected 1 to 30" in capsys.readouterr().err
