import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import pytest  # noqa: E402

from canceller import plots  # noqa: E402

MAGNITUDES = (5, 10, 20, 35, 50, 70, 85, 100)


def coverage_rows(corners=tuple(plots.CORNER_STYLE)):
    return {
        corner: [{"magnitude_pct": magnitude, "angle_deg": angle, "direct_db": 20.0 + angle / 36}
                 for magnitude in MAGNITUDES for angle in range(0, 360, 15)]
        for corner in corners
    }


def overlaps(first, second):
    return first.x0 < second.x1 and second.x0 < first.x1 and first.y0 < second.y1 and second.y0 < first.y1


@pytest.fixture(autouse=True)
def close_figures():
    yield
    plt.close("all")


def test_colour_bar_has_its_own_panel():
    drawn = plots.coverage_figure(coverage_rows(), plt)
    drawn.canvas.draw()
    *panels, bar = drawn.axes
    assert len(panels) == 4 and bar.get_ylabel() == "cancellation (dB)"
    for panel in panels:
        assert not overlaps(panel.get_position(), bar.get_position())
        assert panel.get_position().x1 < bar.get_position().x0


def test_panels_follow_the_corner_order():
    *panels, _ = plots.coverage_figure(coverage_rows(), plt).axes
    assert [panel.get_title() for panel in panels] == [plots.CORNER_STYLE[corner][1] for corner in plots.COVERAGE_CORNERS]


def test_colour_bar_is_hidden_without_records():
    *_, bar = plots.coverage_figure({}, plt).axes
    assert not bar.get_visible()


def test_missing_record_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="no record"):
        plots.read_rows(tmp_path / "tt_27C_1v80.csv", ("corner", "magnitude_pct", "angle_deg", "direct_db"))


def test_admittance_state_is_text_and_values_are_numbers(tmp_path):
    path = tmp_path / "admittance.csv"
    path.write_text("corner,state,frequency_ghz,g_cm_us,c_cm_ff,g_dm_us,c_dm_ff\n"
                    "tt_27C_1v80,full,0.01,1.7,726,97,221\n")
    columns = ("corner", "state", "frequency_ghz", "g_cm_us", "c_cm_ff", "g_dm_us", "c_dm_ff")
    (row,) = plots.read_rows(path, columns)
    assert row["state"] == "full" and row["c_dm_ff"] == 221.0
    path.write_text(path.read_text().replace("726", "lots"))
    with pytest.raises(plots.PlotError, match="c_cm_ff"):
        plots.read_rows(path, columns)
