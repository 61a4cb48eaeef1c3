"""Phase interpolator code mapping and phase measurements."""

import math

CODES = 128
UNITS = 32
QUADRANT_GRAY = [(0, 0), (1, 0), (1, 1), (0, 1)]


def code_to_bits(code):
    """Return (quad0, quad1, [w0..w31]) for a code 0..127."""
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < CODES:
        raise ValueError(f"code {code!r} is not an integer in 0..{CODES - 1}")
    quadrant, step = divmod(code, UNITS)
    quad0, quad1 = QUADRANT_GRAY[quadrant]
    weight = step if quadrant in (0, 2) else UNITS - step
    return quad0, quad1, [1 if j < weight else 0 for j in range(UNITS)]


def signed_units(code):
    """Return the signed unit counts (I, Q) that a code puts on the core pairs."""
    quad0, quad1, w = code_to_bits(code)
    on_q = sum(w)
    return (UNITS - on_q) * (-1 if quad0 else 1), on_q * (-1 if quad1 else 1)


def bits_to_code(quad0, quad1, w):
    """Return the code 0..127 whose phase the bits select."""
    if (quad0, quad1) not in QUADRANT_GRAY:
        raise ValueError(f"quadrant bits {quad0!r}, {quad1!r} are not 0 or 1")
    w = list(w)
    if len(w) != UNITS or any(bit not in (0, 1) for bit in w):
        raise ValueError(f"weight must be {UNITS} bits of 0 or 1")
    weight = sum(w)
    if w != [1] * weight + [0] * (UNITS - weight):
        raise ValueError("weight is not a thermometer count")
    quadrant = QUADRANT_GRAY.index((quad0, quad1))
    step = weight if quadrant in (0, 2) else UNITS - weight
    # weight 32 in quadrants 0 and 2 (or 0 in 1 and 3) is the next quadrant's first code
    return (UNITS * quadrant + step) % CODES


def _wrap(angle):
    return (angle + 180.0) % 360.0 - 180.0


def _checked(codes, phases):
    codes = list(codes)
    phases = [float(p) for p in phases]
    if len(codes) < 2 or len(codes) != len(phases):
        raise ValueError("need at least two codes and one phase for each")
    if any(not isinstance(c, int) or not 0 <= c < CODES for c in codes):
        raise ValueError("codes must be integers in 0..127")
    if codes != sorted(set(codes)):
        raise ValueError("codes must be increasing and distinct")
    if not all(math.isfinite(p) for p in phases):
        raise ValueError("phases must be finite")
    return codes, phases


def phase_from_crossings(outputs, references, period):
    """Mean delay of each output crossing after the latest reference crossing, in degrees.

    Both lists hold crossing times of one direction. Each output crossing is taken against
    the nearest reference crossing at or before it, so the result lies in 0..360.
    """
    outputs = sorted(float(t) for t in outputs)
    references = sorted(float(t) for t in references)
    if not outputs or not references or not period > 0:
        raise ValueError("need crossings on both signals and a positive period")
    if not all(math.isfinite(t) for t in outputs + references):
        raise ValueError("crossing times must be finite")
    angles = []
    for time in outputs:
        earlier = [r for r in references if r <= time]
        if not earlier:
            continue
        delay = time - earlier[-1]
        if delay > 1.5 * period:
            raise ValueError("reference crossings are missing")
        angles.append(360.0 * (delay / period % 1.0))
    if not angles:
        raise ValueError("no output crossing follows a reference crossing")
    # circular mean, so a spread across the wrap does not average to 180
    x = sum(math.cos(math.radians(a)) for a in angles)
    y = sum(math.sin(math.radians(a)) for a in angles)
    return math.degrees(math.atan2(y, x)) % 360.0


def phase_steps(codes, phases):
    """Phase step from each code to the next, the wrap from the last code to the first included."""
    codes, phases = _checked(codes, phases)
    steps = []
    for index, phase in enumerate(phases):
        following = phases[(index + 1) % len(phases)]
        steps.append(_wrap(following - phase))
    return steps


def monotonic_violations(codes, phases):
    """Count the steps, wrap included, that do not advance the phase."""
    return sum(1 for step in phase_steps(codes, phases) if step <= 0.0)


def inl_errors(codes, phases):
    """Phase minus the ideal 360/128 degrees a code, with the mean removed."""
    codes, phases = _checked(codes, phases)
    raw = [p - c * 360.0 / CODES for c, p in zip(codes, phases)]
    x = sum(math.cos(math.radians(r)) for r in raw)
    y = sum(math.sin(math.radians(r)) for r in raw)
    centre = math.degrees(math.atan2(y, x))
    errors = [_wrap(r - centre) for r in raw]
    mean = sum(errors) / len(errors)
    return [e - mean for e in errors]


def inl_deg(codes, phases):
    """Largest |phase - ideal| over the codes, with the mean removed."""
    return max(abs(e) for e in inl_errors(codes, phases))
