import numpy as np
import pytest

from vicinal.wave import crossings, decide, sample

FREQUENCY = 8e9
PHASE = 0.3


def sine():
    t = np.arange(0, 1e-9, 1e-12)
    return t, 0.2 * np.sin(2 * np.pi * FREQUENCY * t + PHASE)


def analytic(direction):
    period = 1 / FREQUENCY
    first = (-PHASE / (2 * np.pi)) * period if direction > 0 else (0.5 - PHASE / (2 * np.pi)) * period
    times = first + period * np.arange(-1, 10)
    return times[(times >= 0) & (times <= 1e-9 - 1e-12)]


@pytest.mark.parametrize("direction", [+1, -1])
def test_sine_crossings(direction):
    t, v = sine()
    found = crossings(t, v, 0.0, direction)
    expected = analytic(direction)
    assert found.size == expected.size == 8
    assert np.max(np.abs(found - expected)) < 0.01e-12


def test_rising_and_falling_differ():
    t, v = sine()
    rising = crossings(t, v, 0.0, +1)
    falling = crossings(t, v, 0.0, -1)
    assert np.min(np.abs(falling - analytic(+1))) > 10e-12
    assert np.min(np.abs(rising - analytic(-1))) > 10e-12


def test_level_crossing():
    t = np.linspace(0, 1, 11)
    v = t.copy()
    assert crossings(t, v, 0.35, +1) == pytest.approx([0.35])
    assert crossings(t, v, 0.35, -1).size == 0


def test_point_on_level_counted_once():
    t = np.arange(5.0)
    v = np.array([-1.0, 0.0, 1.0, 0.0, -1.0])
    assert list(crossings(t, v, 0.0, +1)) == [1.0]
    assert list(crossings(t, v, 0.0, -1)) == [3.0]


def test_sample_and_decide():
    t, v = sine()
    times = np.array([10.3e-12, 47.9e-12, 101.1e-12])
    exact = 0.2 * np.sin(2 * np.pi * FREQUENCY * times + PHASE)
    assert np.max(np.abs(sample(t, v, times) - exact)) < 1e-4
    assert decide(t, v, times) == [int(value > 0) for value in exact]


@pytest.mark.parametrize("t, v", [
    ([0, 1, 2], [0, 1]),
    ([0, 2, 1], [0, 1, 2]),
    ([0, 1, 1], [0, 1, 2]),
    ([0, 1, 2], [0, float("nan"), 2]),
    ([], []),
    ([0], [1]),
])
def test_bad_waveform_raises(t, v):
    with pytest.raises(ValueError):
        crossings(t, v)
    with pytest.raises(ValueError):
        sample(t, v, [0.5])


def test_bad_arguments_raise():
    t, v = sine()
    with pytest.raises(ValueError):
        crossings(t, v, direction=0)
    with pytest.raises(ValueError):
        sample(t, v, [2e-9])
    with pytest.raises(ValueError):
        sample(t, v, [])
    with pytest.raises(ValueError):
        decide(t, v, [float("nan")])
