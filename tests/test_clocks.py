import numpy as np
import pytest

from vicinal import clocks

PERIOD = 250e-12
STEP = 0.25e-12
TOLERANCE = 30e-12


def trapezoid(delay=0.0, high_share=0.5, rise=40e-12, fall=60e-12, amplitude=0.3, cycles=12, weak=None):
    """A differential clock of linear ramps, crossing zero rising at delay + k PERIOD.

    The ramps run the full swing in rise and fall, so their 20 to 80 % times are 0.6 of that.
    Period weak, if given, swings half as far.
    """
    t = np.arange(0, cycles * PERIOD, STEP)
    phase = (t - delay) % PERIOD
    fall_at = high_share * PERIOD
    v = np.full(t.size, -1.0)
    v = np.where(phase < rise / 2, phase / (rise / 2), v)
    v = np.where((phase >= rise / 2) & (phase < fall_at - fall / 2), 1.0, v)
    ramp = (phase >= fall_at - fall / 2) & (phase < fall_at + fall / 2)
    v = np.where(ramp, 1 - 2 * (phase - fall_at + fall / 2) / fall, v)
    v = np.where(phase >= PERIOD - rise / 2, (phase - PERIOD) / (rise / 2), v)
    v = v * amplitude
    if weak is not None:
        index = np.floor((t - delay) / PERIOD)
        v = np.where(index == weak, v / 2, v)
    return t, v


def test_known_clock():
    t, v = trapezoid(delay=17e-12, high_share=0.55)
    found = clocks.measure(t, v, 1e-9, 2.9e-9, PERIOD, TOLERANCE)
    assert found["swing"] == pytest.approx(0.6, abs=1e-3)
    assert found["rise"] == pytest.approx(24e-12, abs=0.3e-12)
    assert found["fall"] == pytest.approx(36e-12, abs=0.3e-12)
    assert found["duty"] == pytest.approx(0.55, abs=1e-3)
    assert np.allclose(found["rising"] % PERIOD, 17e-12, atol=0.1e-12)


def test_inverted_clock_swaps_edges_and_duty():
    t, v = trapezoid(high_share=0.55)
    found = clocks.measure(t, -v, 1e-9, 2.9e-9, PERIOD, TOLERANCE)
    assert found["rise"] == pytest.approx(36e-12, abs=0.3e-12)
    assert found["fall"] == pytest.approx(24e-12, abs=0.3e-12)
    assert found["duty"] == pytest.approx(0.45, abs=1e-3)


@pytest.mark.parametrize("weak", [4, 9])
def test_swing_takes_the_weakest_period(weak):
    t, v = trapezoid(weak=weak)
    rising, _ = clocks.cycles(t, v, 0.9e-9, 2.9e-9, PERIOD, TOLERANCE)
    assert clocks.swing(t, v, rising) == pytest.approx(0.3, abs=1e-3)


@pytest.mark.parametrize("slow", [4, 9])
def test_slowest_edge_is_reported(slow):
    t, v = trapezoid(rise=30e-12, fall=30e-12)
    _, late = trapezoid(rise=50e-12, fall=30e-12)
    index = np.floor(t / PERIOD)
    near = (index == slow) & ((t % PERIOD) < PERIOD / 4) | (index == slow - 1) & ((t % PERIOD) > 3 * PERIOD / 4)
    v = np.where(near, late, v)
    found = clocks.measure(t, v, 0.9e-9, 2.9e-9, PERIOD, TOLERANCE)
    assert found["rise"] == pytest.approx(30e-12, abs=0.3e-12)
    assert found["fall"] == pytest.approx(18e-12, abs=0.3e-12)


@pytest.mark.parametrize("delay, degrees", [(PERIOD / 4, 90.0), (0.2 * PERIOD, 72.0), (0.75 * PERIOD, 270.0)])
def test_quadrature(delay, degrees):
    t, i = trapezoid(delay=5e-12)
    _, q = trapezoid(delay=5e-12 + delay)
    reference = clocks.measure(t, i, 1e-9, 2.9e-9, PERIOD, TOLERANCE)["rising"]
    lagging = clocks.measure(t, q, 1e-9, 2.9e-9, PERIOD, TOLERANCE)["rising"]
    assert clocks.quadrature(reference, lagging) == pytest.approx(degrees, abs=0.05)


def test_half_rate_clock_fails():
    t, v = trapezoid()
    slow = np.interp(t / 2, t, v)
    with pytest.raises(RuntimeError):
        clocks.measure(t, slow, 1e-9, 2.9e-9, PERIOD, TOLERANCE)


def test_missing_edge_fails():
    t, v = trapezoid()
    held = np.where((t > 1.6e-9) & (t < 1.9e-9), 0.3, v)
    with pytest.raises(RuntimeError):
        clocks.measure(t, held, 1e-9, 2.9e-9, PERIOD, TOLERANCE)


def test_stopped_clock_fails():
    t = np.arange(0, 3e-9, STEP)
    with pytest.raises(RuntimeError):
        clocks.measure(t, np.full(t.size, 0.3), 1e-9, 2.9e-9, PERIOD, TOLERANCE)


@pytest.mark.parametrize("garble", ["nan", "short", "window", "empty"])
def test_garbled_input_fails(garble):
    t, v = trapezoid()
    start, stop = 1e-9, 2.9e-9
    if garble == "nan":
        v = v.copy()
        v[5000] = np.nan
    elif garble == "short":
        v = v[:-1]
    elif garble == "window":
        stop = 4e-9
    else:
        t, v = np.array([]), np.array([])
    with pytest.raises(ValueError):
        clocks.measure(t, v, start, stop, PERIOD, TOLERANCE)


def test_duty_and_quadrature_refuse_misplaced_crossings():
    with pytest.raises(ValueError):
        clocks.duty([0.0, 1.0, 2.0], [0.5])
    with pytest.raises(ValueError):
        clocks.duty([0.0, 1.0, 2.0], [1.5, 2.5])
    with pytest.raises(RuntimeError):
        clocks.quadrature([0.0, 1.0, 2.0], [0.25, 0.5, 1.25])
    with pytest.raises(ValueError):
        clocks.quadrature([0.0], [0.25])


def test_record_ending_on_an_edge():
    t, v = trapezoid()
    keep = t <= 10 * PERIOD + 2e-12
    found = clocks.measure(t[keep], v[keep], 1e-9, t[keep][-1], PERIOD, TOLERANCE)
    assert found["rising"][-1] == pytest.approx(10 * PERIOD, abs=0.1e-12)
    assert found["rise"] == pytest.approx(24e-12, abs=0.3e-12)
