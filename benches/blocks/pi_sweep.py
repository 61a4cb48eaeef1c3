#!/usr/bin/env python3
"""Phase of the pi output against its code, at one corner."""

import argparse
import os
import sys

import numpy

sys.path.insert(0, os.path.abspath(os.path.join(os.path.dirname(__file__), "..", "..")))

from vicinal import picode, spice

PERIOD = 125e-12
SETTLE = 8 * PERIOD
HOLD = 3
SWITCH = 50.0

FOLLOWER = """
.subckt bench_follower in_p in_n out_p out_n vcc vss
xq1 vcc in_p out_p vss npn13G2 Nx=1
xq2 vcc in_n out_n vss npn13G2 Nx=1
i1 out_p vss 1.2m
i2 out_n vss 1.2m
.ends bench_follower
"""


def clock(sign, delay):
    """One side of a bench clock, 0.3 Vpp around vcc - 0.15 V with 15 ps edges.

    It starts from the middle level, because an operating point with the inputs held apart
    leaves one HBT of each pair hotter than the other (the models' self-heating settles over
    microseconds) and the imbalance shows up as several ps of duty-cycle distortion.
    """
    high = "{vcc}" if sign > 0 else "{vcc-0.3}"
    low = "{vcc-0.3}" if sign > 0 else "{vcc}"
    points = [(0, "{vcc-0.15}"), (7.5, high), (55, high), (70, low), (117.5, low), (132.5, high), (180, high)]
    text = " ".join(f"{t}p {v}" for t, v in points)
    return f"pwl({text}) r=55p td={delay * 1e12:.3f}p"


def driver_lines(use_clkbuf):
    """The two clock drivers and the load on the pi output."""
    lines = []
    for name, cell in (("i", "clkbuf"), ("q", "clkbuf")):
        if use_clkbuf:
            lines.append(f"xbuf_{name} src_{name}p src_{name}n {name}_p {name}_n ib_{name} vcc 0 clkbuf")
            lines.append(f"iref_{name} vcc ib_{name} 100u")
        else:
            lines.append(f"xbuf_{name} src_{name}p src_{name}n {name}_p {name}_n vcc 0 bench_follower")
    if use_clkbuf:
        lines.append("xload out_p out_n load_p load_n ib_load vcc 0 clkbuf")
        lines.append("iref_load vcc ib_load 100u")
        lines.append("cw1 out_p 0 20f    $ estimated wire load")
        lines.append("cw2 out_n 0 20f    $ estimated wire load")
    else:
        lines.append("cl1 out_p 0 40f    $ clkbuf input and estimated wire load")
        lines.append("cl2 out_n 0 40f    $ clkbuf input and estimated wire load")
    return lines


def deck(header, cells, codes, use_clkbuf, step, vdd):
    pins = " ".join(f"w{j}" for j in range(32))
    lines = ["* pi phase sweep", header.rstrip(), cells.rstrip()]
    if not use_clkbuf:
        lines.append(FOLLOWER)
    lines += [
        "vcc vcc 0 {vcc}",
        "vdd_supply vdd_supply 0 {vdd}",
        "",
        "* 8 GHz i and q at l1 levels through 50 ohm, q a quarter period later",
    ]
    for name, delay in (("i", 0.0), ("q", PERIOD / 4)):
        for side, sign in (("p", 1), ("n", -1)):
            lines.append(f"v{name}{side} g{name}{side} 0 {clock(sign, delay)}")
            lines.append(f"r{name}{side} g{name}{side} src_{name}{side} 50")
    lines += driver_lines(use_clkbuf)
    lines += ["", "iref vcc ib 100u"]

    # each code holds for HOLD periods after the settling time, then the sweep returns to the first code
    sequence = codes + [codes[0]]
    names = ["quad0", "quad1"] + [f"w{j}" for j in range(32)]
    states = [code_bits(code) for code in sequence]
    for index, name in enumerate(names):
        points = [f"0 {states[0][index] * vdd}"]
        for slot in range(1, len(sequence)):
            if states[slot][index] != states[slot - 1][index]:
                edge = (SETTLE + slot * HOLD * PERIOD) * 1e12 + SWITCH
                points.append(f"{edge:.1f}p {states[slot - 1][index] * vdd}")
                points.append(f"{edge + 20:.1f}p {states[slot][index] * vdd}")
        lines.append(f"v{name} {name} 0 pwl({' '.join(points)})")

    stop = (SETTLE + len(sequence) * HOLD * PERIOD) * 1e12
    lines.append("vpi_cc vcc vcc_pi 0")
    lines.append("vpi_dd vdd_supply vdd_pi 0")
    lines.append(f"xdut i_p i_n q_p q_n quad0 quad1 {pins} out_p out_n ib vcc_pi vdd_pi 0 pi")
    lines += [".option warn=1", ".control", "set num_threads=1",
              f"tran {step}p {stop:.1f}p",
              "let dout = v(out_p) - v(out_n)",
              "let dref = v(i_p) - v(i_n)"]
    for slot, code in enumerate(codes):
        td = (SETTLE + (slot * HOLD + HOLD - 1) * PERIOD) * 1e12 + SWITCH
        lines.append(f"meas tran c{code}_out when dout=0 rise=1 td={td:.1f}p")
        lines.append(f"meas tran c{code}_ref1 when dref=0 rise=1 td={td - PERIOD * 1e12:.1f}p")
        lines.append(f"meas tran c{code}_ref2 when dref=0 rise=2 td={td - PERIOD * 1e12:.1f}p")
    window = f"from={(SETTLE - PERIOD) * 1e12:.1f}p to={SETTLE * 1e12:.1f}p"
    lines += [f"meas tran out_pp pp v(out_p) {window}",
              f"meas tran in_pp pp v(i_p) {window}",
              f"meas tran icc avg i(vpi_cc) {window}",
              f"meas tran idd avg i(vpi_dd) {window}",
              f"meas tran out_cm avg v(out_p) {window}",
              "linearize dout dref",
              "wrdata edges.txt dout dref",
              "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def code_bits(code):
    quad0, quad1, w = picode.code_to_bits(code)
    return [quad0, quad1] + w


def count_edges(values, threshold):
    """Rising crossings of zero with a hysteresis of +-threshold."""
    count = 0
    state = None
    for value in values:
        if value > threshold:
            if state is False:
                count += 1
            state = True
        elif value < -threshold:
            state = False
    return count


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--every", type=int, default=1, help="sweep every n-th code")
    parser.add_argument("--driver", choices=("clkbuf", "follower"), default="clkbuf")
    parser.add_argument("--step", type=float, default=2.0, help="transient step in ps")
    args = parser.parse_args()

    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_VCC", "SIGNOFF_DIR")
               if name not in os.environ]
    if missing:
        raise KeyError(f"{', '.join(missing)} not set: run the bench through signoff sim or signoff run")
    header = open(os.environ["SIGNOFF_HEADER"]).read()
    cells = open(os.environ["SIGNOFF_NETLIST"]).read()
    vdd = float(os.environ["SIGNOFF_VDD"])
    vcc = float(os.environ["SIGNOFF_VCC"])
    folder = os.environ["SIGNOFF_DIR"]

    use_clkbuf = args.driver != "follower"
    if use_clkbuf and ".subckt clkbuf" not in cells.lower():
        raise KeyError("the cells hold no clkbuf; list it in the bench's cell or pass --driver follower")
    codes = list(range(0, picode.CODES, args.every))
    text = deck(header, cells, codes, use_clkbuf, args.step, vdd)
    log = spice.run(text, folder, "pi_sweep")
    found = spice.measures(log)

    phases = []
    for code in codes:
        references = [found[f"c{code}_ref1"], found[f"c{code}_ref2"]]
        phases.append(picode.phase_from_crossings([found[f"c{code}_out"]], references, PERIOD))

    # the sweep turns the phase once round, so the output loses exactly one edge

    table = numpy.loadtxt(os.path.join(folder, "edges.txt"))
    keep = table[:, 0] >= SETTLE
    turns = round(sum(picode.phase_steps(codes, phases)) / 360.0)
    if turns < 1:
        raise ValueError(f"the sweep turned the phase {turns} times, so the code does not delay the clock")
    edge_errors = abs(count_edges(table[keep, 3], 0.05) - count_edges(table[keep, 1], 0.05) - turns)

    steps = picode.phase_steps(codes, phases)
    errors = picode.inl_errors(codes, phases)
    print(f"driver: {'clkbuf' if use_clkbuf else 'bench follower'}")
    for code, phase, error in zip(codes, phases, errors):
        print(f"code {code:3d} phase {phase:8.3f} inl {error:7.3f}")
    print(f"codes_per_period = {len(codes) * args.every / turns:.0f}")
    print(f"codes_swept = {len(codes)}")
    print(f"monotonic_violations = {picode.monotonic_violations(codes, phases)}")
    print(f"inl_deg = {picode.inl_deg(codes, phases):.3f}")
    for boundary in (32, 64, 96, 0):
        if boundary in codes:
            index = codes.index(boundary)
            print(f"step_into_{boundary}_deg = {steps[index - 1]:.3f}")
    print(f"step_min_deg = {min(steps):.3f}")
    print(f"step_max_deg = {max(steps):.3f}")
    print(f"step_mean_deg = {sum(steps) / len(steps):.3f}")
    print(f"edge_errors = {edge_errors}")
    print(f"delay_code{codes[0]}_ps = {phases[0] / 360 * PERIOD * 1e12:.3f}")
    print(f"out_pp_v = {found['out_pp']:.4f}")
    print(f"out_cm_below_vcc_v = {vcc - found['out_cm']:.4f}")
    print(f"in_pp_v = {found['in_pp']:.4f}")
    print(f"icc_ma = {found['icc'] * 1e3:.3f}")
    print(f"idd_ua = {found['idd'] * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, KeyError, ValueError) as error:
        print(f"pi_sweep: {error}", file=sys.stderr)
        sys.exit(1)
