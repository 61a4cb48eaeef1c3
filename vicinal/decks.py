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
SUPPLIES = ("vcc", "vdd", "vss", "vtt", "vnext", "vnextd")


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
    if "vnextd" in ports:
        text += f"vvnextd vnextd 0 {corner.vdd}\n"
    return text


def bias(names, supply="vcc"):
    # bench reference currents into each block's ib pin
    return "".join(f"iref_{name} {supply} {name} 100u\n" for name in names)


# second demux rank and the 1 GHz cells behind the lane's outputs, as placed in silicon
SECOND_RANK = tuple(f"xr2_{index}" for index in range(4))
THIRD_RANK = tuple(f"xr3_{index}{half}" for index in range(4) for half in range(2))
CK2G_CELLS = ("xdiv3",) + SECOND_RANK
CK1G_CELLS = THIRD_RANK + ("xrdecim", "xrclk")
CK2G_TRUNK_UM = 150
CK1G_TRUNK_UM = 300
SLICE_INPUT = 4e-15
SLICE_CLOCK_GATE = 3e-15
LOGIC_CLOCK_ROOT = 5e-15
SLICES = 18


# the clock input stages that stand in for the second and third ranks, the decimator and c2c_clk
# on the lane's clocks in the lane runs
CLOCK_LOADS = ROOT / "benches" / "parts" / "clock_loads.sp"
# a dmx12_2ma data pin a side, the bases of two latches' data devices with the cell's own data
# wire: 16.4, 18.3 and 14.8 fF at tt, ss_hot and ff_cold (benches/blocks/clock_loads.sp)
DMX12_2MA_DATA_INPUT = 16e-15


def second_rank(prefix="r", clock_stages=False):
    """The cells that the 4 Gb/s outputs, ck2g and ck1g drive in silicon, on supplies of their own.

    The second rank takes d4g0..3 on the inverted 2 GHz clock, the third rank each second-rank
    output on ck1g, the decimator e4g0..3 on ck1g, and c2c_clk ck1g. The third rank's and the
    decimator's outputs carry the slices' inputs, and c2c_clk's outputs the slices' clock gates,
    as capacitors. c2c_clk is held in reset, so its counter rests in a decided state.

    With clock_stages, every cell is its clock input stage alone (CLOCK_LOADS): the second and
    third ranks and c2c_clk on the clocks, each d4g output into a second-rank data pin as a
    capacitor, and the decimator with its whole input filters on e4g0..3. The outputs between
    the cells then do not exist.
    """
    if clock_stages:
        return CLOCK_LOADS.read_text() + _clock_stages(prefix)
    lines = ["* second rank on the inverted 2 GHz clock"]
    names = []
    for index in range(4):
        names.append(f"ib{prefix}2_{index}")
        lines.append(f"x{prefix}2_{index} d4g{index}_p d4g{index}_n ck2g_n ck2g_p {prefix}2{index}q0_p {prefix}2{index}q0_n "
                     f"{prefix}2{index}q1_p {prefix}2{index}q1_n ib{prefix}2_{index} vnext 0 dmx12_2ma")
    second = [f"{prefix}2{index}q{half}" for index in range(4) for half in range(2)]
    third = []
    lines.append("* third rank on the 1 GHz clock")
    for index in range(4):
        for half in range(2):
            source = f"{prefix}2{index}q{half}"
            output = f"{prefix}3{index}{half}"
            names.append(f"ib{prefix}3_{index}{half}")
            lines.append(f"x{prefix}3_{index}{half} {source}_p {source}_n ck1g_p ck1g_n {output}q0_p {output}q0_n "
                         f"{output}q1_p {output}q1_n ib{prefix}3_{index}{half} vnext 0 dmx12_2ma")
            third += [f"{output}q0", f"{output}q1"]
    names.append(f"ib{prefix}decim")
    lines.append(f"x{prefix}decim e4g0_p e4g0_n e4g1_p e4g1_n e4g2_p e4g2_n e4g3_p e4g3_n ck1g_p ck1g_n "
                 f"{prefix}k0_p {prefix}k0_n {prefix}k1_p {prefix}k1_n ib{prefix}decim vnext 0 decim")
    lines.append(f"vl_{prefix}rst {prefix}rst_src 0 0")
    lines.append(f"rl_{prefix}rst {prefix}rst_src {prefix}rst_n 1k")
    lines.append(f"x{prefix}clk ck1g_p ck1g_n {prefix}rst_n {prefix}ck1g {prefix}ck250 vnext vnextd 0 c2c_clk")

    lines.append("* routes between the cells")
    sliced = third + [f"{prefix}k0", f"{prefix}k1"]
    for net in second + sliced:
        for side in "pn":
            lines.append(f"cw_{net}_{side} {net}_{side} 0 {100 * ROUTE_F_PER_UM * 1e15:.4g}f $ wire, 100 um")
    lines += _trunks(prefix)

    lines.append("* slice inputs, one follower base each, and the slices' clock gates")
    for net in sliced:
        for side in "pn":
            lines.append(f"cs_{net}_{side} {net}_{side} 0 {SLICE_INPUT * 1e15:.4g}f")
    lines.append(f"cg_{prefix}ck1g {prefix}ck1g 0 {SLICES * SLICE_CLOCK_GATE * 1e15:.4g}f")
    lines.append(f"cg_{prefix}ck250 {prefix}ck250 0 {(SLICES * SLICE_CLOCK_GATE + LOGIC_CLOCK_ROOT) * 1e15:.4g}f")
    return "\n".join(lines) + "\n" + bias(names, supply="vnext")


def _trunks(prefix):
    lines = ["* clock trunks along the second rank and along the third rank, decimator and c2c_clk"]
    for net, length in (("ck2g", CK2G_TRUNK_UM), ("ck1g", CK1G_TRUNK_UM)):
        for side in "pn":
            lines.append(f"cw_{prefix}{net}_{side} {net}_{side} 0 {length * ROUTE_F_PER_UM * 1e15:.4g}f $ wire, {length} um")
    return lines


def _clock_stages(prefix):
    """Every cell behind the lane's outputs as its clock input stage, on the same pins and routes."""
    names = []
    lines = ["* second rank's clock input stages on the inverted 2 GHz clock, and its data pins"]
    for index in range(4):
        names.append(f"ib{prefix}2_{index}")
        lines.append(f"x{prefix}2_{index} ck2g_n ck2g_p ib{prefix}2_{index} vnext 0 dmx12_2ma_clock")
        for side in "pn":
            lines.append(f"cd_{prefix}2_{index}_{side} d4g{index}_{side} 0 {DMX12_2MA_DATA_INPUT * 1e15:.4g}f")
    lines.append("* third rank's clock input stages on the 1 GHz clock")
    for index in range(4):
        for half in range(2):
            names.append(f"ib{prefix}3_{index}{half}")
            lines.append(f"x{prefix}3_{index}{half} ck1g_p ck1g_n ib{prefix}3_{index}{half} vnext 0 dmx12_2ma_clock")
    lines.append("* the decimator's clock input stage behind its whole input filters, and c2c_clk's")
    names.append(f"ib{prefix}decim")
    lines.append(f"x{prefix}decim e4g0_p e4g0_n e4g1_p e4g1_n e4g2_p e4g2_n e4g3_p e4g3_n ck1g_p ck1g_n "
                 f"ib{prefix}decim vnext 0 decim_clock")
    lines.append(f"x{prefix}clk ck1g_p ck1g_n vnext vnextd 0 c2c_clk_clock")
    lines += _trunks(prefix)
    return "\n".join(lines) + "\n" + bias(names, supply="vnext")


def transmitter(corner, sent, delay=TX_START):
    return "\n".join(tx.lines(sent, corner.vcc, "tx_p", "tx_n", delay=delay)) + "\n"


def logic_level(node, value, vdd):
    # a code bit that the logic holds: its driver at rest is about 1 kohm to vdd or vss
    supply = "vdd" if value else "0"
    return f"vl_{node} {node}_src {supply} 0\nrl_{node} {node}_src {node} 1k\n"


# a code line that moves comes from the logic's output buffer, the kit's sg13g2_buf_2, whose
# input is the flop's own edge, along a Metal3 route of ROUTE_UM from the logic
CODE_DRIVER = "sg13g2_buf_2"
FLOP_EDGE = 50e-12
ROUTE_UM = 200
# 0.18 fF/um as the lane top's routes; 0.103 ohm/sq at the 0.2 um minimum width of the kit's
# technology LEF
ROUTE_F_PER_UM = 0.18e-15
ROUTE_OHM_PER_UM = 0.103 / 0.2


def kit_cell(name, pdk_root=None):
    """The transistor subcircuit of one of the kit's standard cells, from the kit's own netlist."""
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set, so the kit's standard cells cannot be read")
    path = Path(root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    text = path.read_text()
    match = re.search(rf"^\.subckt {re.escape(name)}\s.*?^\.ends\b[^\n]*$", text, re.M | re.S | re.I)
    if not match:
        raise KeyError(f"the kit's standard-cell netlist has no {name}")
    return match.group(0) + "\n"


def code_driver_cell():
    return kit_cell(CODE_DRIVER)


def driven_line(node, points, vdd):
    """One code line. points is [(time, level), ...] with the level as 0 or 1; the flop's edge
    ends at each time. A line that never changes is the driver at rest; one that changes runs
    through the logic's output buffer and its route."""
    levels = [level for _, level in points]
    if len(set(levels)) == 1:
        return logic_level(node, levels[0], vdd)
    pwl = [(0.0, levels[0])]
    for (_, before), (time, level) in zip(points, points[1:]):
        if level != before:
            pwl += [(time - FLOP_EDGE, before), (time, level)]
    text = " ".join(f"{time:.6e} {vdd if level else 0}" for time, level in pwl)
    resistance = ROUTE_UM * ROUTE_OHM_PER_UM
    capacitance = ROUTE_UM * ROUTE_F_PER_UM
    start = vdd if levels[0] else 0
    # without a guess on the buffer's nodes the interpolator's operating point at ss_hot met a
    # singular matrix
    return (f".nodeset v({node}_src)={start} v({node}_drv)={start} v({node})={start}\n"
            f"vl_{node} {node}_src 0 pwl({text})\n"
            f"xdrv_{node} {node}_drv {node}_src vdd 0 {CODE_DRIVER}\n"
            f"rw_{node} {node}_drv {node} {resistance:.0f}  $ route, {ROUTE_UM} um\n"
            f"cw_{node} {node} 0 {capacitance * 1e15:.0f}f  $ route, {ROUTE_UM} um\n")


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
    """Code lines that step an interpolator through codes, one every dwell seconds after start."""
    return code_schedule(prefix, [(0.0, codes[0])] + [(start + step * dwell, code)
                                                      for step, code in enumerate(codes) if step], vdd)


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


def code_schedule(prefix, steps, vdd, edge=FLOP_EDGE):
    """Code lines that hold each code of steps [(time, code), ...] from its time on.

    Every line that changes at a step has its flop's edge end at the step's time, so the units
    of one step switch together as the logic drives them. The first code holds from 0.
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
    return "".join(driven_line(node, [(time, level[node]) for time, level in zip(times, levels)], vdd)
                   for node in levels[0])
