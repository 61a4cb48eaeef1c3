import importlib.util
from pathlib import Path

import numpy as np
import pytest

PATH = Path(__file__).resolve().parents[1] / "benches" / "logic" / "loop_model.py"
spec = importlib.util.spec_from_file_location("loop_model", PATH)
loop_model = importlib.util.module_from_spec(spec)
spec.loader.exec_module(loop_model)


def test_drift_of_300_ppm():
    # 300e-6 of a 128-bit word at 64 codes a UI
    assert loop_model.drift(300) == pytest.approx(2.4576)
    assert loop_model.drift(-150) == pytest.approx(-1.2288)


def test_integral_settles_on_the_offset_with_its_sign():
    for ppm in (300, -300):
        integral, errors = loop_model.run(3, ppm, seed=1, words=2000)
        assert integral == pytest.approx(loop_model.drift(ppm), abs=0.15)
        assert loop_model.last_slip(errors[-800:]) == 0


def test_vote_turns_against_a_fast_drift_with_a_long_delay():
    assert loop_model.pull_in(3, 2.0, words=1500) > 0.1
    assert loop_model.pull_in(6, 4.0, words=1500) < 0


def test_last_slip_finds_the_last_wrap():
    errors = np.array([1.0, 2.0, 3.0, 30.0, -31.0, -30.0, -29.0, 31.0, 30.0])
    assert loop_model.last_slip(errors) == 7
    assert loop_model.last_slip(np.array([1.0, -1.0, 2.0])) == 0


@pytest.mark.parametrize("latency, words", [(0, 100), (2.5, 100), (True, 100), (3, 0), (3, "many")])
def test_garbled_settings_fail(latency, words):
    with pytest.raises(ValueError):
        loop_model.run(latency, 300, seed=0, words=words)
    with pytest.raises(ValueError):
        loop_model.pull_in(latency, 1.0, words=words)
