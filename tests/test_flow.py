import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"

# loaded by path, because the flow configuration folder shares the bench's name
spec = importlib.util.spec_from_file_location("flow_bench", ROOT / "benches" / "flow.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def case(name):
    return (CASES / name).read_text()


# slack tables

def test_worst_slack_of_each_corner_and_check_keeps_its_sign():
    slacks = flow.corner_slacks(case("corner_slack.rpt"))
    assert slacks["slow", "setup"] == pytest.approx(-0.768)
    assert slacks["slow", "hold"] == pytest.approx(0.014)
    assert slacks["fast", "setup"] == pytest.approx(2.929)
    assert slacks["fast", "hold"] == pytest.approx(0.056)


def test_slack_follows_the_section_names_and_not_their_order():
    assert flow.corner_slacks(case("corner_slack_fast_first.rpt")) == flow.corner_slacks(case("corner_slack.rpt"))


def test_the_worst_group_wins_wherever_it_stands():
    assert flow.corner_slacks(case("corner_slack_worst_first.rpt")) == flow.corner_slacks(case("corner_slack.rpt"))


def test_a_missing_corner_section_fails():
    with pytest.raises(flow.FlowError, match="fast"):
        flow.corner_slacks(case("corner_slack_no_fast_hold.rpt"))


def test_a_section_without_paths_fails():
    with pytest.raises(flow.FlowError):
        flow.corner_slacks(case("corner_slack_no_paths.rpt"))


def test_a_garbled_slack_fails():
    with pytest.raises(flow.FlowError, match="0.1.22"):
        flow.corner_slacks(case("corner_slack_garbled.rpt"))


def test_an_empty_slack_report_fails():
    with pytest.raises(flow.FlowError):
        flow.corner_slacks("")


# router and antenna violations

def test_router_violations_are_counted_and_match_the_log():
    assert flow.drc_violations(case("route_drc.rpt"), case("route_dirty.log")) == 3
    assert flow.drc_violations(case("route_drc_clean.rpt"), case("route_clean.log")) == 0


def test_a_report_that_disagrees_with_the_router_log_fails():
    with pytest.raises(flow.FlowError, match="logged 0"):
        flow.drc_violations(case("route_drc.rpt"), case("route_clean.log"))
    with pytest.raises(flow.FlowError, match="logged 3"):
        flow.drc_violations(case("route_drc_clean.rpt"), case("route_dirty.log"))


def test_a_garbled_router_report_fails():
    with pytest.raises(flow.FlowError, match="unparsed"):
        flow.drc_violations(case("route_drc_garbled.rpt"), case("route_dirty.log"))


def test_a_route_log_without_a_violation_count_fails():
    with pytest.raises(flow.FlowError):
        flow.drc_violations(case("route_drc_clean.rpt"), "[INFO DRT-0198] Complete detail routing.\n")


def test_antenna_nets_come_from_the_last_check():
    assert flow.antenna_violations(case("route_dirty.log")) == 2
    assert flow.antenna_violations(case("route_clean.log")) == 0
    rerun = case("route_dirty.log") + "[INFO ANT-0002] Found 0 net violations.\n"
    assert flow.antenna_violations(rerun) == 0


def test_a_missing_or_garbled_antenna_check_fails():
    with pytest.raises(flow.FlowError):
        flow.antenna_violations("[INFO DRT-0198] Complete detail routing.\n")
    with pytest.raises(flow.FlowError, match="unparsed"):
        flow.antenna_violations("[INFO ANT-0002] Found two net violations.\n")


# derate

def test_the_derate_is_read_from_the_written_constraints():
    assert flow.derate_pct(case("final.sdc")) == pytest.approx(5.0)


def test_the_smallest_derate_of_cells_nets_early_and_late_counts():
    assert flow.derate_pct(case("derate_unequal.sdc")) == pytest.approx(2.0)


def test_a_smaller_late_derate_counts():
    assert flow.derate_pct(case("derate_late_smaller.sdc")) == pytest.approx(3.0)


def test_a_later_global_derate_overrides_the_earlier_ones():
    assert flow.derate_pct(case("derate_overridden.sdc")) == pytest.approx(5.0)


def test_a_derate_on_cells_alone_fails():
    with pytest.raises(flow.FlowError, match="net_delay"):
        flow.derate_pct(case("derate_cells_only.sdc"))


def test_no_derate_or_a_garbled_one_fails():
    with pytest.raises(flow.FlowError):
        flow.derate_pct("create_clock -name ck250 -period 4.0 [get_ports {ck250}]\n")
    with pytest.raises(flow.FlowError, match="O.9500"):
        flow.derate_pct(case("derate_garbled.sdc"))


# cells

def test_cells_leave_out_fill():
    assert flow.cell_count(case("report.log")) == 40206 - 29245


def test_a_report_without_cell_usage_fails():
    with pytest.raises(flow.FlowError):
        flow.cell_count("Report metrics stage 6, finish...\n")


# threads

def test_the_flow_runs_on_the_ci_threads_unless_told():
    assert flow.thread_count({}) == 4
    assert flow.thread_count({"FLOW_CORES": "3"}) == 3


def test_a_garbled_or_zero_thread_count_fails():
    for text in ("three", "", "0", "-2", "2.5"):
        with pytest.raises(flow.FlowError, match="FLOW_CORES"):
            flow.thread_count({"FLOW_CORES": text})


# the whole reading

def work_tree(root):
    stage = f"{flow.PLATFORM}/{flow.DESIGN}/base"
    sources = {
        f"reports/{stage}/6_corner_slack.rpt": "corner_slack.rpt",
        f"reports/{stage}/5_route_drc.rpt": "route_drc_clean.rpt",
        f"logs/{stage}/5_2_route.log": "route_clean.log",
        f"results/{stage}/6_final.sdc": "final.sdc",
        f"logs/{stage}/6_report.log": "report.log",
    }
    for target, source in sources.items():
        path = root / target
        path.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / source, path)
    return root / f"reports/{stage}/6_corner_slack.rpt"


def test_every_figure_is_read_from_the_work_tree(tmp_path, monkeypatch):
    work_tree(tmp_path)
    monkeypatch.setattr(flow, "WORK", tmp_path)
    monkeypatch.setattr(flow, "ROOT", tmp_path)
    values = flow.figures(12.5)
    assert values["route_violations"] == 0
    assert values["setup_slack_slow_ns"] == pytest.approx(-0.768)
    assert values["hold_slack_fast_ns"] == pytest.approx(0.056)
    assert values["derate_pct"] == pytest.approx(5.0)
    assert values["cells"] == 10961
    assert values["minutes"] == 12.5


def test_a_missing_report_fails(tmp_path, monkeypatch):
    work_tree(tmp_path).unlink()
    monkeypatch.setattr(flow, "WORK", tmp_path)
    monkeypatch.setattr(flow, "ROOT", tmp_path)
    with pytest.raises(flow.FlowError, match="6_corner_slack.rpt"):
        flow.figures(12.5)


def test_a_failed_make_fails_the_bench(tmp_path, monkeypatch, capsys):
    (tmp_path / "Makefile").write_text("finish:\n\t@echo routing stopped\n\t@exit 3\n")
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    monkeypatch.setattr(flow, "WORK", tmp_path / "work")
    monkeypatch.setattr(flow, "ROOT", tmp_path)
    assert flow.main() == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "routing stopped" in captured.err
    assert "exit code" in captured.err


def test_the_thread_count_reaches_make(tmp_path, monkeypatch, capsys):
    (tmp_path / "Makefile").write_text("finish:\n\t@echo threads $(NUM_CORES)\n\t@exit 3\n")
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    monkeypatch.setenv("FLOW_CORES", "3")
    monkeypatch.setattr(flow, "WORK", tmp_path / "work")
    monkeypatch.setattr(flow, "ROOT", tmp_path)
    assert flow.main() == 1
    assert "threads 3" in capsys.readouterr().err
