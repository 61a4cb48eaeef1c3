import numpy as np
import pytest

from vicinal import channel, spice
from vicinal.spice import ROOT

FOLDER = ROOT / "build" / "channel" / "tests"
UI = 62.5e-12


@pytest.fixture(scope="module")
def pulses():
    fft = channel.pulse_fft(FOLDER / "fft")
    transient = channel.pulse_spice(FOLDER / "tran")
    return channel.cursors(*fft), channel.cursors(*transient)


def test_loss_at_nyquist():
    loss = -channel.s21_db([8e9], FOLDER / "nyquist")[0]
    assert loss == pytest.approx(15.0, abs=0.5)


def test_loss_rises_from_dc():
    frequencies = np.geomspace(10e6, 8e9, 120)
    loss = -channel.s21_db(frequencies, FOLDER / "monotonic")
    assert np.all(np.diff(loss) > 0)
    assert 1.0 <= loss[0] <= 3.0


def test_pulse_matches_fft(pulses):
    (fft_time, fft_cursors), (spice_time, spice_cursors) = pulses
    peak = fft_cursors[0]
    assert peak > 0.1
    assert spice_cursors[0] == pytest.approx(peak, rel=0.05)
    assert abs(spice_time - fft_time) < 3e-12
    for offset in (-2, -1, 1, 2):
        assert abs(spice_cursors[offset] - fft_cursors[offset]) < 0.02 * peak


def test_pulse_is_causal_and_spread(pulses):
    (fft_time, fft_cursors), _ = pulses
    # 100 ps of line, the ladder's own delay and half the pulse
    assert 240e-12 < fft_time < 290e-12
    assert 0 < fft_cursors[1] < fft_cursors[0]
    assert 0 < fft_cursors[-1] < fft_cursors[1]


def test_missing_channel_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        channel.s21_db([8e9], FOLDER / "missing", path=tmp_path / "none.sp")


@pytest.mark.parametrize("garble", ["text", "truncated", "short_line", "pins"])
def test_garbled_channel_raises(tmp_path, garble):
    text = {
        "text": "garbage text\n",
        "truncated": channel.CHANNEL.read_text()[:1200],
        "short_line": ".subckt channel in_p in_n out_p out_n ref\nr1 in_p\n.ends\n",
        "pins": ".subckt channel in_p in_n out_p out_n\nr1 in_p out_p 1\nr2 in_n out_n 1\n.ends\n",
    }[garble]
    path = tmp_path / "channel.sp"
    path.write_text(text)
    with pytest.raises(spice.SpiceError):
        channel.s21_db([8e9], FOLDER / "garbled", path=path)


@pytest.mark.parametrize("frequencies", [[], [0.0], [-1e9], [np.nan], ["8 GHz"], None])
def test_bad_frequencies_raise(frequencies):
    with pytest.raises(ValueError):
        channel.s21_db(frequencies, FOLDER / "bad")


def test_garbled_results_raise(tmp_path):
    (tmp_path / "s21.raw").write_text("Title: nothing\nNo. Variables: x\n")
    with pytest.raises(ValueError):
        channel._plots(tmp_path / "s21.raw", 1, "sdd")
    with pytest.raises(ValueError):
        channel._plots(tmp_path / "absent.raw", 1, "sdd")


def test_cursors_of_known_pulse():
    time = np.arange(0, 1e-9, 1e-12)
    response = np.exp(-((time - 300.4e-12) / 40e-12) ** 2)
    peak_time, values = channel.cursors(time, response)
    assert abs(peak_time - 300.4e-12) < 0.1e-12
    assert values[1] == pytest.approx(np.exp(-(UI / 40e-12) ** 2), rel=0.01)
    assert values[-1] == pytest.approx(values[1], rel=0.01)
    with pytest.raises(ValueError):
        channel.cursors(time, response[:-1])
    with pytest.raises(ValueError):
        channel.cursors(time, np.where(time < 0.5e-9, response, np.nan))
