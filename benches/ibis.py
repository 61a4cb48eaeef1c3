#!/usr/bin/env python3
import csv
import datetime
import json
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from vicinal import raw, spice

# the pin is swept a quarter of vcc past -vcc and 2 vcc, so that the three corners still share
# one voltage column after each corner's power clamp table is moved onto its own rail
MARGIN = 0.25
STEP = 5e-3

# c_comp is read at the nyquist frequency of 16 GBd, where the pin's reflection matters most
NYQUIST = 8e9
CODES = range(8)

# the boost capacitors carry no DC, so one code serves the sweep
SWEEP_CODE = 4

# half-width of the fit that gives the termination's conductance at the open pin
SLOPE_SPAN = 0.05

# the supplies are read back in this order from every sweep
SOURCES = ("vpin", "vvcc", "vvtt", "vvdd", "vvss")
PIN_COLUMNS = ("v_pin", "i_pin", "i_gnd_clamp", "i_power_clamp", "i_vdd")

# current that may go to vdd, which neither clamp table can carry
VDD_SHARE_LIMIT = 1e-6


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


def circuit(vcc, vdd, pin_dc):
    # top-level nets avoid the names vcc and vdd, which the header holds as parameters
    return "\n".join([
        f"vvcc rail_vcc 0 {vcc}",
        f"vvtt rail_vtt 0 {vcc}",
        f"vvdd rail_vdd 0 {vdd}",
        "vvss rail_vss 0 0",
        f"vpin pad_p 0 dc {pin_dc} ac 1",
        "",
        "* pad_n is held by its own termination leg alone",
        "xterm pad_p pad_n rin_p rin_n rail_vtt rail_vcc rail_vss rx_term",
        "xctle1 rin_p rin_n c1_p c1_n b0 b1 b2 ib1 rail_vcc rail_vdd rail_vss ctle",
        "xctle2 c1_p c1_n smp_p smp_n b0 b1 b2 ib2 rail_vcc rail_vdd rail_vss ctle",
        "",
        "* wire loads as in the lane",
        "cw_c1_p c1_p rail_vss 9f",
        "cw_c1_n c1_n rail_vss 9f",
        "cw_smp_p smp_p rail_vss 28.8f",
        "cw_smp_n smp_n rail_vss 28.8f",
        "",
        "* bias and boost bits",
        "iref1 rail_vcc ib1 100u",
        "iref2 rail_vcc ib2 100u",
        "vb0 b0 rail_vss dc 0",
        "vb1 b1 rail_vss dc 0",
        "vb2 b2 rail_vss dc 0",
        "",
    ])


def code_lines(code, vdd):
    return [f"alter vb{bit} dc = {vdd if (code >> bit) & 1 else 0}" for bit in range(3)]


def sweep_limits(vcc):
    return -(1 + MARGIN) * vcc, (2 + MARGIN) * vcc


def sweep_deck(header, cells, vcc, vdd):
    low, high = sweep_limits(vcc)
    currents = " ".join(f"i({source})" for source in SOURCES)
    control = [".control", "set num_threads=1", *code_lines(SWEEP_CODE, vdd), f"dc vpin {low:.4f} {high:.4f} {STEP}",
               f"write sweep.raw {currents}", ".endc"]
    return f"* receiver pin i-v\n{header}{cells}{circuit(vcc, vdd, 0)}\n" + "\n".join(control) + "\n.end\n"


def admittance_deck(header, cells, vcc, vdd, pin_dc):
    control = [".control", "set num_threads=1"]
    for code in CODES:
        control += code_lines(code, vdd)
        # starting at 80 MHz puts 8 GHz on a point of the sweep
        control += ["ac dec 20 80e6 32e9", f"write admittance_code{code}.raw i(vpin)"]
    control.append(".endc")
    return f"* receiver pin admittance\n{header}{cells}{circuit(vcc, vdd, pin_dc)}\n" + "\n".join(control) + "\n.end\n"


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
    missing = [f"i({source})" for source in SOURCES if f"i({source})" not in vectors]
    if missing or "v(v-sweep)" not in vectors:
        raise BenchError(f"the sweep lacks {', '.join(missing) or 'v(v-sweep)'}")
    volts = np.real(vectors["v(v-sweep)"])
    if len(volts) < 3 or np.any(np.diff(volts) <= 0):
        raise BenchError("the sweep voltages do not rise")
    current = {source: np.real(vectors[f"i({source})"]) for source in SOURCES}
    pin = -current["vpin"]
    v0 = open_voltage(volts, pin)

    def change(source):
        return current[source] - np.interp(v0, volts, current[source])

    gnd = change("vvss")
    power = change("vvcc") + change("vvtt")
    return volts, v0, pin, gnd, power, change("vvdd")


def slope(volts, current, at, span=SLOPE_SPAN):
    near = np.abs(volts - at) <= span
    if np.count_nonzero(near) < 3:
        raise BenchError(f"fewer than 3 sweep points within {span} V of {at:.4f} V")
    return float(np.polyfit(volts[near], current[near], 1)[0])


def capacitance(frequency, admittance, conductance, at):
    """C_comp at one frequency: the imaginary part of the pin admittance, less the I-V's DC
    conductance, over omega, interpolated in log frequency."""
    frequency = np.real(frequency)
    if not frequency[0] <= at <= frequency[-1]:
        raise BenchError(f"{at:g} Hz is outside the sweep {frequency[0]:g} to {frequency[-1]:g} Hz")
    alternating = np.asarray(admittance) - conductance
    values = alternating.imag / (2 * np.pi * frequency)
    return float(np.interp(np.log(at), np.log(frequency), values))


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


def measure(folder, header, cells, corner, vcc, vdd, temp, command, date):
    """Run the sweep and the admittance decks, write the tables and the run's record into the
    folder, and return the figures."""
    folder = Path(folder)
    spice.run_deck(sweep_deck(header, cells, vcc, vdd), folder, "sweep")
    volts, v0, pin, gnd, power, vdd_share = rail_split(raw.read_raw(folder / "sweep.raw"))
    conductance = slope(volts, pin, v0)

    spice.run_deck(admittance_deck(header, cells, vcc, vdd, v0), folder, "admittance")
    c_comp = {}
    rows = []
    for code in CODES:
        vectors = raw.read_raw(folder / f"admittance_code{code}.raw")
        frequency, admittance = np.real(vectors["frequency"]), -vectors["i(vpin)"]
        c_comp[code] = capacitance(frequency, admittance, conductance, NYQUIST)
        for point, value in zip(frequency, admittance - conductance):
            rows.append((code, point, value.real, value.imag / (2 * np.pi * point)))

    with open(folder / "pin_iv.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(PIN_COLUMNS)
        for row in zip(volts, pin, gnd, power, vdd_share):
            writer.writerow([f"{value:.9e}" for value in row])
    with open(folder / "admittance.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code", "frequency", "conductance_less_dc", "capacitance"])
        writer.writerows((code, f"{point:.6e}", f"{real:.6e}", f"{cap:.6e}") for code, point, real, cap in rows)

    low, high = -vcc, 2 * vcc
    figures = {
        "open_pin_v": v0,
        "termination_ohm": 1 / conductance,
        **{f"c_comp_code{code}_ff": value * 1e15 for code, value in c_comp.items()},
        "c_comp_least_ff": min(c_comp.values()) * 1e15,
        "c_comp_greatest_ff": max(c_comp.values()) * 1e15,
        "pin_at_minus_vcc_ma": np.interp(low, volts, pin) * 1e3,
        "pin_at_2vcc_ma": np.interp(high, volts, pin) * 1e3,
        "gnd_clamp_at_minus_vcc_ma": np.interp(low, volts, gnd) * 1e3,
        "power_clamp_at_2vcc_ma": np.interp(high, volts, power) * 1e3,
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
        "open_pin_v": v0,
        "conductance_s": conductance,
        "frequency_hz": NYQUIST,
        "c_comp_f": {str(code): value for code, value in c_comp.items()},
        "sweep": [*sweep_limits(vcc), STEP],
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
                      datetime.datetime.now().astimezone().isoformat(timespec="minutes"))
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
