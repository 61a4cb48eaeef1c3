import pytest

from vicinal import netlist

TEXT = """* a cell
.subckt pair in_p in_n out_p out_n vcc vss params: w=1u
.param half=0.5
xq1 out_n in_p tail vss npn13G2 Nx=2  ; left
xq2 out_p in_n tail
+ vss npn13G2 Nx = 2  $ right
.ends pair
.subckt top a b c d vcc vss
xp a b c d vcc vss pair
.ends top
xt n1 n2 n3 n4 vcc 0 top
v1 n1 0 1
"""


def test_statements_join_continuations_and_keep_comments():
    found = netlist.statements(TEXT)
    numbers = [number for number, _, _ in found]
    assert numbers[:5] == [2, 3, 4, 5, 7]
    _, text, comment = found[3]
    assert text == "xq2 out_p in_n tail vss npn13G2 Nx = 2"
    assert comment == "right"


def test_subcircuits_hold_ports_lines_and_params():
    cells = netlist.subcircuits(TEXT)
    assert cells["pair"]["ports"] == ["in_p", "in_n", "out_p", "out_n", "vcc", "vss"]
    assert cells["pair"]["params"] == [".param half=0.5"]
    assert cells["pair"]["lines"][1] == "xq2 out_p in_n tail vss npn13G2 Nx=2"


def test_instances_walk_down_with_flat_names():
    cells = netlist.subcircuits(TEXT)
    found = netlist.instances(netlist.top_level(TEXT), cells, into={"top"})
    assert ("xt", "top", ["n1", "n2", "n3", "n4", "vcc", "0"]) in found
    assert ("xt.xp", "pair", ["n1", "n2", "n3", "n4", "vcc", "0"]) in found
    deeper = netlist.instances(netlist.top_level(TEXT), cells, into={"top", "pair"})
    assert ("xt.xp.xq1", "npn13g2", ["n4", "n1", "xt.xp.tail", "0"]) in deeper


@pytest.mark.parametrize("text", [
    "+ r1 a b 1\n",
    ".subckt a x\n.subckt b y\n.ends b\n.ends a\n",
    ".ends a\n",
    ".subckt a x\nr1 x 0 1\n",
])
def test_garbled_netlists_raise(text):
    with pytest.raises(ValueError):
        netlist.subcircuits(text)
