import numpy as np

from vicinal import bits, wave

CODES_PER_BIT = 64


def code_direction(delays, period):
    """+1 when a higher code delays the clock and -1 when it advances it.

    The delays belong to codes spread evenly round the whole circle, so their wrapped steps
    add up to one period, of the sign of the direction.
    """
    try:
        delays = np.asarray(delays, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError("clock delays must be numbers") from error
    if delays.ndim != 1 or delays.size < 4 or not np.all(np.isfinite(delays)):
        raise ValueError("need at least four finite clock delays")
    steps = (np.diff(np.append(delays, delays[0])) + period / 2) % period - period / 2
    turns = float(np.sum(steps) / period)
    if abs(abs(turns) - 1) > 0.1:
        raise ValueError(f"the clock turns {turns:.2f} periods over the codes, not one")
    return 1 if turns > 0 else -1


def edge_bit(offset, direction):
    """Bit taken by a sampler offset codes from the data sampler, counted from the data sampler's bit."""
    if direction not in (1, -1):
        raise ValueError(f"direction must be +1 or -1, not {direction!r}")
    position = direction * offset / CODES_PER_BIT
    # within an eighth of a bit of a crossing the bit taken is a matter of chance
    if abs(position + 0.5 - round(position + 0.5)) < 0.125:
        raise ValueError(f"an offset of {offset} codes samples at a crossing")
    return int(np.floor(position + 0.5))


def decision_instants(time_axis, clock, start, stop):
    """Crossings of either direction of the word clock after start and up to stop."""
    found = np.sort(np.concatenate([wave.crossings(time_axis, clock, 0.0, +1),
                                    wave.crossings(time_axis, clock, 0.0, -1)]))
    return found[(found > start) & (found <= stop)]


def port_streams(time_axis, outputs, instants):
    """Bits of each of four outputs at the decision instants, as an array of four rows."""
    if len(outputs) != 4:
        raise ValueError(f"{len(outputs)} outputs, a word has four")
    return np.array([wave.decide(time_axis, values, instants) for values in outputs], dtype=np.int8)


def window(instants, start, stop):
    """Words whose decision instant lies after start and up to stop."""
    instants = np.asarray(instants)
    return slice(int(np.searchsorted(instants, start, side="right")),
                 int(np.searchsorted(instants, stop, side="right")))


def interleaved(streams, words):
    """The 16 GBd stream of the words, bit 4 k + j of word k taken from the port bits.ORDER[j]."""
    return bits.interleave([list(row[words]) for row in streams])


def alignment(streams, words, period):
    """Offset s at which bit 4 k + j of every word k follows period[(4 k + j + s) % P], its errors
    and the bits compared, k counted from the first word of streams."""
    received = interleaved(streams, words)
    errors, counted, local = bits.compare(received, period)
    return (local - 4 * words.start) % len(period), errors, counted


def expected_streams(period, offset, words, shift=0):
    """Bits that each port must carry in the words, shift bits after the aligned stream.

    D0 samples on the rising edge of its clock and D1 on the falling one, and xxd0 and xxd1
    each collect two samples, so word k carries bits 4 k (d4g0), 4 k + 1 (d4g2), 4 k + 2 (d4g1)
    and 4 k + 3 (d4g3). E0 and E1 feed xxe0 and xxe1 on the same 4 GHz clocks, so the edge
    ports keep that order, each taking the bit that its sampler's offset selects.
    """
    period = bits.as_bits(period, "period")
    index = 4 * np.arange(words.start, words.stop)
    return np.array([period[(index + bits.ORDER.index(port) + offset + shift) % period.size]
                     for port in range(4)], dtype=np.int8)


def stream_errors(streams, words, period, offset, shift=0):
    """Wrong bits of each port in the words against the sent bits shift after the aligned stream,
    and the bits counted."""
    streams = np.asarray(streams)
    if streams.ndim != 2 or streams.shape[0] != 4:
        raise ValueError("need four streams of bits")
    found = streams[:, words]
    if found.shape[1] == 0:
        raise ValueError("no words in the window")
    expected = expected_streams(period, offset, words, shift)
    return int(np.count_nonzero(found != expected)), int(found.size)


def edge_errors(edges, instants, stretches, period, offset, direction):
    """(errors, bits counted) of the edge outputs in each stretch (start, stop, edge code offset),
    against the bits that the edge samplers take at that offset."""
    return [stream_errors(edges, window(instants, start, stop), period, offset, edge_bit(codes, direction))
            for start, stop, codes in stretches]


def slip(streams, before, after, period):
    """Bit shift of the words after against those before, between -P/2 and P/2, the offset
    before, and (errors, bits counted) before and after."""
    size = len(period)
    offset_before, errors_before, counted_before = alignment(streams, before, period)
    offset_after, errors_after, counted_after = alignment(streams, after, period)
    shift = (offset_after - offset_before + size // 2) % size - size // 2
    return shift, offset_before, (errors_before, counted_before), (errors_after, counted_after)


def clock_glitches(time_axis, clock, period, start, stop, tolerance):
    """Wrong intervals between successive crossings of one direction, both directions counted.

    An interval is wrong when it is further than tolerance from period. The gaps from start to
    the first crossing and from the last crossing to stop may be up to a period plus tolerance,
    so a clock that starts late or stops early is counted too.
    """
    if not stop > start or not 0 < tolerance < period / 2:
        raise ValueError("the window must be positive and the tolerance under half the period")
    wrong = 0
    for direction in (+1, -1):
        found = wave.crossings(time_axis, clock, 0.0, direction)
        found = found[(found >= start) & (found <= stop)]
        if found.size == 0:
            wrong += 1
            continue
        wrong += int(np.count_nonzero(np.abs(np.diff(found) - period) > tolerance))
        wrong += int(found[0] - start > period + tolerance) + int(stop - found[-1] > period + tolerance)
    return wrong
