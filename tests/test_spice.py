import pytest

from vicinal import spice

DECK = """* a divider written to a raw file
r1 a b 1k
r2 b 0 3k
v1 a 0 {volts}
.control
op
write out.raw v(b)
print v(b)
.endc
.end
"""


def test_run_simulates_in_its_own_folder(tmp_path):
    first = spice.run(DECK.format(volts=4), tmp_path / "a", "deck")
    assert "v(b) = 3.000000e+00" in first
    assert (tmp_path / "a" / "out.raw").exists() and (tmp_path / "a" / "deck.log").exists()
    assert not (tmp_path / "b").exists()


def test_a_failed_run_raises_with_its_log(tmp_path):
    broken = DECK.format(volts=4).replace("r2 b 0 3k", "r2 b 0 nomodel")
    with pytest.raises(spice.SpiceError):
        spice.run(broken, tmp_path / "a", "deck")
    assert (tmp_path / "a" / "deck.log").exists()
