import math
from typing import NamedTuple

import numpy as np
from scipy.special import erfc, erfcinv

UI_PS = 62.5
CLOCK_PERIOD_PS = 125.0
CODES = 128
EDGE_OFFSET = 32
BER = 1e-12

DJ_TERMS = ("residual_isi", "cdr_dither", "pi_step", "pi_inl_difference", "dcd")
RJ_TERMS = ("random", "noise")


class Term(NamedTuple):
    name: str
    kind: str
    ps: float


class Budget(NamedTuple):
    terms: list
    dj_ps: float
    rj_ps: float
    tj_ps: float
    eye_width_ui: float


def _values(values, name, least=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} must be numeric") from error
    if array.ndim != 1 or array.size < least:
        raise ValueError(f"{name} must be a flat array of at least {least} values")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds NaN or infinity")
    return array


def _number(value, name):
    if isinstance(value, (str, bool)):
        raise ValueError(f"{name} must be a number, not {value!r}")
    try:
        return float(value)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} must be a number") from error


def _positive(value, name):
    value = _number(value, name)
    if not (math.isfinite(value) and value > 0):
        raise ValueError(f"{name} must be positive and finite, not {value}")
    return value


def _rms(values):
    return float(np.sqrt(np.mean((values - values.mean()) ** 2)))


def tie(edges, period):
    """Time interval error of each edge against the ideal n * period grid, mean removed."""
    edges = _values(edges, "edges", 2)
    period = _positive(period, "period")
    if np.any(np.diff(edges) <= 0):
        raise ValueError("edges must rise strictly")
    error = edges - edges[0] - period * np.arange(edges.size)
    return error - error.mean()


def tie_rms(edges, period):
    return _rms(tie(edges, period))


def period_jitter_rms(edges, period):
    edges = _values(edges, "edges", 3)
    tie(edges, period)
    return _rms(np.diff(edges))


def cycle_to_cycle_rms(edges, period):
    edges = _values(edges, "edges", 4)
    tie(edges, period)
    return _rms(np.diff(edges, 2))


def noise_timing(sigma_v, slew):
    """Voltage noise as timing jitter at a crossing, sigma_v / slew rate."""
    sigma_v, slew = _number(sigma_v, "sigma_v"), _number(slew, "slew rate")
    if not (math.isfinite(sigma_v) and sigma_v >= 0):
        raise ValueError(f"sigma_v must be finite and not negative, not {sigma_v}")
    # a falling crossing has a negative slew rate and the same timing noise
    return sigma_v / _positive(abs(slew), "slew rate")


def _curve(values, name):
    curve = _values(values, name, CODES)
    if curve.size != CODES:
        raise ValueError(f"{name} needs exactly {CODES} codes")
    return curve


def inl_difference_ps(inl_data_deg, inl_edge_deg, period_ps=CLOCK_PERIOD_PS, offset=EDGE_OFFSET):
    """Peak-to-peak of INL_d(c) - INL_e(c + 32) over every data code c, in ps.

    The logic drives the edge interpolator 32 codes above the data interpolator and locks it to
    the crossings, so the sampling error is the difference of the two curves at those codes.
    """
    data = _curve(inl_data_deg, "inl_data_deg")
    edge = _curve(inl_edge_deg, "inl_edge_deg")
    difference = data - np.roll(edge, -offset)
    return float(np.ptp(difference)) / 360.0 * _positive(period_ps, "period_ps")


def mismatch_inl_difference_ps(inl_deg, data_deviation_deg, edge_deviation_deg, period_ps=CLOCK_PERIOD_PS,
                               offset=EDGE_OFFSET):
    """The data-minus-edge INL term of two interpolators that mismatch draws apart, in ps.

    Both start from the corner's own curve, which carries the nominal INL, and each adds the
    deviation of one mismatch sample from the mean curve of the samples at tt. The two
    deviations come from two different samples, because the lane's interpolators are
    independent draws.
    """
    base = _curve(inl_deg, "inl_deg")
    data = base + _curve(data_deviation_deg, "data_deviation_deg")
    edge = base + _curve(edge_deviation_deg, "edge_deviation_deg")
    return inl_difference_ps(data, edge, period_ps, offset)


def rj_multiplier(ber=BER):
    """Peak-to-peak RJ in sigmas at a bit error ratio, 2 Q (14.07 at 1e-12)."""
    ber = _number(ber, "the bit error ratio")
    if not 0 < ber < 0.5:
        raise ValueError(f"the bit error ratio must lie in (0, 0.5), not {ber}")
    return float(2 * np.sqrt(2) * erfcinv(2 * ber))


def jitter_budget(terms_ps, ui_ps=UI_PS, ber=BER):
    """Dual-Dirac total jitter: DJ terms add linearly, RJ terms in RSS, TJ = DJ + 2Q RJ."""
    names = set(terms_ps)
    missing = [name for name in DJ_TERMS + RJ_TERMS if name not in names]
    unknown = sorted(names - set(DJ_TERMS + RJ_TERMS))
    if missing or unknown:
        raise ValueError(f"jitter terms missing {missing}, unknown {unknown}")
    ui_ps = _positive(ui_ps, "ui_ps")

    table = []
    for kind, group in (("dj", DJ_TERMS), ("rj", RJ_TERMS)):
        for name in group:
            value = _number(terms_ps[name], f"jitter term {name}")
            if not (math.isfinite(value) and value >= 0):
                raise ValueError(f"jitter term {name} must be finite and not negative, not {value}")
            table.append(Term(name, kind, value))

    dj = sum(term.ps for term in table if term.kind == "dj")
    rj = math.sqrt(sum(term.ps ** 2 for term in table if term.kind == "rj"))
    tj = dj + rj_multiplier(ber) * rj
    return Budget(table, dj, rj, tj, 1 - tj / ui_ps)


def bathtub(dj_ps, rj_ps, offsets_ps, ui_ps=UI_PS, transition_density=1.0):
    """Bit error ratio against the sampling instant, from dual-Dirac edges at 0 and one UI.

    Each edge is a pair of Diracs DJ apart blurred by RJ, as in jitter_budget, so the opening
    at 1e-12 equals its eye width when every bit has an edge (transition_density 1).
    """
    dj_ps = _number(dj_ps, "dj_ps")
    rj_ps = _positive(rj_ps, "rj_ps")
    ui_ps = _positive(ui_ps, "ui_ps")
    if not (math.isfinite(dj_ps) and dj_ps >= 0):
        raise ValueError(f"dj_ps must be finite and not negative, not {dj_ps}")
    offsets = _values(offsets_ps, "offsets_ps")

    def tail(distance):
        return 0.5 * erfc(distance / (math.sqrt(2) * rj_ps))

    return transition_density * (tail(offsets - dj_ps / 2) + tail(ui_ps - offsets - dj_ps / 2))
