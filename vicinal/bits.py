import numpy as np

# time order of the four 4 Gb/s outputs within each group of four bits
ORDER = (0, 2, 1, 3)


def as_bits(values, name="bits"):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} must be a list of 0 and 1") from error
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name} must be a non-empty flat list of 0 and 1")
    if not np.all((array == 0) | (array == 1)):
        raise ValueError(f"{name} holds values other than 0 and 1")
    return array.astype(np.int8)


def interleave(streams):
    """Rebuild the 16 GBd stream from [d4g0, d4g1, d4g2, d4g3] in port order."""
    if streams is None or len(streams) != 4:
        raise ValueError("interleave needs exactly four streams (d4g0 to d4g3)")
    arrays = [as_bits(stream, f"d4g{index}") for index, stream in enumerate(streams)]
    if len({array.size for array in arrays}) != 1:
        raise ValueError("the four streams differ in length: " + ", ".join(str(array.size) for array in arrays))

    stacked = np.stack([arrays[port] for port in ORDER], axis=1)
    return [int(bit) for bit in stacked.reshape(-1)]


def best_offset(received, period):
    """Cyclic offset k for which received[i] follows period[(i + k) % P].

    The offset with the largest correlation magnitude is taken, so an inverted
    stream aligns at its true offset and reads as nearly all errors rather than
    as a chance match at half the bits.
    """
    size = period.size
    index = np.arange(received.size)
    signs = 2 * received.astype(int) - 1
    scores = [abs(int(np.dot(signs, 2 * period[(index + offset) % size].astype(int) - 1)))
              for offset in range(size)]
    return int(np.argmax(scores))


def compare(received, sent_period):
    """Return (errors, bits_counted, offset) of received against the periodic sent pattern."""
    received = as_bits(received, "received")
    period = as_bits(sent_period, "sent_period")
    if received.size < period.size:
        raise ValueError(f"received holds {received.size} bits, fewer than one period of {period.size}")

    offset = best_offset(received, period)
    expected = period[(np.arange(received.size) + offset) % period.size]
    errors = int(np.count_nonzero(received != expected))
    return errors, int(received.size), offset
