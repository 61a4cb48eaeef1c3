import ctypes
from pathlib import Path

import numpy as np

from vicinal import budget, eye, pda, wave

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = ROOT / "build" / "model" / "libvicinal_model.so"
WAVE_STEP = 1e-12
RANDOM_JITTER_PS = 1.0


def library(path=LIBRARY):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing; build it with make -C model")
    lib = ctypes.CDLL(str(path))
    lib.model_waveform.argtypes = [ctypes.c_char_p, ctypes.c_int, ctypes.c_int,
                                   ctypes.POINTER(ctypes.c_int), ctypes.c_int, ctypes.c_double,
                                   ctypes.POINTER(ctypes.c_double), ctypes.c_int]
    lib.model_waveform.restype = ctypes.c_int
    return lib


def waveform(params_path, boost1, boost2, bits, stop, step=WAVE_STEP, lib=None):
    """The model's sampler-input waveform for the bench's bits, on t = k step up to stop."""
    lib = lib or library()
    bits = np.asarray(bits, dtype=np.int32)
    if bits.ndim != 1 or bits.size == 0 or not np.all((bits == 0) | (bits == 1)):
        raise ValueError("bits must be a non-empty list of 0 and 1")
    count = int(np.floor(stop / step)) + 1
    if count < 2:
        raise ValueError(f"stop {stop} holds no waveform")
    out = np.zeros(count)
    status = lib.model_waveform(str(params_path).encode(), int(boost1), int(boost2),
                                bits.ctypes.data_as(ctypes.POINTER(ctypes.c_int)), bits.size,
                                float(step), out.ctypes.data_as(ctypes.POINTER(ctypes.c_double)), count)
    if status != 0:
        raise RuntimeError(f"model_waveform failed ({status}) on {params_path}")
    if not np.all(np.isfinite(out)):
        raise RuntimeError("model_waveform returned a value that is not finite")
    return np.arange(count) * step, out


def data_instants(params, code, start, stop):
    """Sampling instants of the data samplers for a data code: clock crossings plus aperture."""
    if not 0 <= int(code) < 128:
        raise ValueError(f"code {code} is not 0..127")
    period = float(params["clock_period"])
    first = int(np.floor((start - params["clock_start"]) / period)) - 1
    last = int(np.ceil((stop - params["clock_start"]) / period)) + 1
    cycles = np.arange(first, last + 1) * period + params["clock_start"]
    rise = cycles + params["clock_rise"][code]
    fall = cycles + params["clock_fall"][code]
    instants = np.sort(np.concatenate([rise, fall])) + params["aperture"]
    return instants[(instants >= start) & (instants < stop)]


def eye_height_at(time_axis, values, instants, period):
    """Inner eye height over the sampled bits, labelled by the sent pattern at its best offset."""
    samples = wave.sample(time_axis, values, instants)
    shift = eye.align(samples, period)
    labels = [period[(shift + index) % len(period)] for index in range(len(samples))]
    return eye.eye_height(samples, labels)


def crossing_slew(time_axis, values, instants_of_crossings=None):
    """Mean magnitude of the waveform's slope at its zero crossings, in V/s."""
    crossings = np.concatenate([wave.crossings(time_axis, values, 0.0, +1),
                                wave.crossings(time_axis, values, 0.0, -1)])
    if crossings.size < 4:
        raise ValueError("too few zero crossings to measure a slew rate")
    slope = np.gradient(values, time_axis)
    return float(np.mean(np.abs(np.interp(crossings, time_axis, slope))))


def inl_deg(table, period):
    """INL of a 128-code phase table in degrees: slope 360/128 a code, mean removed."""
    table = np.asarray(table, dtype=float)
    if table.size != 128 or not np.all(np.isfinite(table)):
        raise ValueError("the phase table needs 128 finite values")
    phase = np.unwrap(table / period * 2 * np.pi) / (2 * np.pi) * 360.0
    error = phase - (phase[0] + np.arange(128) * 360.0 / 128)
    return error - np.mean(error)


def clock_terms(params, mismatch):
    """The data clock's own terms in ps: its largest step, the data-minus-edge INL with the
    deviations of the mismatch pair (pimismatch.load), and its duty error."""
    period = float(params["clock_period"])
    rise = np.asarray(params["clock_rise"], dtype=float)
    steps = np.diff(np.unwrap(np.append(rise, rise[0] + period) / period * 2 * np.pi)) / (2 * np.pi) * period
    inl = inl_deg(rise, period)
    dcd = np.asarray(params["clock_fall"], dtype=float) - rise
    dcd = (dcd % period) - period / 2
    return {
        "pi_step": float(np.max(np.abs(steps))) * 1e12,
        "pi_inl_difference": budget.mismatch_inl_difference_ps(inl, mismatch.data_deviation_deg,
                                                               mismatch.edge_deviation_deg, period * 1e12),
        "dcd": float(np.max(np.abs(dcd))) * 1e12,
    }


def jitter_terms(params, boost_pulse, dither_codes, slew, mismatch):
    """The jitter budget's terms in ps, each from this corner's runs and the logic bench."""
    code_ps = float(params["clock_period"]) / 128 * 1e12
    clock = clock_terms(params, mismatch)
    return {
        "residual_isi": pda.residual_isi(*boost_pulse) * 1e12,
        "cdr_dither": float(dither_codes) * code_ps,
        "pi_step": clock["pi_step"],
        "pi_inl_difference": clock["pi_inl_difference"],
        "dcd": clock["dcd"],
        "random": RANDOM_JITTER_PS,
        "noise": budget.noise_timing(float(params["noise_rms"]), slew) * 1e12,
    }


def folded_terms(params, mismatch):
    """The jitter budget's terms for a data clock that no loop can be trained on: the clock's own
    terms and the assumed RJ, with residual ISI, dither and noise at zero, so the eye width that
    they give is an upper bound."""
    return {"residual_isi": 0.0, "cdr_dither": 0.0, **clock_terms(params, mismatch), "random": RANDOM_JITTER_PS,
            "noise": 0.0}


LOGIC_BENCH = ROOT / "build" / "logic" / "bench" / "logic_bench"


def run_logic(params_path, cases, folder, binary=LOGIC_BENCH):
    """Run the logic bench on this corner's model parameters; its figures and its case lines.

    A case that fails is returned as such, and the caller decides what the figures it needs are
    worth; a bench that cannot run raises.
    """
    import subprocess

    binary = Path(binary)
    if not binary.is_file():
        raise FileNotFoundError(f"{binary} is missing; build it with make -C benches/logic build")
    result = subprocess.run([str(binary), str(params_path), *cases], cwd=folder,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    Path(folder, "logic.log").write_text(result.stdout)
    if result.returncode != 0:
        raise RuntimeError(f"the logic bench exited {result.returncode}: {result.stdout[-400:]}")
    return parse_logic(result.stdout)


def parse_logic(text):
    figures, outcomes = {}, {}
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 3 and words[0] == "case":
            if words[2] not in ("pass", "FAIL"):
                raise ValueError(f"unreadable case line: {line!r}")
            outcomes[words[1]] = words[2] == "pass"
        elif len(words) == 3 and words[1] == "=":
            try:
                figures[words[0]] = float(words[2])
            except ValueError as error:
                raise ValueError(f"unreadable figure line: {line!r}") from error
    if "cases" not in figures or "failures" not in figures:
        raise ValueError("the logic bench printed no cases and failures count")
    if figures["cases"] != len(outcomes):
        raise ValueError(f"the logic bench counted {figures['cases']:.0f} cases but printed {len(outcomes)}")
    return figures, outcomes
