#!/usr/bin/env python3
"""Word-by-word model of the clock recovery loop, for sizing the acquisition gains."""

import argparse

import numpy as np

CODES_PER_UI = 64
WORD_UI = 128


def drift(ppm):
    """Codes a word that a frequency offset moves the data against the clock."""
    return ppm * 1e-6 * WORD_UI * CODES_PER_UI


def checked(latency, words):
    if isinstance(latency, bool) or not isinstance(latency, int) or latency < 1:
        raise ValueError(f"latency must be a whole number of words, at least 1, not {latency!r}")
    if isinstance(words, bool) or not isinstance(words, int) or words < 1:
        raise ValueError(f"words must be a positive whole number, not {words!r}")


def run(latency, ppm, seed, words, acquire_words=1024, acquire=(1.5, 1 / 128),
        track=(0.25, 1 / 1024), noise=2.0, limit=3.0):
    checked(latency, words)
    rng = np.random.default_rng(seed)
    rate = drift(ppm)
    code = int(rng.integers(0, 128))
    accumulator = float(code)
    integral = 0.0
    data = rng.uniform(0, CODES_PER_UI)
    # votes wait `latency` words, from a word's last sample to the first sample with the new code
    pending = [0] * latency
    errors = np.empty(words)
    for n in range(words):
        kp, ki = acquire if n < acquire_words else track
        data += rate
        error = (code - data + 32) % CODES_PER_UI - 32
        # about eight Alexander votes a word, each with Gaussian timing noise
        crossings = rng.binomial(16, 0.5)
        early = np.sign(-(error + rng.normal(0, noise, crossings)))
        pending.append(int(np.sign(early.sum())))
        vote = pending.pop(0)
        accumulator += kp * vote + integral
        integral = min(max(integral + ki * vote, -limit), limit)
        code += int(np.clip(np.floor(accumulator) - code, -4, 4))
        errors[n] = error
    return integral, errors


def pull_in(latency, rate, seed=0, words=3000, kp=1.5, noise=2.0):
    """Mean vote of a loop with the integral held at zero while the data drift by rate."""
    checked(latency, words)
    rng = np.random.default_rng(seed)
    code, accumulator, data, total = 0, 0.0, 0.0, 0
    pending = [0] * latency
    for _ in range(words):
        data += rate
        error = (code - data + 32) % CODES_PER_UI - 32
        early = np.sign(-(error + rng.normal(0, noise, rng.binomial(16, 0.5))))
        pending.append(int(np.sign(early.sum())))
        vote = pending.pop(0)
        total += vote
        accumulator += kp * vote
        code += int(np.clip(np.floor(accumulator) - code, -4, 4))
    return total / words


def last_slip(errors):
    """Index of the last word at which the error wrapped by half a UI or more."""
    slips = np.nonzero(np.abs(np.diff(errors)) > CODES_PER_UI / 2)[0]
    return int(slips[-1]) + 1 if len(slips) else 0


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--seeds", type=int, default=20)
    parser.add_argument("--words", type=int, default=3000)
    args = parser.parse_args()

    # the vote turns against the drift once the phase runs a quarter UI within the loop delay
    print("latency_words pull_in_codes_per_word")
    for latency in (3, 4, 5, 6):
        rate = 1.0
        while pull_in(latency, rate + 0.1) > 0:
            rate += 0.1
        print(f"{latency} {rate:.1f}")

    print("latency_words ppm worst_last_slip tracking_span_codes tracking_slips")
    for latency in (3, 4, 5):
        for ppm in (300, -300):
            worst, span, slips = 0, 0.0, 0
            for seed in range(args.seeds):
                integral, errors = run(latency, ppm, seed, args.words)
                worst = max(worst, last_slip(errors[:1024]))
                tail = errors[-1500:]
                span = max(span, float(np.ptp(tail)))
                slips += last_slip(tail) > 0
            print(f"{latency} {ppm:+d} {worst} {span:.1f} {slips}")


if __name__ == "__main__":
    main()
