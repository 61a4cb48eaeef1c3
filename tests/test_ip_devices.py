import re
from pathlib import Path

import pytest

from vicinal.netcheck import check_folder, check_text
from vicinal.netlist import called_subckt, statements, tokens

IP = Path(__file__).resolve().parent.parent / "ip"

VALID = """* a valid block
.subckt good in_p in_n out_p out_n ib vcc vss
.param wl=2u
xr1 vcc out_n vss rppd w=1u l={wl}  ; 520 ohm load
xr2 vcc out_p vss RPPD w = 1u l = { wl * 1 }
xq1 out_n in_p tail vss npn13G2 Nx=2
xq2 out_p in_n tail
+ vss npn13G2 Nx=2  $ continuation
xm1 tail ib vss vss sg13_lv_nmos w=4u l=0.5u ng=2
xm2 ib ib vss vss sg13_lv_nmos w=1u l=0.5u
xc1 out_p out_n cap_cmim w=7u l=7u
xb1 out_p out_n vss helper
c1 out_p vss 10f  ; estimated wire load
c2 out_n vss 10f  $ estimated wire load
cpad in_p vss 90f  ; pad estimate
* r9 a b 1k behind a comment is ignored
.ends good

.subckt helper a b sub
xd1 a b sub diodevdd_2kv
.ends helper
"""

BODY = ".subckt bad a b vcc vss\n{}\n.ends bad\n"

PLANTED = {
    "b source": ("b1 a b v=v(vcc)*0.5", "b1"),
    "e source": ("e1 a b vcc vss 2", "e1"),
    "s switch": ("s1 a b vcc vss sw", "s1"),
    "w switch": ("w1 a b vsense sw", "w1"),
    "plain r": ("r1 a b 100", "plain resistor r1"),
    "plain r among kit devices": ("xr1 a b vss rppd w=1u l=2u\nR2 a b 50", "line 3: plain resistor R2"),
    "xspice a": ("a1 a b gain1", "a1"),
    "bare diode": ("d1 a b dmod", "d1"),
    "bare bipolar": ("q1 a b vss npn", "q1"),
    "bare mos": ("m1 a b vss vss nmos w=1u l=1u", "m1"),
    "inductor": ("l1 a b 1n", "l1"),
    "t line": ("t1 a vss b vss z0=50 td=10p", "t1"),
    "current source": ("i1 vcc a 1m", "i1"),
    "voltage source": ("v1 a vss 1", "v1"),
    "osdi n device": ("n1 a b vss psp", "n1"),
    "unknown subcircuit": ("x1 a b vss mystery_amp gain=2", "mystery_amp"),
    "cap without comment": ("c1 a b 10f", "plain capacitor c1"),
    "cap with another comment": ("c1 a b 10f  ; coupling", "plain capacitor c1"),
    "cap with wire on the next line": ("c1 a b 10f\nxr1 a b vss rppd w=1u l=2u  ; wire", "plain capacitor c1"),
    "model card": (".model sw sw(ron=1)", ".model"),
    "control block": (".control\nrun\n.endc", ".control"),
}


def test_valid_block_passes():
    assert check_text(VALID) == []
    assert check_text(BODY.format("")) == []


@pytest.mark.parametrize("name", sorted(PLANTED))
def test_planted_case_rejected(name):
    text, reason = PLANTED[name]
    problems = check_text(BODY.format(text))
    assert len(problems) == 1 and reason in problems[0], problems


def test_known_blocks_accepted():
    text = BODY.format("x1 a b vcc vss ctle_stage\nx2 a b vss params: gain=2 OTHER")
    assert check_text(text, known={"CTLE_STAGE", "other"}) == []
    assert check_text(text, known={"ctle_stage"}) != []


def test_structure_problems():
    assert check_text("xr1 a b vss rppd w=1u l=2u\n") != []
    assert check_text(".subckt open a b\nxr1 a b vss rppd w=1u l=2u\n") != []
    assert check_text(BODY.format(".include /tmp/models/behavioural.sp")) != []
    assert check_text(BODY.format(".include ../ip/ctle.sp")) == []
    with pytest.raises(ValueError):
        check_text("")
    with pytest.raises(ValueError):
        check_text("+ a b\n.subckt x a\n.ends\n")


def test_problems_name_the_line():
    problems = check_text(VALID.replace("* r9 a b 1k", "r9 a b 1k"))
    assert problems == ["line 16: plain resistor r9 (use rppd, rsil or rhigh)"]


IP_RESULTS = check_folder(IP) if IP.is_dir() else {}


@pytest.mark.parametrize("path", sorted(IP_RESULTS), ids=lambda path: path.name)
def test_ip_block(path):
    problems = IP_RESULTS[path]
    assert not problems, f"{path.relative_to(IP.parent)}:\n  " + "\n  ".join(problems)



def subckt_lines(text, name):
    """Ports and (words, comment) statements of one subcircuit, continuations joined."""
    ports, body, inside = None, [], False
    for _, statement, comment in statements(text):
        words = tokens(statement)
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name:
            ports, inside = [word.lower() for word in words[2:]], True
        elif words[0].lower() == ".ends":
            inside = False
        elif inside:
            body.append((words, comment))
    if ports is None:
        raise ValueError(f"no subcircuit {name}")
    return ports, body


def block(name):
    return subckt_lines((IP / f"{name}.sp").read_text(), name)


def test_termination_returns_to_its_own_supply():
    ports, body = block("rx_term")
    assert ports == ["pad_p", "pad_n", "out_p", "out_n", "vtt", "vcc", "vss"]
    legs = [words[1].lower() for words, _ in body if called_subckt(words) == "rppd" and words[0].lower().startswith("xrt")]
    diodes = [words[1].lower() for words, _ in body if (called_subckt(words) or "").startswith("diodev")]
    assert legs == ["vtt", "vtt"]
    assert diodes == ["vcc"] * 4


def test_lane_takes_vtt_before_vcc():
    ports, _ = block("rx_lane")
    assert ports[-4:] == ["vtt", "vcc", "vdd", "vss"]


WIRED = ["c1", "smp", "pdi", "pdq", "pei", "peq", "pod", "poe", "ckd", "cke", "c4i", "c4q",
         "ck2g", "ck1g", "sd0", "sd1", "se0", "se1"] + [f"{kind}4g{index}" for kind in "de" for index in range(4)]


WIRE_PER_UM = 0.18e-15


def farads(text):
    match = re.fullmatch(r"([0-9.]+(?:e-?[0-9]+)?)f", text.lower())
    if not match:
        raise ValueError(f"{text} is not a capacitance in fF")
    return float(match.group(1)) * 1e-15


def wire_lengths(body):
    """Route length in um of every wire capacitor, by net, checked against its value."""
    lengths = {}
    for words, comment in body:
        if words[0].lower().startswith("c") and "wire" in comment.lower():
            match = re.search(r"wire, ([0-9.]+) um", comment)
            if not match:
                raise ValueError(f"{words[0]}: wire load without a stated length")
            length = float(match.group(1))
            if abs(farads(words[3]) - length * WIRE_PER_UM) > 1e-18:
                raise ValueError(f"{words[0]}: {words[3]} is not {length} um at 0.18 fF/um")
            net = words[1].lower()
            lengths[net] = lengths.get(net, 0.0) + length
    return lengths


def test_wire_lengths_known_answer():
    text = ".subckt top a_p a_n vss\ncw_a_p a_p vss 9f  $ wire, 50 um\n.ends top\n"
    assert wire_lengths(subckt_lines(text, "top")[1]) == {"a_p": 50.0}


def test_wire_length_that_disagrees_with_its_value_fails():
    text = ".subckt top a_p a_n vss\ncw_a_p a_p vss 18f  $ wire, 50 um\n.ends top\n"
    with pytest.raises(ValueError):
        wire_lengths(subckt_lines(text, "top")[1])


def test_wire_lengths_garbled_fail():
    text = ".subckt top a_p vss\ncw_a_p a_p vss 9f  $ wire\n.ends top\n"
    with pytest.raises(ValueError):
        wire_lengths(subckt_lines(text, "top")[1])
    with pytest.raises(ValueError):
        subckt_lines(text, "other")


def test_every_lane_net_carries_a_wire_load():
    lengths = wire_lengths(block("rx_lane")[1])
    missing = [f"{net}_{side}" for net in WIRED for side in "pn" if f"{net}_{side}" not in lengths]
    assert not missing
    for net in WIRED:
        assert lengths[f"{net}_p"] == lengths[f"{net}_n"] > 0


def test_sampler_clocks_loaded_alike():
    _, body = block("rx_lane")
    lengths = wire_lengths(body)
    # cke's dummy route stands for the divider's 10 fF clock input that ckd carries
    assert lengths["cke_p"] - lengths["ckd_p"] == lengths["cke_n"] - lengths["ckd_n"] == 56
