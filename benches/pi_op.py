#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from vicinal import decks, netlist, raw, spice

LIMIT = 1.32
THIN_OXIDE = ("sg13_lv_nmos", "sg13_lv_pmos")
HBT = ("npn13g2", "npn13g2l", "npn13g2v")

# clock input held at the bench clock's levels (collector level of 0 and -0.3 V from vcc),
# or at its crossing, where the pair's idle side is least cut off
CLOCK_STATES = {"high": (0.0, -0.3), "low": (-0.3, 0.0), "crossing": (-0.15, -0.15)}
QUADRANTS = [(0, 0), (1, 0), (1, 1), (0, 1)]
WEIGHTS = (0, 16, 32)
# the specification holds each supply within 5 % from -40 to 105 C, so every corner's process and
# supplies are judged at both ends of that range as well as at the corner's own temperature
TEMPERATURE_ENDS = (-40.0, 105.0)
# the datasheet's supply order brings vdd up before vcc and takes it down after, so the one state
# with a supply missing is vdd alone: vcc, the bias references and the clocks at 0 V, the codes
# still driven by the logic
VDD_ONLY_WEIGHTS = (0, 32)


def devices(text, top):
    """(name, kind, flattened pins) of every thin-oxide MOS and HBT below the top-level lines."""
    cells = netlist.subcircuits(text)
    found = []

    def visit(lines, path, nodes):
        for line in lines:
            words = line.split()
            if not words[0].lower().startswith("x"):
                continue
            positional = [word.lower() for word in words[1:] if "=" not in word]
            target = positional[-1]
            pins = [nodes.get(pin, f"{path}{pin}") for pin in positional[:-1]]
            name = f"{path}{words[0].lower()}"
            if target in THIN_OXIDE:
                if len(pins) != 4:
                    raise ValueError(f"{name} has {len(pins)} pins, not d g s b")
                found.append((name, "mos", pins))
            elif target in HBT:
                if len(pins) < 3:
                    raise ValueError(f"{name} has {len(pins)} pins, not c b e")
                found.append((name, "hbt", pins[:3]))
            elif target in cells:
                visit(cells[target]["lines"], f"{name}.", dict(zip(cells[target]["ports"], pins)))

    visit(netlist.logical_lines(top), "", {"0": "0", "gnd": "0"})
    return found


def voltage(volts, node):
    if node == "0":
        return 0.0
    if node not in volts:
        raise KeyError(f"node {node} is missing from the operating point")
    return float(volts[node])


def mos_stress(pins, volts):
    drain, gate, source, body = (voltage(volts, pin) for pin in pins)
    return {"vgs": abs(gate - source), "vgd": abs(gate - drain), "vds": abs(drain - source),
            "vgb": abs(gate - body)}


def hbt_vce(pins, volts):
    collector, _, emitter = (voltage(volts, pin) for pin in pins)
    return collector - emitter


def judge(states, found, limit=LIMIT):
    """Worst thin-oxide probe, its breaches over limit and the worst HBT Vce over named operating points."""
    if not states:
        raise ValueError("no operating point to judge")
    if not any(kind == "mos" for _, kind, _ in found) or not any(kind == "hbt" for _, kind, _ in found):
        raise ValueError("the device list lacks thin-oxide MOS or HBTs")
    worst = {"mos": (-1.0, None), "hbt": (-1e9, None)}
    breaches = []
    for state, volts in states:
        for name, kind, pins in found:
            if kind == "mos":
                for probe, value in mos_stress(pins, volts).items():
                    if value > limit:
                        breaches.append((state, name, probe, value))
                    if value > worst["mos"][0]:
                        worst["mos"] = (value, (state, name, probe))
            else:
                value = hbt_vce(pins, volts)
                if value > worst["hbt"][0]:
                    worst["hbt"] = (value, (state, name, "vce"))
    return worst["mos"], breaches, worst["hbt"]


def node_voltages(vectors):
    """Node voltages of one operating point plot, keyed as the deck names the nodes."""
    volts = {}
    for name, values in vectors.items():
        if len(values) != 1:
            raise ValueError(f"vector {name} holds {len(values)} values, not one operating point")
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        if name.startswith("i(") or name.endswith("#branch"):
            continue
        volts[name] = float(values[0])
    return volts


def state_list():
    """(name, quad0, quad1, weight, i clock, q clock, vcc on) of every state judged at one temperature."""
    states = []
    for quadrant, (quad0, quad1) in enumerate(QUADRANTS):
        for weight in WEIGHTS:
            for level_i in CLOCK_STATES:
                for level_q in CLOCK_STATES:
                    states.append((f"q{quadrant}_w{weight}_i{level_i}_q{level_q}", quad0, quad1, weight, level_i, level_q,
                                   True))
    for quadrant, (quad0, quad1) in enumerate(QUADRANTS):
        for weight in VDD_ONLY_WEIGHTS:
            states.append((f"vdd_only_q{quadrant}_w{weight}", quad0, quad1, weight, None, None, False))
    return states


def temperatures(own):
    """The corner's own temperature and both ends of the specification's range, each once."""
    return sorted({float(own), *TEMPERATURE_ENDS})


def at_temperature(header, temp):
    """The corner header with its one .temp line set to temp."""
    lines = header.split("\n")
    found = [index for index, line in enumerate(lines) if line.strip().lower().startswith(".temp")]
    if len(found) != 1:
        raise ValueError(f"the corner header holds {len(found)} .temp lines, not one")
    lines[found[0]] = f".temp {temp:g}"
    return "\n".join(lines)


def corner_temperature(header):
    for line in header.split("\n"):
        if line.strip().lower().startswith(".temp"):
            return float(line.split()[1])
    raise ValueError("the corner header holds no .temp line")


def deck_body():
    pins = " ".join(["wlow"] * 16 + ["whigh"] * 16)
    lines = [
        "vcc vcc 0 {vcc}",
        "vdd_supply vdd_supply 0 {vdd}",
        "iref_i vcc ib_i 100u",
        "iref_q vcc ib_q 100u",
        "iref_pi vcc ib_pi 100u",
        "iref_load vcc ib_load 100u",
        "",
        "* clock inputs through 50 ohm",
    ]
    for name in ("i", "q"):
        for side in ("p", "n"):
            lines.append(f"vs_{name}{side} s_{name}{side} vcc 0")
            lines.append(f"rs_{name}{side} s_{name}{side} src_{name}{side} 50")
        lines.append(f"xbuf_{name} src_{name}p src_{name}n {name}_p {name}_n ib_{name} vcc 0 clkbuf")
    lines += ["", "* code bits from cmos logic through 1 kohm, the weight in two halves"]
    for name in ("quad0", "quad1", "wlow", "whigh"):
        lines.append(f"vl_{name} l_{name} 0 0")
        lines.append(f"rl_{name} l_{name} {name} 1k")
    lines += [
        "",
        f"xdut i_p i_n q_p q_n quad0 quad1 {pins} out_p out_n ib_pi vcc vdd_supply 0 pi",
        "xload out_p out_n load_p load_n ib_load vcc 0 clkbuf",
        "cwire_p out_p 0 20f",
        "cwire_n out_n 0 20f",
        "",
    ]
    return "\n".join(lines)


def control(states, vdd, vcc):
    # the first newton pass meets a singular matrix at ss_hot before gmin stepping converges, and
    # the run would read as failed, so every operating point starts from gmin stepping
    lines = [".option noopiter", ".control", "set num_threads=1", "set filetype=binary"]
    powered = True
    for index, (_, quad0, quad1, weight, level_i, level_q, vcc_on) in enumerate(states):
        if vcc_on != powered:
            lines.append(f"alter vcc dc = {vcc if vcc_on else 0}")
            for name in ("i", "q", "pi", "load"):
                lines.append(f"alter iref_{name} dc = {100e-6 if vcc_on else 0}")
            powered = vcc_on
        for name, level in (("i", level_i), ("q", level_q)):
            plus, minus = CLOCK_STATES[level] if vcc_on else (0.0, 0.0)
            lines.append(f"alter vs_{name}p dc = {plus}")
            lines.append(f"alter vs_{name}n dc = {minus}")
        bits = {"quad0": quad0, "quad1": quad1, "wlow": weight >= 16, "whigh": weight >= 32}
        for name, bit in bits.items():
            lines.append(f"alter vl_{name} dc = {vdd if bit else 0}")
        lines.append("op")
        lines.append(f"write op{index}.raw all")
        lines.append("destroy all")
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def main():
    argparse.ArgumentParser(description="interpolator operating points over quadrants, weights and clock levels").parse_args()
    corner = decks.Corner.from_signoff()
    header, cells, vdd, folder = corner.header, corner.netlist, corner.vdd, corner.folder

    states = state_list()
    body = deck_body()
    found = devices(cells, body)
    points = []
    for temp in temperatures(corner_temperature(header)):
        text = (f"* interpolator operating points at {temp:g} C\n{at_temperature(header, temp)}{cells}\n{body}\n"
                f"{control(states, vdd, corner.vcc)}")
        run_folder = folder / f"t{temp:g}"
        spice.run(text, run_folder, "pi_op")
        for index, (name, *_) in enumerate(states):
            points.append((f"t{temp:g}_{name}", node_voltages(raw.read_raw(run_folder / f"op{index}.raw"))))

    (mos_value, mos_where), breaches, (vce_value, vce_where) = judge(points, found)
    for state, name, probe, value in breaches:
        print(f"breach {state} {name} {probe} {value:.3f}")
    print(f"operating_points = {len(points)}")
    print(f"temperatures = {len(points) // len(states)}")
    print(f"extracted_fingers_merged = {corner.merged_fingers}")
    print(f"thin_oxide_devices = {sum(1 for _, kind, _ in found if kind == 'mos')}")
    print(f"hbt_devices = {sum(1 for _, kind, _ in found if kind == 'hbt')}")
    print(f"thin_oxide_worst at {mos_where[0]} {mos_where[1]} {mos_where[2]}")
    print(f"thin_oxide_worst_v = {mos_value:.4f}")
    print(f"thin_oxide_breaches = {len(breaches)}")
    print(f"hbt_vce_worst at {vce_where[0]} {vce_where[1]}")
    print(f"hbt_vce_worst_v = {vce_value:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, RuntimeError, ValueError, KeyError) as error:
        print(f"pi_op: {error}", file=sys.stderr)
        sys.exit(1)
