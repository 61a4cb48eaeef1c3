import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("datasheet_figures", ROOT / "benches" / "datasheet_figures.py")
figures = importlib.util.module_from_spec(spec)
spec.loader.exec_module(figures)

CSV = """row,where,value,unit,netlist
prbs,tt,0.0,errors,schematic
eye_height,tt,690.81,mVppd,schematic
eye_height,ff_cold,734.78,mVppd,schematic
pi_inl_mismatch,tt sample 4,26.733,deg,schematic
"""

ROWS = [
    {"name": "eye_height", "figure": "lane.eye_height_mv", "min": 80, "about": "eye", "unit": "mVppd"},
    {"name": "pi_inl_mismatch", "figure": "pi.inl_deg", "max": 15, "about": "inl", "unit": "deg"},
    {"name": "flow_derate", "figure": "flow.derate_pct", "min": 5, "about": "derate", "unit": "%"},
]


def cells(line):
    return [cell.strip() for cell in line.strip("|").split("|")]


def test_values_are_read_by_row_and_place(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(CSV)
    found = figures.values(path)
    assert found["eye_height"]["ff_cold"] == (734.78, "mVppd")
    assert found["eye_height"]["tt"] == (690.81, "mVppd")


def test_values_fail_when_missing_or_garbled(tmp_path):
    with pytest.raises(FileNotFoundError):
        figures.values(tmp_path / "absent.csv")
    path = tmp_path / "values.csv"
    path.write_text(CSV.replace("734.78", "n/a"))
    with pytest.raises(ValueError):
        figures.values(path)
    path.write_text(CSV.replace("value,", "number,", 1))
    with pytest.raises(ValueError):
        figures.values(path)


def test_table_puts_each_value_under_its_corner(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(CSV)
    text = figures.table(ROWS, figures.values(path), "the run of abc")
    lines = {cells(line)[0]: cells(line) for line in text.splitlines() if line.startswith("| ")}
    eye = lines["eye_height"]
    assert eye[2] == "at least 80"
    assert (eye[4], eye[7]) == ("690.8", "734.8")
    assert eye[9] == "schematic, extracted interpolator"
    mismatch = lines["pi_inl_mismatch"]
    assert mismatch[2] == "at most 15"
    assert mismatch[8] == "26.73 (tt sample 4)"
    assert mismatch[9] == "extracted"
    assert lines["flow_derate"][4] == "not measured"
    assert "the run of abc" in text


def test_fill_replaces_between_the_markers_only():
    document = f"head\n{figures.BEGIN}\nold\n{figures.END}\ntail\n"
    filled = figures.fill(document, "new")
    assert filled == f"head\n{figures.BEGIN}\nnew\n{figures.END}\ntail\n"
    with pytest.raises(ValueError):
        figures.fill("no markers", "new")
    with pytest.raises(ValueError):
        figures.fill(f"{figures.END}\n{figures.BEGIN}\n", "new")


def test_a_bench_of_unknown_source_fails():
    with pytest.raises(KeyError):
        figures.source({"figure": "unknown.offset_mv"})


def test_every_row_of_the_configurations_has_a_source():
    for name in ("lane", "pi"):
        for row in figures.specs(ROOT / "signoff" / f"{name}.toml"):
            assert figures.source(row)


def test_a_bar_in_a_rows_words_stays_inside_its_cell(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(CSV)
    rows = [dict(ROWS[0], about="thin-oxide |Vgs| and |Vds| over 1.32 V")]
    line = [line for line in figures.table(rows, figures.values(path), "r").splitlines() if line.startswith(f"| {rows[0]['name']} ")][0]
    # ten cells between the outer bars, whatever the words hold
    assert len(line.replace("\\|", "").strip("|").split("|")) == 10
    assert "\\|Vgs\\|" in line
