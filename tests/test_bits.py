import pytest

from vicinal.bits import compare, interleave
from vicinal.prbs import prbs7

PERIOD = prbs7(127)


def sent(count, offset=0):
    return [PERIOD[(index + offset) % 127] for index in range(count)]


def split(stream):
    # d4g0, d4g1 from sampler D0 (even bits), d4g2, d4g3 from D1 (odd bits)
    return [stream[0::4], stream[2::4], stream[1::4], stream[3::4]]


def test_interleave_order():
    # d4g0 carries bits 0 and 4, d4g1 bits 2 and 6, d4g2 bits 1 and 5, d4g3 bits 3 and 7
    assert interleave([[1, 0], [0, 1], [1, 1], [0, 0]]) == [1, 1, 0, 0, 0, 1, 1, 0]
    stream = sent(508)
    assert interleave(split(stream)) == stream


def test_known_offset_found():
    errors, counted, offset = compare(sent(500, offset=45), PERIOD)
    assert (errors, counted, offset) == (0, 500, 45)


def test_injected_errors_counted_exactly():
    stream = sent(500, offset=17)
    for index in (3, 250, 499):
        stream[index] ^= 1
    assert compare(stream, PERIOD) == (3, 500, 17)


@pytest.mark.parametrize("swap", [(1, 2), (0, 1), (2, 3), (0, 3)])
def test_swapped_outputs_give_many_errors(swap):
    streams = split(sent(1016, offset=9))
    first, second = swap
    streams[first], streams[second] = streams[second], streams[first]
    errors, counted, _ = compare(interleave(streams), PERIOD)
    assert errors > 0.1 * counted


def test_inverted_stream_gives_nearly_all_errors():
    stream = [1 - bit for bit in sent(500, offset=30)]
    errors, counted, offset = compare(stream, PERIOD)
    assert offset == 30
    assert errors == counted


@pytest.mark.parametrize("received", [
    [],
    [0, 1, 2] + sent(200),
    [0.5] + sent(200),
    sent(100),
    None,
    "0101",
    [float("nan")] + sent(200),
])
def test_garbled_received_raises(received):
    with pytest.raises(ValueError):
        compare(received, PERIOD)


def test_garbled_period_raises():
    with pytest.raises(ValueError):
        compare(sent(200), [])
    with pytest.raises(ValueError):
        compare(sent(200), [0, 1, 3])


def test_interleave_rejects_bad_streams():
    streams = split(sent(400))
    with pytest.raises(ValueError):
        interleave(streams[:3])
    with pytest.raises(ValueError):
        interleave(streams[:3] + [streams[3][:-1]])
    with pytest.raises(ValueError):
        interleave(streams[:3] + [[]])
    with pytest.raises(ValueError):
        interleave(streams[:3] + [[2] * len(streams[3])])
