import numpy as np

from vicinal.bits import as_bits, best_offset
from vicinal.prbs import whole
from vicinal.wave import sample


def as_values(values):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError("values must be numeric") from error
    if array.ndim != 1 or array.size == 0:
        raise ValueError("values must be a non-empty flat array")
    if not np.all(np.isfinite(array)):
        raise ValueError("values holds NaN or infinity")
    return array


def eye_height(values, bits):
    """Inner eye height, lowest sample of a sent 1 minus highest of a sent 0."""
    values = as_values(values)
    bits = as_bits(bits)
    if values.size != bits.size:
        raise ValueError(f"{values.size} values against {bits.size} bits")
    if bits.all() or not bits.any():
        raise ValueError("the bits must hold both ones and zeros")
    return float(values[bits == 1].min() - values[bits == 0].max())


def align(values, sent_period):
    """Cyclic offset k for which values[i] carries sent_period[(i + k) % P]."""
    values = as_values(values)
    period = as_bits(sent_period, "sent_period")
    if values.size < period.size:
        raise ValueError(f"{values.size} values, fewer than one period of {period.size}")
    return best_offset((values > 0).astype(np.int8), period)


def labels(count, sent_period, offset):
    period = as_bits(sent_period, "sent_period")
    return period[(np.arange(count) + offset) % period.size]


def pooled_height(groups, sent_period):
    """Inner eye height over several runs' samples, each run aligned to the sent period on its own."""
    if len(groups) == 0:
        raise ValueError("no runs to pool")
    values, bits = [], []
    for group in groups:
        group = as_values(group)
        values.append(group)
        bits.append(labels(group.size, sent_period, align(group, sent_period)))
    return eye_height(np.concatenate(values), np.concatenate(bits))


def eye_scan(t, v, first_bit_time, ui, count, sent_period, phases):
    """Inner eye height for each phase, sampling bits at first_bit_time + phase + k ui."""
    try:
        first_bit_time = float(first_bit_time)
        ui = float(ui)
    except (TypeError, ValueError) as error:
        raise ValueError("first_bit_time and ui must be numbers") from error
    if not (np.isfinite(first_bit_time) and np.isfinite(ui) and ui > 0):
        raise ValueError("first_bit_time and ui must be finite and ui positive")
    count = whole(count)
    if count < 1:
        raise ValueError(f"count must be positive, not {count}")
    phases = as_values(phases)
    if phases.min() < 0 or phases.max() > ui:
        raise ValueError("every phase must lie within one UI (0 to ui)")

    heights = []
    for phase in phases:
        values = sample(t, v, first_bit_time + phase + ui * np.arange(count))
        offset = align(values, sent_period)
        heights.append(eye_height(values, labels(count, sent_period, offset)))
    return np.array(heights)
