from pathlib import Path

import pytest

from vicinal import decks, opguess

CELLS = """
.subckt sampler d_p d_n ck_p ck_n q_p q_n ib vcc vss
xr1 vcc q_p vss rppd w=1u l=1u
.ends sampler
.subckt ctle in_p in_n out_p out_n b0 b1 b2 ib vcc vdd vss
xr1 vcc out_p vss rppd w=1u l=1u
.ends ctle
"""

LANE = """
.subckt rx_lane in_p in_n ck_p ck_n b0 b1 b2 ib_c ib_s vcc vdd vss
xctle in_p in_n smp_p smp_n b0 b1 b2 ib_c vcc vdd vss ctle
xs smp_p smp_n ck_p ck_n q_p q_n ib_s vcc vss sampler
.ends rx_lane
"""


def test_leaf_instances_inside_the_lane_and_an_excerpt(tmp_path):
    corner = decks.Corner("tt", 2.5, 1.2, "", CELLS, tmp_path, lane=LANE, channel="")
    body = "xlane a b c d e f g h i vcc vdd 0 rx_lane\nxs2 a b c d e f g vcc 0 sampler\n"
    found = opguess.leaf_instances(corner, body)
    assert ("xlane.xctle", "ctle", ["a", "b", "xlane.smp_p", "xlane.smp_n", "e", "f", "g", "h", "vcc", "vdd", "0"]) in found
    assert ("xlane.xs", "sampler", ["xlane.smp_p", "xlane.smp_n", "c", "d", "xlane.q_p", "xlane.q_n", "i", "vcc", "0"]) in found
    assert ("xs2", "sampler", ["a", "b", "c", "d", "e", "f", "g", "vcc", "0"]) in found
    text, ports = decks.excerpt(corner, ["xs"])
    cut = opguess.leaf_instances(corner, text + decks.call("xpart", "lane_part", ports))
    assert [(path, cell) for path, cell, _ in cut] == [("xpart.xs", "sampler")]


def test_clock_inputs():
    assert opguess.is_clock_input("sampler", "ck_p")
    assert not opguess.is_clock_input("sampler", "q_p")
    assert opguess.is_clock_input("pi", "q_p")
    assert not opguess.is_clock_input("ctle", "ck_p")


class _Corner:
    def deck(self, title, body, remedy):
        return remedy


def _fake_run(logs):
    calls = []

    def run(text, folder, name):
        calls.append(text)
        log = logs[len(calls) - 1]
        Path(folder, f"{name}.log").write_text(log)
        if log != "ok":
            raise opguess.spice.SpiceError(log)
        return log
    return run, calls


@pytest.mark.parametrize("first", ["Warning: singular matrix:  check node n.x1", "Error: The operating point could not be simulated"])
def test_remedy_follows_a_failed_operating_point(tmp_path, monkeypatch, first):
    run, calls = _fake_run([first, "ok"])
    monkeypatch.setattr(opguess.spice, "run", run)
    assert opguess.simulate(_Corner(), "t", "", tmp_path, "deck") == "ok"
    assert calls == opguess.REMEDIES[:2]


def test_a_remedy_already_in_the_deck_is_not_run_again(tmp_path, monkeypatch):
    failed = "Error: The operating point could not be simulated"
    run, calls = _fake_run([failed, "ok"])
    monkeypatch.setattr(opguess.spice, "run", run)
    assert opguess.simulate(_Corner(), "t", opguess.REMEDIES[1], tmp_path, "deck") == "ok"
    assert calls == [opguess.REMEDIES[0], opguess.REMEDIES[2]]


def test_other_failures_are_not_retried(tmp_path, monkeypatch):
    run, calls = _fake_run(["Error: unknown model", "ok"])
    monkeypatch.setattr(opguess.spice, "run", run)
    with pytest.raises(opguess.spice.SpiceError):
        opguess.simulate(_Corner(), "t", "", tmp_path, "deck")
    assert len(calls) == 1


def test_last_remedy_failing_raises(tmp_path, monkeypatch):
    failed = "Error: The operating point could not be simulated"
    run, calls = _fake_run([failed] * len(opguess.REMEDIES))
    monkeypatch.setattr(opguess.spice, "run", run)
    with pytest.raises(opguess.spice.SpiceError):
        opguess.simulate(_Corner(), "t", "", tmp_path, "deck")
    assert len(calls) == len(opguess.REMEDIES)


def test_bias_pins_get_their_block_voltage_and_supplies_none(tmp_path, monkeypatch):
    corner = decks.Corner("tt", 2.5, 1.2, "", CELLS, tmp_path, lane=LANE, channel="")
    state = {"ib": 0.832, "q_p": 2.4, "q_n": 2.1, "d_p": 2.3, "xdut.mid": 1.7}
    monkeypatch.setattr(opguess, "block_state", lambda corner, cell, codes: state)
    body = "xs a b c d e f ibx vcc 0 sampler\nxt g h i j k l vcc vcc 0 sampler\n"
    assert "v(ibx)" not in opguess.nodesets(corner, body, {})
    text = opguess.nodesets(corner, body, {}, bias=True)
    assert ".nodeset v(ibx)=0.832\n" in text
    assert ".nodeset v(xs.mid)=1.7\n" in text and ".nodeset v(e)=2.4\n" in text
    assert "v(vcc)" not in text and "v(0)" not in text


def test_threads_asking_one_state_run_its_deck_once(monkeypatch):
    import threading
    import time

    runs = []

    def slow_state(corner, cell, codes, key):
        runs.append(key)
        time.sleep(0.2)
        corner.states[key] = {"x": 1.0}
        return corner.states[key]

    class Corner:
        states = {}

    monkeypatch.setattr(opguess, "_block_state", slow_state)
    corner = Corner()
    results = []
    threads = [threading.Thread(target=lambda: results.append(opguess.block_state(corner, "ctle", {"b0": 1})))
               for _ in range(4)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert len(runs) == 1
    assert results == [{"x": 1.0}] * 4
    # another state is not held behind the first
    opguess.block_state(corner, "ctle", {"b0": 0})
    assert len(runs) == 2
