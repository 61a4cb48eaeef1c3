import numpy as np

BIT_RATE = 16e9

# benched cells outside the transistor lane, and how many of each the receiver holds
COUNTED = {"dmx12_2ma": 12, "decim": 1, "c2c_clk": 1, "c2c_slice": 18}


def supply_power(currents, volts):
    """Mean power drawn from supplies, each a current vector (into the source's + pin, as ngspice
    reports it) and its voltage."""
    total = 0.0
    for name, current in currents.items():
        current = np.asarray(current, dtype=float)
        if current.size == 0 or not np.all(np.isfinite(current)):
            raise ValueError(f"no usable current for supply {name}")
        total += -float(np.mean(current)) * float(volts[name])
    return total


def receiver_power(data, vcc, vdd, window=None):
    """Power of the lane's own blocks: vcc and vdd, with the termination's vtt and the next-stage
    loads' supply on sources of their own and left out. The mean is taken over time in the
    window, because the transient's steps are uneven."""
    time_axis = np.asarray(data["time"], dtype=float)
    start, stop = window if window is not None else (time_axis[0], time_axis[-1])
    keep = (time_axis >= start) & (time_axis <= stop)
    if np.count_nonzero(keep) < 2:
        raise ValueError("the power window holds no time points")
    currents = {}
    for name, vector in (("vcc", "i(vvcc)"), ("vdd", "i(vvdd)")):
        values = np.asarray(data[vector], dtype=float)[keep]
        span = time_axis[keep]
        currents[name] = np.array([np.trapezoid(values, span) / (span[-1] - span[0])])
    return supply_power(currents, {"vcc": vcc, "vdd": vdd})


def energy_per_bit(power, bit_rate=BIT_RATE):
    if not np.isfinite(power) or power <= 0:
        raise ValueError(f"power {power} W is not a positive number")
    return power / bit_rate


def total_power(lane_power, cell_power, counted=COUNTED):
    """Lane power plus each benched cell times its count. Raises while any counted cell lacks a
    measured power, because a total without it would read low."""
    missing = [cell for cell in counted if cell not in cell_power]
    if missing:
        raise KeyError(f"no measured power for {', '.join(missing)}")
    return lane_power + sum(cell_power[cell] * count for cell, count in counted.items())
