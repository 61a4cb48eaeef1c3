import importlib.util
import tomllib
from pathlib import Path

import pytest

from vicinal import crossed

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "crossed"

spec = importlib.util.spec_from_file_location("crossed_corners", ROOT / "benches" / "crossed_corners.py")
crossed_corners = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossed_corners)


def lines(**values):
    return "\n".join(f"{name} = {' '.join(str(value) for value in (entry if isinstance(entry, tuple) else (entry,)))}"
                     for name, entry in values.items()) + "\n"


CTLE = dict(vce_max_v=1.199, tran_stage1_vce_max_v=(1.2, 1.1), tran_stage2_vce_max_v=(1.15, 1.18),
            stage1_switch_vgs_v=1.2, tran_switch_vgs_max_v=(1.225, 1.22), stage1_tail_vds_v=1.2,
            stage1_tail_vdsat_v=0.3, stage2_tail_vds_v=1.1, stage2_tail_vdsat_v=0.2, tran_output_vppd=1.21)
CLKBUF = dict(swing_vppd=0.58, cke_swing_vppd=0.59, vce_pair_max=1.19, vce_follower_max=0.9, delay_ps=11.4)
SAMPLER = dict(up_mv=1.74, down_mv=-0.94, offset_mv=0.4, hysteresis_mv=2.68)


def test_figures_reads_names_values_and_stops_at_measure_time():
    found = crossed.figures("vdmax              =  5.9e-01 at=  2.3e-09\nx = 1 2\nx = 3\nstate = 1\n")
    assert found["vdmax"] == [[0.59]]
    assert found["x"] == [[1.0, 2.0], [3.0]]
    assert found["state"] == [[1.0]]


def test_figures_drops_a_garbled_value():
    assert "rl_min_db" not in crossed.figures("rl_min_db = nan\n")
    assert "offset" not in crossed.figures("offset = 1.2mV\n")


def test_rl_known_answer_and_limit():
    assert crossed.judge("rl", "rl_min_db = 12.116\n", 0) == crossed.Verdict(True, "12.12 dB")
    verdict = crossed.judge("rl", "rl_min_db = 7.9\n", 0)
    assert not verdict.passed and "7.90 dB" in verdict.cause


@pytest.mark.parametrize("text", ["", "rl_min_db = garbled\n", "rl_min_db = 12\nrl_min_db = 13\n"])
def test_rl_missing_or_garbled_fails(text):
    verdict = crossed.judge("rl", text, 0)
    assert not verdict.passed and verdict.figures == "unread output"


def test_pi_op_real_log_fails_on_its_breaches():
    verdict = crossed.judge("pi_op", (CASES / "pi_op_tt.log").read_text(), 0)
    assert not verdict.passed
    assert verdict.figures == "oxide 1.610 V, 216 breaches, Vce 1.232 V"


def test_pi_op_clean_and_vce():
    clean = lines(operating_points=108, thin_oxide_worst_v=1.2, thin_oxide_breaches=0, hbt_vce_worst_v=1.23)
    assert crossed.judge("pi_op", clean, 0).passed
    hot = lines(operating_points=108, thin_oxide_worst_v=1.2, thin_oxide_breaches=0, hbt_vce_worst_v=1.61)
    assert not crossed.judge("pi_op", hot, 0).passed


def test_pi_op_short_of_its_operating_points_fails():
    text = lines(operating_points=54, thin_oxide_worst_v=1.2, thin_oxide_breaches=0, hbt_vce_worst_v=1.23)
    assert crossed.judge("pi_op", text, 0).figures == "unread output"


@pytest.mark.parametrize("offset, passed", [(0.4, True), (9.9, True), (10.5, False), (-10.5, False)])
def test_sampler_offset_both_signs(offset, passed):
    text = lines(**{**SAMPLER, "offset_mv": offset})
    assert crossed.judge("sampler", text, 0).passed is passed


def test_sampler_without_both_flips_fails():
    text = "offset_check = fail, the output did not flip on both ramps\n" + lines(
        **{**SAMPLER, "up_mv": 1000, "offset_mv": 1000})
    verdict = crossed.judge("sampler", text, 0)
    assert not verdict.passed and "flip" in verdict.cause


def test_ctle_known_answer():
    verdict = crossed.judge("ctle_op", lines(**CTLE), 0)
    assert verdict.passed
    assert verdict.figures == "Vce 1.200 V, switch Vgs 1.225 V, tail margin 0.90 V, 1.21 Vppd out"


@pytest.mark.parametrize("name, pair", [("tran_stage2_vce_max_v", (1.65, 1.1)), ("tran_stage2_vce_max_v", (1.1, 1.65)),
                                        ("tran_switch_vgs_max_v", (1.33, 1.2)), ("tran_switch_vgs_max_v", (1.2, 1.33))])
def test_ctle_worst_of_a_pair_in_both_orders(name, pair):
    assert not crossed.judge("ctle_op", lines(**{**CTLE, name: pair}), 0).passed


def test_ctle_tail_below_vdsat_fails():
    swapped = {**CTLE, "stage2_tail_vds_v": 0.2, "stage2_tail_vdsat_v": 1.1}
    verdict = crossed.judge("ctle_op", lines(**swapped), 0)
    assert not verdict.passed and "Vdsat" in verdict.cause


def test_ctle_one_value_short_fails():
    verdict = crossed.judge("ctle_op", lines(**{**CTLE, "tran_stage1_vce_max_v": 1.2}), 0)
    assert verdict.figures == "unread output"


def test_clkbuf_known_answer():
    verdict = crossed.judge("clkbuf_tran", lines(**CLKBUF), 0)
    assert verdict == crossed.Verdict(True, "ckd 0.580 Vppd, cke 0.590 Vppd, Vce 1.190 V, delay 11.4 ps")


@pytest.mark.parametrize("ckd, cke", [(0.3, 0.6), (0.6, 0.3)])
def test_clkbuf_either_clock_short(ckd, cke):
    assert not crossed.judge("clkbuf_tran", lines(**{**CLKBUF, "swing_vppd": ckd, "cke_swing_vppd": cke}), 0).passed


@pytest.mark.parametrize("pair, follower", [(1.7, 0.9), (0.9, 1.7)])
def test_clkbuf_worst_vce_in_both_orders(pair, follower):
    verdict = crossed.judge("clkbuf_tran", lines(**{**CLKBUF, "vce_pair_max": pair, "vce_follower_max": follower}), 0)
    assert not verdict.passed and "1.700" in verdict.figures


def div2_text(frequencies):
    return "".join(f"start state {state}\nfout_ghz = {frequency}\nphase_deg = 90.1\n"
                   for state, frequency in enumerate(frequencies, 1))


def test_div2_all_states():
    verdict = crossed.judge("div2_start", div2_text([4.0, 4.001, 3.999, 4.0, 4.0]), 0)
    assert verdict.passed and "all five" in verdict.figures


@pytest.mark.parametrize("frequencies", [[2.0, 4, 4, 4, 4], [4, 4, 4, 4, 8.0]])
def test_div2_one_state_off_at_either_end(frequencies):
    assert not crossed.judge("div2_start", div2_text(frequencies), 0).passed


def test_div2_a_missing_state_fails():
    assert crossed.judge("div2_start", div2_text([4.0] * 4), 0).figures == "unread output"


def test_dmx12_real_log():
    verdict = crossed.judge("dmx12_op", (CASES / "dmx12_op_tt.log").read_text(), 0)
    assert verdict == crossed.Verdict(True, "Vce 1.176 V, least tail 0.643 V, outputs latched")


def dmx12_text(vce_high, vce_low, swing=0.32):
    return "".join(f"state = {state}\n" + lines(max_vce_v=vce, min_tail_v=0.64, q0_swing_v=swing, q1_swing_v=-swing)
                   for state, vce in ((1, vce_high), (0, vce_low)))


@pytest.mark.parametrize("high, low", [(1.65, 1.2), (1.2, 1.65)])
def test_dmx12_either_state_over(high, low):
    assert not crossed.judge("dmx12_op", dmx12_text(high, low), 0).passed


def test_dmx12_balanced_outputs_are_named():
    assert "outputs balanced" in crossed.judge("dmx12_op", dmx12_text(1.2, 1.2, swing=0.0), 0).figures


def test_dmx12_one_state_missing_fails():
    text = dmx12_text(1.2, 1.2).split("state = 0")[0]
    assert crossed.judge("dmx12_op", text, 0).figures == "unread output"


def test_no_operating_point_and_failed_runs():
    text = lines(**CLKBUF) + "doAnalyses: iteration limit reached\nop simulation(s) aborted\n"
    assert crossed.judge("clkbuf_tran", text, 1).figures == "no operating point"
    assert crossed.judge("clkbuf_tran", lines(**CLKBUF), 1).figures == "run failed"
    measure = lines(**CLKBUF) + "Error: measure  tr1  when(WHEN) : out of interval\n meas tran tr1 when vd=0 rise=1 failed!\n"
    assert not crossed.judge("clkbuf_tran", measure, 0).passed


def test_unknown_bench_is_an_error():
    with pytest.raises(KeyError):
        crossed.judge("lane", "", 0)


def test_configuration_from_the_lane():
    lane = (ROOT / "signoff" / "lane.toml").read_text()
    limits = (ROOT / "signoff" / "lane.limits.toml").read_text()
    config = tomllib.loads(crossed_corners.configuration(lane, limits))
    assert config["kind"] == "models" and "spec" not in config
    assert [corner["name"] for corner in config["corner"]] == ["tt", "ss_cold_hv", "ff_hot_lv", "ss_bcs", "ff_wcs",
                                                               "sf", "fs"]
    assert config["cell"] == tomllib.loads(lane)["cell"]
    assert sorted(bench["name"] for bench in config["bench"]) == sorted(crossed.JUDGES)


def test_configuration_without_tt_or_bench_fails():
    lane = (ROOT / "signoff" / "lane.toml").read_text()
    limits = (ROOT / "signoff" / "lane.limits.toml").read_text()
    with pytest.raises(ValueError):
        crossed_corners.configuration(lane, limits.replace('name = "tt"', 'name = "typical"'))
    with pytest.raises(ValueError):
        crossed_corners.configuration(lane.replace('name = "pi_op"', 'name = "pi_states"'), limits)


def test_dmx12_second_state_without_operating_point():
    text = dmx12_text(1.154, 1.2).split("state = 0")[0] + "state = 0\nError: Transient op failed, timestep too small\n"
    verdict = crossed.judge("dmx12_op", text, 1)
    assert not verdict.passed
    assert verdict.figures == "clock high: Vce 1.154 V, clock low: no operating point"
    assert crossed.judge("dmx12_op", "Error: Transient op failed\n", 1).figures == "no operating point"
