#!/usr/bin/env python3
import csv
import datetime
import hashlib
import json
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from vicinal import decks, raw, spice, tx

# the pin is swept a quarter of vcc past -vcc and 2 vcc, so that the three corners still share
# one voltage column after each corner's power clamp table is moved onto its own rail
MARGIN = 0.25
STEP = 5e-3

# the sweep source sits behind the transmitter's 50 ohm, so its ends are moved out until the pin
# itself reaches both limits
SWEEP_TRIES = 6
SWEEP_OVERSHOOT = 0.1

# c_comp is read at the nyquist frequency of 16 GBd, where the pin's reflection matters most
NYQUIST = 8e9
CODES = range(8)

# the .ami's default boost code, used for the sweep (the boost capacitors carry no DC) and the edge
SWEEP_CODE = 4

# half-width of the fit that gives the termination's conductance at the open pin
SLOPE_SPAN = 0.05

# the transmitter's edge: one transition after the operating point, resampled on a fine grid
EDGE_BITS = (0,) * 8 + (1,) * 24
EDGE_GRID = 0.25e-12
EDGE_WINDOW = (5 * tx.UI, len(EDGE_BITS) * tx.UI)
# the slope of the pin voltage at either end of the window, against its peak, that counts as settled
SETTLED = 0.01
SMALLEST_EDGE = 0.01

# the pad's own currents are read through vprobe_p, and the supplies in this order
SOURCES = ("vprobe_p", "vvcc", "vvtt", "vvdd", "vvss")
PIN_COLUMNS = ("v_pin", "i_pin", "i_gnd_clamp", "i_power_clamp", "i_vdd")

# current that may go to vdd, which neither clamp table can carry
VDD_SHARE_LIMIT = 1e-6

# files whose change changes the tables, so the shipped .ibs carries their digest
INPUTS = ("benches/ibis.py", "ip/rx_term.sp", "ip/ctle.sp", "vicinal/tx.py")


# the scratch configuration that runs this bench by hand (make ibis writes it)
CONFIG = """name = "ibis_scratch"
include = "signoff/lane.limits.toml"

[[cell]]
name = "rx_term"
schematic = "ip/rx_term.sp"

[[cell]]
name = "ctle"
schematic = "ip/ctle.sp"

[[bench]]
name = "ibis"
command = "python3 benches/ibis.py"
cell = ["rx_term", "ctle"]
minutes = 10
"""


class BenchError(RuntimeError):
    pass


def idle_level(vcc):
    # the middle of the transmitter's swing on each side
    return vcc - tx.SWING / 2


def source_lines(vcc, dc_p, ac_p="", ac_n=""):
    """Both sides of the transmitter with a DC or AC source on each: 50 ohm and the pad."""
    return [
        f"vsrc_p src_p 0 dc {dc_p:.6g} {ac_p}".rstrip(),
        f"rsrc_p src_p tx_p {tx.SOURCE:g}",
        f"ctx_p tx_p 0 {tx.PAD}",
        f"vsrc_n src_n 0 dc {idle_level(vcc):.6g} {ac_n}".rstrip(),
        f"rsrc_n src_n tx_n {tx.SOURCE:g}",
        f"ctx_n tx_n 0 {tx.PAD}",
    ]


def circuit(vcc, vdd, drive):
    # top-level nets avoid the names vcc and vdd, which the header holds as parameters
    return "\n".join([
        f"vvcc rail_vcc 0 {vcc}",
        f"vvtt rail_vtt 0 {vcc}",
        f"vvdd rail_vdd 0 {vdd}",
        "vvss rail_vss 0 0",
        "",
        "* transmitter",
        *drive,
        "vprobe_p tx_p pad_p 0",
        "vprobe_n tx_n pad_n 0",
        "",
        "xterm pad_p pad_n rin_p rin_n rail_vtt rail_vcc rail_vss rx_term",
        "xctle1 rin_p rin_n c1_p c1_n b1_0 b1_1 b1_2 ib_ctle1 rail_vcc rail_vdd rail_vss ctle",
        "xctle2 c1_p c1_n smp_p smp_n b2_0 b2_1 b2_2 ib_ctle2 rail_vcc rail_vdd rail_vss ctle",
        "",
        "* wire loads as in the lane",
        "cw_c1_p c1_p rail_vss 9f",
        "cw_c1_n c1_n rail_vss 9f",
        "cw_smp_p smp_p rail_vss 28.8f",
        "cw_smp_n smp_n rail_vss 28.8f",
        "",
        "* bias and boost bits",
        "iref_ib_ctle1 rail_vcc ib_ctle1 100u",
        "iref_ib_ctle2 rail_vcc ib_ctle2 100u",
        decks.switchable_boost(vdd).rstrip("\n"),
        "",
    ])


def deck(title, header, cells, vcc, vdd, drive, control):
    lines = [".control", "set num_threads=1", *control, ".endc"]
    return f"* {title}\n{header}{cells}{circuit(vcc, vdd, drive)}\n" + "\n".join(lines) + "\n.end\n"


def sweep_limits(vcc):
    return -(1 + MARGIN) * vcc, (2 + MARGIN) * vcc


def sweep_deck(header, cells, vcc, vdd, source_low, source_high):
    currents = " ".join(f"i({source})" for source in SOURCES)
    # the pin voltage is the source's less 50 ohm times the pin current, so the current's tolerance,
    # at the default reltol, moved it by more than one step where a clamp conducts
    control = ["option reltol=1e-5", *decks.boost_alters(SWEEP_CODE, vdd),
               f"dc vsrc_p {source_low:.4f} {source_high:.4f} {STEP}",
               f"write sweep.raw v(pad_p) {currents}"]
    return deck("receiver pin i-v", header, cells, vcc, vdd, source_lines(vcc, 0), control)


def admittance_deck(header, cells, vcc, vdd, mode):
    # the differential run drives pad_n in antiphase, as the transmitter does
    drive = source_lines(vcc, idle_level(vcc), "ac 1", "ac 1 180" if mode == "differential" else "")
    control = []
    for code in CODES:
        control += decks.boost_alters(code, vdd)
        # starting at 80 MHz puts 8 GHz on a point of the sweep
        control += ["ac dec 20 80e6 32e9", f"write admittance_{mode}_code{code}.raw v(pad_p) i(vprobe_p)"]
    return deck(f"receiver pin admittance, {mode}", header, cells, vcc, vdd, drive, control)


def edge_deck(header, cells, vcc, vdd):
    drive = tx.lines(EDGE_BITS, vcc, "tx_p", "tx_n", name="tx")
    stop = EDGE_WINDOW[1]
    control = [*decks.boost_alters(SWEEP_CODE, vdd), f"tran 0.2p {stop:.4e} 0 0.5p",
               "write edge.raw v(pad_p) i(vprobe_p)"]
    return deck("receiver pin edge", header, cells, vcc, vdd, drive, control)


def finite(vectors, names, what):
    missing = [name for name in names if name not in vectors]
    if missing:
        raise BenchError(f"the {what} lacks {', '.join(missing)}")
    values = [np.asarray(vectors[name]) for name in names]
    if any(len(value) != len(values[0]) or not np.all(np.isfinite(value)) for value in values):
        raise BenchError(f"the {what} holds vectors of unequal length or values that are not numbers")
    return values


def open_voltage(volts, pin):
    """The pin voltage at which no current flows into the pin (the undriven pin)."""
    sign = np.sign(pin)
    crossings = np.where(sign[:-1] * sign[1:] < 0)[0]
    exact = np.where(sign == 0)[0]
    if len(crossings) + len(exact) != 1:
        raise BenchError(f"the pin current changes sign {len(crossings) + len(exact)} times, once is expected")
    if len(exact):
        return float(volts[exact[0]])
    k = crossings[0]
    return float(volts[k] - pin[k] * (volts[k + 1] - volts[k]) / (pin[k + 1] - pin[k]))


def rail_split(vectors):
    """Pin voltage, the open-pin voltage, and the pin current (into the pin) split by the rail
    through which it returns: (volts, v0, pin, gnd, power, vdd share).

    Each share is the change of its rail's current from the undriven pin, so the bias that the
    ctle draws from vcc to vss stays out of both tables. vtt sits at vcc and its current is
    counted with vcc.
    """
    names = ["v(pad_p)", *(f"i({source})" for source in SOURCES)]
    volts, *values = (np.real(value) for value in finite(vectors, names, "sweep"))
    if len(volts) < 3 or np.any(np.diff(volts) <= 0):
        raise BenchError("the pin voltage does not rise along the sweep")
    current = dict(zip(SOURCES, values))
    pin = current["vprobe_p"]
    v0 = open_voltage(volts, pin)

    def change(source):
        return current[source] - np.interp(v0, volts, current[source])

    gnd = change("vvss")
    power = change("vvcc") + change("vvtt")
    return volts, v0, pin, gnd, power, change("vvdd")


def widen(source, volts, pin, limits, resistance=tx.SOURCE):
    """Source ends that should carry the pin past both limits, or None when it reached them.

    Each short end moves out by its shortfall times one plus the source resistance over the
    pin's resistance there, so a clamp that conducts hard moves it further.
    """
    low, high = source
    if volts[0] <= limits[0] and volts[-1] >= limits[1]:
        return None
    if volts[0] > limits[0]:
        conductance = max((pin[1] - pin[0]) / (volts[1] - volts[0]), 0.0)
        low -= (volts[0] - limits[0]) * (1 + resistance * conductance) + SWEEP_OVERSHOOT
    if volts[-1] < limits[1]:
        conductance = max((pin[-1] - pin[-2]) / (volts[-1] - volts[-2]), 0.0)
        high += (limits[1] - volts[-1]) * (1 + resistance * conductance) + SWEEP_OVERSHOOT
    return low, high


def slope(volts, current, at, span=SLOPE_SPAN):
    near = np.abs(volts - at) <= span
    if np.count_nonzero(near) < 3:
        raise BenchError(f"fewer than 3 sweep points within {span} V of {at:.4f} V")
    return float(np.polyfit(volts[near], current[near], 1)[0])


def admittance(vectors):
    frequency, volts, current = finite(vectors, ("frequency", "v(pad_p)", "i(vprobe_p)"), "admittance run")
    frequency = np.real(frequency)
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise BenchError("the admittance run's frequencies do not rise")
    if np.any(np.abs(volts) == 0):
        raise BenchError("the pin voltage is zero at some frequency of the admittance run")
    return frequency, current / volts


def capacitance(frequency, admittance, at):
    """The imaginary part of the admittance over omega at one frequency, interpolated in log
    frequency (C_comp)."""
    frequency = np.real(frequency)
    if not frequency[0] <= at <= frequency[-1]:
        raise BenchError(f"{at:g} Hz is outside the sweep {frequency[0]:g} to {frequency[-1]:g} Hz")
    values = np.imag(admittance) / (2 * np.pi * frequency)
    return float(np.interp(np.log(at), np.log(frequency), values))


def edge_admittance(time, volts, current, at, window=EDGE_WINDOW, grid=EDGE_GRID):
    """The pin admittance at one frequency from one edge: the spectrum of the current's slope
    over that of the voltage's slope. Both slopes must have died away at either end of the window,
    so that the window holds the whole edge and no leakage."""
    time, volts, current = (np.real(np.asarray(value, dtype=complex)) for value in (time, volts, current))
    if not (len(time) == len(volts) == len(current) >= 8) or not np.all(np.isfinite([time, volts, current])):
        raise BenchError("the edge run holds vectors of unequal length or values that are not numbers")
    if np.any(np.diff(time) <= 0) or time[0] > window[0] or time[-1] < window[1] - grid:
        raise BenchError(f"the edge run does not cover {window[0]:g} to {window[1]:g} s in rising time")
    instants = np.arange(window[0], window[1], grid)
    rate = np.gradient(np.interp(instants, time, volts), instants)
    flow = np.gradient(np.interp(instants, time, current), instants)
    step = np.interp(window[1], time, volts) - np.interp(window[0], time, volts)
    if abs(step) < SMALLEST_EDGE:
        raise BenchError(f"the pin moves {step * 1e3:.3g} mV over the edge window, less than {SMALLEST_EDGE * 1e3:g} mV")
    peak = np.max(np.abs(rate))
    ends = max(np.max(np.abs(rate[:20])), np.max(np.abs(rate[-20:])))
    if ends > SETTLED * peak:
        raise BenchError("the pin voltage has not settled at either end of the edge window")
    turn = np.exp(-2j * np.pi * at * instants)
    return complex(np.trapezoid(flow * turn, instants) / np.trapezoid(rate * turn, instants))


def reversals(volts, current, rising, low, high, tolerance=1e-9):
    """Steps over [low, high] in which the current moves against its table's direction."""
    inside = (volts >= low) & (volts <= high)
    steps = np.diff(current[inside])
    return int(np.count_nonzero(steps < -tolerance if rising else steps > tolerance))


def signoff_command():
    """The signoff command line above this bench, read from the process tree."""
    pid = os.getppid()
    while pid > 1:
        words = [word.decode() for word in Path(f"/proc/{pid}/cmdline").read_bytes().split(b"\0") if word]
        for index, word in enumerate(words[:-1]):
            if word in ("sim", "run") and words[index + 1].endswith(".toml"):
                return "signoff " + " ".join(words[index:])
        pid = int(Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()[1])
    raise BenchError("no signoff sim or signoff run above this bench")


def inputs_digest(root=ROOT):
    digest = hashlib.sha256()
    for name in INPUTS:
        try:
            text = (Path(root) / name).read_bytes()
        except OSError as error:
            raise BenchError(f"the bench input {name} cannot be read: {error}") from error
        digest.update(name.encode() + b"\0" + text + b"\0")
    return digest.hexdigest()[:16]


def source_commit():
    """The commit of the benches and cells, marked when the tree differs from it."""
    try:
        head = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short=12", "HEAD"],
                              capture_output=True, text=True, check=True).stdout.strip()
        changes = subprocess.run(["git", "-C", str(ROOT), "status", "--porcelain", "--untracked-files=no"],
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise BenchError(f"the commit of the bench cannot be read: {error}") from error
    return head + (" with uncommitted changes" if changes else "")


def sweep(folder, header, cells, vcc, vdd):
    limits = sweep_limits(vcc)
    source = limits
    for _ in range(SWEEP_TRIES):
        spice.run_deck(sweep_deck(header, cells, vcc, vdd, *source), folder, "sweep")
        split = rail_split(raw.read_raw(folder / "sweep.raw"))
        wider = widen(source, split[0], split[2], limits)
        if wider is None:
            return split, source
        source = wider
    raise BenchError(f"the pin does not reach {limits[0]:.3f} to {limits[1]:.3f} V after {SWEEP_TRIES} sweeps")


def measure(folder, header, cells, corner, vcc, vdd, temp, command, date, commit):
    """Run the sweep, admittance and edge decks, write the tables and the run's record into the
    folder, and return the figures."""
    folder = Path(folder)
    (volts, v0, pin, gnd, power, vdd_share), source = sweep(folder, header, cells, vcc, vdd)
    conductance = slope(volts, pin, v0)

    c_comp = {}
    rows = []
    for mode in ("differential", "single"):
        spice.run_deck(admittance_deck(header, cells, vcc, vdd, mode), folder, f"admittance_{mode}")
        c_comp[mode] = {}
        for code in CODES:
            frequency, values = admittance(raw.read_raw(folder / f"admittance_{mode}_code{code}.raw"))
            c_comp[mode][code] = capacitance(frequency, values, NYQUIST)
            rows += [(mode, code, point, value.real, value.imag / (2 * np.pi * point))
                     for point, value in zip(frequency, values)]

    spice.run_deck(edge_deck(header, cells, vcc, vdd), folder, "edge")
    edge = raw.read_raw(folder / "edge.raw")
    edge_value = edge_admittance(*finite(edge, ("time", "v(pad_p)", "i(vprobe_p)"), "edge run"), NYQUIST)
    c_edge = edge_value.imag / (2 * np.pi * NYQUIST)

    with open(folder / "pin_iv.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(PIN_COLUMNS)
        for row in zip(volts, pin, gnd, power, vdd_share):
            writer.writerow([f"{value:.9e}" for value in row])
    with open(folder / "admittance.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["mode", "code", "frequency", "conductance", "capacitance"])
        writer.writerows((mode, code, f"{point:.6e}", f"{real:.6e}", f"{cap:.6e}")
                         for mode, code, point, real, cap in rows)

    low, high = -vcc, 2 * vcc
    differential = c_comp["differential"]
    figures = {
        "open_pin_v": v0,
        "termination_ohm": 1 / conductance,
        **{f"c_comp_code{code}_ff": value * 1e15 for code, value in differential.items()},
        "c_comp_least_ff": min(differential.values()) * 1e15,
        "c_comp_greatest_ff": max(differential.values()) * 1e15,
        "c_single_code4_ff": c_comp["single"][SWEEP_CODE] * 1e15,
        "c_edge_code4_ff": c_edge * 1e15,
        "pin_at_minus_1v_ma": np.interp(-1.0, volts, pin) * 1e3,
        "pin_at_vcc_plus_1v_ma": np.interp(vcc + 1.0, volts, pin) * 1e3,
        "gnd_clamp_at_minus_1v_ma": np.interp(-1.0, volts, gnd) * 1e3,
        "power_clamp_at_vcc_plus_1v_ma": np.interp(vcc + 1.0, volts, power) * 1e3,
        "pin_at_minus_vcc_ma": np.interp(low, volts, pin) * 1e3,
        "pin_at_2vcc_ma": np.interp(high, volts, pin) * 1e3,
        "vdd_share_ua": float(np.max(np.abs(vdd_share))) * 1e6,
        "gnd_clamp_reversals": reversals(volts, gnd, True, low, high),
        "power_clamp_reversals": reversals(volts, power, True, low, high),
        "sweep_points": len(volts),
    }
    run = {
        "bench": "ibis",
        "corner": corner,
        "vcc": vcc,
        "vdd": vdd,
        "temp": temp,
        "command": command,
        "date": date,
        "commit": commit,
        "inputs": inputs_digest(),
        "open_pin_v": v0,
        "conductance_s": conductance,
        "frequency_hz": NYQUIST,
        "source_ohm": tx.SOURCE,
        "idle_v": idle_level(vcc),
        "c_comp_f": {str(code): value for code, value in differential.items()},
        "c_single_f": {str(code): value for code, value in c_comp["single"].items()},
        "c_edge_f": c_edge,
        "edge_code": SWEEP_CODE,
        "sweep": [*sweep_limits(vcc), STEP],
        "sweep_source": list(source),
    }
    (folder / "run.json").write_text(json.dumps(run, indent=1) + "\n")
    return figures


def main(argv):
    if argv[:1] == ["--config"] and len(argv) == 2:
        Path(argv[1]).parent.mkdir(parents=True, exist_ok=True)
        Path(argv[1]).write_text(CONFIG)
        return 0
    if argv:
        raise SystemExit("usage: benches/ibis.py [--config PATH], the bench itself under signoff sim")
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VCC",
                                 "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_DIR") if name not in os.environ]
    if missing:
        raise SystemExit(f"{', '.join(missing)} not set: run the bench through signoff sim or signoff run")
    figures = measure(os.environ["SIGNOFF_DIR"], Path(os.environ["SIGNOFF_HEADER"]).read_text(),
                      Path(os.environ["SIGNOFF_NETLIST"]).read_text(), os.environ["SIGNOFF_CORNER"],
                      float(os.environ["SIGNOFF_VCC"]), float(os.environ["SIGNOFF_VDD"]),
                      float(os.environ["SIGNOFF_TEMP"]), signoff_command(),
                      datetime.datetime.now().astimezone().isoformat(timespec="minutes"), source_commit())
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if figures["vdd_share_ua"] > VDD_SHARE_LIMIT * 1e6:
        print(f"the pin moves {figures['vdd_share_ua']:.3g} uA on vdd, which neither clamp table carries",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (BenchError, spice.SpiceError, ValueError, OSError) as error:
        print(f"ibis bench: {error}", file=sys.stderr)
        sys.exit(1)
