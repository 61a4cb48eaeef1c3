import pytest

from vicinal import decks, netlist

CELLS = """
.subckt blk a b vcc vss
xr1 a b vss rppd w=1u l=1u
.ends blk
"""

LANE = """
.subckt rx_lane in_p in_n out_p out_n ck_p ck_n ib_one ib_two vtt vcc vdd vss
.param wire_per_um=0.2f
xone in_p in_n mid_p mid_n ib_one vtt vcc vss first
xtwo mid_p mid_n out_p out_n ib_two vcc vss second
xclk ck_p ck_n ckb_p ckb_n vcc vss clock
cw_mid_p mid_p vss {wire_per_um*50}  $ wire, 50 um
cw_out_p out_p vss {wire_per_um*80}  $ wire, 80 um
cw_ckb_p ckb_p vss {wire_per_um*10}  $ wire, 10 um
.ends rx_lane
"""


def corner(tmp_path):
    return decks.Corner("tt", 2.5, 1.2, "* header\n", CELLS, tmp_path, lane=LANE, channel="")


def test_rename_supply_keeps_subcircuits():
    body = ".subckt cell a vdd\nxm a a vdd vdd sg13_lv_pmos\n.ends cell\nvvdd vdd 0 1.2\nx1 n vdd cell\nlet p = v(vdd)\n"
    renamed = decks.rename_supply(body)
    assert "xm a a vdd vdd sg13_lv_pmos" in renamed
    assert "vvdd vdd_supply 0 1.2" in renamed
    assert "x1 n vdd_supply cell" in renamed
    assert "let p = v(vdd_supply)" in renamed


def test_excerpt_keeps_the_wire_loads_of_the_kept_nets(tmp_path):
    text, ports = decks.excerpt(corner(tmp_path), ["xone", "xtwo"], expose=["mid_p"])
    cells = netlist.subcircuits(text)
    lines = cells["lane_part"]["lines"]
    assert any(line.startswith("cw_mid_p") for line in lines)
    assert any(line.startswith("cw_out_p") for line in lines)
    assert not any(line.startswith("cw_ckb_p") for line in lines)
    assert cells["lane_part"]["params"] == [".param wire_per_um=0.2f"]
    assert ports == ["in_p", "in_n", "out_p", "out_n", "ib_one", "ib_two", "vtt", "vcc", "vss", "mid_p"]


def test_excerpt_refuses_unknown_instances_and_nets(tmp_path):
    with pytest.raises(ValueError):
        decks.excerpt(corner(tmp_path), ["xone", "xthree"])
    with pytest.raises(ValueError):
        decks.excerpt(corner(tmp_path), ["xone"], expose=["ckb_p"])


def test_supplies_drive_vtt_only_where_it_exists(tmp_path):
    here = corner(tmp_path)
    assert "vvtt vtt 0 2.5" in decks.supplies(here, ["vtt", "vcc"])
    assert "vtt" not in decks.supplies(here, ["vcc"])
    assert "vvnext vnext 0 2.5" in decks.supplies(here, ["vcc", "vnext"])


def test_call_grounds_vss():
    assert decks.call("xa", "blk", ["a", "b", "vcc", "vss"]) == "xa a b vcc 0 blk\n"


def test_boost_levels_are_binary_and_bounded():
    assert decks.boost_levels(1, 5) == {"b1_0": 1, "b1_1": 0, "b1_2": 1}
    assert decks.boost_levels(2, 6) == {"b2_0": 0, "b2_1": 1, "b2_2": 1}
    for code in (-1, 8):
        with pytest.raises(ValueError):
            decks.boost_levels(1, code)
    alters = decks.boost_alters(3, 1.2)
    assert "alter vl_b1_0 dc = 1.2" in alters and "alter vl_b2_2 dc = 0" in alters


def test_code_sequences_step_at_each_dwell():
    text = decks.code_sequences("d", [0, 32], 1e-9, 0.5e-9, 1.2)
    lines = {line.split()[0]: line for line in text.splitlines()}
    # code 32 moves the quadrant, so at least one of its lines has its flop edge end at 1.5 ns
    assert any("1.500000e-09" in line for name, line in lines.items() if name.startswith("vl_dquad"))
    assert all(f"vl_dw{unit}" in lines for unit in range(32))


def test_a_moving_code_line_runs_through_the_logic_buffer_and_its_route():
    text = decks.driven_line("dw3", [(0.0, 0), (1e-9, 1), (2e-9, 1), (3e-9, 0)], 1.2)
    lines = {line.split()[0]: line for line in text.splitlines()}
    assert lines["vl_dw3"] == ("vl_dw3 dw3_src 0 pwl(0.000000e+00 0 9.500000e-10 0 1.000000e-09 1.2 "
                               "2.950000e-09 1.2 3.000000e-09 0)")
    assert lines["xdrv_dw3"] == "xdrv_dw3 dw3_drv dw3_src vdd 0 sg13g2_buf_2"
    # 200 um of Metal3: about 103 ohm and 36 fF
    assert lines["rw_dw3"].split()[1:4] == ["dw3_drv", "dw3", "103"]
    assert lines["cw_dw3"].split()[1:4] == ["dw3", "0", "36f"]
    assert "rl_dw3" not in lines
    assert lines[".nodeset"] == ".nodeset v(dw3_src)=0 v(dw3_drv)=0 v(dw3)=0"


def test_a_held_code_line_is_the_driver_at_rest():
    assert decks.driven_line("dw3", [(0.0, 1), (1e-9, 1)], 1.2) == decks.logic_level("dw3", 1, 1.2)
    assert "vdd" in decks.driven_line("dw3", [(0.0, 1)], 1.2) and "0 0" in decks.driven_line("dw3", [(0.0, 0)], 1.2)


def test_the_code_driver_is_the_kit_cell(tmp_path):
    folder = tmp_path / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice"
    folder.mkdir(parents=True)
    (folder / "sg13g2_stdcell.spice").write_text(
        ".subckt sg13g2_inv_1 Y A VDD VSS\nXN0 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ends\n"
        ".subckt sg13g2_buf_2 X A VDD VSS\nXN0 net1 A VSS VSS sg13_lv_nmos w=0.64u l=0.13u\n.ends\n")
    cell = decks.kit_cell("sg13g2_buf_2", tmp_path)
    assert cell.startswith(".subckt sg13g2_buf_2 X A") and cell.rstrip().endswith(".ends")
    assert "sg13g2_inv_1" not in cell
    with pytest.raises(KeyError):
        decks.kit_cell("sg13g2_buf_16", tmp_path)
    with pytest.raises(OSError):
        decks.kit_cell("sg13g2_buf_2", tmp_path / "nokit")


def test_the_code_driver_needs_the_kit(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(RuntimeError):
        decks.code_driver_cell()


def test_corner_from_signoff_needs_its_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(RuntimeError):
        decks.Corner.from_signoff()


def test_corner_from_signoff_merges_extracted_fingers(monkeypatch, tmp_path):
    cells = (".subckt blk a g vss\n"
             "X0 a g vss vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=5u l=0.5u\n"
             "X1 a g vss vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=5u l=0.5u\n"
             ".ends blk\n")
    (tmp_path / "cells.spice").write_text(cells)
    (tmp_path / "header.spice").write_text("* tt\n")
    for name, value in (("SIGNOFF_HEADER", tmp_path / "header.spice"), ("SIGNOFF_NETLIST", tmp_path / "cells.spice"),
                        ("SIGNOFF_CORNER", "tt"), ("SIGNOFF_VCC", "2.5"), ("SIGNOFF_VDD", "1.2"),
                        ("SIGNOFF_DIR", tmp_path / "run")):
        monkeypatch.setenv(name, str(value))
    corner = decks.Corner.from_signoff()
    assert corner.merged_fingers == 1
    assert "X1 " not in corner.netlist
    assert "ng=2" in corner.netlist


def second_rank_calls():
    leaves = {}
    for name in ("dmx12_2ma", "decim", "c2c_clk", "div2"):
        leaves.update(netlist.subcircuits((decks.ROOT / "ip" / f"{name}.sp").read_text()))
    lane = netlist.subcircuits((decks.ROOT / "ip" / "rx_lane.sp").read_text())["rx_lane"]
    lines = netlist.top_level(decks.second_rank()) + [line for line in lane["lines"] if line.lower().startswith("x")]
    found = netlist.instances(lines, leaves)
    return {name: dict(zip(leaves[cell]["ports"], nets)) | {"cell": cell} for name, cell, nets in found if cell in leaves}


def clock_loads(calls, net):
    """Cells whose clock input takes net, with the pin it enters."""
    return sorted((name, pin) for name, pins in calls.items() for pin in ("ck_p", "ck_n") if pins.get(pin) == net)


def test_ck2g_drives_div3_and_the_second_rank_once_each():
    calls = second_rank_calls()
    on_p = clock_loads(calls, "ck2g_p")
    assert [name for name, _ in on_p] == sorted(("xdiv3",) + decks.SECOND_RANK)
    # the second rank takes the inverted clock, the divider the true one
    assert all(pin == ("ck_p" if name == "xdiv3" else "ck_n") for name, pin in on_p)
    assert [name for name, _ in clock_loads(calls, "ck2g_n")] == [name for name, _ in on_p]
    assert all(calls[name]["cell"] == "dmx12_2ma" for name in decks.SECOND_RANK)


def test_ck1g_drives_the_third_rank_the_decimator_and_c2c_clk_once_each():
    calls = second_rank_calls()
    on_p = clock_loads(calls, "ck1g_p")
    assert [name for name, _ in on_p] == sorted(decks.CK1G_CELLS)
    assert all(pin == "ck_p" for _, pin in on_p)
    assert [name for name, _ in clock_loads(calls, "ck1g_n")] == [name for name, _ in on_p]
    cells = sorted(calls[name]["cell"] for name in decks.CK1G_CELLS)
    assert cells == ["c2c_clk", "decim"] + ["dmx12_2ma"] * 8


def test_the_second_rank_takes_every_output_and_feeds_the_third():
    calls = second_rank_calls()
    data = sorted(calls[name]["d_p"] for name in decks.SECOND_RANK)
    assert data == [f"d4g{index}_p" for index in range(4)]
    decimated = [calls["xrdecim"][f"e{index}_p"] for index in range(4)]
    assert decimated == [f"e4g{index}_p" for index in range(4)]
    fed = sorted(calls[name]["d_p"] for name in decks.THIRD_RANK)
    made = sorted(calls[name][f"q{half}_p"] for name in decks.SECOND_RANK for half in range(2))
    assert fed == made


def test_the_second_rank_is_biased_supplied_and_held_in_reset():
    text = decks.second_rank()
    calls = second_rank_calls()
    for name in decks.SECOND_RANK + decks.THIRD_RANK + ("xrdecim",):
        assert calls[name]["vcc"] == "vnext"
        assert f"iref_{calls[name]['ib']} vnext {calls[name]['ib']} 100u" in text
    assert (calls["xrclk"]["vcc"], calls["xrclk"]["vdd"]) == ("vnext", "vnextd")
    assert "vl_rrst rrst_src 0 0\n" in text
    assert "vvnextd vnextd 0 1.2" in decks.supplies(decks.Corner("tt", 2.5, 1.2, "", "", "."), ["vnextd"])


def test_every_net_between_the_cells_carries_its_route():
    lines = netlist.top_level(decks.second_rank())
    loads = {}
    for line in lines:
        words = line.split()
        if words[0].lower().startswith("c"):
            loads[words[1]] = loads.get(words[1], 0.0) + float(words[3].rstrip("f")) * 1e-15
    calls = second_rank_calls()
    between = {net for name in decks.SECOND_RANK + decks.THIRD_RANK + ("xrdecim",)
               for pin, net in calls[name].items() if pin.startswith(("q0", "q1", "o0", "o1"))}
    assert len(between) == 2 * (8 + 16 + 2)
    assert all(loads.get(net, 0) >= 100 * decks.ROUTE_F_PER_UM for net in between)
    assert loads["ck2g_p"] == loads["ck2g_n"] == pytest.approx(decks.CK2G_TRUNK_UM * 0.18e-15)
    assert loads["ck1g_p"] == loads["ck1g_n"] == pytest.approx(decks.CK1G_TRUNK_UM * 0.18e-15)


def test_the_lane_runs_hang_every_cell_as_its_clock_input_stage_once_each():
    text = decks.second_rank("n", clock_stages=True)
    leaves = netlist.subcircuits(decks.CLOCK_LOADS.read_text())
    found = {name: dict(zip(leaves[cell]["ports"], nets)) | {"cell": cell}
             for name, cell, nets in netlist.instances(netlist.top_level(text), leaves)}
    on_ck1g = sorted(name for name, pins in found.items() if pins.get("ck_p") == "ck1g_p")
    assert on_ck1g == sorted([f"xn3_{index}{half}" for index in range(4) for half in range(2)] + ["xndecim", "xnclk"])
    assert sorted(found[name]["cell"] for name in on_ck1g) == ["c2c_clk_clock", "decim_clock"] + ["dmx12_2ma_clock"] * 8
    assert all(found[name]["ck_n"] == "ck1g_n" for name in on_ck1g)
    # the second rank takes the inverted 2 GHz clock
    on_ck2g = sorted(name for name, pins in found.items() if pins.get("ck_n") == "ck2g_p")
    assert on_ck2g == [f"xn2_{index}" for index in range(4)]
    assert all(found[name]["ck_p"] == "ck2g_n" and found[name]["cell"] == "dmx12_2ma_clock" for name in on_ck2g)
    assert len(found) == 14
    # each d4g output carries a second-rank data pin, each e4g output the decimator's filter
    for index in range(4):
        for side in "pn":
            assert f"cd_n2_{index}_{side} d4g{index}_{side} 0 {decks.DMX12_2MA_DATA_INPUT * 1e15:.4g}f" in text
            assert found["xndecim"][f"e{index}_{side}"] == f"e4g{index}_{side}"
    # every stand-in is biased from the next stages' supply, and each is defined once
    for name, pins in found.items():
        assert pins["vcc"] == "vnext"
        if "ib" in pins:
            assert f"iref_{pins['ib']} vnext {pins['ib']} 100u" in text
    assert found["xnclk"]["vdd"] == "vnextd"
    for cell in ("dmx12_2ma_clock", "decim_clock", "c2c_clk_clock"):
        assert text.lower().count(f".subckt {cell} ") == 1
    assert "_clock" not in decks.second_rank("n")


def test_the_decimator_stand_in_keeps_the_cells_clock_devices_and_filters():
    cell = netlist.subcircuits((decks.ROOT / "ip" / "decim.sp").read_text())["decim"]
    stand_in = netlist.subcircuits(decks.CLOCK_LOADS.read_text())["decim_clock"]

    def on_clock(lines):
        return sorted(" ".join(line.split(";")[0].split()[1:]) for line in lines
                      if line.split()[0].lower().startswith("xq") and set(line.split()[2:3]) & {"ck_p", "ck_n"})

    def filters(lines):
        return sorted(line.split(";")[0].split() for line in lines if line.split()[0].lower().startswith(("xrf", "xcf")))

    assert len(on_clock(cell["lines"])) == 14
    assert on_clock(stand_in["lines"]) == on_clock(cell["lines"])
    assert len(filters(cell["lines"])) == 16
    assert filters(stand_in["lines"]) == filters(cell["lines"])


def test_the_cell_decks_take_the_divided_clocks_measured_at_each_corner():
    parts = netlist.subcircuits((decks.ROOT / "benches" / "parts" / "div2_clock.sp").read_text())
    assert sorted(parts) == ["ck1g_clock", "ck2g_clock"]
    for deck, clock in (("demux", "ck2g_clock"), ("decim", "ck1g_clock"), ("slice", "ck1g_clock")):
        text = (decks.ROOT / "benches" / f"{deck}.sp").read_text()
        assert ".include $ROOT/benches/parts/div2_clock.sp" in text
        calls = [line for line in text.splitlines() if line.startswith("xck ")]
        assert len(calls) == 1 and calls[0].split()[4] == clock
        assert not any(line.startswith(("vckp ", "vckn ")) for line in text.splitlines())


def test_each_clock_shape_gives_its_tables_edge():
    import math
    import re

    text = (decks.ROOT / "benches" / "parts" / "div2_clock.sp").read_text()
    # the table's edges, ps, in the order tt, ss_hot, ss_cold, ff_cold
    edges = {"ck2g": (95.3, 96.3, 99.8, 87.4), "ck1g": (126.7, 140.6, 150.0, 102.0)}
    periods = {"ck2g": 500.0, "ck1g": 1000.0}
    for name in edges:
        cell = text[text.index(f".subckt {name}_clock"):text.index(f".ends {name}_clock")]
        hot, cold_ss, cold_ff, typical = map(float, re.search(
            r"bshape a 0 v = \{temper > 66 \? ([\d.]+) : temper < -6.5 \? \(vdd < 1.2 \? ([\d.]+) : ([\d.]+)\) : ([\d.]+)\}",
            cell).groups())
        for shape, edge in zip((typical, hot, cold_ss, cold_ff), edges[name]):
            # the 20 to 80 % points of tanh(a sin(x)) / tanh(a) lie at +-asin(atanh(0.6 tanh(a)) / a)
            found = 2 * math.asin(math.atanh(0.6 * math.tanh(shape)) / shape) * periods[name] / (2 * math.pi)
            assert found == pytest.approx(edge, abs=0.5)
