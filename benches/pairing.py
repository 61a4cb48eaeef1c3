#!/usr/bin/env python3
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from vicinal import pairing, prbs, raw, spice, wave

WINDOW = 250e-12
RAMP = 30e-12
WINDOWS = 124
STOP = 26.5e-9
FIRST_LOAD = 8e-9

# windows by which the edge streams run ahead of the data; a copy set to 4 sends every edge
# one 1 GHz period early and must fail
EDGE_SHIFT = 0

# times after each 4 GHz i rising crossing (at k x 250 ps) at which the streams behind the 4 GHz q
# clock and behind the inverted i clock change, as the first dmx12 and the first divider give
# them at each corner, read from the deck benches/parts/pairing_timing.sp run by hand at that
# corner; they must be read again when div2 or dmx12 changes
PHASES = {
    "tt": (76.6e-12, 137.4e-12),
    "ss_hot": (78.9e-12, 139.5e-12),
    "ss_cold": (77.8e-12, 138.4e-12),
    "ff_cold": (74.4e-12, 135.6e-12),
}
BEHIND_Q = ("d4g0", "d4g1", "e4g0", "e4g1")

# frame position carried by each data slice, and the third-rank output that feeds it
DATA_SLICES = {0: "y0q0", 1: "y2q0", 10: "y1q1", 11: "y3q1"}


def source_lines(name, values, first):
    lines = []
    for side, high, low in (("p", 0.0, -0.3), ("n", -0.3, 0.0)):
        points = pairing.pwl(values, first, WINDOW, RAMP, high, low)
        words = [f"{time * 1e12:.1f}p {level:g}" for time, level in points]
        text = ""
        rows = []
        for word in words:
            if len(text) + len(word) > 90:
                rows.append(text)
                text = word
            else:
                text = f"{text} {word}".strip()
        rows.append(text)
        body = "\n+ ".join(rows)
        lines.append(f"v{name}{side} {name}{side}_src vcc pwl({body})")
        lines.append(f"r{name}{side} {name}{side}_src {name}_{side} 300")
        lines.append(f"cw{name}{side} {name}_{side} 0 18f ; 4 Gb/s route, 100 um")
    return lines


def deck(header, cells, sequence, phases):
    change_q, change_i = phases
    lines = ["edge pairing through the demux tree", f".include {header}", f".include {cells}", ""]
    lines += [
        "* supplies and references ramp up from zero, because the operating point of so many",
        "* bistable stages does not converge",
        "vcc vcc 0 pwl(0 0 1n {vcc})",
        "vdd vdd 0 pwl(0 0 1n {vdd})",
        *[f"iref{k} vcc ib{k} pwl(0 0 1n 100u)" for k in range(9)],
        "* the dividers' references start at 1 mA for 2 ns, because 100 uA alone takes about 15 ns to",
        "* charge the gates of their thick-oxide tails and followers",
        *[f"iref{k} vcc ib{k} pwl(0 0 0.5n 1m 2.6n 1m 2.8n 100u)" for k in (9, 10)],
        *[f"iref{k} vcc ib{k} pwl(0 0 1n 100u)" for k in range(11, 15)],
        "",
        "* clock level one vbe under the cml levels, as behind a divider's followers",
        "vl1 l1 0 pwl(0 0 1n {vcc-0.15})",
        "xqf vcc l1 ckcm 0 npn13G2 Nx=2",
        "rcm ckcm 0 330",
        "",
        "* 4 GHz i clock as the first divider gives it, one vbe under vcc, 0.6 Vppd, 60 ps edges",
        "* (20 to 80 %), 50 ohm a side, rising through zero at k x 250 ps",
        "xqf4 vcc vcc c4cm 0 npn13G2 Nx=2",
        "rc4cm c4cm 0 330",
        "vc4p c4p_src c4cm pulse(-0.15 0.15 200p 100p 100p 25p 250p)",
        "vc4n c4cm c4n_src pulse(-0.15 0.15 200p 100p 100p 25p 250p)",
        "rc4p c4p_src c4i_p 50",
        "rc4n c4n_src c4i_n 50",
        "cwc4p c4i_p 0 36f ; route, 200 um",
        "cwc4n c4i_n 0 36f ; route, 200 um",
        "",
        "* the second and third dividers make ck2g and ck1g, loaded as in silicon",
        "xdiv2 c4i_p c4i_n ck2g_p ck2g_n c2q_p c2q_n ib9 vcc 0 div2",
        "xdiv3 ck2g_p ck2g_n ck1g_p ck1g_n c1q_p c1q_n ib10 vcc 0 div2",
        "cwc2p ck2g_p 0 18f ; route out of the lane, 100 um",
        "cwc2n ck2g_n 0 18f ; route out of the lane, 100 um",
        "cwt2p ck2g_p 0 27f ; trunk along the second rank, 150 um",
        "cwt2n ck2g_n 0 27f ; trunk along the second rank, 150 um",
        "cwc1p ck1g_p 0 18f ; route out of the lane, 100 um",
        "cwc1n ck1g_n 0 18f ; route out of the lane, 100 um",
        "cwt1p ck1g_p 0 54f ; trunk along the third rank, decimator and c2c_clk, 300 um",
        "cwt1n ck1g_n 0 54f ; trunk along the third rank, decimator and c2c_clk, 300 um",
        "",
        "* 4 Gb/s streams from one PRBS7 sequence, vcc to vcc - 0.3 V behind 300 ohm, 18 ps edges",
    ]
    for name in ("d4g0", "d4g1", "d4g2", "d4g3", "e4g0", "e4g1", "e4g2", "e4g3"):
        shift = EDGE_SHIFT if name.startswith("e") else 0
        values = pairing.stream(sequence, name, WINDOWS, shift)
        lines += source_lines(name, values, change_q if name in BEHIND_Q else change_i)
    lines += [
        "",
        "* second rank on the inverted 2 GHz clock, so its outputs change half a 1 GHz bit away",
        "* from the edges of the 1 GHz clock",
        "xx0 d4g0_p d4g0_n ck2g_n ck2g_p x0q0_p x0q0_n x0q1_p x0q1_n ib0 vcc 0 dmx12_2ma",
        "xx2 d4g2_p d4g2_n ck2g_n ck2g_p x2q0_p x2q0_n x2q1_p x2q1_n ib1 vcc 0 dmx12_2ma",
        "xx1 d4g1_p d4g1_n ck2g_n ck2g_p x1q0_p x1q0_n x1q1_p x1q1_n ib2 vcc 0 dmx12_2ma",
        "xx3 d4g3_p d4g3_n ck2g_n ck2g_p x3q0_p x3q0_n x3q1_p x3q1_n ib3 vcc 0 dmx12_2ma",
        "",
        "* third rank on the 1 GHz clock, the cells on each second-rank q0",
        "xy0 x0q0_p x0q0_n ck1g_p ck1g_n y0q0_p y0q0_n y0q1_p y0q1_n ib4 vcc 0 dmx12_2ma",
        "xy2 x2q0_p x2q0_n ck1g_p ck1g_n y2q0_p y2q0_n y2q1_p y2q1_n ib5 vcc 0 dmx12_2ma",
        "xy1 x1q0_p x1q0_n ck1g_p ck1g_n y1q0_p y1q0_n y1q1_p y1q1_n ib6 vcc 0 dmx12_2ma",
        "xy3 x3q0_p x3q0_n ck1g_p ck1g_n y3q0_p y3q0_n y3q1_p y3q1_n ib7 vcc 0 dmx12_2ma",
        "* and on each second-rank q1, whose outputs feed slices left out",
        "xz0 x0q1_p x0q1_n ck1g_p ck1g_n z0q0_p z0q0_n z0q1_p z0q1_n ib11 vcc 0 dmx12_2ma",
        "xz2 x2q1_p x2q1_n ck1g_p ck1g_n z2q0_p z2q0_n z2q1_p z2q1_n ib12 vcc 0 dmx12_2ma",
        "xz1 x1q1_p x1q1_n ck1g_p ck1g_n z1q0_p z1q0_n z1q1_p z1q1_n ib13 vcc 0 dmx12_2ma",
        "xz3 x3q1_p x3q1_n ck1g_p ck1g_n z3q0_p z3q0_n z3q1_p z3q1_n ib14 vcc 0 dmx12_2ma",
        "",
        "xdecim e4g0_p e4g0_n e4g1_p e4g1_n e4g2_p e4g2_n e4g3_p e4g3_n ck1g_p ck1g_n "
        "k0_p k0_n k1_p k1_n ib8 vcc 0 decim",
        "",
        "* routes between the cells, 100 um each",
    ]
    routed = [f"{rank}{k}q{q}" for rank in "xyz" for k in (0, 1, 2, 3) for q in (0, 1)] + ["k0", "k1"]
    for net in routed:
        lines += [f"cw{net}p {net}_p 0 18f", f"cw{net}n {net}_n 0 18f"]
    lines += [
        "",
        "* outputs whose slice is left out: an estimated 4 fF for a slice input (one follower base)",
    ]
    for net in ["y0q1", "y2q1", "y1q0", "y3q0"] + [f"z{k}q{q}" for k in (0, 1, 2, 3) for q in (0, 1)]:
        lines += [f"cl{net}p {net}_p 0 4f", f"cl{net}n {net}_n 0 4f"]
    lines += [
        "",
        "* cmos clocks, reset released between clock edges",
        "vrst rst_n 0 pwl(0 0 3.2n 0 3.3n {vdd})",
        "xclk ck1g_p ck1g_n rst_n ck1g ck250 vcc vdd 0 c2c_clk",
        "cgck1g ck1g 0 36f ; estimated gate load of the 12 slices left out",
        "cgck250 ck250 0 41f ; estimated gate load of the 12 slices left out and the logic's clock root",
        "",
        "* slices: four data positions of the frame and the two kept edges",
    ]
    slices = [(f"s{position}", net) for position, net in DATA_SLICES.items()] + [("se0", "k0"), ("se1", "k1")]
    for name, net in slices:
        lines.append(f"x{name} {net}_p {net}_n ck1g ck250 {name}q0 {name}q1 {name}q2 {name}q3 vcc vdd 0 c2c_slice")
        for q in range(4):
            lines.append(f"c{name}q{q} {name}q{q} 0 32f ; route to the logic, 150 um, and a 5 fF gate")
    saved = ["v(ck250)"] + [f"v({name}q{q})" for name, _ in slices for q in range(4)]
    lines += [
        "",
        ".option warn=1",
        f".tran 4p {STOP * 1e9:.1f}n uic",
        ".control",
        "set num_threads=1",
        "run",
        f"write pairing.raw {' '.join(saved)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def groups(vectors, vdd):
    """Data bits (g, k) and kept edges (g, j) at the slice outputs, read mid-way between ck250
    rising edges, group 0 being the first loaded after FIRST_LOAD."""
    time = vectors["time"]
    loads = wave.crossings(time, vectors["v(ck250)"] - vdd / 2, 0.0, +1)
    loads = [load for load in loads if load >= FIRST_LOAD and load + 2e-9 <= time[-1]]
    if len(loads) < 4:
        raise RuntimeError(f"only {len(loads)} ck250 loads after {FIRST_LOAD * 1e9:g} ns, at least 4 are needed")
    data, edges = {}, {}
    for group, load in enumerate(loads):
        instant = [load + 2e-9]
        for frame in range(4):
            for position in DATA_SLICES:
                bit = wave.decide(time, vectors[f"v(s{position}q{frame})"] - vdd / 2, instant)[0]
                data[(group, 16 * frame + position)] = bit
            edges[(group, 2 * frame)] = wave.decide(time, vectors[f"v(se0q{frame})"] - vdd / 2, instant)[0]
            edges[(group, 2 * frame + 1)] = wave.decide(time, vectors[f"v(se1q{frame})"] - vdd / 2, instant)[0]
    return data, edges


def main():
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER")
               if name not in os.environ]
    if missing:
        raise SystemExit(f"{', '.join(missing)} not set: run the bench through signoff sim or signoff run")
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ["SIGNOFF_CORNER"]
    if corner not in PHASES:
        raise SystemExit(f"no clock phases are known for corner {corner}")
    sequence = prbs.prbs7(127)

    spice.run(deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], sequence, PHASES[corner]), folder, "pairing")
    vectors = raw.read_raw(folder / "pairing.raw")
    data, edges = groups(vectors, vdd)
    try:
        start = pairing.align(data, sequence)
    except ValueError as error:
        print(f"alignment = fail, {error}")
        print(f"pairing_errors = {len(edges)}")
        print(f"edges_checked = {len(edges)}")
        print(f"data_errors = {len(data)}")
        return 1
    errors, checked = pairing.pairing_errors(edges, sequence, start)
    print(f"alignment_bit = {start}")
    print(f"pairing_errors = {errors}")
    print(f"edges_checked = {checked}")
    print("data_errors = 0")
    return 0


if __name__ == "__main__":
    sys.exit(main())
