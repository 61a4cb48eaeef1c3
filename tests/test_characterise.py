import numpy as np
import pytest

from vicinal import characterise

UI = 62.5e-12
PERIOD = 2 * UI


def test_step_response_levels_and_timing():
    time_axis = np.arange(0.0, 5e-9, 1e-12)
    crossing = 1e-9
    values = -0.2 + 0.3 * np.clip((time_axis - crossing - 100e-12) / 50e-12, 0, 1)
    v0, step = characterise.step_response(time_axis, values, crossing)
    assert v0 == pytest.approx(-0.2)
    assert step[0] == pytest.approx(0.0)
    assert step[-1] == pytest.approx(0.3)
    # the step is on a 1 ps grid from the crossing, so its half point lies 125 ps in
    assert np.argmax(step >= 0.15) == pytest.approx(125, abs=1)
    assert len(step) == int(round(characterise.STEP_LENGTH / 1e-12)) + 1


def test_step_response_refuses_a_short_or_flat_record():
    time_axis = np.arange(0.0, 2e-9, 1e-12)
    with pytest.raises(ValueError):
        characterise.step_response(time_axis, np.sin(time_axis * 1e10), 1e-9)
    time_axis = np.arange(0.0, 5e-9, 1e-12)
    with pytest.raises(ValueError):
        characterise.step_response(time_axis, np.full(time_axis.shape, 0.1), 1e-9)
    with pytest.raises(ValueError):
        characterise.step_response(time_axis, np.full(time_axis.shape, np.nan), 1e-9)


def test_settling_time_of_one_pole():
    time_axis = np.arange(0.0, 3e-9, 1e-12)
    settled = characterise.settling_time(1 - np.exp(-time_axis / 100e-12))
    assert settled == pytest.approx(100e-12 * np.log(100), abs=2e-12)
    slower = characterise.settling_time(1 - np.exp(-time_axis / 200e-12))
    assert slower == pytest.approx(2 * settled, rel=0.02)
    with pytest.raises(ValueError):
        characterise.settling_time(np.zeros(10))


def test_midpoint_delay_for_both_directions():
    time_axis = np.arange(0.0, 2e-9, 1e-12)
    rising = np.clip((time_axis - 300e-12) / 40e-12, 0, 1) - 0.5
    assert characterise.midpoint_delay(time_axis, rising, 100e-12) == pytest.approx(220e-12, abs=0.5e-12)
    assert characterise.midpoint_delay(time_axis, -rising, 100e-12) == pytest.approx(220e-12, abs=0.5e-12)
    with pytest.raises(ValueError):
        characterise.midpoint_delay(time_axis, rising, 1.5e-9)


def ac_plot(gain):
    frequency = np.geomspace(10e6, 40e9, 73)
    return ("ac", {"frequency": frequency.astype(complex), "h1": np.full(73, gain, dtype=complex),
                   "h2": np.full(73, 2 * gain, dtype=complex)})


def test_ac_responses_keep_code_and_stage():
    found = characterise.ac_responses([ac_plot(code + 1.0) for code in range(8)])
    assert np.allclose(found[1][3][1], 4.0)
    assert np.allclose(found[2][3][1], 8.0)
    assert found[1][0][0][0] == pytest.approx(10e6)


def test_ac_responses_refuse_missing_plots_and_vectors():
    with pytest.raises(ValueError):
        characterise.ac_responses([ac_plot(1.0)] * 7)
    broken = ac_plot(1.0)
    del broken[1]["h2"]
    with pytest.raises(ValueError):
        characterise.ac_responses([ac_plot(1.0)] * 7 + [broken])


def test_dc_transfer_sorts_and_splits_the_stages():
    rin = np.linspace(0.4, -0.4, 41)
    c1 = 0.3 * np.tanh(rin / 0.1)
    smp = 0.4 * np.tanh(c1 / 0.05)
    found = characterise.dc_transfer({"rin": rin, "c1": c1, "smp": smp})
    vin, vout = found[1]
    assert np.all(np.diff(vin) > 0)
    assert vout[-1] == pytest.approx(0.3 * np.tanh(4))
    vin, vout = found[2]
    assert vin[0] == pytest.approx(-0.3 * np.tanh(4))
    assert vout[-1] == pytest.approx(0.4 * np.tanh(0.3 * np.tanh(4) / 0.05))


def test_dc_transfer_refuses_garbled_sweeps():
    with pytest.raises(ValueError):
        characterise.dc_transfer({"rin": np.arange(10.0), "c1": np.arange(10.0)})
    with pytest.raises(ValueError):
        characterise.dc_transfer({"rin": np.arange(10.0), "c1": np.zeros(10), "smp": np.arange(10.0)})
    with pytest.raises(ValueError):
        characterise.dc_transfer({"rin": np.arange(3.0), "c1": np.arange(3.0), "smp": np.arange(3.0)})


def stepped_clock(codes, start, dwell, offset, duty=0.5):
    time_axis = np.arange(0.0, start + len(codes) * dwell, 0.25e-12)
    phase = np.zeros_like(time_axis)
    for index, code in enumerate(codes):
        phase[time_axis >= start + index * dwell] = code * PERIOD / 128
    cycle = ((time_axis - offset - phase) / PERIOD) % 1.0
    # a sine bent so that its falling crossing sits at duty of the period
    clock = np.where(cycle < duty, np.sin(np.pi * cycle / duty), -np.sin(np.pi * (cycle - duty) / (1 - duty)))
    return time_axis, clock


def test_clock_crossings_per_code():
    codes = [0, 16, 64, 120]
    start, dwell = 1e-9, 4 * PERIOD
    time_axis, clock = stepped_clock(codes, start, dwell, offset=130e-12, duty=0.45)
    found = characterise.clock_crossings(time_axis, clock, codes, start, dwell, reference=100e-12)
    expected = np.array([(30e-12 + code * PERIOD / 128) % PERIOD for code in codes])
    assert np.allclose(found["rise"], expected, atol=0.05e-12)
    assert np.allclose(found["fall"], (expected + 0.45 * PERIOD) % PERIOD, atol=0.05e-12)


def test_clock_crossings_read_the_end_of_a_long_dwell():
    codes = [31, 32, 33]
    start, dwell = 1e-9, 10 * PERIOD
    time_axis = np.arange(0.0, start + len(codes) * dwell, 0.25e-12)
    phase = np.full_like(time_axis, codes[0] * PERIOD / 128)
    for index in range(1, len(codes)):
        begin = start + index * dwell
        phase[time_axis >= begin] = codes[index] * PERIOD / 128
        # each code still lags by up to 3 ps over the first eight periods after its step
        settling = (time_axis >= begin) & (time_axis < begin + 8 * PERIOD)
        phase[settling] += 3e-12 * (1 - (time_axis[settling] - begin) / (8 * PERIOD))
    clock = np.sin(2 * np.pi * (time_axis - 130e-12 - phase) / PERIOD)
    found = characterise.clock_crossings(time_axis, clock, codes, start, dwell, reference=100e-12)
    expected = np.array([(30e-12 + code * PERIOD / 128) % PERIOD for code in codes])
    assert np.allclose(found["rise"], expected, atol=0.05e-12)


def test_clock_crossings_take_a_hold_for_each_code():
    codes = [31, 32, 33, 36]
    holds = np.array([2, 10, 6, 4]) * PERIOD
    start = 1e-9
    time_axis = np.arange(0.0, start + holds.sum(), 0.25e-12)
    phase = np.full_like(time_axis, codes[0] * PERIOD / 128)
    for code, change in zip(codes[1:], start + np.cumsum(holds)[:-1]):
        phase[time_axis >= change] = code * PERIOD / 128
    clock = np.sin(2 * np.pi * (time_axis - 130e-12 - phase) / PERIOD)
    found = characterise.clock_crossings(time_axis, clock, codes, start, list(holds), reference=100e-12)
    expected = np.array([(30e-12 + code * PERIOD / 128) % PERIOD for code in codes])
    assert np.allclose(found["rise"], expected, atol=0.05e-12)
    # a uniform hold in place of the real ones reads the wrong codes
    wrong = characterise.clock_crossings(time_axis, clock, codes, start, 4 * PERIOD, reference=100e-12)
    assert not np.allclose(wrong["rise"], expected, atol=0.5e-12)
    with pytest.raises(ValueError):
        characterise.clock_crossings(time_axis, clock, codes, start, list(holds[:3]), reference=100e-12)


def test_clock_crossings_fail_on_a_stopped_clock():
    codes = [0, 4]
    time_axis = np.arange(0.0, 3e-9, 1e-12)
    with pytest.raises(RuntimeError):
        characterise.clock_crossings(time_axis, np.ones_like(time_axis), codes, 1e-9, 4 * PERIOD)


def test_clock_to_output_takes_the_named_edge():
    time_axis = np.arange(0.0, 3e-9, 0.25e-12)
    clock = np.sin(2 * np.pi * time_axis / PERIOD)
    # an output that toggles 20 ps after every second rising crossing
    output = np.sign(np.sin(np.pi * (time_axis - 20e-12) / (2 * PERIOD)) + 1e-9)
    assert characterise.clock_to_output(time_axis, clock, output, +1, 0.5e-9) == pytest.approx(20e-12, abs=0.3e-12)
    assert characterise.clock_to_output(time_axis, clock, output, -1, 0.5e-9) == pytest.approx(20e-12 + UI, abs=0.3e-12)
    with pytest.raises(ValueError):
        characterise.clock_to_output(time_axis, clock, np.ones_like(time_axis), +1, 0.5e-9)


def test_aperture_flip():
    offsets = np.arange(-6, 7) * 1e-12
    captured = np.where(offsets < 2.5e-12, 0.3, -0.3)
    assert characterise.aperture_flip(offsets, captured) == (2e-12, 3e-12)
    with pytest.raises(RuntimeError):
        characterise.aperture_flip(offsets, -captured)
    with pytest.raises(RuntimeError):
        characterise.aperture_flip(offsets, np.full(offsets.shape, 0.3))


def test_quadrant_schedules_walk_into_each_quadrant_one_code_at_a_time():
    schedules = characterise.quadrant_schedules(range(0, 128, 4))
    assert len(schedules) == 4
    read = [code for schedule in schedules for code, _ in schedule]
    assert set(range(0, 128, 4)) <= set(read) and len(read) == len(set(read))
    for base, schedule in zip(range(0, 128, 32), schedules):
        codes = [code for code, _ in schedule]
        assert codes[:3] == [(base - 1) % 128, base, base + 1]
        assert all(base < code < base + 32 for code in codes[2:])
        assert codes[2:] == sorted(codes[2:])
        holds = dict(schedule)
        assert holds[base] == characterise.BOUNDARY_HOLD and holds[base + 1] == characterise.AFTER_BOUNDARY_HOLD
    with pytest.raises(ValueError):
        characterise.quadrant_schedules([0, 128])


def test_merge_clock_restores_code_order():
    first = {"clock": {"codes": [0, 8], "rise": [1.0, 3.0], "fall": [11.0, 13.0]}}
    second = {"clock": {"codes": [4, 12], "rise": [2.0, 4.0], "fall": [12.0, 14.0]}}
    for results in ([first, second], [second, first]):
        merged = characterise.merge_clock(results)
        assert merged["codes"] == [0, 4, 8, 12]
        assert list(merged["rise"]) == [1.0, 2.0, 3.0, 4.0]
        assert list(merged["fall"]) == [11.0, 12.0, 13.0, 14.0]


def test_merge_clock_takes_the_later_reading_of_a_code():
    grid = {"clock": {"codes": [0, 4], "rise": [1.0, 2.0], "fall": [3.0, 4.0]}}
    settled = {"clock": {"codes": [0, 1], "rise": [1.5, 1.7], "fall": [3.5, 3.7]}}
    merged = characterise.merge_clock([grid, settled])
    assert merged["codes"] == [0, 1, 4]
    assert list(merged["rise"]) == [1.5, 1.7, 2.0]
    assert list(characterise.merge_clock([settled, grid])["rise"]) == [1.0, 1.7, 2.0]


def test_merge_clock_refuses_a_garbled_part():
    part = {"clock": {"codes": [0, 4], "rise": [1.0], "fall": [3.0, 4.0]}}
    with pytest.raises(ValueError):
        characterise.merge_clock([part])


def test_plain_deck_body_drops_title_includes_and_end():
    text = ("demux at 4 Gb/s\n.include $ROOT/ip/dmx12_2ma.sp\n.lib models.lib tt\nvcc vcc 0 {vcc}\n"
            ".control\nprint x\n.endc\n.end\nafter the end\n")
    body = characterise.plain_deck_body(text)
    assert body == "vcc vcc 0 {vcc}\n.control\nprint x\n.endc\n"


def test_plain_deck_body_writes_a_bench_part_in_place_of_its_include(tmp_path):
    (tmp_path / "benches" / "parts").mkdir(parents=True)
    (tmp_path / "benches" / "parts" / "clock.sp").write_text(".subckt clock p n\nbp p n v = 1\n.ends clock\n")
    text = ("demux\n.include $ROOT/ip/dmx12_2ma.sp\n.include $ROOT/benches/parts/clock.sp\nxck a b clock\n"
            ".control\nprint x\n.endc\n.end\n")
    body = characterise.plain_deck_body(text, root=tmp_path)
    assert body == ".subckt clock p n\nbp p n v = 1\n.ends clock\nxck a b clock\n.control\nprint x\n.endc\n"
    with pytest.raises(ValueError):
        characterise.plain_deck_body(text.replace("clock.sp", "missing.sp"), root=tmp_path)
    with pytest.raises(ValueError):
        characterise.plain_deck_body(text.replace("$ROOT/benches", "/elsewhere/benches"), root=tmp_path)


def test_the_cell_decks_bodies_hold_their_clock_sources():
    for deck in ("demux", "decim", "slice"):
        body = characterise.plain_deck_body((characterise.ROOT / "benches" / f"{deck}.sp").read_text())
        assert ".subckt ck1g_clock" in body and ".subckt ck2g_clock" in body
        assert ".include" not in body


def test_plain_deck_body_refuses_a_deck_without_title_or_control():
    with pytest.raises(ValueError):
        characterise.plain_deck_body(".include x.sp\n.control\n.endc\n")
    with pytest.raises(ValueError):
        characterise.plain_deck_body("title\nvcc vcc 0 2.5\n.end\n")
    with pytest.raises(ValueError):
        characterise.plain_deck_body("")


def test_cell_power_reads_each_counted_cell_in_watts():
    cells = {"demux": {"power_mw": 5.0, "delay_ps": 31.5}}
    assert characterise.cell_power(cells) == {"dmx12_2ma": pytest.approx(5.0e-3)}
    assert characterise.cell_power({}) == {}


def test_cell_power_refuses_a_dead_or_garbled_figure():
    for value in (0.0, -5.0, float("nan")):
        with pytest.raises(ValueError):
            characterise.cell_power({"demux": {"power_mw": value}})


def test_cell_latencies_from_the_cell_benches():
    delays = {"sampler": 5e-12, "dmx12": 11e-12, "div2": 25e-12}
    cells = {"demux": {"delay_ps": 30.0}, "slice": {"latency_ns": 4.4, "ck250_delay_ps": 560.0}}
    terms = characterise.cell_latencies(delays, cells)
    # 125 + 250 + 500 ps of waiting, half periods of the 4, 2 and 1 GHz clocks
    assert terms["cml_latency"] == pytest.approx(5e-12 + 11e-12 + 60e-12 + 875e-12)
    assert terms["cmos_latency"] == pytest.approx(4.4e-9)
    assert terms["c2c_clk"] == pytest.approx(560e-12)
    assert characterise.cell_latencies(delays, {"demux": {"delay_ps": 30.0}}) == {}


def test_cell_latencies_refuse_a_garbled_figure():
    delays = {"sampler": 5e-12, "dmx12": 11e-12}
    with pytest.raises(ValueError):
        characterise.cell_latencies(delays, {"slice": {"latency_ns": -1.0, "ck250_delay_ps": 560.0}})
    with pytest.raises(ValueError):
        characterise.cell_latencies(delays, {"slice": {"latency_ns": float("nan"), "ck250_delay_ps": 560.0}})


