import numpy as np
import pytest

from vicinal import energy


def lane_data(vcc_ma, vdd_ma, points=1001):
    time_axis = np.linspace(0.0, 10e-9, points)
    # ngspice gives a supply's current into its + pin, so a load reads negative
    return {"time": time_axis, "i(vvcc)": np.full(points, -vcc_ma * 1e-3), "i(vvdd)": np.full(points, -vdd_ma * 1e-3),
            "i(vvtt)": np.full(points, -9.0)}


def test_receiver_power_counts_vcc_and_vdd_only():
    power = energy.receiver_power(lane_data(100.0, 10.0), 2.5, 1.2)
    assert power == pytest.approx(0.262)
    doubled = energy.receiver_power(lane_data(200.0, 10.0), 2.5, 1.2)
    assert doubled - power == pytest.approx(0.25)


def test_receiver_power_is_a_time_mean_over_the_window():
    data = lane_data(100.0, 0.0)
    # a burst early in the run, outside the window, and an uneven time grid
    data["time"] = np.sort(np.concatenate([np.linspace(0, 1e-9, 900), np.linspace(1.001e-9, 10e-9, 101)]))
    data["i(vvcc)"] = np.where(data["time"] < 1e-9, -1.0, -0.1)
    assert energy.receiver_power(data, 2.5, 1.2, (2e-9, 10e-9)) == pytest.approx(0.25)
    with pytest.raises(ValueError):
        energy.receiver_power(data, 2.5, 1.2, (20e-9, 30e-9))


def test_missing_or_garbled_currents_raise():
    data = lane_data(100.0, 10.0)
    del data["i(vvdd)"]
    with pytest.raises(KeyError):
        energy.receiver_power(data, 2.5, 1.2)
    data = lane_data(100.0, 10.0)
    data["i(vvcc)"][3] = np.nan
    with pytest.raises(ValueError):
        energy.receiver_power(data, 2.5, 1.2)


def test_energy_per_bit_at_16_gbps():
    assert energy.energy_per_bit(0.64) == pytest.approx(40e-12)
    for power in (0.0, -0.1, np.nan):
        with pytest.raises(ValueError):
            energy.energy_per_bit(power)


def test_total_power_needs_every_counted_cell():
    cells = {"dmx12_2ma": 0.005, "decim": 0.0075, "c2c_clk": 0.005, "c2c_slice": 0.002}
    assert energy.total_power(0.3, cells) == pytest.approx(0.3 + 12 * 0.005 + 0.0075 + 0.005 + 18 * 0.002)
    del cells["decim"]
    with pytest.raises(KeyError):
        energy.total_power(0.3, cells)
