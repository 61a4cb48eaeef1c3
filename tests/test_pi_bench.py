import importlib.util
import math

import pytest

from vicinal import phase, picode
from vicinal.spice import ROOT

CODES = list(range(128))
SLOPE = 360.0 / 128
PERIOD = 125.0


def linear(offset=37.0):
    return [(offset + code * SLOPE) % 360.0 for code in CODES]


def bench():
    spec = importlib.util.spec_from_file_location("pi_bench", ROOT / "benches" / "pi.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_linear_phase_gives_no_inl_and_128_codes():
    found = phase.figures(CODES, linear())
    assert found["codes_per_period"] == 128
    assert found["monotonic_violations"] == 0
    assert found["inl_deg"] == pytest.approx(0.0, abs=1e-9)
    assert found["inl_difference_deg"] == pytest.approx(0.0, abs=1e-9)
    assert found["largest_step_deg"] == pytest.approx(SLOPE)


def test_injected_step_is_found_where_it_is():
    # every code from 41 on is 6 degrees late, so 40 to 41 steps by the slope plus 6
    phases = [value + (6.0 if code >= 41 else 0.0) for code, value in zip(CODES, linear())]
    step, code = phase.largest_step(CODES, phases)
    assert step == pytest.approx(SLOPE + 6.0)
    assert code == 40
    # the wrap gives the 6 degrees back, so 127 to 0 is the smallest step
    steps = picode.phase_steps(CODES, phases)
    assert steps[127] == pytest.approx(SLOPE - 6.0)


def test_largest_step_is_picked_by_size_in_either_order():
    phases = linear()
    phases[20] += 4.0
    phases[90] += 5.0
    assert phase.largest_step(CODES, phases) == (pytest.approx(SLOPE + 5.0), 89)
    phases = linear()
    phases[20] += 5.0
    phases[90] += 4.0
    assert phase.largest_step(CODES, phases) == (pytest.approx(SLOPE + 5.0), 19)


def test_reversal_counts_as_a_violation():
    phases = linear()
    phases[70] -= 4.0
    assert phase.figures(CODES, phases)["monotonic_violations"] == 1


def test_reversal_at_the_wrap_counts():
    phases = linear()
    phases[0] += 4.0
    # 127 to 0 now advances by 6.8 degrees, 0 to 1 goes back by 1.2
    assert picode.monotonic_violations(CODES, phases) == 1
    assert phase.largest_step(CODES, phases) == (pytest.approx(SLOPE + 4.0), 127)


@pytest.mark.parametrize("offset", [0.0, 179.0, 181.0, 359.9])
def test_the_wrap_is_seamless_at_any_offset(offset):
    found = phase.figures(CODES, linear(offset))
    assert found["codes_per_period"] == 128
    assert found["monotonic_violations"] == 0
    assert found["inl_deg"] == pytest.approx(0.0, abs=1e-9)


def test_two_turns_give_64_codes_and_none_give_0():
    twice = [(2 * code * SLOPE) % 360.0 for code in CODES]
    assert phase.codes_per_period(CODES, twice) == 64
    still = [10.0 + math.sin(code / 10.0) for code in CODES]
    assert phase.codes_per_period(CODES, still) == 0


def test_inl_difference_of_a_known_curve():
    # an error of a sin(2 pi c / 128) gives INL(c + 32) - INL(c) = a sqrt 2 cos(...), 2 a sqrt 2 peak to peak
    amplitude = 3.0
    phases = [value + amplitude * math.sin(2 * math.pi * code / 128) for code, value in zip(CODES, linear())]
    assert phase.inl_difference(CODES, phases) == pytest.approx(2 * amplitude * math.sqrt(2), rel=1e-3)
    assert phase.figures(CODES, phases)["inl_deg"] == pytest.approx(amplitude, rel=1e-3)
    # an error of period 32 codes repeats every quadrant, so the data and edge codes share it
    phases = [value + amplitude * math.sin(2 * math.pi * code / 32) for code, value in zip(CODES, linear())]
    assert phase.inl_difference(CODES, phases) == pytest.approx(0.0, abs=1e-9)


def test_inl_difference_sign_of_a_single_error():
    phases = linear()
    phases[10] += 2.0
    # INL(c + 32) - INL(c) is -2 at c = 10 and +2 at c = 106
    assert phase.inl_difference(CODES, phases) == pytest.approx(4.0)


@pytest.mark.parametrize("codes, phases", [
    (CODES[:-1], linear()[:-1]),
    (CODES, linear()[:-1]),
    (CODES, linear()[:5] + [float("nan")] + linear()[6:]),
    (list(range(0, 128, 2)), linear()[::2]),
    ([], []),
])
def test_garbled_or_missing_input_fails(codes, phases):
    with pytest.raises(ValueError):
        phase.figures(codes, phases)


def crossings(phase_deg, periods, start=1000.0):
    return [start + (index + phase_deg / 360.0) * PERIOD for index in range(periods)]


def test_code_phases_reads_each_window():
    references = [index * PERIOD for index in range(40)]
    outputs = crossings(30.0, 3, 1000.0) + crossings(300.0, 3, 1500.0)
    windows = [(1000.0, 1000.0 + 3 * PERIOD), (1500.0, 1500.0 + 3 * PERIOD)]
    found = phase.code_phases(outputs, references, [5, 6], windows, PERIOD, 3)
    assert found == [pytest.approx(30.0), pytest.approx(300.0)]


def test_code_phases_refuses_a_lost_or_extra_edge():
    references = [index * PERIOD for index in range(40)]
    windows = [(1000.0, 1000.0 + 4 * PERIOD)]
    with pytest.raises(ValueError):
        phase.code_phases(crossings(30.0, 2), references, [5], windows, PERIOD, 4)
    with pytest.raises(ValueError):
        phase.code_phases(crossings(30.0, 4) + [1001.0, 1002.0], references, [5], windows, PERIOD, 4)
    with pytest.raises(ValueError):
        phase.code_phases(crossings(30.0, 4) + [1040.0], references, [5], windows, PERIOD, 4)
    with pytest.raises(ValueError):
        phase.code_phases([], references, [5], windows, PERIOD, 1)
    with pytest.raises(ValueError):
        phase.code_phases(crossings(30.0, 4), [], [5], windows, PERIOD, 4)


def test_parts_start_one_code_below_each_quadrant():
    module = bench()
    parts = [module.part_codes(index) for index in range(module.PARTS)]
    assert [codes[0] for codes in parts] == [127, 31, 63, 95]
    assert parts[0][:3] == [127, 0, 1]
    assert parts[3][-1] == 127
    # past its first code, every part reads its own quadrant, so each code is read once there
    assert sorted(code for codes in parts for code in codes[1:]) == CODES
    assert all(codes[1:] == list(range(32 * index, 32 * index + 32)) for index, codes in enumerate(parts))


def runs_of(phases, parts=4, first_error=None):
    """The bench's part runs read from one phase curve, each first code off by its error."""
    module = bench()
    runs = []
    for index in range(parts):
        codes = module.part_codes(index, parts)
        found = [phases[code] for code in codes]
        if first_error and parts > 1:
            found[0] += first_error.get(codes[0], 0.0)
        runs.append((codes, found))
    return runs


def test_joined_takes_the_inside_reading_and_reports_each_join():
    phases = linear()
    runs = runs_of(phases, first_error={31: 2.0, 63: -3.5, 95: 0.5, 127: 1.0})
    codes, found, joins = phase.joined(runs)
    assert codes == CODES
    assert found == [pytest.approx(value) for value in phases]
    assert joins == {31: pytest.approx(2.0), 63: pytest.approx(-3.5), 95: pytest.approx(0.5), 127: pytest.approx(1.0)}
    assert phase.largest_join(joins) == (pytest.approx(3.5), 63)
    assert phase.figures(codes, found)["inl_deg"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("errors, expected", [
    ({31: 4.0, 95: -3.0}, (4.0, 31)),
    ({31: -3.0, 95: 4.0}, (4.0, 95)),
])
def test_largest_join_is_picked_by_size_in_either_order(errors, expected):
    _, _, joins = phase.joined(runs_of(linear(), first_error=errors))
    assert phase.largest_join(joins) == (pytest.approx(expected[0]), expected[1])
    _, _, joins = phase.joined(list(reversed(runs_of(linear(), first_error=errors))))
    assert phase.largest_join(joins) == (pytest.approx(expected[0]), expected[1])


def test_a_join_across_the_wrap_is_small():
    # code 127 reads 358.2 degrees inside part 3 and 1.2 degrees as part 0's first code
    runs = [(codes, [value % 360.0 for value in found])
            for codes, found in runs_of(linear(1.0), first_error={127: 3.0})]
    assert runs[0][1][0] == pytest.approx(1.19, abs=0.01)
    _, _, joins = phase.joined(runs)
    assert joins[127] == pytest.approx(3.0)


def test_joined_refuses_a_missing_or_doubled_code():
    runs = runs_of(linear())
    codes, found = runs[1]
    # the last code of a part is the next part's first, so without it code 63 is read only there
    with pytest.raises(ValueError, match="63"):
        phase.joined(runs[:1] + [(codes[:-1], found[:-1])] + runs[2:])
    with pytest.raises(ValueError):
        phase.joined(runs[:3])
    with pytest.raises(ValueError):
        phase.joined(runs + [runs[1]])
    with pytest.raises(ValueError):
        phase.joined(runs[:1] + [(codes, found[:5] + [float("nan")] + found[6:])] + runs[2:])
    # a code lost inside a part leaves the figures short of a code
    joined_codes, joined_phases, _ = phase.joined(runs[:1] + [(codes[:5] + codes[6:], found[:5] + found[6:])] + runs[2:])
    with pytest.raises(ValueError):
        phase.figures(joined_codes, joined_phases)
    with pytest.raises(ValueError):
        phase.largest_join({})


def test_quadrant_steps_are_read_inside_one_run():
    phases = linear()
    for code in range(32, 64):
        phases[code] += 4.0
    steps = phase.quadrant_steps(runs_of(phases, first_error={31: 1.5}))
    assert list(steps) == [0, 32, 64, 96]
    # the step onto 32 is taken from the first reading of 31 in the same run
    assert steps[32] == pytest.approx(SLOPE + 4.0 - 1.5)
    assert steps[64] == pytest.approx(SLOPE - 4.0)
    assert steps[0] == pytest.approx(SLOPE)
    # one run of every code from 0 steps across three quadrant changes and not the wrap
    assert list(phase.quadrant_steps(runs_of(phases, parts=1))) == [32, 64, 96]


def test_schedule_settles_each_code_before_its_held_periods():
    module = bench()
    period = module.CLOCK_PERIOD
    changes, windows, stop = module.schedule([32, 33, 34], held=2)
    assert len(changes) == 2
    assert windows[0] == (pytest.approx(module.START - 2 * period), pytest.approx(module.START))
    assert changes[0] == pytest.approx(module.START)
    assert windows[1][0] == pytest.approx(changes[0] + (module.ACTS + module.SETTLE[1]) * period)
    assert windows[2][0] == pytest.approx(changes[1] + (module.ACTS + module.SETTLE_OTHER) * period)
    # a code acts up to 270 ps after its step, so no code is read before three periods
    assert windows[2][0] - changes[1] == pytest.approx(3 * period)
    for begin, end in windows:
        assert end - begin == pytest.approx(2 * period)
    assert stop == pytest.approx(windows[-1][1])
    # a quadrant boundary met inside a run waits longest
    _, windows, _ = module.schedule([31, 32], held=2)
    assert windows[1][0] - windows[0][1] == pytest.approx(9 * period)


def test_a_mismatch_sample_runs_every_code_in_one_part_after_its_long_start():
    module = bench()
    assert module.part_codes(0, 1) == CODES
    _, windows, _ = module.schedule([0, 1], held=2, start=module.MISMATCH_START)
    assert windows[0][1] == pytest.approx(module.MISMATCH_START)
    # two time constants of the self-heating tail
    assert module.MISMATCH_START >= 2 * 5e-9


def test_the_stepping_run_holds_each_quadrants_first_code_ten_ns_once():
    module = bench()
    codes = module.stepping_codes()
    changes, stop = module.step_changes(codes)
    assert len(changes) == len(codes) - 1
    holds = [changes[0]] + [later - earlier for earlier, later in zip(changes, changes[1:])] + [stop - changes[-1]]
    long_ones = [code for code, hold in zip(codes, holds) if hold >= 10e-9 - 1e-15]
    assert sorted(long_ones) == [0, 32, 64, 96]
    assert len(long_ones) == 4
    assert all(hold == pytest.approx(module.STEP_HOLD) for hold in holds[1:] if hold < 10e-9 - 1e-15)
    # a short list with the boundary first and last: the first held long, the later one short
    changes, stop = module.step_changes([32, 33, 32])
    assert changes == [pytest.approx(10e-9), pytest.approx(10e-9 + module.STEP_HOLD)]
    assert stop == pytest.approx(10e-9 + 2 * module.STEP_HOLD)
    changes, stop = module.step_changes([5, 64])
    assert changes == [pytest.approx(module.STEP_START)] and stop == pytest.approx(module.STEP_START + 10e-9)
    with pytest.raises(ValueError):
        module.step_changes([0])
