import math
import re
from pathlib import Path

import numpy as np

from vicinal import fit
from vicinal.pda import MINIMUM_RECORD, UI

CLOCK_PERIOD = 2 * UI
CODES = 128
BOOST_CODES = range(8)
STAGES = (1, 2)
TX_START = 200e-12
CLOCK_START = 100e-12
DIVIDERS = 3

# planned delays, used for any term that the characterisation does not measure
PLANNED = {"cml_latency": 2e-9, "cmos_latency": 4.5e-9, "c2c_clk": 0.3e-9}
DELAY_NAMES = ("sampler", "dmx12", "div2", "cml_latency", "cmos_latency", "c2c_clk")
PLANNED_TERMS = ("cml_latency", "cmos_latency", "clock_path")

LAYOUT = (
    [("corner", "name"), ("ui", 1), ("clock_period", 1), ("tx_start", 1), ("clock_start", 1),
     ("channel_dt", 1), ("channel_v0", 1), ("channel_step", "record"), ("pad_delay", 1)]
    + [(f"ctle{stage}_code{code}", 5) for stage in STAGES for code in BOOST_CODES]
    + [(f"ctle{stage}_transfer", "pairs") for stage in STAGES]
    + [("clock_rise", CODES), ("clock_fall", CODES), ("aperture", 1), ("sampler_offset", 1),
       ("noise_rms", 1), ("cml_latency", 1), ("cmos_latency", 1), ("clock_path", 1),
       ("planned", "names"), ("boost1", "code"), ("boost2", "code")]
)
COUNTS = dict(LAYOUT)
# files written before the transfer tables give each stage a tanh limit in place of its table
LIMITS = {f"ctle{stage}_limit": f"ctle{stage}_transfer" for stage in STAGES}
READABLE = {**COUNTS, **dict.fromkeys(LIMITS, 1)}
POSITIVE = {"ui", "clock_period", "channel_dt", "pad_delay", "ctle1_limit", "ctle2_limit",
            "cml_latency", "cmos_latency", "clock_path"}
MINIMUM_PAIRS = 5
NOT_NEGATIVE = {"tx_start", "clock_start", "sampler_offset", "noise_rms"}


def _number(value, name):
    if isinstance(value, (bool, str)):
        raise ValueError(f"{name} must be a number, not {value!r}")
    try:
        value = float(value)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} must be a number, not {value!r}") from error
    if not math.isfinite(value):
        raise ValueError(f"{name} is not finite")
    return value


def _array(values, name):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} must be numeric") from error
    if array.ndim != 1 or array.size == 0 or not np.all(np.isfinite(array)):
        raise ValueError(f"{name} must be a non-empty flat array of finite numbers")
    return array


def _pairs(values, name):
    """A transfer table as rows of (linear output, output): rising inputs that span zero and
    outputs that never fall."""
    try:
        table = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} must be numeric") from error
    if table.ndim == 1 and table.size % 2 == 0:
        table = table.reshape(-1, 2)
    if table.ndim != 2 or table.shape[1] != 2 or table.shape[0] < MINIMUM_PAIRS:
        raise ValueError(f"{name} must hold at least {MINIMUM_PAIRS} pairs of input and output")
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{name} holds NaN or infinity")
    if np.any(np.diff(table[:, 0]) <= 0) or not table[0, 0] < 0 < table[-1, 0]:
        raise ValueError(f"{name} inputs must rise and span zero")
    if np.any(np.diff(table[:, 1]) < 0):
        raise ValueError(f"{name} outputs must not fall")
    return table


def _field(mapping, *path):
    value = mapping
    for key in path:
        if not isinstance(value, dict) or key not in value:
            raise ValueError(f"the characterisation lacks {'/'.join(str(part) for part in path)}")
        value = value[key]
    return value


def ctle_fits(measured):
    """Fitted linear response of each ctle stage at each boost code."""
    sweeps = {(stage, code): _field(measured, "ctle_ac", stage, code) for stage in STAGES for code in BOOST_CODES}
    fits = {stage: {} for stage in STAGES}
    for (stage, code), (frequency, response) in sweeps.items():
        fits[stage][code] = fit.stage_fit(frequency, response)
    return fits


def ctle_transfers(measured):
    return {stage: fit.transfer(*_field(measured, "ctle_dc", stage)) for stage in STAGES}


def clock_turns(codes, times, period=CLOCK_PERIOD):
    """The measured times unwrapped along the codes, and the whole turns of the clock over them.

    Each step between measured codes, the one across the wrap too, takes the nearer branch. A
    working interpolator turns once; a table that folds or runs backwards turns -1 or 0 times,
    and is kept as measured, because its steps and INL are what the eye width must take.
    """
    codes = list(codes)
    if len(codes) < 2 or any(isinstance(c, bool) or not isinstance(c, (int, np.integer)) or not 0 <= c < CODES
                             for c in codes):
        raise ValueError(f"need at least two codes, each an integer in 0..{CODES - 1}")
    if codes != sorted(set(codes)):
        raise ValueError("codes must rise and be distinct")
    times = _array(times, "clock crossing times")
    if times.size != len(codes):
        raise ValueError(f"{times.size} crossing times for {len(codes)} codes")
    if times.min() < 0 or times.max() > period:
        raise ValueError("crossing times must lie within one clock period")

    turned = np.unwrap(times, period=period)
    wrap = (turned[0] - turned[-1] + period / 2) % period - period / 2
    return turned, int(round((turned[-1] - turned[0] + wrap) / period))


def clock_phases(codes, times, period=CLOCK_PERIOD):
    """Crossing time for every code, interpolated from the measured codes.

    The times are unwrapped along the codes, and the last measured code is repeated one turn
    of the table earlier and the first one turn later, so the codes beyond either end
    interpolate across the wrap.
    """
    turned, turns = clock_turns(codes, times, period)
    codes = list(codes)
    grid = np.concatenate([[codes[-1] - CODES], codes, [codes[0] + CODES]])
    values = np.concatenate([[turned[-1] - turns * period], turned, [turned[0] + turns * period]])
    return np.interp(np.arange(CODES), grid, values) % period


def latencies(delays, planned=PLANNED):
    """Latency terms from the measured delays, a planned value standing in for each one missing."""
    if not isinstance(delays, dict):
        raise ValueError("the delays must be a dict of name to seconds")
    unknown = sorted(set(delays) - set(DELAY_NAMES))
    if unknown:
        raise ValueError(f"unknown delays {unknown}")
    if set(planned) != set(PLANNED):
        raise ValueError(f"planned delays must name exactly {sorted(PLANNED)}")
    delays = {name: _number(value, f"delay {name}") for name, value in delays.items()}
    planned = {name: _number(value, f"planned {name}") for name, value in planned.items()}
    for name, value in {**delays, **planned}.items():
        if value <= 0:
            raise ValueError(f"delay {name} must be positive")
    if "div2" not in delays:
        raise ValueError("the characterisation lacks the div2 delay")

    terms, listed = {}, []
    for name in ("cml_latency", "cmos_latency"):
        terms[name] = delays.get(name, planned[name])
        if name not in delays:
            listed.append(name)
    terms["clock_path"] = DIVIDERS * delays["div2"] + delays.get("c2c_clk", planned["c2c_clk"])
    if "c2c_clk" not in delays:
        listed.append("clock_path")
    return terms, listed


def _assemble(measured, boost1, boost2, sampler_offset, planned, tx_start, clock_start):
    channel = _field(measured, "channel")
    clock = _field(measured, "clock")
    terms, listed = latencies(_field(measured, "delays"), planned)
    parameters = {
        "corner": _field(measured, "corner"),
        "ui": UI,
        "clock_period": CLOCK_PERIOD,
        "tx_start": tx_start,
        "clock_start": clock_start,
        "channel_dt": _field(channel, "dt"),
        "channel_v0": _field(channel, "v0"),
        "channel_step": _array(_field(channel, "step"), "channel step"),
        "pad_delay": _field(measured, "pad_delay"),
        "clock_rise": clock_phases(_field(clock, "codes"), _field(clock, "rise")),
        "clock_fall": clock_phases(_field(clock, "codes"), _field(clock, "fall")),
        "aperture": _field(measured, "aperture"),
        "sampler_offset": sampler_offset,
        "noise_rms": _field(measured, "noise_rms"),
        **terms,
        "planned": listed,
        "boost1": boost1,
        "boost2": boost2,
    }

    # the fits take most of the time, so everything else is checked before them
    check(parameters, partial=True)
    transfers = ctle_transfers(measured)
    fits = ctle_fits(measured)
    for stage in STAGES:
        for code in BOOST_CODES:
            stage_fit = fits[stage][code]
            parameters[f"ctle{stage}_code{code}"] = (stage_fit.gain, stage_fit.zero_hz, stage_fit.pole1_hz,
                                                     stage_fit.pole2_hz, stage_fit.delay_s)
        parameters[f"ctle{stage}_transfer"] = np.column_stack([transfers[stage].inputs, transfers[stage].outputs])

    notes = [f"ctle{stage} code {code} fit error to 8 GHz: {fits[stage][code].error_db:.3f} dB, "
             f"{fits[stage][code].error_deg:.2f} deg" for stage in STAGES for code in BOOST_CODES]
    notes += [f"ctle{stage} small-signal gain of the dc sweep: {transfers[stage].gain:.4g}" for stage in STAGES]
    return check(parameters), notes


def parameters(measured, boost1, boost2, *, sampler_offset, planned=PLANNED, tx_start=TX_START,
               clock_start=CLOCK_START):
    return _assemble(measured, boost1, boost2, sampler_offset, planned, tx_start, clock_start)[0]


def _format(value):
    return repr(float(value))


def write(measured, boost1, boost2, path, *, sampler_offset, planned=PLANNED, tx_start=TX_START,
          clock_start=CLOCK_START):
    """Write the model's parameter file for one corner and return the parameters written."""
    values, notes = _assemble(measured, boost1, boost2, sampler_offset, planned, tx_start, clock_start)
    lines = [f"# generated by vicinal/params.py from the {values['corner']} characterisation"]
    lines += [f"# {note}" for note in notes]
    for key, count in LAYOUT:
        value = values[key]
        if count == "name":
            text = value
        elif count == "names":
            text = " ".join(value)
        elif count == "code":
            text = str(value)
        elif count == 1:
            text = _format(value)
        else:
            text = " ".join(_format(item) for item in np.ravel(value))
        lines.append(f"{key} {text}".rstrip())
    Path(path).write_text("\n".join(lines) + "\n")
    return values


def check(values, partial=False):
    """Check a parameter set against the file's layout and return it with normalised types.

    A partial set lacks the ctle entries and is checked key by key.
    """
    if not isinstance(values, dict):
        raise ValueError("the parameters must be a dict")
    expected = [key for key in COUNTS if not (partial and key.startswith("ctle"))]
    for limit, table in LIMITS.items():
        if limit in values and table in values:
            raise ValueError(f"parameters give both {limit} and {table}")
        if limit in values and table in expected:
            expected[expected.index(table)] = limit
    missing = [key for key in expected if key not in values]
    unknown = sorted(set(values) - set(expected))
    if missing or unknown:
        raise ValueError(f"parameters missing {missing}, unknown {unknown}")

    checked = {}
    for key in expected:
        count = READABLE[key]
        value = values[key]
        if count == "name":
            if not isinstance(value, str) or not re.fullmatch(r"[a-z0-9_]+", value):
                raise ValueError(f"{key} must be one lower-case word, not {value!r}")
        elif count == "names":
            if isinstance(value, str):
                raise ValueError(f"{key} must be a list of names")
            value = list(value)
            if any(name not in PLANNED_TERMS for name in value) or len(set(value)) != len(value):
                raise ValueError(f"{key} may list each of {' '.join(PLANNED_TERMS)} once, not {value}")
        elif count == "code":
            if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value not in BOOST_CODES:
                raise ValueError(f"{key} must be an integer in 0..7, not {value!r}")
            value = int(value)
        elif count == 1:
            value = _number(value, key)
        elif count == "pairs":
            value = _pairs(value, key)
        else:
            if np.ndim(value) != 1 or (count != "record" and np.size(value) != count):
                raise ValueError(f"{key} must hold {count} values")
            value = _array(value, key)
            value = tuple(value.tolist()) if count == 5 else value
        checked[key] = value

    for key in POSITIVE & set(expected):
        if checked[key] <= 0:
            raise ValueError(f"{key} must be positive")
    for key in NOT_NEGATIVE:
        if checked[key] < 0:
            raise ValueError(f"{key} must not be negative")
    for key in expected:
        if READABLE[key] == 5 and (min(checked[key][1:4]) <= 0 or checked[key][4] < 0):
            raise ValueError(f"{key} has a frequency that is not positive or a negative delay")
    if checked["channel_step"].size * checked["channel_dt"] < MINIMUM_RECORD * (1 - 1e-9):
        raise ValueError(f"channel_step must span at least {MINIMUM_RECORD:.3g} s")
    for key in ("clock_rise", "clock_fall"):
        if checked[key].min() < 0 or checked[key].max() >= checked["clock_period"]:
            raise ValueError(f"{key} must lie within one clock period")
    return checked


def read(path):
    """Parameters from a model parameter file, raising on any key, count or number out of place."""
    values = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        key, *tokens = line.split()
        if key not in READABLE:
            raise ValueError(f"line {number}: unknown key {key}")
        if key in values:
            raise ValueError(f"line {number}: {key} given twice")
        count = READABLE[key]
        if count == "name":
            if len(tokens) != 1:
                raise ValueError(f"line {number}: {key} takes one word")
            values[key] = tokens[0]
        elif count == "names":
            values[key] = tokens
        elif count == "code":
            if len(tokens) != 1 or not re.fullmatch(r"[0-9]+", tokens[0]):
                raise ValueError(f"line {number}: {key} takes one integer")
            values[key] = int(tokens[0])
        else:
            expected = len(tokens) if count in ("record", "pairs") else count
            if len(tokens) != expected or not tokens:
                raise ValueError(f"line {number}: {key} takes {count} values, not {len(tokens)}")
            try:
                numbers = [float(token) for token in tokens]
            except ValueError as error:
                raise ValueError(f"line {number}: {key} holds a value that is not a number") from error
            values[key] = numbers[0] if count == 1 else numbers
    return check(values)
