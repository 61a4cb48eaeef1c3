import operator


def whole(value):
    if isinstance(value, bool):
        raise ValueError(f"{value!r} is not a whole number")
    try:
        return operator.index(value)
    except TypeError as error:
        raise ValueError(f"{value!r} is not a whole number") from error


def prbs7(count, seed=0x7F):
    """PRBS7 bits from x^7 + x^6 + 1 in a Fibonacci LFSR."""
    count = whole(count)
    seed = whole(seed)
    if count < 1:
        raise ValueError(f"prbs7 count must be positive, not {count}")
    if not 0 < seed < 0x80:
        raise ValueError(f"prbs7 seed must be 1 to 127, not {seed}")

    state = seed
    bits = []
    for _ in range(count):
        feedback = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | feedback) & 0x7F
        bits.append(feedback)
    return bits
