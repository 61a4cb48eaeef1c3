import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

from vicinal import budget, pimismatch

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import pi_mismatch  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CODES = np.arange(128)


def bumped(code=None, value=0.0):
    curve = np.zeros(128)
    if code is not None:
        curve[code] = value
    return curve


def log_text(curve):
    lines = [f"code {code:3d} phase {code * 2.8125:8.3f} inl {value:7.3f} step   2.812" for code, value in enumerate(curve)]
    return "\n".join(lines) + "\ninl_deg = 1.000\n"


def write_run(folder, curves):
    for index, (seed, curve) in enumerate(curves.items(), 1):
        run = folder / "spec" / "pi" / f"tt_sample_{index}"
        run.mkdir(parents=True)
        (run / "header.spice").write_text(f"* tt sample {index}\n.option seed={seed} \n.temp 27\n")
        (run / "command.log").write_text(log_text(curve))
    (folder / "spec" / "pi" / "tt").mkdir()


def sources(folder):
    for name in pimismatch.SOURCES:
        (folder / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, folder / name)
    return folder


def test_log_curve_reads_every_code_and_refuses_a_short_or_garbled_log():
    curve = 0.5 * np.sin(2 * np.pi * CODES / 128)
    assert pimismatch.log_curve(log_text(curve)) == pytest.approx(curve, abs=1e-3)
    lines = log_text(curve).splitlines()
    with pytest.raises(ValueError):
        pimismatch.log_curve("\n".join(lines[:60] + lines[61:]))
    with pytest.raises(ValueError):
        pimismatch.log_curve("\n".join(lines + [lines[5]]))
    with pytest.raises(ValueError):
        pimismatch.log_curve(log_text(curve).replace("inl   0.000", "inl     nan", 1))
    with pytest.raises(ValueError):
        pimismatch.log_curve("")


@pytest.mark.parametrize("first, second", [(8.0, 5.0), (5.0, 8.0)])
def test_widest_pair_is_an_ordered_pair_of_two_seeds_in_either_order(first, second):
    # seed 3's data bump at 40 against seed 7's edge dip at 72 gives first + second; the reverse
    # order puts them 64 codes apart, and each seed with itself gives its own bumps only
    curves = {3: bumped(40, first), 7: bumped(72, -second), 9: bumped()}
    pair = pimismatch.widest_pair(curves)
    assert (pair.data_seed, pair.edge_seed) == (3, 7)
    assert pair.difference_pp_deg == pytest.approx(first + second)
    # swapped bumps make seed 7 the data side
    curves = {3: bumped(72, -first), 7: bumped(40, second), 9: bumped()}
    pair = pimismatch.widest_pair(curves)
    assert (pair.data_seed, pair.edge_seed) == (7, 3)
    assert pair.difference_pp_deg == pytest.approx(first + second)


def test_widest_pair_never_pairs_a_seed_with_itself():
    # seed 5 with itself gives 5 - (-5) at code 40 against -5 at codes 8 and 72, 15 degrees, and
    # 10 degrees with any other seed, so the tie goes to the lower seeds
    curves = {5: bumped(40, 5.0) + bumped(72, -5.0), 6: bumped(), 8: bumped(100, 1.0)}
    assert pimismatch.difference_pp(curves[5], curves[5]) == pytest.approx(15.0)
    assert pimismatch.widest_pair(curves) == (5, 6, pytest.approx(10.0))
    with pytest.raises(ValueError):
        pimismatch.widest_pair({5: bumped()})


def test_generator_writes_the_pair_and_the_loader_gives_deviations_from_the_mean(tmp_path, capsys):
    curves = {1: bumped(40, 10.0), 2: bumped(72, -10.0), 3: bumped(), 4: bumped()}
    write_run(tmp_path / "run", curves)
    output = tmp_path / "pi_mismatch_tt.csv"
    assert pi_mismatch.main(tmp_path / "run", 4, output, "make pi-seeds", "0123abc") == 0
    printed = capsys.readouterr().out
    assert "data_seed = 1" in printed and "edge_seed = 2" in printed and "seeds_over_limit = 0" in printed
    text = output.read_text()
    assert text.startswith("# generated")
    assert "0123abc" in text and "make pi-seeds" in text and pimismatch.source_hash() in text

    mismatch = pimismatch.load(output)
    assert (mismatch.data_seed, mismatch.edge_seed) == (1, 2)
    # the mean of the four seeds is 2.5 at code 40 and -2.5 at code 72
    assert mismatch.data_deviation_deg[40] == pytest.approx(7.5)
    assert mismatch.edge_deviation_deg[72] == pytest.approx(-7.5)
    assert mismatch.edge_deviation_deg[40] == pytest.approx(-2.5)
    # over a flat corner curve data code 40 reads 7.5 - (-7.5) and data code 8 reads 0 - (-2.5)
    flat = np.zeros(128)
    assert budget.mismatch_inl_difference_ps(flat, mismatch.data_deviation_deg,
                                             mismatch.edge_deviation_deg) == pytest.approx(15 / 360 * 125)
    # over the seeds' mean curve the pair's own 10 - (-10) comes back
    mean = np.mean(list(curves.values()), axis=0)
    assert budget.mismatch_inl_difference_ps(mean, mismatch.data_deviation_deg,
                                             mismatch.edge_deviation_deg) == pytest.approx(20 / 360 * 125)


def test_generator_fails_on_a_missing_sample_and_writes_nothing(tmp_path):
    curves = {1: bumped(40, 10.0), 2: bumped(72, -10.0), 3: bumped()}
    write_run(tmp_path / "run", curves)
    (tmp_path / "run" / "spec" / "pi" / "tt_sample_2" / "command.log").write_text("pi: no operating point\n")
    output = tmp_path / "pi_mismatch_tt.csv"
    with pytest.raises(ValueError):
        pi_mismatch.main(tmp_path / "run", 3, output, "make pi-seeds", "0123abc")
    assert not output.exists()
    with pytest.raises(ValueError):
        pi_mismatch.main(tmp_path / "run", 4, output, "make pi-seeds", "0123abc")
    with pytest.raises(FileNotFoundError):
        pi_mismatch.main(tmp_path / "none", 3, output, "make pi-seeds", "0123abc")


def test_generator_fails_on_a_seed_over_the_limit_but_keeps_the_file(tmp_path, capsys):
    curves = {1: bumped(40, 16.0), 2: bumped(72, -10.0), 3: bumped()}
    write_run(tmp_path / "run", curves)
    output = tmp_path / "pi_mismatch_tt.csv"
    assert pi_mismatch.main(tmp_path / "run", 3, output, "make pi-seeds", "0123abc") == 1
    assert "seed_over_limit = 1" in capsys.readouterr().out
    assert pimismatch.load(output).data_seed == 1


def made(tmp_path):
    root = sources(tmp_path / "tree")
    curves = {1: bumped(40, 10.0), 2: bumped(72, -10.0), 3: bumped()}
    output = tmp_path / "pi_mismatch_tt.csv"
    pimismatch.write(output, curves, pimismatch.widest_pair(curves), pimismatch.source_hash(root),
                     "0123abc", "make pi-seeds", "build/long_runs/pi_seeds")
    return root, output


@pytest.mark.parametrize("name", pimismatch.SOURCES)
def test_a_changed_interpolator_source_fails_the_load(tmp_path, name):
    root, output = made(tmp_path)
    assert pimismatch.load(output, root).data_seed == 1
    with open(root / name, "a") as file:
        file.write("\n")
    with pytest.raises(ValueError, match="make pi-seeds"):
        pimismatch.load(output, root)


@pytest.mark.parametrize("change", [
    lambda text: "",
    lambda text: "\n".join(text.splitlines()[:-1]) + "\n",
    lambda text: text.replace("\n40,", "\n40,x", 1),
    lambda text: text.replace("\n40,", "\n41,", 1),
    lambda text: text.replace("\n40,", "\n40,nan,", 1),
    lambda text: text.replace("# data_seed: 1", "# data_seed: 2"),
    lambda text: text.replace("# edge_seed: 2\n", ""),
    lambda text: text.replace("# interpolator: ", "# interpolator: 0"),
    lambda text: text.replace("code,mean_inl_deg", "code,mean"),
    lambda text: text + "128,0,0,0\n",
])
def test_a_garbled_file_fails_the_load(tmp_path, change):
    root, output = made(tmp_path)
    output.write_text(change(output.read_text()))
    with pytest.raises(ValueError, match="make pi-seeds"):
        pimismatch.load(output, root)


def test_a_missing_file_fails_the_load(tmp_path):
    with pytest.raises(FileNotFoundError, match="make pi-seeds"):
        pimismatch.load(tmp_path / "none.csv")


def test_the_committed_file_matches_the_interpolator():
    mismatch = pimismatch.load()
    assert mismatch.data_seed != mismatch.edge_seed
    assert mismatch.data_deviation_deg.shape == (128,) and mismatch.edge_deviation_deg.shape == (128,)
