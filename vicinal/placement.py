import numpy as np

from vicinal import eye

UI = 62.5e-12
CLOCK_PERIOD = 2 * UI


def eye_centre(time_axis, values, sent, first_bit_time, count, step=1e-12):
    """Phase within one UI, after first_bit_time, of the widest inner opening, and its height."""
    phases = np.arange(0.0, UI, step)
    heights = np.array(eye.eye_scan(time_axis, values, first_bit_time, UI, count, sent[:127], phases))
    best = int(np.argmax(heights))
    return phases[best], heights[best]


def circular_mean(times, period):
    times = np.asarray(times, dtype=float)
    if times.size == 0:
        raise ValueError("no times to average")
    return float(np.angle(np.mean(np.exp(2j * np.pi * times / period))) / (2 * np.pi) * period % period)


def code_delays(delays, codes):
    """Data clock delay for each of the 128 codes, interpolated along the unwrapped measured phase."""
    delays = np.asarray(delays, dtype=float)
    codes = np.asarray(codes)
    if delays.shape != codes.shape or codes.size < 2:
        raise ValueError("one delay for each code, and at least two codes")
    if np.any(np.diff(codes) <= 0) or codes[0] < 0 or codes[-1] > 127:
        raise ValueError("codes must rise within 0 to 127")
    unwrapped = np.unwrap(delays / CLOCK_PERIOD * 2 * np.pi) / (2 * np.pi) * CLOCK_PERIOD
    closed = np.append(unwrapped, unwrapped[0] + CLOCK_PERIOD)
    axis = np.append(codes, codes[0] + 128)
    return np.interp(np.arange(128), axis, closed)


def choose_code(delays, codes, target):
    """The data code whose clock crossing lands closest to target, modulo one UI, its error and
    every code's delay."""
    delay = code_delays(delays, codes)
    error = (delay - target + UI / 2) % UI - UI / 2
    best = int(np.argmin(np.abs(error)))
    return best, float(error[best]), delay


def target(eye_centre_time, aperture, clock_reference):
    """Data clock delay after the bench i clock that puts the sampling instant on the eye centre."""
    return eye_centre_time - aperture - clock_reference


def cascade_pulse(channel, stages, span=8e-9):
    """Pulse response at the sampler input from the channel's step at the CTLE input through the
    stages' measured responses, as time (from the transmitter's crossing) and volts.

    Each stage is (frequency, H). Beyond the last measured frequency the response is taken as 0
    and below the first as the first value.
    """
    dt = float(channel["dt"])
    step = np.asarray(channel["step"], dtype=float)
    if dt <= 0 or step.size < 10 or not np.all(np.isfinite(step)):
        raise ValueError("the channel step is empty or not finite")
    shift = int(round(UI / dt))
    pulse = step - np.concatenate([np.zeros(shift), step[:-shift]])
    count = int(2 ** np.ceil(np.log2(span / dt)))
    frequency = np.fft.rfftfreq(count, dt)
    spectrum = np.fft.rfft(pulse, count)
    for stage_frequency, response in stages:
        stage_frequency = np.asarray(stage_frequency, dtype=float)
        response = np.asarray(response, dtype=complex)
        if stage_frequency.shape != response.shape or stage_frequency.size < 2 or np.any(np.diff(stage_frequency) <= 0):
            raise ValueError("a stage needs rising frequencies and one response value for each")
        magnitude = np.interp(frequency, stage_frequency, np.abs(response), right=0.0)
        phase = np.interp(frequency, stage_frequency, np.unwrap(np.angle(response)))
        # the phase below the first point is extrapolated as a pure delay to 0 Hz
        low = frequency < stage_frequency[0]
        phase[low] = np.angle(response[0]) * frequency[low] / stage_frequency[0]
        spectrum = spectrum * magnitude * np.exp(1j * phase)
    return np.arange(count) * dt, np.fft.irfft(spectrum, count)


def peak_time(time_axis, values):
    """Time of the largest value, refined by a parabola through its neighbours."""
    values = np.asarray(values, dtype=float)
    index = int(np.argmax(values))
    if index == 0 or index == values.size - 1:
        raise ValueError("the peak lies at the end of the record")
    left, middle, right = values[index - 1:index + 2]
    bend = left - 2 * middle + right
    shift = 0.5 * (left - right) / bend if bend != 0 else 0.0
    return float(time_axis[index] + shift * (time_axis[1] - time_axis[0]))


def data_path_delay(measured, boost):
    """Transmitter crossing to the peak of a lone bit at the sampler input, through the measured
    channel step and both CTLE stages at the boost code."""
    stages = [measured["ctle_ac"][stage][boost] for stage in (1, 2)]
    time_axis, pulse = cascade_pulse(measured["channel"], stages)
    return peak_time(time_axis, pulse)
