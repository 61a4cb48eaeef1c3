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


@pytest.fixture
def counted(tmp_path, monkeypatch):
    runs = []
    plain = spice.run_deck

    def run_deck(*args, **kwargs):
        runs.append(args[0])
        return plain(*args, **kwargs)
    monkeypatch.setattr(spice, "run_deck", run_deck)
    monkeypatch.setattr(spice, "SHARED", tmp_path / "shared")
    return runs


def test_a_shared_deck_runs_once_and_its_files_reach_the_second_folder(tmp_path, counted):
    first = spice.run(DECK.format(volts=4), tmp_path / "a", "deck", share=True)
    second = spice.run(DECK.format(volts=4), tmp_path / "b", "deck", share=True)
    assert len(counted) == 1
    assert second == first and "v(b) = 3.000000e+00" in second
    assert (tmp_path / "b" / "out.raw").read_bytes() == (tmp_path / "a" / "out.raw").read_bytes()
    assert (tmp_path / "b" / "deck.sp").exists()


def test_decks_that_differ_in_comments_alone_share_a_run(tmp_path, counted):
    spice.run(DECK.format(volts=4), tmp_path / "a", "deck", share=True)
    other = DECK.format(volts=4).replace("* a divider", "* another title\n* the cells of bench model\n*")
    assert "v(b) = 3.000000e+00" in spice.run(other, tmp_path / "b", "deck", share=True)
    assert len(counted) == 1
    assert (tmp_path / "b" / "deck.sp").read_text() == other


def test_another_deck_name_or_unshared_run_is_simulated(tmp_path, counted):
    spice.run(DECK.format(volts=4), tmp_path / "a", "deck", share=True)
    other = spice.run(DECK.format(volts=8), tmp_path / "b", "deck", share=True)
    assert "v(b) = 6.000000e+00" in other
    spice.run(DECK.format(volts=4), tmp_path / "c", "other", share=True)
    spice.run(DECK.format(volts=4), tmp_path / "d", "deck")
    assert len(counted) == 4


def test_a_failed_run_fails_again_with_its_log_and_no_second_run(tmp_path, counted):
    broken = DECK.format(volts=4).replace("r2 b 0 3k", "r2 b 0 nomodel")
    errors = []
    for folder in ("a", "b"):
        with pytest.raises(spice.SpiceError) as caught:
            spice.run(broken, tmp_path / folder, "deck", share=True)
        errors.append(str(caught.value))
    assert len(counted) == 1 and errors[0] == errors[1]
    assert (tmp_path / "b" / "deck.log").read_text() == (tmp_path / "a" / "deck.log").read_text()
