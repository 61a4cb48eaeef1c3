import importlib.util
from pathlib import Path

import numpy as np
import pytest

spec = importlib.util.spec_from_file_location("pi_op", Path(__file__).resolve().parent.parent / "benches" / "pi_op.py")
pi_op = importlib.util.module_from_spec(spec)
spec.loader.exec_module(pi_op)

CELLS = """
.subckt leaf a b c vlow
xm1 a b c vlow sg13_lv_nmos w=1u l=0.13u
xm2 a b c vlow sg13_hv_nmos w=1u l=0.5u
xq1 a b inner vlow npn13G2 Nx=1
.ends leaf
"""

# an off switch: gate at 0 V, drain on an emitter at 1.6 V, source at 0.4 V
OFF_SWITCH = ("m", "mos", ["d", "g", "s", "0"])


def test_mos_stress_known_answer():
    stress = pi_op.mos_stress(OFF_SWITCH[2], {"d": 1.6, "g": 0.0, "s": 0.4})
    assert stress == pytest.approx({"vgs": 0.4, "vgd": 1.6, "vds": 1.2, "vgb": 0.0})


def test_mos_stress_reads_the_body_pin():
    stress = pi_op.mos_stress(["d", "g", "s", "b"], {"d": 1.0, "g": 1.2, "s": 0.5, "b": -0.3})
    assert stress["vgb"] == pytest.approx(1.5)
    assert stress["vgs"] == pytest.approx(0.7)


def test_hbt_vce_sign():
    assert pi_op.hbt_vce(["c", "b", "e"], {"c": 2.5, "b": 1.9, "e": 1.0}) == pytest.approx(1.5)
    assert pi_op.hbt_vce(["c", "b", "e"], {"c": 1.0, "b": 1.9, "e": 2.5}) == pytest.approx(-1.5)


def test_devices_flatten_ports_and_skip_thick_oxide():
    found = pi_op.devices(CELLS, "xdut n1 n2 0 vdd_supply leaf\nvsrc n1 0 1\n")
    assert found == [("xdut.xm1", "mos", ["n1", "n2", "0", "vdd_supply"]),
                     ("xdut.xq1", "hbt", ["n1", "n2", "xdut.inner"])]


def test_judge_picks_the_worst_in_either_order():
    found = [OFF_SWITCH, ("q", "hbt", ["c", "b", "e"])]
    mild = ("mild", {"d": 1.0, "g": 0.0, "s": 0.4, "c": 2.5, "b": 2.0, "e": 1.3})
    harsh = ("harsh", {"d": 1.6, "g": 0.0, "s": 0.4, "c": 2.5, "b": 2.0, "e": 0.9})
    for states in ([mild, harsh], [harsh, mild]):
        (mos_value, mos_where), breaches, (vce_value, vce_where) = pi_op.judge(states, found)
        assert mos_value == pytest.approx(1.6)
        assert mos_where == ("harsh", "m", "vgd")
        assert breaches == [("harsh", "m", "vgd", pytest.approx(1.6))]
        assert vce_value == pytest.approx(1.6)
        assert vce_where[0] == "harsh"


def test_judge_counts_each_probe_over_the_limit():
    states = [("a", {"d": 1.5, "g": -0.1, "s": 0.0}), ("b", {"d": 1.4, "g": 0.0, "s": 0.0})]
    found = [OFF_SWITCH, ("q", "hbt", ["d", "g", "s"])]
    _, breaches, _ = pi_op.judge(states, found)
    assert sorted((state, probe) for state, _, probe, _ in breaches) == [("a", "vds"), ("a", "vgd"), ("b", "vds"), ("b", "vgd")]


def test_missing_node_fails():
    with pytest.raises(KeyError):
        pi_op.judge([("a", {"d": 1.0, "g": 0.0})], [OFF_SWITCH, ("q", "hbt", ["d", "g", "s"])])


def test_empty_or_one_sided_inputs_fail():
    with pytest.raises(ValueError):
        pi_op.judge([], [OFF_SWITCH, ("q", "hbt", ["d", "g", "s"])])
    with pytest.raises(ValueError):
        pi_op.judge([("a", {"d": 1.0, "g": 0.0, "s": 0.0})], [OFF_SWITCH])


def test_node_voltages_strip_v_and_drop_branches():
    volts = pi_op.node_voltages({"v(xdut.n_i)": np.array([0.4]), "vcc#branch": np.array([-0.01]), "out_p": np.array([2.4])})
    assert volts == {"xdut.n_i": pytest.approx(0.4), "out_p": pytest.approx(2.4)}


def test_node_voltages_refuse_a_transient():
    with pytest.raises(ValueError):
        pi_op.node_voltages({"v(a)": np.array([0.1, 0.2])})


def test_every_corner_is_judged_at_its_own_temperature_and_both_ends():
    assert pi_op.temperatures(27) == [-40.0, 27.0, 105.0]
    assert pi_op.temperatures(105) == [-40.0, 105.0]
    assert pi_op.temperatures(-40.0) == [-40.0, 105.0]


def test_the_header_temperature_is_replaced_once_or_refused():
    header = "* ss_hot\n.lib models mos_ss\n.temp 105\n.param vdd=1.14\n"
    assert pi_op.at_temperature(header, -40.0) == "* ss_hot\n.lib models mos_ss\n.temp -40\n.param vdd=1.14\n"
    assert pi_op.corner_temperature(header) == 105.0
    with pytest.raises(ValueError):
        pi_op.at_temperature("* tt\n.param vdd=1.2\n", 27.0)
    with pytest.raises(ValueError):
        pi_op.at_temperature(header + ".temp 27\n", 27.0)
    with pytest.raises(ValueError):
        pi_op.corner_temperature("* tt\n")


def test_the_states_hold_every_powered_state_and_vdd_alone_last():
    states = pi_op.state_list()
    powered = [state for state in states if state[-1]]
    alone = [state for state in states if not state[-1]]
    assert len(powered) == 4 * 3 * 9 and len(alone) == 4 * 2
    assert states[-len(alone):] == alone
    assert len({state[0] for state in states}) == len(states)


def test_vdd_alone_takes_vcc_the_references_and_the_clocks_to_zero_and_back():
    states = [("on", 1, 0, 32, "high", "low", True), ("off", 1, 0, 32, None, None, False),
              ("again", 0, 0, 0, "crossing", "crossing", True)]
    lines = pi_op.control(states, 1.2, 2.5).split("\n")
    first_op = lines.index("op")
    assert "alter vcc dc = 0" not in lines[:first_op]
    second = lines[first_op + 1:].index("op") + first_op + 1
    between = lines[first_op:second]
    assert "alter vcc dc = 0" in between
    assert all(f"alter iref_{name} dc = 0" in between for name in ("i", "q", "pi", "load"))
    assert "alter vs_ip dc = 0.0" in between and "alter vs_in dc = 0.0" in between
    assert "alter vl_quad0 dc = 1.2" in between
    after = lines[second:]
    assert "alter vcc dc = 2.5" in after and "alter iref_pi dc = 0.0001" in after
