#!/usr/bin/env python3
import argparse
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from vicinal import decks, netlist, opguess, phase, picode, probes, raw, spice, wave
from vicinal.decks import CLOCK_PERIOD

# off the critical path of a whole run, so the lane runs take the cores first
spice.NICENESS = 10

PARTS = 4
START = 1.25e-9
# with the kit's mismatch models each pair splits its current unevenly at the operating point,
# where the clocks sit at their middle level, and the HBTs' self-heating then drifts the phase by
# up to 10 degrees over a 5 ns time constant, so a sample runs as one part after a long start
MISMATCH_START = 15e-9
HELD = 2
# periods each code settles after its change: a quadrant's first code waits for the idle side's
# emitters, which only the 12 uA keeper moves, and the next code for the unit that returns to them
SETTLE = {0: 7, 1: 3}
SETTLE_OTHER = 1
STEP = "4p"
CODE_EDGE = 20e-12
SAVES = ["v(out_p)", "v(out_n)", "v(cki_sp)", "v(cki_sn)"]


def part_codes(part, parts=PARTS):
    size = picode.CODES // parts
    return list(range(part * size, (part + 1) * size))


def settle_periods(code):
    return SETTLE.get(code % picode.UNITS, SETTLE_OTHER)


def schedule(codes, held=HELD, start=START):
    """Start of each code change, the (begin, end) of each code's held periods, and the stop time.

    The first code is held from the operating point, and its settling time is the start.
    """
    changes, windows = [], []
    end = start
    for index, code in enumerate(codes):
        if index == 0:
            begin = start - held * CLOCK_PERIOD
        else:
            changes.append(end)
            begin = end + settle_periods(code) * CLOCK_PERIOD
        end = begin + held * CLOCK_PERIOD
        windows.append((begin, end))
    return changes, windows, end


def code_sources(codes, changes, vdd):
    """Code lines from 1 kohm cmos drivers, each change a 20 ps ramp starting at its time."""
    levels = [list(decks.code_levels("d", code).values()) for code in codes]
    names = list(decks.code_levels("d", codes[0]))
    text = ""
    for column, node in enumerate(names):
        points = [(0.0, levels[0][column])]
        for index, change in enumerate(changes, start=1):
            if levels[index][column] != levels[index - 1][column]:
                points += [(change, levels[index - 1][column]), (change + CODE_EDGE, levels[index][column])]
        pwl = " ".join(f"{time:.5e} {vdd if level else 0}" for time, level in points)
        text += f"vl_{node} {node}_src 0 pwl({pwl})\nrl_{node} {node}_src {node} 1k\n"
    return text


def circuit(corner, codes, changes):
    pins = " ".join(f"dw{index}" for index in range(picode.UNITS))
    lines = [
        decks.supplies(corner),
        decks.bench_clocks(),
        "* clock buffers as in the lane, one pair for the interpolator",
        "xbufi cki_p cki_n pi_ip pi_in ib_bufi vcc 0 clkbuf",
        "xbufq ckq_p ckq_n pi_qp pi_qn ib_bufq vcc 0 clkbuf",
        "cw_pi_ip pi_ip 0 10.8f  $ wire, 60 um",
        "cw_pi_in pi_in 0 10.8f  $ wire, 60 um",
        "cw_pi_qp pi_qp 0 10.8f  $ wire, 60 um",
        "cw_pi_qn pi_qn 0 10.8f  $ wire, 60 um",
        "",
        f"xpi pi_ip pi_in pi_qp pi_qn dquad0 dquad1 {pins} out_p out_n ib_pi vcc vdd 0 pi",
        "",
        "* output buffer as the load, and the sampler clock route behind it",
        "cw_out_p out_p 0 7.2f  $ wire, 40 um",
        "cw_out_n out_n 0 7.2f  $ wire, 40 um",
        "xload out_p out_n load_p load_n ib_load vcc 0 clkbuf",
        "cw_load_p load_p 0 27f  $ wire, 150 um",
        "cw_load_n load_n 0 27f  $ wire, 150 um",
        "",
        decks.bias(["ib_bufi", "ib_bufq", "ib_pi", "ib_load"]),
        code_sources(codes, changes, corner.vdd),
    ]
    return "\n".join(lines) + "\n"


def control(devices, stop):
    nodes = [f"v({node})" for node in probes.nodes(devices)]
    return (".option warn=1 maxwarns=2\n.control\nset num_threads=1\nset filetype=binary\n"
            f"save {' '.join(sorted(set(SAVES + nodes)))}\n"
            f"tran 1p {stop:.5e} 0 {STEP}\n"
            + probes.probe_lines(devices)
            + f"write pi.raw {' '.join(SAVES)}\n.endc\n")


class Part:
    """One ngspice run that steps the interpolator through some of the codes."""

    def __init__(self, corner, index, codes, start=START):
        self.corner, self.codes = corner, codes
        self.folder = corner.folder / f"part{index}"
        changes, self.windows, stop = schedule(codes, HELD, start)
        body = circuit(corner, codes, changes)
        self.devices = probes.thin_oxide_devices(corner.netlist, netlist.top_level(body))
        if not self.devices:
            raise ValueError("no thin-oxide device found under the interpolator")
        self.body = body + control(self.devices, stop)

    def __call__(self):
        log = opguess.simulate(self.corner, "interpolator phase over its codes", self.body, self.folder, "pi")
        data = raw.read_raw(self.folder / "pi.raw")
        time_axis = np.real(data["time"])
        output = np.real(data["v(out_p)"] - data["v(out_n)"])
        reference = np.real(data["v(cki_sp)"] - data["v(cki_sn)"])
        phases = phase.code_phases(wave.crossings(time_axis, output), wave.crossings(time_axis, reference),
                                   self.codes, self.windows, CLOCK_PERIOD, HELD)
        return phases, probes.breaches(log, spice.measures(log), self.devices)


def main():
    argparse.ArgumentParser(description="interpolator phase, INL and steps over all 128 codes").parse_args()
    corner = decks.Corner.from_signoff()
    # the drawn interpolator's own configuration lists it alone, and its clock buffers, which are
    # not drawn, come from their schematic as bench parts
    if "clkbuf" not in netlist.subcircuits(corner.netlist):
        corner.netlist += (ROOT / "ip" / "clkbuf.sp").read_text()
    if "pi" not in netlist.subcircuits(corner.netlist):
        raise KeyError("the netlist holds no pi")

    if os.environ.get("SIGNOFF_SEED"):
        parts = [Part(corner, 0, part_codes(0, 1), MISMATCH_START)]
    else:
        parts = [Part(corner, index, part_codes(index)) for index in range(PARTS)]
    # one part at a time, so a whole run's lane runs keep their cores
    results = spice.run_all(parts, workers=1)
    codes, phases, breaches = [], [], set()
    for part, (found, over) in zip(parts, results):
        codes += part.codes
        phases += found
        breaches |= over

    errors = picode.inl_errors(codes, phases)
    steps = picode.phase_steps(codes, phases)
    for code, value, error, step in zip(codes, phases, errors, steps):
        print(f"code {code:3d} phase {value:8.3f} inl {error:7.3f} step {step:7.3f}")
    for name, value in phase.figures(codes, phases).items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"extracted_fingers_merged = {corner.merged_fingers}")
    print(f"thin_oxide_devices_probed = {len(parts[0].devices)}")
    print(f"soa_warnings = {len(breaches)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, RuntimeError, ValueError, KeyError, OSError) as error:
        print(f"pi: {error}", file=sys.stderr)
        sys.exit(1)
