import numpy as np

from vicinal import wave

LOW_FRACTION = 0.2
HIGH_FRACTION = 0.8


def cycles(t, v, start, stop, period, tolerance):
    """Rising and falling zero crossings of a differential clock from start to stop.

    The window starts and ends at a rising crossing, and every half period between two
    crossings must lie within tolerance of period / 2, so a missing, extra or slow edge fails.
    """
    t, v = wave.trace(t, v)
    if not (t[0] <= start < stop <= t[-1]):
        raise ValueError(f"window {start:g} to {stop:g} lies outside the waveform's {t[0]:g} to {t[-1]:g}")
    if not (period > 0 and 0 < tolerance < period / 2):
        raise ValueError("the period must be positive and the tolerance under half of it")
    rising = wave.crossings(t, v, 0.0, +1)
    falling = wave.crossings(t, v, 0.0, -1)
    rising = rising[(rising >= start) & (rising <= stop)]
    if rising.size < 2:
        raise RuntimeError(f"fewer than two rising crossings from {start:g} to {stop:g}")
    falling = falling[(falling > rising[0]) & (falling < rising[-1])]
    edges = np.sort(np.concatenate([rising, falling]))
    halves = np.diff(edges)
    if falling.size != rising.size - 1 or np.any(np.abs(halves - period / 2) > tolerance):
        worst = halves[np.argmax(np.abs(halves - period / 2))]
        raise RuntimeError(f"the clock does not toggle every {period / 2 * 1e12:.1f} ps "
                           f"(a half period of {worst * 1e12:.1f} ps)")
    return rising, falling


def peaks(t, v, rising):
    """Largest and least value of each whole period between two rising crossings."""
    t, v = wave.trace(t, v)
    highs, lows = [], []
    for begin, end in zip(rising[:-1], rising[1:]):
        inside = v[(t >= begin) & (t <= end)]
        if inside.size < 4:
            raise ValueError("a period holds fewer than four time points")
        highs.append(inside.max())
        lows.append(inside.min())
    return np.array(highs), np.array(lows)


def swing(t, v, rising):
    """The least peak-to-peak value over the whole periods."""
    highs, lows = peaks(t, v, rising)
    return float(np.min(highs - lows))


def transitions(t, v, rising, falling, low=LOW_FRACTION, high=HIGH_FRACTION):
    """Rise and fall times between the low and high fractions of the settled levels.

    Each edge runs from the last crossing of the first level before its zero crossing to the
    first crossing of the second level after it, so ringing away from the edge is not read.
    The last rising crossing only closes the last period, so its edge, which may run past the
    end of the record, is not measured.
    """
    t, v = wave.trace(t, v)
    highs, lows = peaks(t, v, rising)
    top, bottom = np.median(highs), np.median(lows)
    level_low = bottom + low * (top - bottom)
    level_high = bottom + high * (top - bottom)

    def edges(zeros, first, second, direction):
        before = wave.crossings(t, v, first, direction)
        after = wave.crossings(t, v, second, direction)
        times = []
        for zero in zeros:
            early = before[before <= zero]
            late = after[after >= zero]
            if early.size == 0 or late.size == 0:
                raise RuntimeError(f"the edge at {zero:g} does not cross both levels")
            times.append(late[0] - early[-1])
        return np.array(times)

    return edges(rising[:-1], level_low, level_high, +1), edges(falling, level_high, level_low, -1)


def duty(rising, falling):
    """Mean share of each period spent above zero, from one falling crossing inside each period."""
    rising, falling = np.asarray(rising, dtype=float), np.asarray(falling, dtype=float)
    if rising.size < 2 or falling.size != rising.size - 1:
        raise ValueError("duty needs one falling crossing inside each period")
    if np.any(falling <= rising[:-1]) or np.any(falling >= rising[1:]):
        raise ValueError("a falling crossing lies outside its period")
    return float(np.mean((falling - rising[:-1]) / np.diff(rising)))


def quadrature(reference, lagging):
    """Mean phase in degrees from each rising crossing of reference to the next one of lagging."""
    reference, lagging = np.asarray(reference, dtype=float), np.asarray(lagging, dtype=float)
    if reference.size < 2 or lagging.size == 0:
        raise ValueError("quadrature needs two reference crossings and one lagging crossing")
    phases = []
    for begin, end in zip(reference[:-1], reference[1:]):
        inside = lagging[(lagging >= begin) & (lagging < end)]
        if inside.size != 1:
            raise RuntimeError(f"{inside.size} lagging crossings in the period from {begin:g}")
        phases.append(360 * (inside[0] - begin) / (end - begin))
    return float(np.mean(phases))


def measure(t, v, start, stop, period, tolerance):
    """Least swing, slowest rise and fall (20 to 80 %), mean duty and the rising crossings."""
    rising, falling = cycles(t, v, start, stop, period, tolerance)
    rise, fall = transitions(t, v, rising, falling)
    return {"swing": swing(t, v, rising), "rise": float(np.max(rise)), "fall": float(np.max(fall)),
            "duty": duty(rising, falling), "rising": rising}
