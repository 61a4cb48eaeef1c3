import numpy as np


def trace(t, v):
    try:
        t = np.asarray(t, dtype=float)
        v = np.asarray(v, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError("t and v must be numeric arrays") from error
    if t.ndim != 1 or v.ndim != 1:
        raise ValueError("t and v must be flat arrays")
    if t.size != v.size:
        raise ValueError(f"t holds {t.size} points and v holds {v.size}")
    if t.size < 2:
        raise ValueError("a waveform needs at least two points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("t or v holds NaN or infinity")
    if np.any(np.diff(t) <= 0):
        raise ValueError("t must rise strictly")
    return t, v


def instants(t, times):
    try:
        times = np.asarray(times, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError("times must be numeric") from error
    if times.ndim != 1 or times.size == 0:
        raise ValueError("times must be a non-empty flat array")
    if not np.all(np.isfinite(times)):
        raise ValueError("times holds NaN or infinity")
    if times.min() < t[0] or times.max() > t[-1]:
        raise ValueError(f"times run from {times.min():g} to {times.max():g}, outside the waveform's {t[0]:g} to {t[-1]:g}")
    return times


def crossings(t, v, level=0.0, direction=+1):
    """Times at which v crosses level, rising (+1) or falling (-1)."""
    t, v = trace(t, v)
    if direction not in (1, -1):
        raise ValueError(f"direction must be +1 or -1, not {direction!r}")
    try:
        level = float(level)
    except (TypeError, ValueError) as error:
        raise ValueError(f"level must be a number, not {level!r}") from error
    if not np.isfinite(level):
        raise ValueError("level must be finite")

    # a point exactly on the level ends the crossing, so it is counted once
    above = (v - level) * direction
    index = np.nonzero((above[:-1] < 0) & (above[1:] >= 0))[0]
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def sample(t, v, times):
    """Values of v at the given times by linear interpolation."""
    t, v = trace(t, v)
    return np.interp(instants(t, times), t, v)


def decide(t, v, times):
    """Bits at the given times, 1 where v is above zero."""
    return [int(value > 0) for value in sample(t, v, times)]
