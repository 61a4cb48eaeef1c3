from typing import NamedTuple

import numpy as np
from scipy.optimize import minimize_scalar

from vicinal.fit import response

UI = 62.5e-12
BOOST_CODES = range(8)
MINIMUM_RECORD = 3e-9


class Eye(NamedTuple):
    height: float
    main_time: float
    main: float
    isi: float


class BoostRow(NamedTuple):
    boost1: int
    boost2: int
    height: float
    peak: float
    opening: float
    main_time: float


def _step(step, dt):
    try:
        step = np.asarray(step, dtype=float)
        dt = float(dt)
    except (TypeError, ValueError) as error:
        raise ValueError("the channel step and dt must be numeric") from error
    if not (np.isfinite(dt) and dt > 0):
        raise ValueError("dt must be a positive number")
    if step.ndim != 1 or step.size * dt < MINIMUM_RECORD:
        raise ValueError(f"the channel step must be a flat record of at least {MINIMUM_RECORD:.3g} s")
    if not np.all(np.isfinite(step)):
        raise ValueError("the channel step holds NaN or infinity")
    return step, dt


def _record(time, pulse):
    try:
        time = np.asarray(time, dtype=float)
        pulse = np.asarray(pulse, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError("time and pulse must be numeric") from error
    if time.ndim != 1 or time.shape != pulse.shape or time.size < 3:
        raise ValueError("time and pulse must be flat arrays of one length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(pulse))):
        raise ValueError("time or pulse holds NaN or infinity")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must rise strictly")
    return time, pulse


def _pulse(time, pulse):
    time, pulse = _record(time, pulse)
    if np.max(pulse) <= 0 or np.max(pulse) < -np.min(pulse):
        raise ValueError("the pulse is inverted or empty")
    return time, pulse


def channel_pulse(step, dt, ui=UI):
    """One-UI pulse s(t) - s(t - ui) from the channel's step, on the step's own grid from t = 0."""
    step, dt = _step(step, dt)
    time = np.arange(step.size) * dt
    return time, step - np.interp(time - ui, time, step, left=0.0)


def through_stages(time, pulse, stages):
    """The pulse through the fitted linear stages, applied in the frequency domain.

    The record is zero-padded to four times its length before the transform, so the stages'
    tails do not wrap, and twice its length is kept.
    """
    time, pulse = _record(time, pulse)
    dt = time[1] - time[0]
    if not np.allclose(np.diff(time), dt, rtol=1e-6, atol=0):
        raise ValueError("the pulse must lie on a uniform grid")
    length = 1 << int(np.ceil(np.log2(4 * pulse.size)))
    frequency = np.fft.rfftfreq(length, dt)
    spectrum = np.fft.rfft(pulse, length)
    for stage in stages:
        spectrum = spectrum * response(stage, frequency)
    kept = 2 * pulse.size
    return time[0] + np.arange(kept) * dt, np.fft.irfft(spectrum, length)[:kept]


def sampler_pulse(channel, stage1, stage2, ui=UI):
    """Pulse response at the sampler input for one boost pair, from the characterised channel."""
    time, pulse = channel_pulse(channel["step"], channel["dt"], ui)
    return through_stages(time, pulse, [stage1, stage2])


def cursors(time, pulse, main_time, ui=UI):
    """Pulse at main_time + k ui for every whole k inside the record, as (k, value) arrays."""
    time, pulse = _pulse(time, pulse)
    main_time = float(main_time)
    if not time[0] <= main_time <= time[-1]:
        raise ValueError("the main cursor lies outside the record")
    first = -int(np.floor((main_time - time[0]) / ui))
    last = int(np.floor((time[-1] - main_time) / ui))
    offsets = np.arange(first, last + 1)
    return offsets, np.interp(main_time + offsets * ui, time, pulse)


def _heights(time, pulse, main_times, ui):
    # worst-case eye: the main cursor less the sum of every other cursor's magnitude
    offsets = np.arange(-int(np.ceil((main_times.max() - time[0]) / ui)),
                        int(np.ceil((time[-1] - main_times.min()) / ui)) + 1)
    moments = main_times[:, None] + offsets[None, :] * ui
    values = np.interp(moments, time, pulse, left=0.0, right=0.0)
    main = values[:, offsets == 0][:, 0]
    isi = np.abs(values).sum(axis=1) - np.abs(main)
    return main - isi, main, isi


def eye_at(time, pulse, main_time, ui=UI):
    time, pulse = _pulse(time, pulse)
    height, main, isi = _heights(time, pulse, np.array([float(main_time)]), ui)
    return Eye(float(height[0]), float(main_time), float(main[0]), float(isi[0]))


def _scan(time, pulse, ui):
    peak = time[int(np.argmax(pulse))]
    step = (time[1] - time[0]) / 4
    main_times = np.arange(peak - ui, peak + ui + step / 2, step)
    main_times = main_times[(main_times >= time[0]) & (main_times <= time[-1])]
    heights, _, _ = _heights(time, pulse, main_times, ui)
    return main_times, heights, step


def pda_eye(time, pulse, ui=UI):
    """Peak-distortion inner eye at the best sampling phase."""
    time, pulse = _pulse(time, pulse)
    main_times, heights, step = _scan(time, pulse, ui)
    best = main_times[int(np.argmax(heights))]
    refined = minimize_scalar(lambda t: -_heights(time, pulse, np.array([t]), ui)[0][0],
                              bounds=(best - step, best + step), method="bounded",
                              options={"xatol": step * 1e-3})
    main_time = refined.x if -refined.fun >= heights.max() else best
    return eye_at(time, pulse, main_time, ui)


def residual_isi(time, pulse, ui=UI):
    """Horizontal closure of the peak-distortion eye at its threshold, in seconds.

    The eye is open where the main cursor exceeds the sum of the other cursors' magnitudes,
    and what that span lacks of one UI is the residual ISI as a peak-to-peak timing term. A
    closed eye closes the whole UI.
    """
    time, pulse = _pulse(time, pulse)
    main_times, heights, _ = _scan(time, pulse, ui)
    best = int(np.argmax(heights))
    if heights[best] <= 0:
        return ui

    def crossing(index, direction):
        while 0 <= index + direction < heights.size and heights[index + direction] > 0:
            index += direction
        if not 0 <= index + direction < heights.size:
            raise ValueError("the eye stays open to the end of the scan")
        outside = index + direction
        share = heights[index] / (heights[index] - heights[outside])
        return main_times[index] + share * (main_times[outside] - main_times[index])

    return float(ui - (crossing(best, +1) - crossing(best, -1)))


def boost_table(channel, stages1, stages2, ui=UI):
    """Peak-distortion eye for every boost pair, with its opening (eye over peak signal)."""
    table = []
    for boost1 in BOOST_CODES:
        for boost2 in BOOST_CODES:
            if boost1 not in stages1 or boost2 not in stages2:
                raise KeyError(f"no fit for boost pair ({boost1}, {boost2})")
            time, pulse = sampler_pulse(channel, stages1[boost1], stages2[boost2], ui)
            eye = pda_eye(time, pulse, ui)
            peak = eye.main + eye.isi
            table.append(BoostRow(boost1, boost2, eye.height, peak, eye.height / peak, eye.main_time))
    return table


def choose(table):
    """Boost pair with the widest opening, ties to the lower total boost and then the lower boost1.

    Each stage clips its output, which scales the swing down with the eye, so the eye in volts
    of the linear cascade favours high boosts. The opening (eye over the peak signal) is a ratio
    that a gain taken away by the limiter leaves unchanged.
    """
    rows = list(table)
    if not rows:
        raise ValueError("the boost table is empty")
    for row in rows:
        if not np.isfinite(row.opening):
            raise ValueError(f"boost pair ({row.boost1}, {row.boost2}) has no finite opening")
    best = max(rows, key=lambda row: (row.opening, -(row.boost1 + row.boost2), -row.boost1))
    if best.opening <= 0:
        raise ValueError("every boost pair leaves the peak-distortion eye closed")
    return best.boost1, best.boost2


def boost_sweep(channel, stages1, stages2, ui=UI):
    table = boost_table(channel, stages1, stages2, ui)
    return table, choose(table)
