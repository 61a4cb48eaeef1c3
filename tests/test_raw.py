import shutil
import subprocess

import numpy as np
import pytest

from vicinal.raw import read_plots, read_raw

DECK = """rc step for the raw reader
v1 in 0 pwl(0 0 1n 1)
r1 in out 1k
c1 out 0 1n
v2 mid 0 dc 1
r2 mid half 1k
r3 half 0 3k
.control
set num_threads=1
op
write op.raw v(half) i(v2)
tran 10n 5u 0 10n
write tran.raw v(out) v(in)
set filetype=ascii
write tran_ascii.raw v(out) v(in)
setplot op1
write op_ascii.raw v(half) i(v2)
.endc
.end
"""


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("raw")
    (folder / "rc.sp").write_text(DECK)
    assert shutil.which("ngspice"), "ngspice is not installed"
    result = subprocess.run(["ngspice", "-b", "rc.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder


@pytest.mark.parametrize("name", ["tran.raw", "tran_ascii.raw"])
def test_rc_step(run, name):
    vectors = read_raw(run / name)
    assert set(vectors) == {"time", "v(out)", "v(in)"}
    tau = 1e-6
    at_tau = np.interp(tau, vectors["time"], vectors["v(out)"])
    assert at_tau == pytest.approx(1 - np.exp(-1), rel=0.01)
    assert vectors["v(in)"][-1] == pytest.approx(1.0)


def test_formats_agree(run):
    binary = read_raw(run / "tran.raw")
    ascii = read_raw(run / "tran_ascii.raw")
    for name in binary:
        assert np.allclose(binary[name], ascii[name], rtol=1e-12, atol=0)


@pytest.mark.parametrize("name", ["op.raw", "op_ascii.raw"])
def test_operating_point(run, name):
    vectors = read_raw(run / name)
    assert vectors["v(half)"] == pytest.approx([0.75])
    assert vectors["i(v2)"] == pytest.approx([-0.25e-3])


@pytest.mark.parametrize("name, keep", [("tran.raw", -8), ("tran_ascii.raw", -30), ("tran.raw", 300)])
def test_truncated_file_raises(run, tmp_path, name, keep):
    data = (run / name).read_bytes()
    cut = tmp_path / name
    cut.write_bytes(data[:keep])
    with pytest.raises(ValueError):
        read_raw(cut)


def test_garbled_and_missing_raise(run, tmp_path):
    text = (run / "tran_ascii.raw").read_text()
    bad = tmp_path / "bad.raw"
    bad.write_text(text.replace("\t1.000000000000000e+00", "\tone", 1))
    with pytest.raises(ValueError):
        read_raw(bad)
    bad.write_text(text.replace("No. Points:", "Points:", 1))
    with pytest.raises(ValueError):
        read_raw(bad)
    bad.write_text("")
    with pytest.raises(ValueError):
        read_raw(bad)
    with pytest.raises(ValueError):
        read_raw(tmp_path / "absent.raw")


def test_two_plots(run, tmp_path):
    both = tmp_path / "both.raw"
    both.write_bytes((run / "op.raw").read_bytes() + (run / "tran.raw").read_bytes())
    plots = read_plots(both)
    assert [name for name, _ in plots] == ["Operating Point", "Transient Analysis"]
    with pytest.raises(ValueError):
        read_raw(both)
