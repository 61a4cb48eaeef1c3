import importlib.util

import numpy as np
import pytest

from vicinal import decks
from vicinal.spice import ROOT

STEP = 0.5e-12
STOP = 8e-9


def bench():
    spec = importlib.util.spec_from_file_location("div2_bench", ROOT / "benches" / "div2.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def square(t, period, delay, amplitude, ramp, high_share=0.5):
    """A differential clock of linear ramps over the full swing, rising through zero at delay + k period."""
    phase = (t - delay) % period
    fall_at = high_share * period
    rising = np.clip(phase / (ramp / 2), -1, 1)
    wrapped = np.clip((phase - period) / (ramp / 2), -1, 1)
    falling = np.clip((fall_at - phase) / (ramp / 2), -1, 1)
    level = np.where(phase < fall_at / 2, rising, np.where(phase < (fall_at + period) / 2, falling, wrapped))
    return amplitude * level


def record(module, stopped=None, shares=None):
    t = np.arange(0, STOP, STEP)
    shares = shares or {}
    data = {"time": t}
    for name, (partner, period) in module.CLOCKS.items():
        for clock, delay in ((name, 3e-12), (partner, 3e-12 + period / 4)):
            if clock is None:
                continue
            values = square(t, period, delay, 0.3, 40e-12, shares.get(clock, 0.5))
            if clock == stopped:
                values = np.where(t > 6e-9, 0.3, values)
            net = module.NETS[clock]
            data[f"v({net}_p)"] = 1.5 + values / 2
            data[f"v({net}_n)"] = 1.5 - values / 2
    return data


def parse(lines):
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


def test_known_clocks_give_their_figures():
    module = bench()
    found = parse(module.figures(record(module, shares={"c4q": 0.45}), STOP - 4e-9, STOP))
    for clock in ("ckd", "c4i", "c4q", "ck2g", "c2q", "ck1g", "c1q"):
        assert found[f"{clock}_swing_mvppd"] == pytest.approx(600, abs=1)
        assert found[f"{clock}_rise_ps"] == pytest.approx(24, abs=0.5)
        assert found[f"{clock}_fall_ps"] == pytest.approx(24, abs=0.5)
    assert found["c4i_duty_pct"] == pytest.approx(50, abs=0.1)
    assert found["c4q_duty_pct"] == pytest.approx(45, abs=0.1)
    for name, partner in (("c4i", "c4q"), ("ck2g", "c2q"), ("ck1g", "c1q")):
        assert found[f"{name}_{partner}_quadrature_deg"] == pytest.approx(90, abs=0.1)


def test_a_stopped_divider_fails():
    module = bench()
    with pytest.raises(RuntimeError):
        module.figures(record(module, stopped="c1q"), STOP - 4e-9, STOP)


def test_a_missing_vector_fails():
    module = bench()
    data = record(module)
    del data["v(xlane.c2q_n)"]
    with pytest.raises(KeyError):
        module.figures(data, STOP - 4e-9, STOP)


def test_the_cut_keeps_the_lane_loads(tmp_path):
    module = bench()
    cells = "".join(path.read_text() for path in sorted((ROOT / "ip").glob("*.sp")) if path.name != "rx_lane.sp")
    corner = decks.Corner("tt", 2.5, 1.2, "", cells, tmp_path, channel="")
    text, ports = decks.excerpt(corner, module.KEEP, ["smp_p", "smp_n", "cke_p", "cke_n"], name="div2_part")
    lines = text.splitlines()
    for load in ("cw_ckd_p", "cw_c4i_p", "cw_c4q_n", "cw_ck2g_p", "cw_ck1g_n", "cw_d4g3_p", "cw_e4g0_n"):
        assert any(line.split()[0] == load for line in lines), load
    calls = [line.split()[0] for line in lines if line.startswith("x")]
    assert [call for call in calls if call.startswith("xdiv")] == ["xdiv1", "xdiv2", "xdiv3"]
    assert [call for call in calls if call.startswith("xx")] == ["xxd0", "xxd1", "xxe0", "xxe1"]
    assert "ck2g_p" in ports and "ck1g_n" in ports
