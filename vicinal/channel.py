from pathlib import Path

import numpy as np

from vicinal import raw, spice

ROOT = Path(__file__).resolve().parent.parent
CHANNEL = ROOT / "benches" / "parts" / "channel.sp"

UI = 62.5e-12
EDGE = 20e-12


def _checked_channel(path):
    # ngspice runs in the run folder, so the include must be absolute
    path = Path(path).resolve()
    if not path.is_file():
        raise FileNotFoundError(f"no channel netlist at {path}")
    return path


def _deck(title, path, sources, control):
    """Channel between 50 ohm ports with the pad capacitance at each end."""
    lines = [
        title,
        ".temp 27",
        f".include {_checked_channel(path)}",
        *sources,
        "rs_p src_p tx_p 50",
        "rs_n src_n tx_n 50",
        "ctx_p tx_p 0 200f",
        "ctx_n tx_n 0 200f",
        "xch tx_p tx_n pad_p pad_n 0 channel",
        "cpad_p pad_p 0 200f",
        "cpad_n pad_n 0 200f",
        "rl_p pad_p 0 50",
        "rl_n pad_n 0 50",
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        *control,
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def _frequencies(frequencies):
    try:
        values = np.asarray(frequencies, dtype=float).reshape(-1)
    except (TypeError, ValueError) as error:
        raise ValueError("frequencies must be numbers in Hz") from error
    if values.size == 0 or not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise ValueError("frequencies must be a non-empty list of positive numbers in Hz")
    return values


def _plots(path, count, vector):
    plots = raw.read_plots(path)
    if len(plots) != count:
        raise ValueError(f"{path} holds {len(plots)} plots, expected {count}")
    for _, vectors in plots:
        if vector not in vectors:
            raise ValueError(f"{path} lacks the vector {vector}")
    return [vectors for _, vectors in plots]


def _ac_sources():
    # half a volt each way, so the open-circuit differential source is 1 V and S21dd = 2 vd
    return ["vs_p src_p 0 dc 0 ac 0.5", "vs_n src_n 0 dc 0 ac 0.5 180"]


def s21(frequencies, folder, path=CHANNEL):
    """Complex S21dd (100 ohm differential reference) at each given frequency."""
    values = _frequencies(frequencies)
    control = ["set appendwrite"]
    for frequency in values:
        control += [f"ac lin 1 {frequency:.9e} {frequency:.9e}", "let sdd = 2*(v(pad_p)-v(pad_n))", "write s21.raw sdd"]
    folder = Path(folder)
    (folder / "s21.raw").unlink(missing_ok=True)
    deck = _deck("channel s21 at listed frequencies", path, _ac_sources(), control)
    spice.run(deck, folder, "s21")
    plots = _plots(folder / "s21.raw", values.size, "sdd")
    return np.array([plot["sdd"][0] for plot in plots])


def s21_db(frequencies, folder, path=CHANNEL):
    return 20 * np.log10(np.abs(s21(frequencies, folder, path)))


def sweep(folder, stop=100e9, step=20e6, path=CHANNEL):
    """S21dd on a linear grid from 0 Hz to stop, the 0 Hz point taken from an ac run at 1 Hz."""
    if not (np.isfinite(stop) and np.isfinite(step)) or step <= 0 or stop < 10 * step:
        raise ValueError("the sweep needs a positive step and a stop of at least ten steps")
    points = int(round(stop / step))
    control = [
        "set appendwrite",
        "ac lin 1 1 1",
        "let sdd = 2*(v(pad_p)-v(pad_n))",
        "write sweep.raw sdd",
        f"ac lin {points} {step:.9e} {points * step:.9e}",
        "let sdd = 2*(v(pad_p)-v(pad_n))",
        "write sweep.raw sdd",
    ]
    folder = Path(folder)
    (folder / "sweep.raw").unlink(missing_ok=True)
    deck = _deck("channel s21 sweep", path, _ac_sources(), control)
    spice.run(deck, folder, "sweep")
    low, grid = _plots(folder / "sweep.raw", 2, "sdd")
    if grid["sdd"].size != points:
        raise ValueError(f"sweep returned {grid['sdd'].size} points, expected {points}")
    frequency = np.concatenate([[0.0], np.real(grid["frequency"])])
    return frequency, np.concatenate([low["sdd"][:1], grid["sdd"]])


def pulse_spectrum(frequency, amplitude=1.0, ui=UI, edge=EDGE):
    """Spectrum of the open-circuit differential pulse, halved as it reaches a matched load.

    Each side moves by amplitude with linear ramps of edge/0.6 (so edge is the 20 to 80 %
    time), starting at 0 and at ui.
    """
    ramp = edge / 0.6
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    spectrum = np.empty(omega.shape, dtype=complex)
    zero = omega == 0
    w = omega[~zero]
    spectrum[~zero] = (1 - np.exp(-1j * w * ramp)) / (ramp * (1j * w) ** 2) * (1 - np.exp(-1j * w * ui))
    spectrum[zero] = ui
    return amplitude * spectrum


def pulse_fft(folder, amplitude=1.0, ui=UI, edge=EDGE, stop_time=2e-9, step=1e-12, path=CHANNEL):
    """Pulse response at the far 50 ohm load predicted from the ac S21 and the pulse spectrum."""
    frequency, sdd = sweep(folder, path=path)
    df = frequency[1] - frequency[0]
    spectrum = sdd * pulse_spectrum(frequency, amplitude, ui, edge)

    # zero-pad the spectrum so the inverse transform lands on the transient's time step
    count = int(round(1 / (df * step)))
    if count // 2 + 1 < spectrum.size:
        raise ValueError("time step too coarse for the sweep's stop frequency")
    padded = np.zeros(count // 2 + 1, dtype=complex)
    padded[:spectrum.size] = spectrum
    response = np.fft.irfft(padded, n=count) * count * df

    points = int(round(stop_time / step)) + 1
    return np.arange(points) * step, response[:points]


def pulse_spice(folder, amplitude=1.0, ui=UI, edge=EDGE, stop_time=2e-9, step=1e-12, path=CHANNEL):
    """Pulse response at the far 50 ohm load from an ngspice transient, on a uniform grid."""
    if not (0 < edge / 0.6 <= ui) or step <= 0 or stop_time < 20 * ui:
        raise ValueError("the pulse needs 0 < edge/0.6 <= ui, a positive step and 20 UI of run")
    ramp = edge / 0.6
    corners = [(0.0, 0.0), (ramp, 1.0), (ui, 1.0), (ui + ramp, 0.0)]
    pwl_p = " ".join(f"{time:.6e} {level * amplitude:.6e}" for time, level in corners)
    pwl_n = " ".join(f"{time:.6e} {-level * amplitude:.6e}" for time, level in corners)
    sources = [f"vs_p src_p 0 pwl({pwl_p})", f"vs_n src_n 0 pwl({pwl_n})"]
    control = [
        "save v(pad_p) v(pad_n)",
        f"tran {step:.6e} {stop_time:.6e} 0 {step:.6e}",
        "let vd = v(pad_p)-v(pad_n)",
        "write pulse.raw vd",
    ]
    folder = Path(folder)
    (folder / "pulse.raw").unlink(missing_ok=True)
    deck = _deck("channel pulse response", path, sources, control)
    spice.run(deck, folder, "pulse")
    (vectors,) = _plots(folder / "pulse.raw", 1, "vd")
    time = np.real(vectors["time"])
    if time.size < 10 or time[-1] < stop_time * 0.999:
        raise ValueError("the transient stopped early")
    grid = np.arange(int(round(stop_time / step)) + 1) * step
    return grid, np.interp(grid, time, np.real(vectors["vd"]))


def cursors(time, response, ui=UI, span=2):
    """Peak time and the response at the peak and at whole UI either side of it."""
    time = np.asarray(time, dtype=float)
    response = np.asarray(response, dtype=float)
    if time.ndim != 1 or time.shape != response.shape or time.size < 3:
        raise ValueError("time and response must be equal flat arrays")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(response))) or np.any(np.diff(time) <= 0):
        raise ValueError("time must rise and every value must be finite")
    index = int(np.argmax(response))
    if index == 0 or index == response.size - 1:
        raise ValueError("the pulse peak lies at the end of the record")

    # parabola through the three highest samples
    left, middle, right = response[index - 1:index + 2]
    bend = left - 2 * middle + right
    shift = 0.5 * (left - right) / bend if bend != 0 else 0.0
    peak_time = time[index] + shift * (time[index + 1] - time[index - 1]) / 2
    offsets = np.arange(-span, span + 1)
    moments = peak_time + offsets * ui
    if moments[0] < time[0] or moments[-1] > time[-1]:
        raise ValueError("the cursors run past the record")
    return peak_time, dict(zip(offsets.tolist(), np.interp(moments, time, response).tolist()))
