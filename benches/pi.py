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
# the coupling capacitors at the core bases take up the charge of the clocks' start over about
# 0.2 ns, and at ss_hot a part's first code still read 3 degrees late at 1.25 ns
START = 2.5e-9
# with the kit's mismatch models each pair splits its current unevenly at the operating point,
# where the clocks sit at their middle level, so a sample runs as one part after a long start.
# its first code moves by several degrees in the first 0.5 ns and then by 0.3 to 0.4 degrees
# more as the HBTs' self-heating settles over about 5 ns. against a 15 ns start, 10 ns moved
# that code by up to 0.05 degrees and the INL by up to 0.02 in samples 1 and 2 at tt (extracted)
MISMATCH_START = 10e-9
# one period read a code: two periods agreed within 0.08 degrees at every code, and at tt one
# period moved the INL by 0.04 and the largest step by 0.05 degrees
HELD = 1
# a code acts 140 to 270 ps after its step, through the logic's buffer, its route and the unit
# switches, so each code's settling counts from two periods after its step
ACTS = 2
# periods each code settles once it acts. one period earlier, an ordinary code read up to 0.18
# degrees and a quadrant's second code, which waits for the unit that returns to the idle
# emitters, up to 0.07 degrees away (tt, extracted). a quadrant's first code waits for the idle
# side's emitters, which only the 12 uA keeper moves, and still moves 0.15 degrees a period when
# it is read
SETTLE = {0: 7, 1: 3}
SETTLE_OTHER = 1
# 6 ps moved the codes' phases by up to 0.25 degrees at tt
STEP = "4p"
# the stepping run holds each code for STEP_HOLD after STEP_START. against 0.5 ns at tt
# (extracted), 0.375 ns moved the largest probe by 0.7 mV and any probe above 1 V by 3.5 mV,
# and 0.25 ns moved them by 1.5 and 25 mV
STEP_HOLD = 0.375e-9
STEP_START = 1.25e-9
# a quadrant's first code leaves one side with no unit, whose common node only the keeper holds;
# with a 12 uA keeper that node rose for about 8 ns after the code was held, so the first time the
# run meets each of the four such codes it holds it BOUNDARY_HOLD
BOUNDARY_HOLD = 10e-9
SAVES = ["v(out_p)", "v(out_n)", "v(cki_sp)", "v(cki_sn)"]


def part_codes(part, parts=PARTS):
    """The codes of one sweep part: a quadrant, and, when there are other parts, the code below it
    first, so the quadrant change is stepped inside the run and that code is read in two runs."""
    size = picode.CODES // parts
    codes = list(range(part * size, (part + 1) * size))
    return codes if parts == 1 else [(part * size - 1) % picode.CODES] + codes


def settle_periods(code):
    return ACTS + SETTLE.get(code % picode.UNITS, SETTLE_OTHER)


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


def stepping_codes():
    """The codes of the stepping run: the moves that the logic makes, every quadrant change in both
    directions among them.

    Four codes at a time once round the circle with the wrap, as the slip turns both
    interpolators; one code up and one down across each quadrant change, as training moves; and
    a jump in one update from 95 to 0, as the power-on reset makes from any state the code flops
    powered up in, which changes both quadrant bits and 31 units, as many as any jump between
    two codes.
    """
    codes = list(range(0, picode.CODES, 4)) + [0]
    for boundary in (0, 96, 64, 32):
        codes += [(boundary + 1) % picode.CODES, boundary, (boundary - 1) % picode.CODES]
    return codes + [95, 0]


def step_changes(codes):
    """Time of each code change of the stepping run and its stop: every code held STEP_HOLD, the
    first from STEP_START, and the first time of each quadrant's first code BOUNDARY_HOLD."""
    if len(codes) < 2:
        raise ValueError("the stepping run needs at least two codes")
    holds, held_long = [], set()
    for code in codes:
        boundary = code % picode.UNITS == 0 and code not in held_long
        if boundary:
            held_long.add(code)
        holds.append(BOUNDARY_HOLD if boundary else STEP_HOLD)
    changes = [max(STEP_START, holds[0])]
    for hold in holds[1:-1]:
        changes.append(changes[-1] + hold)
    return changes, changes[-1] + holds[-1]


def code_sources(codes, changes, vdd):
    """Code lines from the logic's output buffers, each change's flop edge ending at its time."""
    return decks.code_schedule("d", [(0.0, codes[0])] + list(zip(changes, codes[1:])), vdd) + decks.code_driver_cell()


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


# no .option klu: under it the operating point's gmin stepping reports a singular matrix at ss_hot,
# at ff_cold and in sample 1 at tt, which spice.run rejects, and each retry runs the whole
# transient again for a gain of about 8 %
def control(devices, stop):
    nodes = [f"v({node})" for node in probes.nodes(devices)]
    return (".option warn=1 maxwarns=2\n.control\nset num_threads=1\nset filetype=binary\n"
            f"save {' '.join(sorted(set(SAVES + nodes)))}\n"
            f"tran 1p {stop:.5e} 0 {STEP}\n"
            + probes.probe_lines(devices)
            + f"write pi.raw {' '.join(SAVES)}\n.endc\n")


def probed_deck(corner, codes, changes, stop):
    """The deck body of one run and the thin-oxide devices that its probes read."""
    body = circuit(corner, codes, changes)
    devices = probes.thin_oxide_devices(corner.netlist, netlist.top_level(body))
    if not devices:
        raise ValueError("no thin-oxide device found under the interpolator")
    return body + control(devices, stop), devices


class Part:
    """One ngspice run that steps the interpolator through some of the codes."""

    def __init__(self, corner, index, codes, start=START):
        self.corner, self.codes = corner, codes
        self.folder = corner.folder / f"part{index}"
        changes, self.windows, stop = schedule(codes, HELD, start)
        self.body, self.devices = probed_deck(corner, codes, changes, stop)

    def __call__(self):
        log = opguess.simulate(self.corner, "interpolator phase over its codes", self.body, self.folder, "pi")
        data = raw.read_raw(self.folder / "pi.raw")
        time_axis = np.real(data["time"])
        output = np.real(data["v(out_p)"] - data["v(out_n)"])
        reference = np.real(data["v(cki_sp)"] - data["v(cki_sn)"])
        phases = phase.code_phases(wave.crossings(time_axis, output), wave.crossings(time_axis, reference),
                                   self.codes, self.windows, CLOCK_PERIOD, HELD)
        return phases, probes.breaches(log, spice.measures(log), self.devices)


class Stepping:
    """One ngspice run that moves the codes as the logic does, with every oxide probe."""

    def __init__(self, corner, codes=None):
        self.corner = corner
        self.codes = codes or stepping_codes()
        self.folder = corner.folder / "stepping"
        changes, stop = step_changes(self.codes)
        self.body, self.devices = probed_deck(corner, self.codes, changes, stop)

    def __call__(self):
        log = opguess.simulate(self.corner, "interpolator oxide while its codes move", self.body, self.folder, "pi")
        measured = spice.measures(log)
        return probes.breaches(log, measured, self.devices), probes.worst_oxide(measured, self.devices)


def main():
    argparse.ArgumentParser(description="interpolator phase, INL and steps over all 128 codes").parse_args()
    corner = decks.Corner.from_signoff()
    # the drawn interpolator's own configuration lists it alone, and its clock buffers, which are
    # not drawn, come from their schematic as bench parts
    if "clkbuf" not in netlist.subcircuits(corner.netlist):
        corner.netlist += (ROOT / "ip" / "clkbuf.sp").read_text()
    if "pi" not in netlist.subcircuits(corner.netlist):
        raise KeyError("the netlist holds no pi")

    stepping = None
    if os.environ.get("SIGNOFF_SEED"):
        parts = [Part(corner, 0, part_codes(0, 1), MISMATCH_START)]
    else:
        parts = [Part(corner, index, part_codes(index)) for index in range(PARTS)]
        stepping = Stepping(corner)
    # the sweep's parts one at a time beside the stepping run, so a whole run's lane runs keep
    # their cores
    sweep = spice.run_all([lambda: spice.run_all(parts, workers=1)] + ([stepping] if stepping else []), workers=2)
    runs, breaches = [], set()
    for part, (found, over) in zip(parts, sweep[0]):
        runs.append((part.codes, found))
        breaches |= over

    # every figure takes a code's reading from the run in which it is not the first code
    if len(runs) == 1:
        (codes, phases), joins = runs[0], {}
    else:
        codes, phases, joins = phase.joined(runs)

    errors = picode.inl_errors(codes, phases)
    steps = picode.phase_steps(codes, phases)
    for code, value, error, step in zip(codes, phases, errors, steps):
        print(f"code {code:3d} phase {value:8.3f} inl {error:7.3f} step {step:7.3f}")
    for name, value in phase.figures(codes, phases).items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")
    for code, difference in joins.items():
        print(f"join code {code:3d} first reading minus inside reading {difference:7.3f}")
    if joins:
        largest, code = phase.largest_join(joins)
        print(f"join_difference_deg = {largest:.3f}")
        print(f"join_difference_code = {code}")
    for code, step in phase.quadrant_steps(runs).items():
        print(f"quadrant_step_from_{(code - 1) % picode.CODES}_deg = {step:.3f}")
    print(f"extracted_fingers_merged = {corner.merged_fingers}")
    print(f"thin_oxide_devices_probed = {len(parts[0].devices)}")
    if stepping:
        over, worst = sweep[1]
        for name, kind in sorted(over):
            print(f"stepping breach {name} {kind}")
        print(f"step_codes = {len(stepping.codes)}")
        print(f"step_worst at {worst[1]} {worst[2]}")
        print(f"step_worst_v = {worst[0]:.4f}")
        print(f"step_soa_warnings = {len(over)}")
        breaches |= over
    print(f"soa_warnings = {len(breaches)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, RuntimeError, ValueError, KeyError, OSError) as error:
        print(f"pi: {error}", file=sys.stderr)
        sys.exit(1)
