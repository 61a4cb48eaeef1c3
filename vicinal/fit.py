from typing import NamedTuple

import numpy as np
from scipy.optimize import least_squares

NYQUIST = 8e9
FIT_BAND = 1.5 * NYQUIST

# starting points of the ctle fit, in Hz
ZERO_STARTS = (0.5e9, 2e9, 8e9)
POLE_STARTS = (2e9, 8e9, 30e9)
FREQUENCY_BOUNDS = (1e6, 1e12)
DELAY_BOUNDS_PS = (0.0, 1000.0)


class StageFit(NamedTuple):
    gain: float
    zero_hz: float
    pole1_hz: float
    pole2_hz: float
    delay_s: float
    error_db: float
    error_deg: float


class Transfer(NamedTuple):
    inputs: np.ndarray
    outputs: np.ndarray
    gain: float


def response(stage, frequency):
    """gain (1 + s/wz) / ((1 + s/wp1)(1 + s/wp2)) exp(-s delay) at each frequency."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return (stage.gain * (1 + s / (2 * np.pi * stage.zero_hz))
            / ((1 + s / (2 * np.pi * stage.pole1_hz)) * (1 + s / (2 * np.pi * stage.pole2_hz)))
            * np.exp(-s * stage.delay_s))


def _real_pair(x, y, names):
    try:
        x = np.asarray(x, dtype=float)
        y = np.asarray(y, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{names} must be numeric") from error
    if x.ndim != 1 or y.ndim != 1 or x.size != y.size or x.size == 0:
        raise ValueError(f"{names} must be non-empty flat arrays of one length")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError(f"{names} hold NaN or infinity")
    return x, y


def _ac_data(frequency, h):
    try:
        frequency = np.asarray(frequency, dtype=float)
        h = np.asarray(h, dtype=complex)
    except (TypeError, ValueError) as error:
        raise ValueError("frequency and H must be numeric") from error
    if frequency.ndim != 1 or h.ndim != 1 or frequency.size != h.size or frequency.size == 0:
        raise ValueError("frequency and H must be non-empty flat arrays of one length")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(h))):
        raise ValueError("frequency or H holds NaN or infinity")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise ValueError("frequency must be positive and rise strictly")
    if np.any(h == 0):
        raise ValueError("H is zero at some frequency")
    if frequency[-1] < FIT_BAND or frequency[0] > NYQUIST / 100:
        raise ValueError(f"the sweep must run from below {NYQUIST / 100:.3g} Hz to {FIT_BAND:.3g} Hz")
    return frequency, h


def _log_weights(frequency):
    # each point stands for its share of log frequency, so a decade counts the same on any grid
    edges = np.log(frequency)
    middle = 0.5 * (edges[1:] + edges[:-1])
    share = np.diff(np.concatenate([[edges[0]], middle, [edges[-1]]]))
    return np.sqrt(share / share.sum())


def _unpack(x, sign):
    log_gain, log_zero, log_pole1, log_pole2, delay_ps = x
    return StageFit(sign * np.exp(log_gain), np.exp(log_zero), np.exp(log_pole1), np.exp(log_pole2),
                    delay_ps * 1e-12, np.nan, np.nan)


def _log_ratio(stage, frequency, h):
    ratio = response(stage, frequency) / h
    return np.log(np.abs(ratio)), np.unwrap(np.angle(ratio))


def stage_fit(frequency, h):
    """Least-squares fit of one ctle stage to its complex response up to 1.5 times Nyquist.

    The residual is the complex log of model over measurement (nepers of gain and radians of
    phase), each point weighted by the square root of its share of log frequency. Nepers and
    radians weigh alike, so 0.1 dB of gain error counts as much as 0.66 degrees of phase.
    """
    frequency, h = _ac_data(frequency, h)
    band = frequency <= FIT_BAND
    if band.sum() < 10:
        raise ValueError("fewer than ten points below 1.5 times Nyquist")
    f, measured = frequency[band], h[band]
    weight = _log_weights(f)
    sign = 1.0 if measured[0].real > 0 else -1.0

    def residual(x):
        magnitude, phase = _log_ratio(_unpack(x, sign), f, measured)
        return np.concatenate([weight * magnitude, weight * phase])

    def jacobian(x):
        # derivatives of the model's complex log against each parameter
        s = 2j * np.pi * f
        zero, pole1, pole2 = (s / (2 * np.pi * np.exp(value)) for value in x[1:4])
        columns = np.stack([np.ones_like(s), -zero / (1 + zero), pole1 / (1 + pole1), pole2 / (1 + pole2),
                            -s * 1e-12], axis=1)
        return np.concatenate([weight[:, None] * columns.real, weight[:, None] * columns.imag])

    lower = [-np.inf] + [np.log(FREQUENCY_BOUNDS[0])] * 3 + [DELAY_BOUNDS_PS[0]]
    upper = [np.inf] + [np.log(FREQUENCY_BOUNDS[1])] * 3 + [DELAY_BOUNDS_PS[1]]
    # a short run from every start, then the best one run to convergence
    best = None
    for zero in ZERO_STARTS:
        for pole1 in POLE_STARTS:
            for pole2 in POLE_STARTS:
                if pole2 < pole1:
                    continue
                start = [np.log(abs(measured[0])), np.log(zero), np.log(pole1), np.log(pole2 * 1.01), 1.0]
                result = least_squares(residual, start, jac=jacobian, bounds=(lower, upper), x_scale="jac",
                                       max_nfev=40)
                if best is None or result.cost < best.cost:
                    best = result
    best = least_squares(residual, best.x, jac=jacobian, bounds=(lower, upper), x_scale="jac",
                         ftol=1e-15, xtol=1e-15, gtol=1e-15, max_nfev=2000)
    if not np.all(np.isfinite(best.x)):
        raise ValueError("the ctle fit did not converge")

    stage = _unpack(best.x, sign)
    pole1, pole2 = sorted((stage.pole1_hz, stage.pole2_hz))
    stage = stage._replace(pole1_hz=float(pole1), pole2_hz=float(pole2), gain=float(stage.gain),
                           zero_hz=float(stage.zero_hz), delay_s=float(stage.delay_s))
    error_db, error_deg = fit_error(stage, frequency, h)
    return stage._replace(error_db=error_db, error_deg=error_deg)


def fit_error(stage, frequency, h, stop=NYQUIST):
    """Worst gain error in dB and phase error in degrees of a fit, up to stop."""
    frequency, h = np.asarray(frequency, dtype=float), np.asarray(h, dtype=complex)
    inside = frequency <= stop
    if not inside.any():
        raise ValueError(f"no point at or below {stop:.3g} Hz")
    ratio = response(stage, frequency[inside]) / h[inside]
    return (float(np.max(np.abs(20 * np.log10(np.abs(ratio))))),
            float(np.max(np.abs(np.degrees(np.angle(ratio))))))


def small_signal_gain(vin, vout):
    """Slope of a DC transfer at zero, from a cubic through the five points nearest zero."""
    near = np.argsort(np.abs(vin))[:5]
    return float(np.polyfit(vin[near], vout[near], 3)[2])


def transfer(vin, vout):
    """A stage's DC transfer against its linear output (small-signal gain times vin), in rising order.

    The table is the stage's own sweep and no fitted shape, so the model's limiter has the
    stage's knee. The sweep must reach the knee on both sides, where the incremental gain has
    fallen below half the small-signal gain, and must not fold back.
    """
    vin, vout = _real_pair(vin, vout, "vin and vout")
    if vin.size < 5 or np.sum(vin < 0) < 2 or np.sum(vin > 0) < 2:
        raise ValueError("the transfer needs at least two points on each side of zero and five in all")
    if np.unique(vin).size != vin.size:
        raise ValueError("vin repeats a value")
    gain = small_signal_gain(vin, vout)
    if gain == 0:
        raise ValueError("the transfer has no slope at zero")

    inputs = gain * vin
    order = np.argsort(inputs)
    inputs, outputs = inputs[order], vout[order]
    if np.any(np.diff(outputs) < 0):
        raise ValueError("the transfer folds back")
    ends = np.diff(outputs[[0, 1, -2, -1]])[[0, 2]] / np.diff(inputs[[0, 1, -2, -1]])[[0, 2]]
    if np.any(ends > 0.5):
        raise ValueError("the sweep does not reach the stage's limit on both sides")
    return Transfer(inputs, outputs, gain)
