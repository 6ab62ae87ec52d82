import numpy as np
import pytest

from canceller import settling
from canceller.settling import SettlingError, Step

SEGMENT = 1e-6
LSB = 40e-6

# I steps 0 to 63 with Q held at 32, then Q steps 32 to 33 with I held at 63
SEQUENCE = (
    ((0, 32, 0), ()),
    ((63, 32, 0), ("i",)),
    ((63, 33, 0), ("q",)),
)
POINTS = {(0, 32, 0): (0.0, 32 * LSB), (63, 32, 0): (63 * LSB, 32 * LSB), (63, 33, 0): (63 * LSB, 33 * LSB)}
LSBS = {("i", 0): LSB, ("q", 0): LSB, ("i", 1): LSB / 4, ("q", 1): LSB / 4}


def record(i_tau=50e-9, q_kick=0.2, i_offset=0.0):
    """I settles exponentially after its edge, Q takes a decaying kick of `q_kick` LSB."""
    time = np.linspace(0, 3 * SEGMENT, 30001)
    i_current = np.where(time > SEGMENT, 63 * LSB * (1 - np.exp(-(time - SEGMENT) / i_tau)) + i_offset, 0.0)
    after = np.clip(time - SEGMENT, 0, None)
    q_current = 32 * LSB + q_kick * LSB * np.exp(-after / 100e-9) * (time > SEGMENT)
    q_current = np.where(time > 2 * SEGMENT, 33 * LSB, q_current)
    return time, {"i": i_current, "q": q_current}


def test_exponential_step_known_answer():
    time, currents = record(i_tau=50e-9, q_kick=0.2)
    steps = settling.judge(time, currents, SEQUENCE, POINTS, LSBS, judged=SEGMENT, setup=SEGMENT)
    first = steps[0]
    # 63 LSB decaying with 50 ns reaches 0.5 LSB after 50 ns * ln(126)
    assert first.settle == pytest.approx(50e-9 * np.log(126), rel=1e-3)
    assert first.settled and first.axes == ("i",)
    assert first.cross == pytest.approx(0.2, rel=1e-3)
    assert steps[1].settle == pytest.approx(0.0, abs=2e-10)


def test_slow_tail_against_the_operating_point_fails_to_settle():
    # a record that sits 0.6 LSB away from its operating point never enters the band
    time, currents = record(i_offset=-0.6 * LSB)
    steps = settling.judge(time, currents, SEQUENCE, POINTS, LSBS, judged=SEGMENT, setup=SEGMENT)
    assert not steps[0].settled
    assert steps[0].settle == pytest.approx(SEGMENT, rel=1e-3)
    assert settling.figures(steps)["settle_us"] == pytest.approx(1.0, rel=1e-3)


def test_figures_take_the_worst_in_either_order():
    slow = Step(1e-6, (0, 32, 0), (63, 32, 0), ("i",), 0.3e-6, True, 0.1)
    fast = Step(2e-6, (63, 32, 0), (63, 33, 0), ("q",), 0.1e-6, True, 0.4)
    both = Step(3e-6, (40, 40, 0), (40, 40, 1), ("i", "q"), 0.2e-6, True, 9.0)
    for steps in ([slow, fast, both], [both, fast, slow]):
        result = settling.figures(steps)
        assert result["settle_us"] == pytest.approx(0.3)
        assert result["cross_lsb"] == pytest.approx(0.4)


def test_fine_step_is_judged_in_the_fine_lsb():
    sequence = (((40, 40, 0), ()), ((40, 40, 1), ("i", "q")))
    points = {(40, 40, 0): (40 * LSB, 40 * LSB), (40, 40, 1): (10 * LSB, 10 * LSB)}
    time = np.linspace(0, 2 * SEGMENT, 20001)
    # 0.3 coarse LSB off is 1.2 fine LSB, outside the band
    level = np.where(time > SEGMENT, 10.3 * LSB, 40 * LSB)
    steps = settling.judge(time, {"i": level, "q": level}, sequence, points, LSBS, judged=SEGMENT, setup=SEGMENT)
    assert not steps[0].settled


def test_judge_refuses_short_and_broken_records():
    time, currents = record()
    with pytest.raises(SettlingError, match="before the last segment"):
        settling.judge(time[:-5000], {axis: values[:-5000] for axis, values in currents.items()},
                       SEQUENCE, POINTS, LSBS, judged=SEGMENT, setup=SEGMENT)
    broken = dict(currents, q=currents["q"].copy())
    broken["q"][100] = np.nan
    with pytest.raises(SettlingError, match="not finite"):
        settling.judge(time, broken, SEQUENCE, POINTS, LSBS, judged=SEGMENT, setup=SEGMENT)
    with pytest.raises(SettlingError, match="missing"):
        settling.judge(time, {"i": currents["i"]}, SEQUENCE, POINTS, LSBS, judged=SEGMENT, setup=SEGMENT)
    with pytest.raises(SettlingError, match="rising"):
        settling.judge(time[::-1], currents, SEQUENCE, POINTS, LSBS, judged=SEGMENT, setup=SEGMENT)


def test_lsb_from_operating_points_and_a_dead_dac():
    points = {state: (0.0, 0.0) for pair in settling.LSB_STATES.values() for state in pair}
    points[(63, 63, 0)] = (63 * LSB, 63 * 2 * LSB)
    points[(63, 63, 1)] = (63 * LSB / 4, 63 * LSB / 4)
    lsbs = settling.lsb_of(points)
    assert lsbs[("i", 0)] == pytest.approx(LSB)
    assert lsbs[("q", 0)] == pytest.approx(2 * LSB)
    assert lsbs[("q", 1)] == pytest.approx(LSB / 4)
    points[(63, 63, 1)] = (63 * LSB / 4, 0.0)
    with pytest.raises(SettlingError, match="Q current does not rise"):
        settling.lsb_of(points)


def test_parse_points_refuses_missing_doubled_and_unknown():
    wanted = [(0, 32, 0), (63, 32, 0)]
    good = "state 0 1e-12 1.4e-3\nstate 1 2.7e-3 1.4e-3\n"
    assert settling.parse_points(good, wanted) == {(0, 32, 0): (1e-12, 1.4e-3), (63, 32, 0): (2.7e-3, 1.4e-3)}
    with pytest.raises(SettlingError, match="no operating point"):
        settling.parse_points("state 0 1e-12 1.4e-3\n", wanted)
    with pytest.raises(SettlingError, match="twice"):
        settling.parse_points(good + "state 1 2.7e-3 1.4e-3\n", wanted)
    with pytest.raises(SettlingError, match="never asked"):
        settling.parse_points(good + "state 7 2.7e-3 1.4e-3\n", wanted)


def test_pin_waves_step_only_the_changed_pins():
    lines = settling.pin_waves(SEQUENCE, 1.8, judged=SEGMENT, setup=SEGMENT, edge=1e-9).splitlines()
    waves = {line.split()[0]: line for line in lines if line.startswith("vw_")}
    # I bit 5 rises at the first edge, Q bit 0 at the second, the signs never move
    assert "pwl(0 0 1e-06 0 1.001e-06 1.8)" in waves["vw_i_mag5"]
    assert "pwl(0 0 2e-06 0 2.001e-06 1.8)" in waves["vw_q_mag0"]
    assert waves["vw_i_sign"].endswith("pwl(0 0)")
    assert waves["vw_en"].endswith("pwl(0 1.8)")
    assert "rw_fine w_fine fine 1k" in lines


def test_every_state_has_an_operating_point():
    found = settling.states()
    assert len(found) == len(set(found))
    assert all(state in found for state, _ in settling.SEQUENCE)
    assert (63, 63, 1) in found and (0, 0, 0) in found


def test_read_record(tmp_path):
    path = tmp_path / "steps.txt"
    path.write_text(" time i_current time q_current\n 0 1e-3 0 2e-3\n 1e-9 1.1e-3 1e-9 2e-3\n")
    time, currents = settling.read_record(path)
    assert time == pytest.approx([0, 1e-9]) and currents["i"] == pytest.approx([1e-3, 1.1e-3])
    path.write_text(" time i_current time q_current\n 0 1e-3 0 2e-3\n 1e-9 1.1e-3 2e-9 2e-3\n")
    with pytest.raises(SettlingError, match="time columns differ"):
        settling.read_record(path)
    path.write_text(" time q_current time i_current\n 0 1e-3 0 2e-3\n")
    with pytest.raises(SettlingError, match="expected columns"):
        settling.read_record(path)
    path.write_text(" time i_current time q_current\n 0 1e-3 0\n")
    with pytest.raises(SettlingError):
        settling.read_record(path)
    with pytest.raises(SettlingError, match="missing"):
        settling.read_record(tmp_path / "absent.txt")


def test_setup_segments_are_shorter():
    sequence = (((0, 32, 0), ()), ((63, 32, 0), ("i",)), ((31, 32, 0), ()), ((32, 32, 0), ("i",)))
    assert settling.edges(sequence, judged=2.0, setup=0.5) == pytest.approx([0, 0.5, 2.5, 3.0, 5.0])
