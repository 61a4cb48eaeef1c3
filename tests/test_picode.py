import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))

from vicinal import picode


def test_code_zero_is_all_on_plus_i():
    assert picode.code_to_bits(0) == (0, 0, [0] * 32)


def test_code_32_is_all_on_q():
    assert picode.code_to_bits(32) == (1, 0, [1] * 32)


def test_quadrant_gray_order():
    quads = [picode.code_to_bits(32 * q + 5)[:2] for q in range(4)]
    assert quads == [(0, 0), (1, 0), (1, 1), (0, 1)]


def test_codes_31_and_33_differ_by_two_units():
    # one unit moves from +I to -I while the quadrant changes
    assert picode.signed_units(31) == (1, 31)
    assert picode.signed_units(33) == (-1, 31)
    i31, q31 = picode.signed_units(31)
    i33, q33 = picode.signed_units(33)
    assert abs(i31 - i33) + abs(q31 - q33) == 2


def test_signed_units_walk_the_circle():
    assert picode.signed_units(0) == (32, 0)
    assert picode.signed_units(32) == (0, 32)
    assert picode.signed_units(64) == (-32, 0)
    assert picode.signed_units(96) == (0, -32)
    for code in range(128):
        i0, q0 = picode.signed_units(code)
        i1, q1 = picode.signed_units((code + 1) % 128)
        assert abs(i0) + abs(q0) == 32
        assert abs(i1 - i0) + abs(q1 - q0) == 2


def test_unit_count_of_every_code():
    for code in range(128):
        quadrant, step = divmod(code, 32)
        _, _, w = picode.code_to_bits(code)
        expected = step if quadrant in (0, 2) else 32 - step
        assert sum(w) == expected
        assert w == [1] * expected + [0] * (32 - expected)


def test_inverse_round_trip():
    for code in range(128):
        assert picode.bits_to_code(*picode.code_to_bits(code)) == code


def test_shared_phase_at_quadrant_boundary():
    assert picode.bits_to_code(0, 0, [1] * 32) == 32
    assert picode.bits_to_code(0, 1, [0] * 32) == 0


@pytest.mark.parametrize("code", [-1, 128, 200, 3.0, "5", None, True])
def test_garbled_code_raises(code):
    with pytest.raises(ValueError):
        picode.code_to_bits(code)


def test_garbled_bits_raise():
    with pytest.raises(ValueError):
        picode.bits_to_code(0, 0, [0, 1] + [0] * 30)
    with pytest.raises(ValueError):
        picode.bits_to_code(2, 0, [0] * 32)
    with pytest.raises(ValueError):
        picode.bits_to_code(0, 0, [1] * 31)


def test_phase_from_crossings():
    period = 125.0
    references = [0.0, 125.0, 250.0, 375.0]
    outputs = [130.0, 255.0, 380.0]
    assert picode.phase_from_crossings(outputs, references, period) == pytest.approx(14.4)
    # crossings just either side of the reference average to 0, not 180
    outputs = [124.9, 250.1]
    phase = picode.phase_from_crossings(outputs, references, period)
    assert min(phase, 360.0 - phase) == pytest.approx(0.0, abs=1e-9)


def test_missing_reference_raises():
    with pytest.raises(ValueError):
        picode.phase_from_crossings([600.0], [0.0, 125.0], 125.0)
    with pytest.raises(ValueError):
        picode.phase_from_crossings([], [0.0], 125.0)


def test_one_backward_step_and_known_inl():
    codes = list(range(128))
    phases = [c * 360.0 / 128 for c in codes]
    phases[10] -= 4.0
    # code 9 to 10 goes back by 1.1875 degrees, 10 to 11 advances
    assert picode.monotonic_violations(codes, phases) == 1
    # error -4 at one code, mean -4/128 removed
    assert picode.inl_deg(codes, phases) == pytest.approx(4.0 - 4.0 / 128)


def test_wrap_is_handled():
    codes = list(range(0, 128, 4))
    phases = [(200.0 + c * 360.0 / 128) % 360.0 for c in codes]
    assert picode.monotonic_violations(codes, phases) == 0
    assert picode.inl_deg(codes, phases) == pytest.approx(0.0, abs=1e-9)
    steps = picode.phase_steps(codes, phases)
    assert all(step == pytest.approx(11.25) for step in steps)


def test_reversed_sweep_counts_every_step():
    codes = list(range(0, 128, 4))
    phases = [(-c * 360.0 / 128) % 360.0 for c in codes]
    assert picode.monotonic_violations(codes, phases) == 32


@pytest.mark.parametrize("phases", [
    [0.0, float("nan"), 10.0],
    [0.0, 1.0],
    [],
])
def test_garbled_phase_list_raises(phases):
    with pytest.raises(ValueError):
        picode.inl_deg([0, 1, 2], phases)
    with pytest.raises(ValueError):
        picode.monotonic_violations([0, 1, 2], phases)


def test_garbled_codes_raise():
    with pytest.raises(ValueError):
        picode.inl_deg([0, 0, 1], [0.0, 1.0, 2.0])
    with pytest.raises(ValueError):
        picode.inl_deg([0, 1, 200], [0.0, 1.0, 2.0])
