import shutil
import subprocess
import sys

import pytest

from vicinal import spice
from vicinal.spice import ROOT

sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "parts"))

import oxide  # noqa: E402
import oxide_nodes  # noqa: E402

CASES = ROOT / "tests" / "cases" / "oxide"
FOLDER = ROOT / "build" / "tests" / "oxide"
TIMES = [0.0, 0.5e-9, 1e-9, 1.5e-9, 2e-9]
# the saved node of each pin; the source sits behind a resistor inside the cell
NODES = {"d": "d", "g": "g", "s": "xdut.xin.t", "b": "b", "c": "c", "bb": "bb", "e": "e"}
# a level that breaks only the named quantity of xdut.xin.xm1 or xdut.xin.xq1
ALONE = {
    "vgs": {"d": 1.0, "g": 1.4, "s": 0.0, "b": 0.5},
    "vgd": {"d": 0.0, "g": 1.4, "s": 1.0, "b": 1.0},
    "vds": {"d": 1.4, "g": 0.7, "s": 0.0, "b": 0.7},
    "vgb": {"d": 1.0, "g": 1.4, "s": 1.0, "b": 0.0},
    "vce": {"c": 1.7, "bb": 0.8, "e": 0.0},
    "vbe": {"c": 1.0, "bb": 1.7, "e": 0.0},
}
QUIET = {"d": 0.6, "g": 0.9, "s": 0.2, "b": 0.0, "c": 1.2, "bb": 0.9, "e": 0.1}


def write_raw(path, traces, times=TIMES):
    """An ascii ngspice raw file of one transient plot."""
    names = list(traces)
    lines = ["Title: oxide case", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names) + 1}", f"No. Points: {len(times)}", "Variables:", "\t0\ttime\ttime"]
    lines += [f"\t{index + 1}\tv({name})\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for point, time in enumerate(times):
        lines.append(f" {point}\t{time:.6e}")
        lines += [f"\t{traces[name][point]:.6e}" for name in names]
    path.write_text("\n".join(lines) + "\n")


def pulse(level, rest):
    """rest everywhere but at the middle point, which holds level."""
    return [rest, rest, level, rest, rest]


def case(tmp_path, levels=None, rest=QUIET, drop=(), log=""):
    """A run folder whose raw file holds QUIET at every node, with the given levels at the middle point."""
    for name in ("run.sp", "cells.spice"):
        shutil.copy(CASES / name, tmp_path / name)
    (tmp_path / "run.log").write_text(log)
    levels = levels or {}
    traces = {saved: pulse(levels.get(pin, rest[pin]), rest[pin]) for pin, saved in NODES.items() if pin not in drop}
    write_raw(tmp_path / "oxide.raw", traces)
    return tmp_path


def run(folder, *instances):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "oxide.py"), *(instances or ("xdut",)), "--dir", str(folder)],
                          capture_output=True, text=True)


def test_quiet_run_counts_nothing_and_probes_the_cell_under_test_alone(tmp_path):
    mos, hbt, peak, over = oxide.figures(case(tmp_path), ["xdut"])
    assert [name for name, *_ in mos] == ["xdut.xin.xm1"]
    assert [name for name, *_ in hbt] == ["xdut.xin.xq1"]
    assert over == []
    assert peak[("xdut.xin.xm1", "vgs")] == pytest.approx(0.7)
    assert peak[("xdut.xin.xq1", "vce")] == pytest.approx(1.1)


@pytest.mark.parametrize("kind", list(ALONE))
def test_each_quantity_alone_counts_once_and_is_named(tmp_path, kind):
    done = run(case(tmp_path, ALONE[kind]))
    assert done.returncode == 0, done.stderr
    measured = spice.measures(done.stdout)
    assert measured["soa_warnings"] == 1
    device = "xdut.xin.xq1" if kind in ("vce", "vbe") else "xdut.xin.xm1"
    assert f"over the limit: |{kind}| of {device}, " in done.stdout
    assert measured["thin_oxide_devices_probed"] == 1
    assert measured["hbt_devices_probed"] == 1


def test_limits_are_exceeded_only_above_them(tmp_path):
    at_limit = run(case(tmp_path, {"g": 1.32, "s": 0.0, "d": 1.0, "b": 0.5, "c": 1.6, "e": 0.0}))
    assert spice.measures(at_limit.stdout)["soa_warnings"] == 0
    above = run(case(tmp_path, {"g": 1.33, "s": 0.0, "d": 1.0, "b": 0.5, "c": 1.61, "e": 0.0}))
    assert spice.measures(above.stdout)["soa_warnings"] == 2


def test_the_side_cell_is_out_of_scope_unless_named(tmp_path):
    folder = case(tmp_path, ALONE["vgs"])
    with pytest.raises(oxide.Unusable):
        # xside's nodes were not saved, so naming it fails rather than reading zero
        oxide.figures(folder, ["xdut", "xside"])


def test_worst_is_the_largest_in_either_order(tmp_path):
    first = oxide.figures(case(tmp_path, {"g": 1.25, "s": 0.0, "d": 1.0, "b": 0.5}), ["xdut"])[2]
    assert oxide.worst(first, oxide.probes.KINDS) == (pytest.approx(1.25), "xdut.xin.xm1", "vgs")
    second = oxide.figures(case(tmp_path, {"g": 1.3, "d": 0.0, "s": 1.0, "b": 1.0}), ["xdut"])[2]
    assert oxide.worst(second, oxide.probes.KINDS) == (pytest.approx(1.3), "xdut.xin.xm1", "vgd")
    assert oxide.worst({("a", "vgs"): 1.1, ("b", "vgd"): 1.2}, oxide.probes.KINDS)[1] == "b"
    assert oxide.worst({("a", "vgs"): 1.2, ("b", "vgd"): 1.1}, oxide.probes.KINDS)[1] == "a"
    assert oxide.worst({("a", "vce"): 1.4, ("b", "vce"): 1.5, ("c", "vgs"): 1.3}, ("vce",))[:2] == (1.5, "b")
    assert oxide.worst({("a", "vce"): 1.5, ("b", "vce"): 1.4}, ("vce",))[:2] == (1.5, "a")


def test_report_prints_the_worst_with_its_device(tmp_path):
    done = run(case(tmp_path, {"g": 1.25, "s": 0.0, "d": 1.0, "b": 0.5}))
    measured = spice.measures(done.stdout)
    assert measured["oxide_worst_v"] == pytest.approx(1.25)
    assert measured["hbt_vce_worst_v"] == pytest.approx(1.1)
    assert "worst |vgs| 1.2500 V at xdut.xin.xm1" in done.stdout


def test_kit_warning_of_a_device_under_test_counts_once(tmp_path):
    log = ("Instance: q.xdut.xin.xq1.qnpn13g2 Model: x Time: 1e-10 |Vce|=1.606 has exceeded Vce_max=1.6\n"
           "Instance: q.xdut.xin.xq1.qnpn13g2 Model: x Time: 2e-10 |Vbc|=1.7 has exceeded Vbc_max=1.6\n"
           "Instance: q.xqf.qnpn13g2 Model: x Time: 2e-10 |Vce|=1.9 has exceeded Vce_max=1.6\n")
    done = run(case(tmp_path, ALONE["vce"], log=log))
    assert spice.measures(done.stdout)["soa_warnings"] == 2
    assert "|vbc| of xdut.xin.xq1, a warning of the kit's model" in done.stdout


def refused(done):
    assert done.returncode != 0
    assert done.stdout == ""
    assert "oxide:" in done.stderr


def test_missing_vector_fails(tmp_path):
    refused(run(case(tmp_path, drop=("bb",))))


def test_missing_raw_file_fails(tmp_path):
    folder = case(tmp_path)
    (folder / "oxide.raw").unlink()
    refused(run(folder))


@pytest.mark.parametrize("text", ["", "Title: x\nNo. Variables: two\n", "Title: x\nPlotname: t\nFlags: real\nNo. Variables: 2\n"
                                  "No. Points: 2\nVariables:\n\t0\ttime\ttime\n\t1\tv(d)\tvoltage\nValues:\n 0\t0\n\tx\n"])
def test_empty_or_garbled_raw_file_fails(tmp_path, text):
    folder = case(tmp_path)
    (folder / "oxide.raw").write_text(text)
    refused(run(folder))


def test_a_raw_file_short_of_the_transient_fails(tmp_path):
    folder = case(tmp_path)
    write_raw(folder / "oxide.raw", {saved: [QUIET[pin]] * 3 for pin, saved in NODES.items()}, TIMES[:3])
    refused(run(folder))


def test_no_device_under_test_fails(tmp_path):
    folder = case(tmp_path)
    (folder / "run.sp").write_text((folder / "run.sp").read_text().replace(".tran", "xres d g resistors\n.tran"))
    refused(run(folder, "xres"))
    refused(run(folder, "xnothere"))
    refused(run(folder, "xqf"))


def test_a_missing_run_file_or_folder_fails(tmp_path):
    folder = case(tmp_path)
    (folder / "cells.spice").unlink()
    refused(run(folder))
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "oxide.py"), "xdut"], capture_output=True, text=True,
                          env={"PATH": "/usr/bin:/bin"})
    refused(done)


def test_an_unparsed_transient_fails(tmp_path):
    folder = case(tmp_path)
    (folder / "run.sp").write_text((folder / "run.sp").read_text().replace(".tran 10p 2n", ".tran 10p two"))
    refused(run(folder))
    (folder / "run.sp").write_text((folder / "run.sp").read_text().replace(".tran 10p two", ""))
    refused(run(folder))


def test_ngspice_writes_what_the_check_reads():
    # the deck as signoff would run it, its cells apart, saving the nodes that oxide_nodes lists
    folder = FOLDER / "ngspice"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    for name in ("cells.spice", "kit.spice"):
        shutil.copy(CASES / name, folder / name)
    cells = (CASES / "cells.spice").read_text()
    sources = [f"v{node} {node} 0 pwl(0 0 1n {level} 2n 0)" for node, level in
               {"d": 1.0, "g": 1.4, "s": 0.0, "b": 0.5, "c": 1.2, "bb": 0.9, "e": 0.1}.items()]
    body = ["* oxide case", ".include kit.spice", ".include cells.spice", "vss vss 0 0",
            "xdut d g s b c bb e vss wrapper", *sources, ".tran 10p 2n", ".control", "set num_threads=1", "run",
            "set filetype=binary"]
    block = oxide_nodes.node_block("\n".join(body[:body.index(".control")]) + "\n", cells, ["xdut"])
    deck = "\n".join(body) + "\n" + block + ".endc\n.end\n"
    log = spice.run_deck(deck, folder, "run")
    (folder / "run.log").write_text(log)
    done = run(folder)
    assert done.returncode == 0, done.stderr
    measured = spice.measures(done.stdout)
    assert measured["soa_warnings"] == 1
    assert measured["oxide_worst_v"] == pytest.approx(1.4, abs=1e-3)
    assert "over the limit: |vgs| of xdut.xin.xm1" in done.stdout


def test_node_block_lists_every_pin_once_and_wraps():
    deck = (CASES / "run.sp").read_text()
    block = oxide_nodes.node_block(deck, (CASES / "cells.spice").read_text(), ["xdut"])
    words = block.replace("+", " ").split()
    assert words[:2] == ["write", "oxide.raw"]
    assert sorted(words[2:]) == sorted(f"v({node})" for node in NODES.values())
    assert all(len(line) <= oxide_nodes.WIDTH for line in block.splitlines())


def test_benches_name_their_instances_in_the_lane_configuration():
    found = dict(oxide_nodes.checked_benches((ROOT / "signoff" / "lane.toml").read_text()))
    assert found["benches/slice.sp"] == ["xclk", "xa", "xb"]
    assert found["benches/decim.sp"] == ["xdut"]
    with pytest.raises(ValueError):
        oxide_nodes.checked_benches('[[bench]]\nname = "x"\ndeck = "a.sp"\npost = "python3 benches/oxide.py"\n')
    with pytest.raises(ValueError):
        oxide_nodes.checked_benches('[[bench]]\nname = "x"\ndeck = "a.sp"\n')


@pytest.mark.parametrize("deck, instances", oxide_nodes.checked_benches((ROOT / "signoff" / "lane.toml").read_text()))
def test_deck_saves_the_nodes_of_its_cells_under_test(deck, instances):
    text = (ROOT / deck).read_text()
    block = oxide_nodes.BLOCK.findall(text)
    assert len(block) == 1, f"{deck} has no single block of nodes"
    assert block[0][1] == oxide_nodes.node_block(text, oxide_nodes.included_cells(text), instances), \
        f"{deck} is out of date: run benches/parts/oxide_nodes.py"
