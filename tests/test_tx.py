import re

import numpy as np
import pytest

from vicinal import raw, spice, tx
from vicinal.spice import ROOT

VCC = 2.375
UI = 62.5e-12
DELAY = 100e-12
BITS = [1, 0, 0, 1, 1, 1, 0, 1, 0]


def source(lines, name):
    for line in lines:
        words = line.split()
        if words[0] == name:
            values = [float(value) for value in re.search(r"pwl\(([^)]*)\)", line).group(1).split()]
            return np.array(values[0::2]), np.array(values[1::2])
    raise AssertionError(f"no source {name}")


def level(points, times):
    time, volts = points
    return np.interp(times, time, volts)


def test_levels_at_bit_centres():
    lines = tx.lines(BITS, VCC, "pad_p", "pad_n", delay=DELAY)
    centres = DELAY + (np.arange(len(BITS)) + 0.5) * UI
    bits = np.array(BITS)
    side_p = level(source(lines, "vtx_p"), centres)
    side_n = level(source(lines, "vtx_n"), centres)
    assert np.allclose(side_p, np.where(bits == 1, VCC, VCC - 1.0), atol=1e-6)
    assert np.allclose(side_n, np.where(bits == 1, VCC - 1.0, VCC), atol=1e-6)


def test_only_corner_points():
    lines = tx.lines(BITS, VCC, "pad_p", "pad_n", delay=DELAY)
    transitions = int(np.count_nonzero(np.diff(BITS)))
    assert source(lines, "vtx_p")[0].size == 1 + 2 * transitions
    assert source(lines, "vtx_n")[0].size == 1 + 2 * transitions


def test_lone_edge_is_20ps_and_centred():
    lines = tx.lines([0, 1], VCC, "pad_p", "pad_n", delay=DELAY)
    time, volts = source(lines, "vtx_p")
    fraction = (volts - (VCC - 1.0)) / 1.0
    t20, t50, t80 = np.interp([0.2, 0.5, 0.8], fraction, time)
    assert abs((t80 - t20) - 20e-12) < 0.01e-12
    assert abs(t50 - (DELAY + UI)) < 0.01e-12


def test_source_impedance_and_pads():
    lines = tx.lines([0, 1], VCC, "pad_p", "pad_n", name="drv")
    words = {line.split()[0]: line.split() for line in lines}
    assert words["rdrv_p"][1:] == ["drv_src_p", "pad_p", "50"]
    assert words["rdrv_n"][1:] == ["drv_src_n", "pad_n", "50"]
    assert words["cdrv_p"][1:] == ["pad_p", "0", "200f"]
    assert words["cdrv_n"][1:] == ["pad_n", "0", "200f"]


def test_levels_into_termination():
    # 50 ohm a side to vcc, as rx_term presents at dc
    lines = tx.lines([1, 1, 0, 0], VCC, "pad_p", "pad_n")
    deck = "\n".join([
        "tx into termination",
        *lines,
        f"vcc vcc 0 {VCC}",
        "rt_p pad_p vcc 50",
        "rt_n pad_n vcc 50",
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        "tran 1p 300p 0 1p",
        "write tx.raw v(pad_p) v(pad_n)",
        ".endc",
        ".end",
    ]) + "\n"
    folder = ROOT / "build" / "channel" / "tests" / "tx"
    spice.run(deck, folder, "tx")
    vectors = raw.read_raw(folder / "tx.raw")
    time = np.real(vectors["time"])
    high = [np.interp(t, time, np.real(vectors[name])) for t, name in ((100e-12, "v(pad_p)"), (100e-12, "v(pad_n)"))]
    low = [np.interp(t, time, np.real(vectors[name])) for t, name in ((290e-12, "v(pad_p)"), (290e-12, "v(pad_n)"))]
    assert high[0] - high[1] == pytest.approx(0.5, abs=2e-3)
    assert low[0] - low[1] == pytest.approx(-0.5, abs=2e-3)
    assert (high[0] + high[1]) / 2 == pytest.approx(VCC - 0.25, abs=2e-3)


@pytest.mark.parametrize("bits", [[], [0, 2], [1, 0.5], [[0, 1]], "ab", None])
def test_bad_bits_raise(bits):
    with pytest.raises(ValueError):
        tx.lines(bits, VCC, "pad_p", "pad_n")


def test_bad_delay_and_nodes_raise():
    with pytest.raises(ValueError):
        tx.lines([0, 1], VCC, "pad_p", "pad_n", delay=-1e-12)
    with pytest.raises(ValueError):
        tx.lines([0, 1], VCC, "pad p", "pad_n")
    with pytest.raises(ValueError):
        tx.lines([0, 1], "vcc", "pad_p", "pad_n")
