import pytest

from vicinal import fingers, netlist

CELL = """* extracted
.subckt pair a b g vss
X0 a g vss vss sg13_lv_nmos ad=1p pd=4u as=3p ps=8u w=5u l=0.5u pre_layout=0
X1 vss g a vss sg13_lv_nmos ad=2p pd=6u as=7p ps=10u w=5u l=0.5u pre_layout=0
X2 b g vss vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=5u l=0.13u pre_layout=0
X3 b a vss vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=5u l=0.13u pre_layout=0
X4 b g vss vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.13u pre_layout=0
C0 a b 1e-15
.ends pair
"""


def parameters(line):
    return {word.split("=")[0]: word.split("=")[1] for word in netlist.tokens(line.split("$")[0]) if "=" in word}


def line_of(text, name):
    return next(line for line in text.splitlines() if line.startswith(name + " "))


def test_value_reads_suffixes():
    assert fingers.value("5u") == pytest.approx(5e-6)
    assert fingers.value("0.95p") == pytest.approx(0.95e-12)
    assert fingers.value("1meg") == pytest.approx(1e6)
    assert fingers.value("2m") == pytest.approx(2e-3)
    assert fingers.value("1.5e-6") == pytest.approx(1.5e-6)
    with pytest.raises(ValueError):
        fingers.value("five")


def test_swapped_fingers_merge_with_areas_on_their_own_sides():
    text, removed = fingers.merge_parallel(CELL)
    assert removed == 1
    assert "X1 " not in text
    values = {key: fingers.value(value) for key, value in parameters(line_of(text, "X0")).items()}
    assert values["w"] == pytest.approx(10e-6)
    assert values["ng"] == 2
    # X1's drain is X0's source, so its ad joins as and its as joins ad
    assert values["ad"] == pytest.approx(1e-12 + 7e-12)
    assert values["as"] == pytest.approx(3e-12 + 2e-12)
    assert values["pd"] == pytest.approx(4e-6 + 10e-6)
    assert values["ps"] == pytest.approx(8e-6 + 6e-6)
    assert line_of(text, "X0").split()[1:5] == ["a", "g", "vss", "vss"]


def test_other_gate_length_or_finger_width_stays_apart():
    text, _ = fingers.merge_parallel(CELL)
    for name in ("X2", "X3", "X4"):
        assert line_of(text, name) == line_of(CELL, name)
    assert "C0 a b 1e-15" in text


def test_schematic_calls_and_top_level_calls_are_kept():
    schematic = ".subckt s a g vss\nxm1 a g vss vss sg13_lv_nmos w=5u l=0.5u\nxm2 a g vss vss sg13_lv_nmos w=5u l=0.5u\n.ends s\n"
    assert fingers.merge_parallel(schematic) == (schematic, 0)
    top = "X0 a g 0 0 sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=5u l=0.5u\n" * 2
    assert fingers.merge_parallel(top)[1] == 0


def test_multiplied_calls_are_kept():
    text = CELL.replace("w=5u l=0.5u pre_layout=0\nX1", "w=5u l=0.5u m=2\nX1")
    assert fingers.merge_parallel(text)[1] == 0


def test_merging_twice_changes_nothing_more():
    once, _ = fingers.merge_parallel(CELL)
    assert fingers.merge_parallel(once) == (once, 0)


def test_continuations_are_joined_and_a_dangling_one_fails():
    split = CELL.replace(" as=7p ps=10u", "\n+ as=7p ps=10u")
    assert fingers.merge_parallel(split)[1] == 1
    with pytest.raises(ValueError):
        fingers.merge_parallel("+ w=5u\n" + CELL)


def test_garbled_area_fails():
    with pytest.raises(ValueError):
        fingers.merge_parallel(CELL.replace("as=7p", "as=p7"))
