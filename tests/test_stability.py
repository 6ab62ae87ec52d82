import math

import numpy as np
import pytest

from canceller import spice, stability
from canceller.stability import StabilityError

LOAD = """* bench load
vsense_p tank_p outp 0
ltank_p vdd tank_p 1.6e-09
ltank_n vdd tank_n 2.4e-09
rtank tank_p tank_n 400
ctank tank_p tank_n 1.1e-12
"""


def sweep():
    count = int(round(stability.POINTS_PER_DECADE * math.log10(stability.STOP / stability.START))) + 1
    return np.logspace(math.log10(stability.START), math.log10(stability.STOP), count)


def constant(matrix, frequency=None):
    frequency = sweep() if frequency is None else frequency
    return frequency, np.broadcast_to(np.asarray(matrix, dtype=complex), (frequency.size, 2, 2)).copy()


# eigenvalues

def test_passive_diagonal():
    values = stability.least_eigenvalue(np.diag([3e-4, 1e-4 + 2e-3j]))
    assert values == pytest.approx(1e-4)


def test_negative_conductance_on_one_pin():
    assert stability.least_eigenvalue(np.diag([3e-4, -5e-5])) == pytest.approx(-5e-5)


def test_asymmetric_matrix_with_positive_mode_conductances():
    # Y = [[a, b], [-b, a]] with a complex b: common mode 2a and differential mode a / 2, both lossy
    a, b = 1e-4, 2e-4 + 4e-4j
    matrix = np.array([[a, b], [-b, a]])
    assert stability.common_mode(matrix).real == pytest.approx(2 * a)
    assert ((matrix[0, 0] - matrix[0, 1] - matrix[1, 0] + matrix[1, 1]) / 4).real == pytest.approx(a / 2)
    # the Hermitian part is [[a, j Im b], [-j Im b, a]], so its least eigenvalue is a - |Im b|
    assert stability.least_eigenvalue(matrix) == pytest.approx(a - 4e-4)


def test_worst_picks_least_state_and_frequency_in_both_orders():
    frequency = sweep()
    good = constant(np.diag([2e-4, 2e-4]), frequency)
    bad_frequency, bad = constant(np.diag([2e-4, 2e-4]), frequency)
    bad[40] = np.diag([2e-4, -4.5e-4])
    first = stability.worst({"good": good, "bad": (bad_frequency, bad)})
    second = stability.worst({"bad": (bad_frequency, bad), "good": good})
    assert first == second
    assert first[0] == pytest.approx(-4.5e-4) and first[1] == "bad" and first[2] == frequency[40]
    slightly = constant(np.diag([2e-4, 1e-4]), frequency)
    assert stability.worst({"a": slightly, "b": good})[1] == "a"
    assert stability.worst({"b": good, "a": slightly})[1] == "a"


# states

def test_states_cover_every_magnitude_sign_and_mode():
    names = [state[0] for state in stability.states()]
    assert len(names) == len(set(names))
    for magnitude in stability.MAGNITUDES:
        for name in (f"i+{magnitude}_q+0", f"i-{magnitude}_q+0", f"i+0_q-{magnitude}", f"i+{magnitude}_q-{magnitude}",
                     f"i-{magnitude}_q+{magnitude}", f"i+{magnitude}_q+{magnitude}", f"i-{magnitude}_q-{magnitude}"):
            assert name in names
    assert {"i+0_q+0", "i+63_q+63_fine", "i+63_q+63_off"} <= set(names)
    modes = {state[0]: state[3:] for state in stability.states()}
    assert modes["i+63_q+63_fine"] == (1, 1) and modes["i+63_q+63_off"] == (0, 0)


# records

def write_records(folder, index, frequency, matrix):
    for drive, column in zip(stability.DRIVES, (0, 1)):
        rows = np.column_stack([
            frequency, matrix[:, 0, column].real, matrix[:, 0, column].imag,
            frequency, matrix[:, 1, column].real, matrix[:, 1, column].imag,
        ])
        path = folder / stability.record_name(index, drive)
        with path.open("w") as handle:
            handle.write(" frequency yp yp frequency yn yn\n")
            np.savetxt(handle, rows)


def test_records_give_the_matrix_in_place(tmp_path):
    frequency = sweep()
    matrix = np.array([[1 + 2j, 3 + 4j], [5 + 6j, 7 + 8j]]) * 1e-4
    write_records(tmp_path, 0, *constant(matrix, frequency))
    read_frequency, read = stability.read_states(tmp_path, [("only", 0, 0, 0, 1)])["only"]
    assert np.allclose(read_frequency, frequency)
    assert np.allclose(read[7], matrix)


def test_missing_state_or_record_fails(tmp_path):
    write_records(tmp_path, 0, *constant(np.eye(2) * 1e-4))
    wanted = [("first", 0, 0, 0, 1), ("second", 1, 0, 0, 1)]
    with pytest.raises(StabilityError, match="missing"):
        stability.read_states(tmp_path, wanted)
    (tmp_path / stability.record_name(0, "n")).unlink()
    with pytest.raises(StabilityError, match="missing"):
        stability.read_states(tmp_path, wanted[:1])


def test_garbled_record_fails(tmp_path):
    write_records(tmp_path, 0, *constant(np.eye(2) * 1e-4))
    path = tmp_path / stability.record_name(0, "p")
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(StabilityError):
        stability.read_states(tmp_path, [("only", 0, 0, 0, 1)])


def test_short_or_coarse_sweep_fails(tmp_path):
    frequency = sweep()
    write_records(tmp_path, 0, *constant(np.eye(2) * 1e-4, frequency[:-10]))
    with pytest.raises(StabilityError, match="covers"):
        stability.read_states(tmp_path, [("only", 0, 0, 0, 1)])
    write_records(tmp_path, 0, *constant(np.eye(2) * 1e-4, frequency[::2]))
    with pytest.raises(StabilityError, match="coarse"):
        stability.read_states(tmp_path, [("only", 0, 0, 0, 1)])


def test_header_of_other_vectors_fails(tmp_path):
    write_records(tmp_path, 0, *constant(np.eye(2) * 1e-4))
    path = tmp_path / stability.record_name(0, "n")
    path.write_text(path.read_text().replace("yn yn", "yq yq", 1))
    with pytest.raises(StabilityError, match="expected columns"):
        stability.read_states(tmp_path, [("only", 0, 0, 0, 1)])


# common-mode resonance

def test_load_elements_parallel_inductors_and_grounded_capacitance():
    inductance, grounded = stability.load_elements(LOAD)
    assert inductance == pytest.approx(1.6e-9 * 2.4e-9 / 4.0e-9) and grounded == 0
    inductance, grounded = stability.load_elements(LOAD + "cpad_p tank_p 0 5e-14\ncpad_n vdd outn 3e-14\n")
    assert grounded == pytest.approx(80e-15)
    # the generated fixture writes plain numbers, so a suffix is refused
    with pytest.raises(ValueError):
        stability.load_elements(LOAD + "cpad_p tank_p 0 50f\n")
    with pytest.raises(StabilityError, match="ltank_n"):
        stability.load_elements(LOAD.replace("ltank_n", "lother"))


def test_resonance_of_a_capacitive_common_mode():
    # 300 fF to ground on each pin, 50 uS of loss on each
    frequency = sweep()
    omega = 2 * np.pi * frequency
    matrix = np.zeros((frequency.size, 2, 2), dtype=complex)
    matrix[:, 0, 0] = matrix[:, 1, 1] = 50e-6 + 1j * omega * 300e-15
    inductance = 0.8e-9
    resonant, conductance, farads = stability.resonance(frequency, matrix, inductance, 100e-15)
    assert farads == pytest.approx(700e-15, rel=1e-3)
    assert resonant == pytest.approx(1 / (2 * math.pi * math.sqrt(inductance * 700e-15)), rel=1e-3)
    assert conductance == pytest.approx(100e-6)


def test_figures_report_the_worst_state_and_full_scale_resonance():
    frequency = sweep()
    omega = 2 * np.pi * frequency
    full = np.zeros((frequency.size, 2, 2), dtype=complex)
    full[:, 0, 0] = full[:, 1, 1] = -20e-6 + 1j * omega * 300e-15
    quiet = constant(np.diag([1e-4, 1e-4]), frequency)
    result = stability.figures({"i+0_q+0": quiet, "i+63_q+63": (frequency, full)}, 0.8e-9, 0.0)
    assert result["g_min_us"] == pytest.approx(-20) and result["g_min_state"] == "i+63_q+63"
    assert result["g_cm_res_us"] == pytest.approx(-40)
    assert result["f_cm_res_ghz"] == pytest.approx(1e-9 / (2 * math.pi * math.sqrt(0.8e-9 * 600e-15)), rel=1e-3)
    with pytest.raises(StabilityError, match="i\\+63_q\\+63"):
        stability.figures({"i+0_q+0": quiet}, 0.8e-9, 0.0)
