"""Which 16 Gb/s bit and edge each 4 Gb/s stream carries, and whether every kept edge reaches the
logic beside its flanking data bits. Indices run over one period of the repeating sequence."""

from vicinal import prbs

# kept edge j of a 64-bit group lies between d250[P[j]] and d250[P[j] + 1]
KEPT = (0, 10, 16, 26, 32, 42, 48, 58)

# offset of each 4 Gb/s stream's bit inside a 4-bit window: D0 takes the even bits and D1 the
# odd ones, and each first dmx12 puts the earlier of its two bits on q0
OFFSET = {"d4g0": 0, "d4g2": 1, "d4g1": 2, "d4g3": 3, "e4g0": 0, "e4g2": 1, "e4g1": 2, "e4g3": 3}


def whole(value, name):
    try:
        return prbs.whole(value)
    except ValueError as error:
        raise ValueError(f"{name}: {error}") from error


def bits(value, name):
    try:
        values = [whole(bit, name) for bit in value]
    except TypeError as error:
        raise ValueError(f"{name} must be a sequence of bits") from error
    if not values:
        raise ValueError(f"{name} is empty")
    if any(bit not in (0, 1) for bit in values):
        raise ValueError(f"{name} holds a value other than 0 or 1")
    return values


def edge_bits(sequence):
    """The edge sampler's bit between bit n and bit n + 1 of the repeating sequence: the common
    value where the two agree, and on a transition the earlier and the later bit in turn, so
    that both outcomes occur."""
    sequence = bits(sequence, "sequence")
    length = len(sequence)
    edges = []
    transitions = 0
    for n in range(length):
        here, after = sequence[n], sequence[(n + 1) % length]
        if here == after:
            edges.append(here)
        else:
            edges.append(here if transitions % 2 == 0 else after)
            transitions += 1
    return edges


def stream(sequence, name, windows, shift=0):
    """The bits of one 4 Gb/s stream for windows 0 to windows - 1: window w carries bit
    4 (w + shift) + offset of the sequence (of its edges for an e4g stream)."""
    sequence = bits(sequence, "sequence")
    windows = whole(windows, "windows")
    shift = whole(shift, "shift")
    if name not in OFFSET:
        raise ValueError(f"unknown stream {name!r}")
    if windows < 1:
        raise ValueError("a stream needs at least one window")
    source = edge_bits(sequence) if name.startswith("e") else sequence
    return [source[(4 * (w + shift) + OFFSET[name]) % len(source)] for w in range(windows)]


def pwl(values, first, period, ramp, high, low):
    """PWL points (seconds, volts) of an NRZ source: value k from first + k period, each change
    a linear ramp of the given length centred on its instant."""
    values = bits(values, "values")
    for name, number in (("first", first), ("period", period), ("ramp", ramp), ("high", high), ("low", low)):
        if not isinstance(number, (int, float)) or number != number:
            raise ValueError(f"{name} must be a number")
    if period <= 0 or not 0 < ramp < period:
        raise ValueError("the ramp must be positive and shorter than the period")
    if first < ramp / 2:
        raise ValueError("the first change must leave room for its ramp after time zero")
    level = lambda bit: high if bit else low
    points = [(0.0, level(values[0]))]
    for k in range(1, len(values)):
        if values[k] != values[k - 1]:
            instant = first + k * period
            points.append((instant - ramp / 2, level(values[k - 1])))
            points.append((instant + ramp / 2, level(values[k])))
    return points


def align(observed, sequence):
    """The one start G (modulo the period) at which every observed data bit d250[k] of group g
    equals bit G + 64 g + k of the sequence; observed maps (g, k) to a bit."""
    sequence = bits(sequence, "sequence")
    if not observed:
        raise ValueError("no data bits were observed")
    for (group, position), bit in observed.items():
        whole(group, "group")
        whole(position, "position")
        if not 0 <= position < 64:
            raise ValueError(f"bit position {position} is outside the 64-bit group")
        if bit not in (0, 1):
            raise ValueError(f"observed bit {bit!r} at ({group}, {position}) is not 0 or 1")
    length = len(sequence)
    fits = [start for start in range(length)
            if all(sequence[(start + 64 * group + position) % length] == bit
                   for (group, position), bit in observed.items())]
    if len(fits) != 1:
        raise ValueError(f"{len(fits)} alignments fit the observed data bits, exactly one must")
    return fits[0]


def pairing_errors(edges, sequence, start):
    """Kept edges that differ from the edge sent between bits G + 64 g + P[j] and the bit after
    it; edges maps (g, j) to the bit at e250[j] of group g. Returns (errors, checked)."""
    sequence = bits(sequence, "sequence")
    start = whole(start, "start")
    sent = edge_bits(sequence)
    if not edges:
        raise ValueError("no kept edges were observed")
    errors = 0
    for (group, j), bit in edges.items():
        whole(group, "group")
        if j not in range(len(KEPT)):
            raise ValueError(f"kept edge index {j} is outside 0 to {len(KEPT) - 1}")
        if bit not in (0, 1):
            raise ValueError(f"kept edge ({group}, {j}) is {bit!r}, not 0 or 1")
        if bit != sent[(start + 64 * group + KEPT[j]) % len(sent)]:
            errors += 1
    return errors, len(edges)
