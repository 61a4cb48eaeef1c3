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


HBT_CELLS = """
.subckt npn13G2 c b e s Nx=1
rbe b e 1meg
rce c e 1meg
.ends npn13G2
.subckt pair a b c
xq1 a b c 0 npn13G2 Nx=1
xq2 b b c 0 npn13G2 Nx=1
.ends pair
"""


def test_hbts_are_found_with_flat_names():
    devices = probes.hbt_devices(HBT_CELLS, ["xtop n1 n2 0 pair"])
    assert devices == [("xtop.xq1", "n1", "n2", "0"), ("xtop.xq2", "n2", "n2", "0")]


def test_vce_is_measured_collector_to_emitter():
    top = ["xtop c b e pair"]
    devices = probes.hbt_devices(HBT_CELLS, top)
    deck = "\n".join([
        "hbt probes", HBT_CELLS, *top,
        "vc c 0 pwl(0 0 1n 1.7)", "vb b 0 pwl(0 0 1n 1.1)", "ve e 0 pwl(0 0 1n 0.3)",
        ".control", "set num_threads=1", "tran 10p 2n", probes.vce_lines(devices), ".endc", ".end",
    ]) + "\n"
    measured = spice.measures(spice.run(deck, FOLDER / "vce", "vce"))
    assert measured["hbtvce0"] == pytest.approx(1.4, abs=1e-3)
    assert measured["hbtvce1"] == pytest.approx(0.8, abs=1e-3)
    assert probes.worst_vce(measured, devices) == (pytest.approx(1.4, abs=1e-3), "xtop.xq1")


def test_worst_vce_in_either_order_and_missing_probe():
    devices = [("xa", "c", "b", "e"), ("xb", "c", "b", "e")]
    assert probes.worst_vce({"hbtvce0": 1.2, "hbtvce1": 1.5}, devices) == (1.5, "xb")
    assert probes.worst_vce({"hbtvce0": 1.5, "hbtvce1": 1.2}, devices) == (1.5, "xa")
    with pytest.raises(RuntimeError):
        probes.worst_vce({"hbtvce0": 1.5}, devices)
    with pytest.raises(ValueError):
        probes.worst_vce({}, [])


def test_worst_vce_and_oxide_within_a_group():
    hbts = [("xlane.xdiv1.xq1", "c", "b", "e"), ("xlane.xpid.xq1", "c", "b", "e"), ("xlane.xdiv2.xq3", "c", "b", "e")]
    measured = {"hbtvce0": 1.1, "hbtvce1": 1.5, "hbtvce2": 1.2}
    assert probes.worst_vce(measured, hbts, ("xlane.xdiv",)) == (1.2, "xlane.xdiv2.xq3")
    assert probes.worst_vce(measured, hbts) == (1.5, "xlane.xpid.xq1")
    with pytest.raises(ValueError):
        probes.worst_vce(measured, hbts, ("xnext",))
    oxide = [("xlane.xpid.x6", "d", "g", "s", "b"), ("xnext0.xmat", "d", "g", "s", "b")]
    values = {f"mos{kind}{index}": 0.4 for kind in probes.KINDS for index in range(2)}
    values["mosvgd0"] = 1.43
    values["mosvds1"] = 0.9
    assert probes.worst_oxide(values, oxide, ("xnext",)) == (0.9, "xnext0.xmat", "vds")
    assert probes.worst_oxide(values, oxide) == (1.43, "xlane.xpid.x6", "vgd")
    assert probes.worst_oxide(values, oxide, ("xlane.xdiv",)) is None
    del values["mosvgb1"]
    with pytest.raises(RuntimeError):
        probes.worst_oxide(values, oxide, ("xnext",))


def test_vce_over_the_limit_is_listed():
    devices = [("xa", "c", "b", "e"), ("xb", "c", "b", "e"), ("xc", "c", "b", "e")]
    assert probes.vce_over({"hbtvce0": 1.2, "hbtvce1": 1.61, "hbtvce2": 1.6}, devices) == ["xb", "xc"]
    assert probes.vce_over({"hbtvce0": 1.59, "hbtvce1": 0.8, "hbtvce2": 1.2}, devices) == []
    with pytest.raises(RuntimeError):
        probes.vce_over({"hbtvce0": 1.2}, devices)
