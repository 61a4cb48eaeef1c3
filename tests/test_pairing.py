import importlib.util

import pytest

from vicinal import netlist, pairing, prbs
from vicinal.spice import ROOT

SEQUENCE = prbs.prbs7(127)


def test_edge_bits_follow_agreeing_neighbours_and_take_both_sides_of_transitions():
    edges = pairing.edge_bits([0, 0, 1, 1, 0, 1])
    # pairs (0,0) (0,1) (1,1) (1,0) (0,1) (1,0 around the wrap)
    assert edges == [0, 0, 1, 0, 0, 0]


def test_edge_bits_refuse_a_missing_or_garbled_sequence():
    with pytest.raises(ValueError):
        pairing.edge_bits([])
    with pytest.raises(ValueError):
        pairing.edge_bits([0, 2, 1])


def test_every_edge_equals_one_of_its_flanking_bits():
    edges = pairing.edge_bits(SEQUENCE)
    for n, edge in enumerate(edges):
        assert edge in (SEQUENCE[n], SEQUENCE[(n + 1) % 127])


def test_streams_interleave_into_the_sequence_in_lane_order():
    windows = 40
    streams = {name: pairing.stream(SEQUENCE, name, windows) for name in ("d4g0", "d4g2", "d4g1", "d4g3")}
    woven = [streams[name][w] for w in range(windows) for name in ("d4g0", "d4g2", "d4g1", "d4g3")]
    assert woven == [SEQUENCE[n % 127] for n in range(4 * windows)]


def test_edge_streams_carry_the_edge_after_the_matching_data_bit():
    edges = pairing.edge_bits(SEQUENCE)
    assert pairing.stream(SEQUENCE, "e4g1", 3) == [edges[2], edges[6], edges[10]]
    assert pairing.stream(SEQUENCE, "e4g3", 3, shift=4) == [edges[19], edges[23], edges[27]]


def test_stream_refuses_an_unknown_name():
    with pytest.raises(ValueError):
        pairing.stream(SEQUENCE, "d4g4", 4)


def test_pwl_places_ramps_on_the_changes_only():
    points = pairing.pwl([1, 1, 0, 1], 76e-12, 250e-12, 30e-12, 0.0, -0.3)
    assert points[0] == (0.0, 0.0)
    times = [time for time, _ in points[1:]]
    assert times == pytest.approx([561e-12, 591e-12, 811e-12, 841e-12])
    assert [level for _, level in points[1:]] == [0.0, -0.3, -0.3, 0.0]


def test_pwl_refuses_a_ramp_longer_than_the_bit():
    with pytest.raises(ValueError):
        pairing.pwl([0, 1], 100e-12, 250e-12, 300e-12, 0.0, -0.3)


def observed_data(start, groups=4, positions=(0, 1, 10, 11)):
    data = {}
    for group in range(groups):
        for frame in range(4):
            for position in positions:
                k = 16 * frame + position
                data[(group, k)] = SEQUENCE[(start + 64 * group + k) % 127]
    return data


def kept_edges(start, groups=4, skew=0):
    sent = pairing.edge_bits(SEQUENCE)
    return {(group, j): sent[(start + 64 * group + pairing.KEPT[j] + skew) % 127]
            for group in range(groups) for j in range(8)}


def test_align_finds_the_start_of_the_groups():
    assert pairing.align(observed_data(37), SEQUENCE) == 37
    assert pairing.align(observed_data(100), SEQUENCE) == 100


def test_align_refuses_garbled_or_missing_data():
    data = observed_data(37)
    data[(1, 10)] ^= 1
    with pytest.raises(ValueError):
        pairing.align(data, SEQUENCE)
    with pytest.raises(ValueError):
        pairing.align({}, SEQUENCE)
    with pytest.raises(ValueError):
        pairing.align({(0, 64): 1}, SEQUENCE)
    with pytest.raises(ValueError):
        pairing.align({(0, 3): 2}, SEQUENCE)


def test_edges_in_place_give_no_error():
    assert pairing.pairing_errors(kept_edges(37), SEQUENCE, 37) == (0, 32)


def test_edges_one_gigahertz_period_early_or_late_fail():
    for skew in (16, -16):
        errors, checked = pairing.pairing_errors(kept_edges(37, skew=skew), SEQUENCE, 37)
        assert checked == 32
        assert errors >= 4


def test_edges_one_bit_off_fail():
    errors, _ = pairing.pairing_errors(kept_edges(37, skew=1), SEQUENCE, 37)
    assert errors >= 4


def test_pairing_errors_refuse_bad_input():
    with pytest.raises(ValueError):
        pairing.pairing_errors({}, SEQUENCE, 0)
    with pytest.raises(ValueError):
        pairing.pairing_errors({(0, 8): 1}, SEQUENCE, 0)
    with pytest.raises(ValueError):
        pairing.pairing_errors({(0, 1): 3}, SEQUENCE, 0)


def pairing_deck_calls():
    spec = importlib.util.spec_from_file_location("pairing_bench", ROOT / "benches" / "pairing.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    leaves = {}
    for name in ("div2", "dmx12_2ma", "decim", "c2c_clk"):
        leaves.update(netlist.subcircuits((ROOT / "ip" / f"{name}.sp").read_text()))
    text = module.deck("header.spice", "cells.spice", SEQUENCE, module.PHASES["tt"])
    found = netlist.instances(netlist.top_level(text), leaves)
    return text, {name: (cell, dict(zip(leaves[cell]["ports"], nets))) for name, cell, nets in found if cell in leaves}


def test_pairing_clocks_come_from_the_dividers_with_every_load():
    text, calls = pairing_deck_calls()
    assert calls["xdiv2"][1]["qi_p"] == "ck2g_p" and calls["xdiv3"][1]["qi_p"] == "ck1g_p"
    assert calls["xdiv3"][1]["ck_p"] == "ck2g_p"

    def clocked_by(net):
        return sorted(cell for name, (cell, pins) in calls.items() if net in (pins.get("ck_p"), pins.get("ck_n")))
    assert clocked_by("ck2g_p") == ["div2"] + ["dmx12_2ma"] * 4
    assert clocked_by("ck1g_p") == ["c2c_clk", "decim"] + ["dmx12_2ma"] * 8
    # no source drives a clock net of the demux tree
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0].lower() in "vi":
            assert not {"ck2g_p", "ck2g_n", "ck1g_p", "ck1g_n"} & set(words[1:3])
