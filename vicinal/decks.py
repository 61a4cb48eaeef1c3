import os
import re
from pathlib import Path

from vicinal import fingers, netlist, picode, tx

ROOT = Path(__file__).resolve().parent.parent
UI = 62.5e-12
CLOCK_PERIOD = 2 * UI
TX_START = 200e-12
CLOCK_START = 100e-12
SETTLE = 2e-9
CLOCK_MIDDLE = -1.05
SUPPLIES = ("vcc", "vdd", "vss", "vtt", "vnext")


class Corner:
    """The corner of one run and the text that every deck of it shares."""

    def __init__(self, name, vcc, vdd, header, cells, folder, lane=None, channel=None):
        self.name = name
        self.vcc = float(vcc)
        self.vdd = float(vdd)
        self.header = header
        self.netlist = cells
        self.folder = Path(folder)
        self.lane = lane if lane is not None else (ROOT / "ip" / "rx_lane.sp").read_text()
        self.channel = channel if channel is not None else (ROOT / "benches" / "parts" / "channel.sp").read_text()
        self.states = {}
        # extracted MOS fingers simulated as part of a multi-finger call
        self.merged_fingers = 0
        self.folder.mkdir(parents=True, exist_ok=True)

    @classmethod
    def from_signoff(cls):
        """The corner that signoff set up for a command bench."""
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VCC",
                                     "SIGNOFF_VDD", "SIGNOFF_DIR") if name not in os.environ]
        if missing:
            raise RuntimeError(f"{', '.join(missing)} not set: run the bench through signoff sim or signoff run")
        cells, merged = fingers.merge_parallel(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
        corner = cls(os.environ["SIGNOFF_CORNER"], os.environ["SIGNOFF_VCC"], os.environ["SIGNOFF_VDD"],
                     Path(os.environ["SIGNOFF_HEADER"]).read_text(), cells, os.environ["SIGNOFF_DIR"])
        corner.merged_fingers = merged
        return corner

    def cells(self):
        return netlist.subcircuits(self.netlist + self.lane)

    def ports(self, cell):
        return self.cells()[cell]["ports"]

    def deck(self, title, body, option=""):
        return f"* {title}\n{self.header}{option}{self.netlist}{rename_supply(body)}\n.end\n"


def rename_supply(body):
    """The deck's top-level vdd net, renamed outside every subcircuit.

    With the header's .param vdd, ngspice's parameter substitution turned the node vdd into a
    separate, undriven node {vdd} inside the cells two levels below the deck, which left the
    CTLE boost drivers and the interpolator's inverters unpowered in the lane.
    """
    lines, inside = [], False
    for line in body.split("\n"):
        keyword = line.split()[0].lower() if line.split() else ""
        if keyword == ".subckt":
            inside = True
        if not inside:
            line = re.sub(r"\bvdd\b", "vdd_supply", line)
        if keyword == ".ends":
            inside = False
        lines.append(line)
    return "\n".join(lines)


def supplies(corner, ports=()):
    """Supply sources. The termination and the next-stage loads get their own at the vcc level,
    so that each current can be told apart from the receiver's."""
    text = f"vvcc vcc 0 {corner.vcc}\nvvdd vdd 0 {corner.vdd}\n"
    if "vtt" in ports:
        text += f"vvtt vtt 0 {corner.vcc}\n"
    if "vnext" in ports:
        text += f"vvnext vnext 0 {corner.vcc}\n"
    return text


def bias(names, supply="vcc"):
    # bench reference currents into each block's ib pin
    return "".join(f"iref_{name} {supply} {name} 100u\n" for name in names)


def transmitter(corner, sent, delay=TX_START):
    return "\n".join(tx.lines(sent, corner.vcc, "tx_p", "tx_n", delay=delay)) + "\n"


def logic_level(node, value, vdd):
    # code bits come from cmos logic, modelled as a 1 kohm driver from vdd or vss
    supply = "vdd" if value else "0"
    return f"vl_{node} {node}_src {supply} 0\nrl_{node} {node}_src {node} 1k\n"


def code_levels(prefix, code):
    quad0, quad1, weights = picode.code_to_bits(code)
    levels = {f"{prefix}quad0": quad0, f"{prefix}quad1": quad1}
    levels.update({f"{prefix}w{index}": weight for index, weight in enumerate(weights)})
    return levels


def boost_levels(stage, code):
    if not 0 <= int(code) <= 7:
        raise ValueError(f"boost code {code} outside 0 to 7")
    return {f"b{stage}_{bit}": (int(code) >> bit) & 1 for bit in range(3)}


def code_sources(prefix, code, vdd):
    return "".join(logic_level(node, value, vdd) for node, value in code_levels(prefix, code).items())


def boost_sources(stage, code, vdd):
    return "".join(logic_level(node, value, vdd) for node, value in boost_levels(stage, code).items())


def boost_alters(code, vdd):
    """Control lines that set both stages' boost sources to code."""
    lines = []
    for stage in (1, 2):
        for node, value in boost_levels(stage, code).items():
            lines.append(f"alter vl_{node} dc = {vdd if value else 0}")
    return lines


def switchable_boost(vdd):
    # sources from vss, so alter can set each level
    text = ""
    for stage in (1, 2):
        for bit in range(3):
            node = f"b{stage}_{bit}"
            text += f"vl_{node} {node}_src 0 dc 0\nrl_{node} {node}_src {node} 1k\n"
    return text


def clock_wave(low, high, delay):
    """One side of an 8 GHz bench clock, rising through the middle at delay.

    It starts at the middle level, because an operating point with the inputs held apart leaves
    one HBT of each pair hotter than the other, and the kit's self-heating takes microseconds
    to even out, which shows as several ps of duty-cycle distortion.
    """
    ramp = 15e-12 / 0.6
    middle = (low + high) / 2
    points = [(0.0, middle), (ramp / 2, high), (UI - ramp / 2, high), (UI + ramp / 2, low),
              (CLOCK_PERIOD - ramp / 2, low), (CLOCK_PERIOD + ramp / 2, high)]
    text = " ".join(f"{time:.4e} {level:.4f}" for time, level in points)
    return f"pwl({text}) r={ramp / 2:.4e} td={delay:.4e}"


def bench_clocks(name_i="cki", name_q="ckq", start=CLOCK_START):
    # 8 GHz i and q at the collector level through 50 ohm, 15 ps edges (20 to 80 %)
    high, low = 0.0, -0.3
    lines = []
    for name, delay in ((name_i, start), (name_q, start + CLOCK_PERIOD / 4)):
        lines.append(f"vs_{name}_p {name}_sp vcc {clock_wave(low, high, delay)}")
        lines.append(f"vs_{name}_n {name}_sn vcc {clock_wave(high, low, delay)}")
        lines.append(f"rs_{name}_p {name}_sp {name}_p 50")
        lines.append(f"rs_{name}_n {name}_sn {name}_n 50")
    return "\n".join(lines) + "\n"


def sampler_clock(name, delay=CLOCK_START, middle=CLOCK_MIDDLE):
    """An 8 GHz clock at the level that the clock buffers give the samplers, through 50 ohm."""
    return (f"vs_{name}_p {name}_sp vcc {clock_wave(middle - 0.15, middle + 0.15, delay)}\n"
            f"vs_{name}_n {name}_sn vcc {clock_wave(middle + 0.15, middle - 0.15, delay)}\n"
            f"rs_{name}_p {name}_sp {name}_p 50\nrs_{name}_n {name}_sn {name}_n 50\n")


def held_clock(name, middle=CLOCK_MIDDLE):
    # a clock held high, for small-signal decks
    return (f"vs_{name}_p {name}_sp vcc {middle + 0.15}\nvs_{name}_n {name}_sn vcc {middle - 0.15}\n"
            f"rs_{name}_p {name}_sp {name}_p 50\nrs_{name}_n {name}_sn {name}_n 50\n")


def code_sequences(prefix, codes, start, dwell, vdd):
    """PWL logic levels that step an interpolator through codes, one every dwell seconds after start."""
    edge = 20e-12
    levels = [list(code_levels(prefix, code).values()) for code in codes]
    names = list(code_levels(prefix, codes[0]))
    text = ""
    for column, node in enumerate(names):
        points = [(0.0, levels[0][column])]
        for step in range(1, len(codes)):
            if levels[step][column] != levels[step - 1][column]:
                points.append((start + step * dwell - edge, levels[step - 1][column]))
                points.append((start + step * dwell, levels[step][column]))
        pwl = " ".join(f"{time:.4e} {vdd if level else 0}" for time, level in points)
        text += f"vl_{node} {node}_src 0 pwl({pwl})\nrl_{node} {node}_src {node} 1k\n"
    return text


def control(analyses, saves, path, extra=""):
    """A control block that saves only the measured vectors and writes them to path."""
    if isinstance(analyses, str):
        analyses = [analyses]
    return (".control\nset num_threads=1\nset filetype=binary\n"
            f"save {' '.join(saves)}\n" + "\n".join(analyses) + f"\n{extra}write {path} {' '.join(saves)}\n.endc\n")


def excerpt(corner, keep, expose=(), name="lane_part"):
    """The lane top cut down to the instances in keep, as subcircuit name, with the lane's own
    wire loads among them. The nets in expose become ports too, so that a bench can drive them.

    A capacitor or resistor of the lane top stays when its nets are all nets of the kept
    instances, so every kept block sees the wire loads it sees in the lane. The ports are the
    lane's ports that the kept lines use, in the lane's order.
    """
    cells = corner.cells()
    top = cells["rx_lane"]
    keep = {item.lower() for item in keep}
    chosen = [line for line in top["lines"] if line.split()[0].lower() in keep]
    found = {line.split()[0].lower() for line in chosen}
    if found != keep:
        raise ValueError(f"the lane top has no instance {', '.join(sorted(keep - found))}")
    nets = set()
    for line in chosen:
        nets.update(pin.lower() for pin in netlist.positional(line.split())[:-1])
    for line in top["lines"]:
        words = line.split()
        if words[0][0].lower() in "cr" and line not in chosen:
            pins = [pin.lower() for pin in netlist.positional(words)[:2]]
            if all(pin in nets or pin in ("0", "vss") for pin in pins):
                chosen.append(line)
    ports = [port for port in top["ports"] if port in nets]
    missing = [net for net in expose if net not in nets]
    if missing:
        raise ValueError(f"the kept instances do not use {', '.join(missing)}")
    ports += [net for net in expose if net not in ports]
    body = f".subckt {name} {' '.join(ports)}\n" + "".join(f"{line}\n" for line in top["params"] + chosen) + f".ends {name}\n"
    return body, ports


def call(name, cell, ports, rename=None):
    """An instance line that joins each port to the net of the same name (vss to ground)."""
    rename = dict({"vss": "0"}, **(rename or {}))
    return f"{name} " + " ".join(rename.get(port, port) for port in ports) + f" {cell}\n"


def code_schedule(prefix, steps, vdd, edge=20e-12):
    """PWL logic levels that hold each code of steps [(time, code), ...] from its time on.

    Every line that changes at a step ramps over edge seconds, ending at the step's time, so
    the units of one step switch together as the logic drives them. The first code holds from 0.
    """
    steps = [(float(time), code) for time, code in steps]
    if not steps:
        raise ValueError("a code schedule needs at least one step")
    times = [time for time, _ in steps]
    if times[0] < 0 or any(later - earlier < edge for earlier, later in zip(times, times[1:])):
        raise ValueError(f"schedule times must start at 0 or later and lie at least {edge:g} s apart")
    if len(steps) > 1 and times[1] < edge:
        raise ValueError("the first change must leave room for its edge")
    levels = [code_levels(prefix, code) for _, code in steps]
    text = ""
    for node in levels[0]:
        points = [(0.0, levels[0][node])]
        for index in range(1, len(steps)):
            if levels[index][node] != levels[index - 1][node]:
                points.append((times[index] - edge, levels[index - 1][node]))
                points.append((times[index], levels[index][node]))
        if len(points) == 1:
            text += f"vl_{node} {node}_src 0 {vdd if points[0][1] else 0}\n"
        else:
            pwl = " ".join(f"{time:.6e} {vdd if level else 0}" for time, level in points)
            text += f"vl_{node} {node}_src 0 pwl({pwl})\n"
        text += f"rl_{node} {node}_src {node} 1k\n"
    return text
