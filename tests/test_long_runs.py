import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import ber  # noqa: E402
import sampler_seeds  # noqa: E402


def clock_values():
    return {"clock_period": 125e-12, "clock_start": 100e-12, "aperture": -5e-12,
            "clock_rise": [10e-12, 20e-12], "clock_fall": [72.5e-12, 82.5e-12]}


def test_clock_instants_follow_the_code_and_the_edge():
    values = clock_values()
    rise = ber.clock_instants(values, 1, 0.0, 500e-12, "clock_rise")
    assert rise == pytest.approx([115e-12, 240e-12, 365e-12, 490e-12], abs=1e-18)
    fall = ber.clock_instants(values, 0, 0.0, 500e-12, "clock_fall")
    assert fall == pytest.approx([42.5e-12, 167.5e-12, 292.5e-12, 417.5e-12], abs=1e-18)


def write_samples(folder, offsets):
    for seed, offset in enumerate(offsets, 1):
        run = folder / "spec" / "sampler" / f"tt_sample_{seed}"
        run.mkdir(parents=True)
        (run / "run.sp").write_text(f"sampler\n.option seed={seed}\n")
        (run / "run.log").write_text(f"offset_mv = {offset}\n")


def test_summary_passes_within_the_limit_and_fails_over_it(tmp_path, capsys):
    write_samples(tmp_path / "low", [0.5, -0.5] * 8)
    assert sampler_seeds.main(tmp_path / "low", 16) == 0
    assert "within_limit = 1" in capsys.readouterr().out
    # a mean of 2 mV with a small spread is over 10 mV only through the mean, on either side
    for sign in (1, -1):
        folder = tmp_path / f"high{sign}"
        write_samples(folder, [sign * value for value in [2.0 + 3.0, 2.0 - 3.0] * 8])
        assert sampler_seeds.main(folder, 16) == 1
        assert "within_limit = 0" in capsys.readouterr().out


def test_summary_fails_on_a_missing_sample_or_a_wrong_count(tmp_path, capsys):
    write_samples(tmp_path, [0.5, -0.5] * 8)
    (tmp_path / "spec" / "sampler" / "tt_sample_3" / "run.log").unlink()
    assert sampler_seeds.main(tmp_path, 16) == 1
    assert "row_seeds" not in capsys.readouterr().out
    with pytest.raises(ValueError):
        sampler_seeds.main(tmp_path, 17)
