import numpy as np

from vicinal import picode

QUADRANT = picode.UNITS
SPREAD = 10.0


def code_phases(outputs, references, codes, windows, period, periods):
    """Phase of the output in degrees after the reference, one for each code's (begin, end) window.

    Both crossing lists hold crossings of one direction. Each window must hold within one of
    the given number of output crossings, each within SPREAD degrees of their mean, because a
    lost or extra edge means a glitch or a clock that stopped.
    """
    outputs = np.sort(np.asarray(outputs, dtype=float))
    references = np.sort(np.asarray(references, dtype=float))
    codes = list(codes)
    windows = list(windows)
    if len(codes) != len(windows) or not codes:
        raise ValueError(f"{len(codes)} codes for {len(windows)} windows")
    if not (np.all(np.isfinite(outputs)) and np.all(np.isfinite(references))):
        raise ValueError("crossing times must be finite")
    phases = []
    for code, (begin, end) in zip(codes, windows):
        if not end > begin:
            raise ValueError(f"code {code}: the window {begin:.4e} to {end:.4e} s is empty")
        held = outputs[(outputs >= begin) & (outputs < end)]
        if abs(len(held) - periods) > 1 or len(held) == 0:
            raise ValueError(f"code {code}: {len(held)} output crossings in {periods} periods")
        earlier = references[references < end]
        found = picode.phase_from_crossings(held, earlier, period)
        for time in held:
            apart = abs((picode.phase_from_crossings([time], earlier, period) - found + 180.0) % 360.0 - 180.0)
            if apart > SPREAD:
                raise ValueError(f"code {code}: an output crossing lies {apart:.1f} degrees from the others")
        phases.append(found)
    return phases


def _wrap(angle):
    return (angle + 180.0) % 360.0 - 180.0


def joined(runs):
    """One phase for each code from runs that overlap by one code, and the difference at each join.

    Each run is a (codes, phases) pair whose first code was held from the operating point. A code
    is taken from the one run in which it is not the first, and each run's first code must be
    read so in another run. The joins map each first code to its first reading minus the other,
    wrapped to within 180 degrees.
    """
    live, first = {}, {}
    for codes, phases in runs:
        codes, phases = list(codes), [float(value) for value in phases]
        if len(codes) < 2 or len(codes) != len(phases):
            raise ValueError("each run needs at least two codes and one phase for each")
        if not all(np.isfinite(phases)):
            raise ValueError("phases must be finite")
        if codes[0] in first:
            raise ValueError(f"code {codes[0]} starts two runs")
        first[codes[0]] = phases[0]
        for code, value in zip(codes[1:], phases[1:]):
            if code in live:
                raise ValueError(f"code {code} is read inside two runs")
            live[code] = value
    alone = sorted(set(first) - set(live))
    if alone:
        raise ValueError(f"codes {alone} are read only as a run's first code")
    codes = sorted(live)
    joins = {code: _wrap(value - live[code]) for code, value in sorted(first.items())}
    return codes, [live[code] for code in codes], joins


def largest_join(joins):
    """The join difference of largest size, unsigned, and its code."""
    if not joins:
        raise ValueError("no join to compare")
    code = max(sorted(joins), key=lambda key: abs(joins[key]))
    return abs(joins[code]), code


def quadrant_steps(runs):
    """The step onto each quadrant's first code from the code below it, read inside one run."""
    steps = {}
    for codes, phases in runs:
        codes = list(codes)
        for index in range(1, len(codes)):
            code = codes[index]
            if code % QUADRANT == 0 and codes[index - 1] == (code - 1) % picode.CODES:
                if code in steps:
                    raise ValueError(f"the quadrant change to code {code} is read in two runs")
                steps[code] = _wrap(float(phases[index]) - float(phases[index - 1]))
    return dict(sorted(steps.items()))


def _full(codes, phases):
    codes, phases = picode._checked(codes, phases)
    if codes != list(range(picode.CODES)):
        raise ValueError(f"the figures need every code 0 to {picode.CODES - 1}")
    return codes, phases


def codes_per_period(codes, phases):
    """Codes for one turn of the phase, from the turns that the steps add up to (0 if none)."""
    codes, phases = _full(codes, phases)
    turns = round(sum(picode.phase_steps(codes, phases)) / 360.0)
    return picode.CODES / turns if turns > 0 else 0.0


def largest_step(codes, phases):
    """The step of largest size, signed, and the code it leaves."""
    codes, phases = _full(codes, phases)
    steps = picode.phase_steps(codes, phases)
    index = max(range(len(steps)), key=lambda position: abs(steps[position]))
    return steps[index], codes[index]


def inl_difference(codes, phases, offset=QUADRANT):
    """Peak-to-peak of INL(c + offset) - INL(c) over every code, modulo 128."""
    codes, phases = _full(codes, phases)
    errors = picode.inl_errors(codes, phases)
    difference = [errors[(code + offset) % picode.CODES] - errors[code] for code in codes]
    return max(difference) - min(difference)


def figures(codes, phases):
    """The interpolator bench's figures, by name."""
    step, code = largest_step(codes, phases)
    return {
        "codes_per_period": codes_per_period(codes, phases),
        "monotonic_violations": picode.monotonic_violations(codes, phases),
        "inl_deg": picode.inl_deg(codes, phases),
        "largest_step_deg": step,
        "largest_step_from_code": code,
        "inl_difference_deg": inl_difference(codes, phases),
    }
