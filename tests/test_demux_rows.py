import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("demux_rows", Path(__file__).resolve().parent.parent / "benches" / "demux_rows.py")
demux_rows = importlib.util.module_from_spec(spec)
spec.loader.exec_module(demux_rows)

LIMITS = """
[[corner]]
name = "tt"
[[corner]]
name = "ss_hot"
[[spec]]
name = "demux_cell"
figure = "demux.bit_errors"
max = 0
unit = "errors"
[[spec]]
name = "demux_bits"
figure = "demux.bits_counted"
min = 64
unit = "bits"
"""


def log(errors, bits):
    return f"Circuit: demux\nbit_errors = {errors:.10e}\nbits_counted = {bits:.10e}\nNote: done\n"


def test_the_locked_file_gives_both_rows_and_every_corner():
    corners, rows = demux_rows.locked_rows(demux_rows.LIMITS.read_text())
    assert corners == ["tt", "ss_hot", "ss_cold", "ff_cold"]
    assert rows["demux_cell"]["max"] == 0 and rows["demux_bits"]["min"] == 64


def test_clean_runs_pass_and_one_error_or_short_count_fails_at_either_corner():
    corners, rows = demux_rows.locked_rows(LIMITS)
    assert demux_rows.judge(corners, rows, {"tt": log(0, 72), "ss_hot": log(0, 72)})[0]
    for bad in ({"tt": log(1, 72), "ss_hot": log(0, 72)}, {"tt": log(0, 72), "ss_hot": log(1, 72)},
                {"tt": log(0, 63), "ss_hot": log(0, 72)}, {"tt": log(0, 72), "ss_hot": log(0, 32)}):
        passed, lines = demux_rows.judge(corners, rows, bad)
        assert not passed
        assert sum(line.startswith("fail") for line in lines) == 1


def test_a_missing_corner_figure_or_garbled_log_fails():
    corners, rows = demux_rows.locked_rows(LIMITS)
    assert not demux_rows.judge(corners, rows, {"tt": log(0, 72), "ss_hot": None})[0]
    assert not demux_rows.judge(corners, rows, {"tt": log(0, 72)})[0]
    assert not demux_rows.judge(corners, rows, {"tt": log(0, 72), "ss_hot": "bit_errors = 0\n"})[0]
    assert not demux_rows.judge(corners, rows, {"tt": log(0, 72), "ss_hot": "bits_counted = many\nbit_errors = 0\n"})[0]
    with pytest.raises(ValueError):
        demux_rows.figures("bit_errors = 0\nbit_errors = 2\n")
    with pytest.raises(ValueError):
        demux_rows.locked_rows(LIMITS.replace('name = "demux_bits"', 'name = "other"'))
