import pytest

from vicinal.prbs import prbs7


def longest_run(bits, value):
    best = run = 0
    for bit in bits + bits:
        run = run + 1 if bit == value else 0
        best = max(best, run)
    return best


def test_period_is_127():
    bits = prbs7(127 * 3)
    assert bits[:127] == bits[127:254] == bits[254:]
    assert all(bits[shift:shift + 127] != bits[:127] for shift in range(1, 127))


def test_balance_and_runs():
    period = prbs7(127)
    assert period.count(1) == 64
    assert period.count(0) == 63
    assert longest_run(period, 1) == 7
    assert longest_run(period, 0) == 6


def test_other_seed_is_a_shift():
    reference = prbs7(127)
    shifted = prbs7(127, seed=0x15)
    assert shifted != reference
    assert any(shifted == reference[k:] + reference[:k] for k in range(127))


@pytest.mark.parametrize("seed", [0, 0x80, -1, 1.5, None])
def test_bad_seed_raises(seed):
    with pytest.raises(ValueError):
        prbs7(10, seed=seed)


@pytest.mark.parametrize("count", [0, -3, 2.0, None, "5", True])
def test_bad_count_raises(count):
    with pytest.raises(ValueError):
        prbs7(count)
