import pytest

from vicinal import netlist, probes, spice
from vicinal.spice import ROOT

FOLDER = ROOT / "build" / "tests" / "probes"

# the probes read node voltages only, so a resistive stand-in for the kit's device will do
CELLS = """
.subckt sg13_lv_nmos d g s b w=1u l=1u
rds d s 1meg
rgs g s 1meg
rgb g b 1meg
.ends sg13_lv_nmos
.subckt sg13_hv_nmos d g s b w=1u l=1u
rds d s 1meg
.ends sg13_hv_nmos
.subckt inner a b c sub
xm1 a b c sub sg13_lv_nmos w=1u l=0.13u
xm2 a a c c sg13_hv_nmos w=1u l=0.45u
.ends inner
.subckt outer x y z sub
xin x y z sub inner
.ends outer
"""


def test_devices_are_found_with_flat_names_and_four_pins():
    devices = probes.thin_oxide_devices(CELLS, ["xtop n1 n2 0 nb outer"])
    assert devices == [("xtop.xin.xm1", "n1", "n2", "0", "nb")]


def test_a_three_pin_device_is_refused():
    text = CELLS.replace("xm1 a b c sub sg13_lv_nmos", "xm1 a b c sg13_lv_nmos")
    with pytest.raises(ValueError):
        probes.thin_oxide_devices(text, ["xtop n1 n2 0 nb outer"])


def run_probes(name, drain, gate, source, body):
    top = ["xtop d g s b outer"]
    devices = probes.thin_oxide_devices(CELLS, top)
    deck = "\n".join([
        f"probes, {name}", CELLS, *top,
        f"vd d 0 pwl(0 0 1n {drain})", f"vg g 0 pwl(0 0 1n {gate})",
        f"vs s 0 pwl(0 0 1n {source})", f"vb b 0 pwl(0 0 1n {body})",
        ".control", "set num_threads=1", "tran 10p 2n", probes.probe_lines(devices), ".endc", ".end",
    ]) + "\n"
    log = spice.run(deck, FOLDER / name, "probes")
    return log, spice.measures(log), devices


def test_gate_to_drain_alone_breaks_the_limit():
    log, measured, devices = run_probes("vgd", drain=0.0, gate=1.4, source=1.0, body=1.0)
    assert measured["mosvgd0"] == pytest.approx(1.4, abs=1e-3)
    assert measured["mosvgs0"] == pytest.approx(0.4, abs=1e-3)
    assert measured["mosvds0"] == pytest.approx(1.0, abs=1e-3)
    assert probes.breaches(log, measured, devices) == {("xtop.xin.xm1", "vgd")}


def test_gate_to_body_alone_breaks_the_limit():
    log, measured, devices = run_probes("vgb", drain=1.0, gate=1.2, source=1.0, body=-0.2)
    assert measured["mosvgb0"] == pytest.approx(1.4, abs=1e-3)
    assert probes.breaches(log, measured, devices) == {("xtop.xin.xm1", "vgb")}


def test_a_device_within_the_limit_passes():
    log, measured, devices = run_probes("within", drain=0.0, gate=1.3, source=0.0, body=0.0)
    assert probes.soa_count(log, measured, devices) == 0


def test_hbt_warnings_and_probes_are_counted_once_each():
    log = "\n".join([
        "Instance: q.xlane.xq1.qnpn13g2 Model: x Time: 1e-10 |Vce|=1.606 has exceeded Vce_max=1.6",
        "Instance: q.xlane.xq1.qnpn13g2 Model: x Time: 2e-10 |Vce|=1.61 has exceeded Vce_max=1.6",
        "Instance: q.xlane.xq2.qnpn13g2 Model: x Time: 2e-10 |Vbe|=1.7 has exceeded Vbe_max=1.6",
    ])
    devices = [("xlane.xm1", "a", "b", "c", "d"), ("xlane.xm2", "e", "f", "g", "h")]
    measured = {f"mos{kind}{index}": 0.5 for kind in probes.KINDS for index in range(2)}
    measured["mosvds0"] = 1.40
    assert probes.soa_count(log, measured, devices) == 3
    measured["mosvgd1"] = 1.33
    assert probes.soa_count(log, measured, devices) == 4


def test_a_missing_probe_fails():
    devices = [("xlane.xm1", "a", "b", "c", "d")]
    with pytest.raises(RuntimeError):
        probes.soa_count("", {"mosvds0": 0.3, "mosvgs0": 0.3, "mosvgd0": 0.3}, devices)


def test_probe_nodes_leave_out_ground():
    assert probes.nodes([("m", "a", "0", "b", "0")]) == ["a", "b"]
    assert netlist.top_level(CELLS + "xtop a b c d outer\n") == ["xtop a b c d outer"]
