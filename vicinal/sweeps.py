import math
import re
from pathlib import Path
from typing import NamedTuple

import numpy as np
from scipy.optimize import brentq
from scipy.special import erfc, log_ndtr, logsumexp

from vicinal import budget


class Sample(NamedTuple):
    name: str
    seed: int
    offset_mv: float


class Spread(NamedTuple):
    count: int
    mean: float
    sigma: float
    three_sigma: float


class VoltageRate(NamedTuple):
    log10_rate: float
    offset: float
    least_q: float


class Placement(NamedTuple):
    centre: float
    span: float
    count: int


_values = budget._values


def _number(value, name):
    value = budget._number(value, name)
    if not math.isfinite(value):
        raise ValueError(f"{name} is not finite")
    return value


# sampler offset over seeds

def deck_seed(deck):
    """The mismatch seed that signoff wrote into a sample's deck."""
    found = re.findall(r"^\s*\.option\s+seed\s*=\s*(\d+)\s*$", deck, re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise ValueError(f"the deck names {len(found)} seeds, not one")
    return int(found[0])


def log_offset(log):
    """offset_mv as the sampler deck printed it, refusing a run whose output never flipped."""
    if re.search(r"offset_check\s*=\s*fail", log):
        raise ValueError("the output did not flip on both ramps")
    found = re.findall(r"^\s*offset_mv\s*=\s*(\S+)\s*$", log, re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"the log prints offset_mv {len(found)} times, not once")
    try:
        return _number(float(found[0]), "offset_mv")
    except ValueError as error:
        raise ValueError(f"offset_mv reads {found[0]!r}, not a finite number") from error


def sampler_samples(folder):
    """Every mismatch sample of bench sampler under a signoff output folder, in seed order.

    Returns the samples that were read and, for each that was not, its folder and the reason.
    """
    runs = sorted(Path(folder).glob("spec/sampler/*_sample_*"))
    if not runs:
        raise FileNotFoundError(f"no sampler samples under {folder}")
    samples, misses = [], []
    for run in runs:
        try:
            seed = deck_seed((run / "run.sp").read_text())
            samples.append(Sample(run.name, seed, log_offset((run / "run.log").read_text())))
        except (OSError, ValueError) as error:
            misses.append((run.name, str(error)))
    seeds = [sample.seed for sample in samples]
    if len(set(seeds)) != len(seeds):
        raise ValueError(f"two samples share a seed: {sorted(seeds)}")
    return sorted(samples, key=lambda sample: sample.seed), misses


def spread(values):
    """Mean, sigma (n - 1) and the farther of mean plus and minus 3 sigma."""
    values = _values(values, "values", 2)
    mean = float(values.mean())
    sigma = float(values.std(ddof=1))
    return Spread(values.size, mean, sigma, max(abs(mean + 3 * sigma), abs(mean - 3 * sigma)))


# bit error ratio estimates

def gaussian_tail(q):
    """Probability that a unit Gaussian exceeds q."""
    return 0.5 * erfc(np.asarray(q, dtype=float) / math.sqrt(2))


def edge_placement(crossings, ui):
    """Phase of the data crossings within one UI (their circular mean) and their span about it."""
    crossings = _values(crossings, "crossings", 2)
    ui = _number(ui, "ui")
    if ui <= 0:
        raise ValueError("ui must be positive")
    angle = 2 * np.pi * crossings / ui
    resultant = np.mean(np.exp(1j * angle))
    if abs(resultant) < 0.5:
        raise ValueError("the crossings are spread over the whole UI, so no edge can be placed")
    centre = (np.angle(resultant) / (2 * np.pi) * ui) % ui
    about = (crossings - centre + ui / 2) % ui - ui / 2
    return Placement(float(centre), float(about.max() - about.min()), crossings.size)


def offsets_from_edge(instants, edge, ui):
    """Each sampling instant's distance after the edge phase, in [0, ui)."""
    instants = _values(instants, "instants")
    return (instants - _number(edge, "edge")) % _number(ui, "ui")


def log10_tail(q):
    """log10 of the unit Gaussian tail beyond q, finite far past where the tail underflows."""
    return log_ndtr(-np.asarray(q, dtype=float)) / math.log(10)


def bathtub_log10(dj, rj, offsets, ui):
    """log10 of the jitter budget's dual-Dirac bathtub at each offset after the edge."""
    offsets = _values(offsets, "offsets")
    budget.bathtub(dj, rj, offsets, ui)
    left = (offsets - dj / 2) / rj
    right = (ui - offsets - dj / 2) / rj
    return np.logaddexp(log_ndtr(-left), log_ndtr(-right)) / math.log(10)


def rj_for_rate(dj, offset, ui, log10_rate=-12.0):
    """RJ (rms) at which the bathtub at offset reaches the rate, for the budget's DJ."""
    offset, ui, log10_rate = _number(offset, "offset"), _number(ui, "ui"), _number(log10_rate, "log10_rate")
    if not log10_rate < math.log10(0.5):
        raise ValueError(f"log10_rate must be below log10(0.5), not {log10_rate}")
    room = min(offset, ui - offset) - _number(dj, "dj") / 2
    if room <= 0:
        raise ValueError("the offset lies inside the deterministic jitter, so no RJ meets the rate")
    return float(brentq(lambda rj: _bathtub_one(dj, rj, offset, ui) - log10_rate, room * 1e-3, room, xtol=room * 1e-9))


def _bathtub_one(dj, rj, offset, ui):
    return float(bathtub_log10(dj, rj, [offset], ui)[0])


def voltage_ber(samples, labels, slopes, noise_rms, rj, offset):
    """Mean error probability of samples with Gaussian noise and RJ through the local slope.

    A sample of a sent 1 errs when it falls below the threshold and one of a sent 0 when it
    rises above it. The threshold is moved by +offset and by -offset, and the worse is returned
    as its log10, its sign of offset and the least distance in sigmas of any sample.
    """
    samples = _values(samples, "samples")
    slopes = _values(slopes, "slopes")
    labels = np.asarray(labels)
    if labels.shape != samples.shape or slopes.shape != samples.shape:
        raise ValueError("samples, labels and slopes must have one length")
    if not np.all((labels == 0) | (labels == 1)):
        raise ValueError("labels must be 0 or 1")
    if labels.all() or not labels.any():
        raise ValueError("the labels must hold both ones and zeros")
    noise_rms, rj, offset = (_number(noise_rms, "noise_rms"), _number(rj, "rj"), _number(offset, "offset"))
    if noise_rms < 0 or rj < 0:
        raise ValueError("noise_rms and rj must not be negative")
    sigma = np.sqrt(noise_rms ** 2 + (slopes * rj) ** 2)
    if np.any(sigma <= 0):
        raise ValueError("a sample has neither noise nor jitter")
    sign = np.where(labels == 1, 1.0, -1.0)
    rates = []
    for shift in (offset, -offset):
        q = sign * (samples - shift) / sigma
        log_rate = (logsumexp(log_ndtr(-q)) - math.log(q.size)) / math.log(10)
        rates.append(VoltageRate(float(log_rate), shift, float(q.min())))
    return max(rates, key=lambda rate: (rate.log10_rate, rate.offset))


def worst(rates):
    """Name and value of the largest rate in a mapping, refusing one that is not a number."""
    if not rates:
        raise ValueError("no rates to compare")
    for name, value in rates.items():
        _number(value, f"rate {name}")
    name = max(rates, key=lambda key: (rates[key], str(key)))
    return name, float(rates[name])


# long payload run

LONG_FIGURES = ("long_seed", "long_words_planned", "long_bench_words", "long_bench_bits", "long_bench_errors",
                "long_logic_words", "long_logic_bits", "long_logic_errors")


def long_run(text):
    """The prbs31_long case and its figures from the logic bench's output."""
    cases = [line.split() for line in text.splitlines() if line.startswith("case prbs31_long ")]
    if len(cases) != 1 or len(cases[0]) < 3 or cases[0][2] not in ("pass", "FAIL"):
        raise ValueError("the logic bench printed no single prbs31_long case line")
    figures = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=" and words[0] in LONG_FIGURES:
            if not re.fullmatch(r"-?\d+", words[2]):
                raise ValueError(f"unreadable figure line: {line!r}")
            figures[words[0]] = int(words[2])
    missing = [name for name in LONG_FIGURES if name not in figures]
    if missing:
        raise ValueError(f"the logic bench printed no {', '.join(missing)}")
    return cases[0][2] == "pass", figures
