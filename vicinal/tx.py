import numpy as np

from vicinal.bits import as_bits

UI = 62.5e-12
EDGE = 20e-12
SWING = 1.0
SOURCE = 50.0
PAD = "200f"


def corners(bits, high, low, delay=0.0, ui=UI, edge=EDGE):
    """PWL corner points (time, volts) of one side, at high for a 1 and low for a 0.

    Each ramp is centred on its bit boundary, so the 50 % crossings fall at delay + k ui and
    bit k is settled at its centre delay + (k + 0.5) ui.
    """
    bits = as_bits(bits)
    ramp = edge / 0.6
    if not (0 < ramp < ui) or not (np.isfinite(delay) and delay >= 0):
        raise ValueError("the ramp must be shorter than a UI and the delay must not be negative")
    levels = np.where(bits == 1, high, low)
    points = [(0.0, levels[0])]
    for index in range(1, levels.size):
        if levels[index] != levels[index - 1]:
            boundary = delay + index * ui
            points.append((boundary - ramp / 2, levels[index - 1]))
            points.append((boundary + ramp / 2, levels[index]))
    return points


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6e} {volts:.6g}" for time, volts in points) + ")"


def lines(bits, vcc, out_p, out_n, delay=0.0, name="tx", ref="0", ui=UI, edge=EDGE):
    """SPICE lines of the bench transmitter: 50 ohm a side, 200 fF of pad at each output.

    Side p sits at vcc for a 1 and at vcc - 1 V for a 0 and side n the other way round, so
    1 Vppd reaches a 100 ohm load. Into 50 ohm a side to vcc the common mode is vcc - 0.25 V.
    """
    vcc = float(vcc)
    if not np.isfinite(vcc):
        raise ValueError("vcc must be a number")
    for node in (out_p, out_n, name, ref):
        if not isinstance(node, str) or not node or any(char.isspace() for char in node):
            raise ValueError(f"bad node or instance name {node!r}")
    low = vcc - SWING
    bits = as_bits(bits)
    side_p = corners(bits, vcc, low, delay, ui, edge)
    side_n = corners(1 - bits, vcc, low, delay, ui, edge)
    return [
        f"v{name}_p {name}_src_p {ref} {pwl(side_p)}",
        f"v{name}_n {name}_src_n {ref} {pwl(side_n)}",
        f"r{name}_p {name}_src_p {out_p} {SOURCE:g}",
        f"r{name}_n {name}_src_n {out_n} {SOURCE:g}",
        f"c{name}_p {out_p} {ref} {PAD}",
        f"c{name}_n {out_n} {ref} {PAD}",
    ]
