#!/usr/bin/env python3
import argparse
import os
import re
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np

from vicinal import bits, eye, netlist, picode, prbs, raw, spice, tx, wave

UI = 62.5e-12
CLOCK_PERIOD = 2 * UI
PRE_ROLL = 100
COUNTED_GROUPS = 128
TX_START = 200e-12
CLOCK_START = 100e-12
SETTLE = 2e-9
LEAVES = ["rx_term", "ctle", "clkbuf", "pi", "sampler", "div2", "dmx12"]
SOA_LIMIT = 1.32
# codes 0 to 2 leave the eye nearly closed at every corner, so the sweep starts at 3
BOOST_CODES = range(3, 8)

# The operating point of the larger decks sometimes fails when the kit's hbt self-heating node
# goes to NaN in the first newton steps. Which remedy works differs from deck to deck, so each
# deck is tried with the plain solver, then with 1 nS of gmin (far below any current that
# matters here), then with an operating point found by a 1 us transient in 1 ns steps.
OPERATING_POINT = ["", ".option gmin=1e-9\n", ".control\noptran 0 0 0 1n 1u 0\n.endc\n"]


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


class Corner:
    """What one run needs to know of its corner, from signoff or from the command line."""

    def __init__(self, args):
        if "SIGNOFF_HEADER" in os.environ:
            self.name = os.environ["SIGNOFF_CORNER"]
            self.vcc = float(os.environ["SIGNOFF_VCC"])
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
            self.folder = Path(os.environ["SIGNOFF_DIR"])
        else:
            self.name = args.corner
            table = spice.corners()[self.name]
            self.vcc = float(table["params"]["vcc"])
            self.vdd = float(table["vdd"])
            self.header = spice.header(self.name)
            source = ROOT / ("benches/behavioural" if args.behavioural else "ip")
            files = [source / f"{leaf}.sp" for leaf in LEAVES]
            if args.behavioural:
                files.insert(0, source / "latch.sp")
            self.netlist = "".join(path.read_text() for path in files)
            suffix = ".behavioural" if args.behavioural else ""
            self.folder = ROOT / "build" / "lane" / f"{self.name}{suffix}"
        self.folder.mkdir(parents=True, exist_ok=True)
        self.lane = (ROOT / "ip" / "rx_lane.sp").read_text()
        self.channel = (ROOT / "benches" / "parts" / "channel.sp").read_text()

        self.behavioural = bool(getattr(args, "behavioural", False)) and "SIGNOFF_HEADER" not in os.environ
        self.states = {}

    def deck(self, title, body, attempt=0):
        body = rename_supply(body)
        return f"* {title}\n{self.header}{OPERATING_POINT[attempt]}{self.netlist}{body}\n.end\n"

    def simulate(self, title, body, folder, name):
        """Run a deck, retrying the operating point with the next remedy when it fails."""
        for attempt in range(len(OPERATING_POINT)):
            try:
                return spice.run(self.deck(title, body, attempt), folder, name)
            except spice.SpiceError:
                log = (Path(folder) / f"{name}.log")
                text = log.read_text() if log.exists() else ""
                if "operating point could not be simulated" not in text or attempt == len(OPERATING_POINT) - 1:
                    raise
                print(f"{name}: operating point failed, trying remedy {attempt + 1}", file=sys.stderr)


def supplies(corner):
    return f"vvcc vcc 0 {corner.vcc}\nvvdd vdd 0 {corner.vdd}\n"


def bias(names):
    # bench reference currents into each block's ib pin
    return "".join(f"iref_{name} vcc {name} 100u\n" for name in names)


def transmitter(corner, sent):
    return "\n".join(tx.lines(sent, corner.vcc, "tx_p", "tx_n", delay=TX_START)) + "\n"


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
    return {f"b{stage}_{bit}": (code >> bit) & 1 for bit in range(3)}


def code_sources(prefix, code, vdd):
    quad0, quad1, weights = picode.code_to_bits(code)
    text = logic_level(f"{prefix}quad0", quad0, vdd) + logic_level(f"{prefix}quad1", quad1, vdd)
    for index, weight in enumerate(weights):
        text += logic_level(f"{prefix}w{index}", weight, vdd)
    return text


def boost_sources(stage, code, vdd):
    return "".join(logic_level(f"b{stage}_{bit}", (code >> bit) & 1, vdd) for bit in range(3))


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


def bench_clocks(corner, name_i="cki", name_q="ckq"):
    # 8 GHz i and q at the collector level through 50 ohm, 15 ps edges (20 to 80 %)
    high, low = 0.0, -0.3
    lines = []
    for name, delay in ((name_i, CLOCK_START), (name_q, CLOCK_START + CLOCK_PERIOD / 4)):
        lines.append(f"vs_{name}_p {name}_sp vcc {clock_wave(low, high, delay)}")
        lines.append(f"vs_{name}_n {name}_sn vcc {clock_wave(high, low, delay)}")
        lines.append(f"rs_{name}_p {name}_sp {name}_p 50")
        lines.append(f"rs_{name}_n {name}_sn {name}_n 50")
    return "\n".join(lines) + "\n"


def clock_reference():
    """Time of the bench i clock's first rising crossing, which the phases are measured from."""
    return CLOCK_START


def write_vectors(names, path):
    return f"write {path} " + " ".join(names)


def control(tran, saves, path, extra=""):
    return (".control\nset num_threads=1\nset filetype=binary\n"
            f"save {' '.join(saves)}\n{tran}\n{extra}{write_vectors(saves, path)}\n.endc\n")


def frontend_eye(corner, boost, sent):
    """Eye at the sampler input for one boost code, from the front end alone, loaded by four samplers."""
    folder = corner.folder / f"frontend_b{boost}"
    pattern = transmitter(corner, sent)
    # the load samplers run on a bench clock, as in the lane
    middle = -1.05
    body = corner.channel + supplies(corner) + pattern + f"""
xch tx_p tx_n pad_p pad_n 0 channel
xterm pad_p pad_n rin_p rin_n vcc 0 rx_term
xctle1 rin_p rin_n c1_p c1_n b1_0 b1_1 b1_2 ib1 vcc vdd 0 ctle
xctle2 c1_p c1_n smp_p smp_n b2_0 b2_1 b2_2 ib2 vcc vdd 0 ctle
vck_p ck_sp vcc {clock_wave(middle - 0.15, middle + 0.15, CLOCK_START)}
vck_n ck_sn vcc {clock_wave(middle + 0.15, middle - 0.15, CLOCK_START)}
rck_p ck_sp ck_p 50
rck_n ck_sn ck_n 50
"""
    for index in range(4):
        body += f"xs{index} smp_p smp_n ck_p ck_n q{index}_p q{index}_n ibs{index} vcc 0 sampler\n"
    body += bias(["ib1", "ib2"] + [f"ibs{index}" for index in range(4)])
    body += boost_sources(1, boost, corner.vdd) + boost_sources(2, boost, corner.vdd)
    body += nodesets(corner, body, {**boost_levels(1, boost), **boost_levels(2, boost)}, corner.states)
    stop = TX_START + (len(sent) + 4) * UI
    body += control(f"tran 1p {stop:.4e} 0 2p", ["v(smp_p)", "v(smp_n)"], "frontend.raw")
    corner.simulate(f"front end, boost {boost}", body, folder, "frontend")
    data = raw.read_raw(folder / "frontend.raw")
    return data["time"], data["v(smp_p)"] - data["v(smp_n)"]


def eye_centre(time_axis, values, sent, first, count):
    """Phase in one UI, after TX_START, of the widest inner opening, and its height."""
    phases = np.arange(0.0, UI, 1e-12)
    heights = np.array(eye.eye_scan(time_axis, values, TX_START + first * UI, UI, count, sent[:127], phases))
    best = int(np.argmax(heights))
    return phases[best], heights[best]


def code_sequences(prefix, codes, start, dwell, vdd):
    """PWL logic levels that step an interpolator through codes, one every dwell seconds after start."""
    edge = 20e-12
    bits = [picode.code_to_bits(code) for code in codes]
    names = [f"{prefix}quad0", f"{prefix}quad1"] + [f"{prefix}w{index}" for index in range(32)]
    levels = [[quad0, quad1] + list(weights) for quad0, quad1, weights in bits]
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


def clock_phases(corner, codes):
    """Delay of the data clock's rising crossing at the samplers from the bench i clock, for each code.

    The codes are stepped in one transient, each held for four clock periods, and the last two
    rising crossings of each dwell are measured.
    """
    folder = corner.folder / "clock"
    dwell = 4 * CLOCK_PERIOD
    body = supplies(corner) + bench_clocks(corner) + """
xcbi cki_p cki_n pi_p pi_n ibci vcc 0 clkbuf
xcbq ckq_p ckq_n pq_p pq_n ibcq vcc 0 clkbuf
xpi pi_p pi_n pq_p pq_n dquad0 dquad1 """ + " ".join(f"dw{j}" for j in range(32)) + """ po_p po_n ibpi vcc vdd 0 pi
xcbd po_p po_n ckd_p ckd_n ibcd vcc 0 clkbuf
xs0 smp_p smp_n ckd_p ckd_n s0_p s0_n ibs0 vcc 0 sampler
xs1 smp_p smp_n ckd_n ckd_p s1_p s1_n ibs1 vcc 0 sampler
xdiv ckd_p ckd_n c4i_p c4i_n c4q_p c4q_n ibdv vcc 0 div2
vsmp_p smp_p vcc -0.1
vsmp_n smp_n vcc -0.2
"""

    body += bias(["ibci", "ibcq", "ibpi", "ibcd", "ibs0", "ibs1", "ibdv"])
    # the first code gets a longer start so the buffers and the pi settle from the operating point
    start = SETTLE
    stop = start + len(codes) * dwell
    body += code_sequences("d", codes, start, dwell, corner.vdd)
    body += nodesets(corner, body, code_levels("d", codes[0]), corner.states)
    body += control(f"tran 1p {stop:.4e} 0 1p", ["v(ckd_p)", "v(ckd_n)"], "clock.raw")
    corner.simulate("data clock against code", body, folder, "clock")
    data = raw.read_raw(folder / "clock.raw")
    rising = wave.crossings(data["time"], data["v(ckd_p)"] - data["v(ckd_n)"], 0.0, +1)
    delays = []
    for index, code in enumerate(codes):
        begin = start + index * dwell + 2 * CLOCK_PERIOD
        settled = rising[(rising > begin) & (rising < start + (index + 1) * dwell)]
        if not 1 <= len(settled) <= 3:
            raise RuntimeError(f"code {code}: {len(settled)} data clock edges in the measuring window")
        delays.append(float(np.angle(np.mean(np.exp(2j * np.pi * (settled - clock_reference()) / CLOCK_PERIOD)))
                            / (2 * np.pi) * CLOCK_PERIOD % CLOCK_PERIOD))
    return np.array(delays)


def aperture_pass(corner, offsets, name):
    """Captured level for each data step offset from the clock crossing at the sampler's pins."""
    folder = corner.folder / name
    clock_mid = -1.05
    crossing = SETTLE
    body = supplies(corner)
    # the clock runs from the start, so the latches settle before the measured edge
    first = crossing - CLOCK_PERIOD * np.floor((crossing - CLOCK_START) / CLOCK_PERIOD)
    body += (f"vck_p ckp_s vcc {clock_wave(clock_mid - 0.15, clock_mid + 0.15, first)}\n"
             f"vck_n ckn_s vcc {clock_wave(clock_mid + 0.15, clock_mid - 0.15, first)}\n"
             "rck_p ckp_s ck_p 50\nrck_n ckn_s ck_n 50\n")
    data_edge = 20e-12 / 0.6
    level, half = -0.15, 0.05
    for index, offset in enumerate(offsets):
        begin = crossing + offset - data_edge / 2
        body += (f"vd{index}_p d{index}_sp vcc pwl(0 {level - half} {begin:.4e} {level - half} {begin + data_edge:.4e} {level + half})\n"
                 f"vd{index}_n d{index}_sn vcc pwl(0 {level + half} {begin:.4e} {level + half} {begin + data_edge:.4e} {level - half})\n"
                 f"rd{index}_p d{index}_sp d{index}_p 50\nrd{index}_n d{index}_sn d{index}_n 50\n"
                 f"xs{index} d{index}_p d{index}_n ck_p ck_n q{index}_p q{index}_n ibs{index} vcc 0 sampler\n")
    body += bias([f"ibs{index}" for index in range(len(offsets))])
    saves = ["v(ck_p)", "v(ck_n)"] + [f"v(q{index}_{side})" for index in range(len(offsets)) for side in "pn"]
    body += nodesets(corner, body, {}, corner.states)
    body += control(f"tran 0.5p {crossing + 60e-12:.4e} 0 1p", saves, "aperture.raw")
    corner.simulate("sampler aperture", body, folder, "aperture")
    data = raw.read_raw(folder / "aperture.raw")
    rising = wave.crossings(data["time"], data["v(ck_p)"] - data["v(ck_n)"], 0.0, +1)
    pins = rising[np.argmin(np.abs(rising - crossing))]
    captured = np.array([data[f"v(q{index}_p)"][-1] - data[f"v(q{index}_n)"][-1] for index in range(len(offsets))])
    return captured, pins - crossing


def aperture(corner):
    """Time from the clock crossing at the sampler's pins to its effective sampling instant.

    A data step of 200 mVppd is placed at offsets around the clock crossing in a coarse pass,
    then in a fine pass around the flip, and the last offset still captured counts.
    """
    def flip(offsets, captured):
        ones = captured > 0
        flips = np.nonzero(ones[:-1] & ~ones[1:])[0]
        if len(flips) != 1 or not ones[0] or ones[-1]:
            raise RuntimeError(f"sampler aperture: captured levels {np.round(captured, 3).tolist()} do not flip once")
        return offsets[flips[0]], offsets[flips[0] + 1]

    coarse = np.arange(-24e-12, 25e-12, 3e-12)
    captured, pin_delay = aperture_pass(corner, coarse, "aperture_coarse")
    early, late = flip(coarse, captured)
    # the fine pass overlaps its neighbours by a coarse step, because a latch that only just
    # resolved in one deck can miss in the other; its flip, if clean, refines the coarse one
    fine = np.linspace(early - 3e-12, late + 3e-12, 19)
    captured, fine_delay = aperture_pass(corner, fine, "aperture_fine")
    try:
        early, late = flip(fine, captured)
        pin_delay = fine_delay
    except RuntimeError as error:
        print(f"aperture: fine pass kept the coarse flip ({error})", file=sys.stderr)
    return (early + late) / 2 - pin_delay


def choose_code(delays, codes, target):
    """The data code whose clock crossing lands closest to target, modulo one UI."""
    every = np.arange(128)
    unwrapped = np.unwrap(np.asarray(delays) / CLOCK_PERIOD * 2 * np.pi) / (2 * np.pi) * CLOCK_PERIOD
    closed = np.append(unwrapped, unwrapped[0] + CLOCK_PERIOD)
    axis = np.append(codes, codes[0] + 128)
    delay = np.interp(every, axis, closed)
    error = (delay - target + UI / 2) % UI - UI / 2
    best = int(np.argmin(np.abs(error)))
    return best, float(error[best]), delay


def thin_oxide_probes(corner):
    """Nodes of every thin-oxide MOS in the lane, as flattened names, for the bench's own overstress probes."""
    cells = netlist.subcircuits(corner.netlist + corner.lane)
    devices = []

    def walk(cell, path, nodes):
        for line in cells[cell]["lines"]:
            words = line.split()
            name = words[0].lower()
            positional = [word for word in words[1:] if "=" not in word]
            target = positional[-1].lower()
            pins = [nodes.get(pin.lower(), f"{path}{pin.lower()}") for pin in positional[:-1]]
            if target in ("sg13_lv_nmos", "sg13_lv_pmos"):
                devices.append((f"{path}{name}", pins[0], pins[1], pins[2]))
            elif target in cells:
                walk(target, f"{path}{name}.", dict(zip(cells[target]["ports"], pins)))

    top = {port: port for port in cells["rx_lane"]["ports"]}
    top["vss"] = "0"
    walk("rx_lane", "xlane.", top)
    return devices


def probe_lines(devices):
    lines = []
    for index, (_, drain, gate, source) in enumerate(devices):
        def node(name):
            return "0" if name == "0" else f"v({name})"
        lines.append(f"let p = abs({node(drain)} - {node(source)})")
        lines.append(f"meas tran mosvds{index} max p")
        lines.append(f"let p = abs({node(gate)} - {node(source)})")
        lines.append(f"meas tran mosvgs{index} max p")
    return "\n".join(lines) + "\n"


# input pins of each leaf block and the level each one is held at for the block's own
# operating point; other pins are outputs, supplies or the bias input
DATA_PINS = {"pad_p": 0.1, "pad_n": -0.1, "in_p": 0.05, "in_n": -0.05, "d_p": 0.05, "d_n": -0.05}
CLOCK_PINS = {"ck_p": 0.15, "ck_n": -0.15, "i_p": 0.15, "i_n": -0.15, "q_p": 0.15, "q_n": -0.15}
CLOCKED = {"pi", "sampler", "div2", "dmx12"}
CODE_PIN = re.compile(r"^(b[0-2]|quad[01]|w[0-9]+)$")


def is_clock_input(cell, port):
    # the sampler's q pins are its outputs, the interpolator's its q clock
    return cell in CLOCKED and port in CLOCK_PINS and not (cell == "sampler" and port in ("q_p", "q_n"))


def leaf_instances(corner, body):
    """(path, cell, nets) of every leaf block in a deck body, inside rx_lane too."""
    cells = netlist.subcircuits(corner.netlist + corner.lane)
    found = []

    def visit(lines, path, nodes):
        for line in lines:
            words = line.split()
            if not words[0].lower().startswith("x"):
                continue
            positional = [word for word in words[1:] if "=" not in word]
            target = positional[-1].lower()
            nets = [nodes.get(pin.lower(), f"{path}{pin.lower()}") for pin in positional[:-1]]
            name = f"{path}{words[0].lower()}"
            if target in LEAVES:
                found.append((name, target, nets))
            elif target == "rx_lane":
                visit(cells[target]["lines"], f"{name}.", dict(zip(cells[target]["ports"], nets)))

    top, inside = [], False
    for line in netlist.logical_lines(body):
        keyword = line.split()[0].lower()
        if keyword == ".subckt":
            inside = True
        elif keyword == ".ends":
            inside = False
        elif not inside and not keyword.startswith("."):
            top.append(line)
    visit(top, "", {})
    return found


def block_state(corner, cell, codes, cache):
    """Node voltages of one leaf block at its own operating point, with its inputs decided."""
    key = (cell, tuple(sorted(codes.items())))
    if key in cache:
        return cache[key]
    ports = netlist.subcircuits(corner.netlist)[cell]["ports"]
    body = supplies(corner) + "iref ib_src ib 100u\nvib ib_src vcc 0\n"
    for port in ports:
        if port in DATA_PINS:
            body += f"vin_{port} {port} vcc {-0.2 + DATA_PINS[port]}\n"
        elif is_clock_input(cell, port):
            body += f"vin_{port} {port} vcc {-1.05 + CLOCK_PINS[port]}\n"
        elif CODE_PIN.match(port):
            body += f"vin_{port} {port} {'vdd' if codes.get(port) else '0'} 0\n"
    mapping = {port: port for port in ports}
    mapping["vss"] = "0"
    body += "xdut " + " ".join(mapping[port] for port in ports) + f" {cell}\n"
    body += ".control\nset num_threads=1\nset filetype=binary\nop\nwrite state.raw all\n.endc\n"
    name = f"{cell}_" + "".join(str(codes[pin]) for pin in sorted(codes)) if codes else cell
    folder = corner.folder / "states" / name
    corner.simulate(f"operating point of {cell}", body, folder, "state")
    data = raw.read_raw(folder / "state.raw")
    state = {}
    for vector, values in data.items():
        match = re.fullmatch(r"v\((.+)\)", vector) or re.fullmatch(r"([^()]+)", vector)
        if match and not vector.startswith("i("):
            state[match.group(1)] = float(values[0])
    cache[key] = state
    return state


def nodesets(corner, body, levels, cache):
    """Initial guesses for every node of every leaf block, from each block's own operating point.

    The large decks' operating point fails from the default guess of zero (the kit's HBT
    self-heating node goes to NaN), and converges from a guess near the solution. The
    behavioural stand-ins need none.
    """
    if corner.behavioural:
        return ""
    guesses = {}
    later = []
    for path, cell, nets in leaf_instances(corner, body):
        ports = netlist.subcircuits(corner.netlist)[cell]["ports"]
        codes = {port: levels[net] for port, net in zip(ports, nets) if CODE_PIN.match(port) and net in levels}
        state = block_state(corner, cell, codes, cache)
        for node, value in state.items():
            if node.startswith("xdut."):
                guesses[f"{path}.{node[5:]}"] = value
        for port, net in zip(ports, nets):
            if net in ("0", "vcc", "vdd") or port in ("vcc", "vdd", "vss", "ib") or CODE_PIN.match(port):
                continue
            if port not in DATA_PINS and not is_clock_input(cell, port):
                guesses.setdefault(net, state.get(port, corner.vcc - 0.15))
            else:
                later.append((net, state.get(port)))
    for net, value in later:
        if value is not None:
            guesses.setdefault(net, value)
    return "".join(f".nodeset v({node})={value:.6g}\n" for node, value in sorted(guesses.items()))


def lane_run(corner, sent, boost, code, count_bits):
    folder = corner.folder / "lane"
    edge_code = (code + 32) % 128
    ports = cell_ports(corner, "rx_lane")
    mapping = {port: port for port in ports}
    mapping["vss"] = "0"
    ib_pins = [port for port in ports if port.startswith("ib_")]
    body = corner.channel + corner.lane + supplies(corner) + bench_clocks(corner)
    body += ".option warn=1 maxwarns=20\n"
    body += transmitter(corner, sent)
    body += "xch tx_p tx_n pad_p pad_n 0 channel\n"
    body += "xlane " + " ".join(mapping[port] for port in ports) + " rx_lane\n"
    body += bias(ib_pins + [f"ibn{index}" for index in range(8)])
    body += code_sources("d", code, corner.vdd) + code_sources("e", edge_code, corner.vdd)
    body += boost_sources(1, boost, corner.vdd) + boost_sources(2, boost, corner.vdd)
    levels = {**code_levels("d", code), **code_levels("e", edge_code), **boost_levels(1, boost), **boost_levels(2, boost)}

    # next-stage demux cells as the real load of every 4 Gb/s output
    outputs = [f"d4g{index}" for index in range(4)] + [f"e4g{index}" for index in range(4)]
    for index, name in enumerate(outputs):
        body += (f"xnext{index} {name}_p {name}_n ck2g_p ck2g_n n{index}a_p n{index}a_n "
                 f"n{index}b_p n{index}b_n ibn{index} vcc 0 dmx12\n")
    body += nodesets(corner, body, levels, corner.states)

    devices = thin_oxide_probes(corner)
    saves = ["v(xlane.smp_p)", "v(xlane.smp_n)", "v(xlane.ckd_p)", "v(xlane.ckd_n)", "i(vvcc)", "i(vvdd)"]
    saves += [f"v({name}_{side})" for name in outputs[:4] + ["ck2g"] for side in "pn"]
    probed = sorted({node for device in devices for node in device[1:] if node != "0"})
    stop = TX_START + len(sent) * UI
    text = ".control\nset num_threads=1\nset filetype=binary\n"
    text += "save " + " ".join(sorted(set(saves + [f"v({node})" for node in probed]))) + "\n"
    text += f"tran 1p {stop:.4e} 0 2p\n"
    text += probe_lines(devices)
    text += "write lane.raw " + " ".join(saves) + "\n.endc\n"
    log = corner.simulate("receiver lane, pads to the 4 Gb/s outputs", body + text, folder, "lane")
    data = raw.read_raw(folder / "lane.raw")
    return data, log, devices


def cell_ports(corner, name):
    return netlist.subcircuits(corner.netlist + corner.lane)[name]["ports"]


def decide_outputs(data, start, stop):
    """Bits of the four data outputs at every edge of the 2 GHz clock that the next stage uses.

    The next demux stage captures all four outputs on both edges of ck2g, so the bench decides
    them there too, and a word is whatever that stage would see.
    """
    time_axis = data["time"]
    clock = data["v(ck2g_p)"] - data["v(ck2g_n)"]
    instants = np.sort(np.concatenate([wave.crossings(time_axis, clock, 0.0, +1),
                                       wave.crossings(time_axis, clock, 0.0, -1)]))
    instants = instants[(instants > start) & (instants < stop)]
    if len(instants) < 2 or np.any(np.abs(np.diff(instants) - 4 * UI) > UI / 2):
        raise RuntimeError(f"the 2 GHz clock does not toggle every {4 * UI * 1e12:.0f} ps in the counted window")
    outputs = [data[f"v(d4g{index}_p)"] - data[f"v(d4g{index}_n)"] for index in range(4)]
    margin = min(np.min(np.abs(wave.sample(time_axis, values, instants))) for values in outputs)
    streams = [list(wave.decide(time_axis, values, instants)) for values in outputs]
    return streams, margin


def soa_count(log, measured, devices):
    breaches = set()
    for line in log.splitlines():
        match = re.search(r"Instance: (\S+) .*\|(\w+)\|=\S+ has exceeded", line)
        if match:
            breaches.add((match.group(1), match.group(2)))
    for index, (name, *_) in enumerate(devices):
        for kind in ("vds", "vgs"):
            key = f"mos{kind}{index}"
            if key not in measured:
                raise RuntimeError(f"probe {key} of {name} was not measured")
            if measured[key] > SOA_LIMIT:
                breaches.add((name, kind))
    return len(breaches)


def main():
    parser = argparse.ArgumentParser(description="transistor lane bench")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--behavioural", action="store_true", help="close the lane on the stand-ins")
    args = parser.parse_args()
    corner = Corner(args)
    started = time.time()

    # pattern
    total = PRE_ROLL + 4 * COUNTED_GROUPS + 40
    sent = prbs.prbs7(total)
    period = sent[:127]

    # boost and data-path delay from the front end
    short = sent[:127 + 50]
    best = None
    for boost in BOOST_CODES:
        time_axis, values = frontend_eye(corner, boost, short)
        phase, height = eye_centre(time_axis, values, short, 40, 127)
        print(f"frontend_boost{boost}_eye_mv = {height * 1e3:.2f}")
        if best is None or height > best[2]:
            best = (boost, phase, height)
    boost, centre, _ = best

    # clock path and placement
    codes = list(range(0, 128, 4))
    delays = clock_phases(corner, codes)
    offset = aperture(corner)
    target = TX_START + centre - offset - clock_reference()
    code, placement_error, _ = choose_code(delays, codes, target)
    print(f"boost_code = {boost}")
    print(f"data_code = {code}")
    print(f"aperture_offset_ps = {offset * 1e12:.2f}")
    print(f"placement_error_ps = {placement_error * 1e12:.2f}")

    # the lane
    data, log, devices = lane_run(corner, sent, boost, code, 4 * COUNTED_GROUPS)
    measured = spice.measures(log)
    time_axis = data["time"]
    stop = time_axis[-1]
    window = 4 * COUNTED_GROUPS * UI
    start = stop - window - UI
    if start < TX_START + PRE_ROLL * UI:
        raise RuntimeError("the counted window reaches into the pre-roll")
    streams, margin = decide_outputs(data, start, stop)
    received = bits.interleave(streams)
    errors, counted, _ = bits.compare(received, period)

    # eye at the sampler input on the lane's own data clock
    clock = data["v(xlane.ckd_p)"] - data["v(xlane.ckd_n)"]
    instants = np.sort(np.concatenate([wave.crossings(time_axis, clock, 0.0, +1),
                                       wave.crossings(time_axis, clock, 0.0, -1)])) + offset
    instants = instants[(instants > start) & (instants < stop - UI)]
    samples = wave.sample(time_axis, data["v(xlane.smp_p)"] - data["v(xlane.smp_n)"], instants)
    shift = eye.align(samples, period)
    labels = [period[(shift + index) % 127] for index in range(len(samples))]
    height = eye.eye_height(samples, labels)
    phases = (instants - TX_START) % UI
    sampled = np.angle(np.mean(np.exp(2j * np.pi * phases / UI))) / (2 * np.pi) * UI % UI
    lane_centre, _ = eye_centre(time_axis, data["v(xlane.smp_p)"] - data["v(xlane.smp_n)"], sent,
                                int((start - TX_START) / UI) + 1, int(window / UI) - 4)
    sampling_offset = (sampled - lane_centre + UI / 2) % UI - UI / 2

    soa = soa_count(log, measured, devices)
    power = -np.mean(data["i(vvcc)"]) * corner.vcc - np.mean(data["i(vvdd)"]) * corner.vdd

    print(f"output_margin_mv = {margin * 1e3:.2f}")
    print(f"lane_power_mw = {power * 1e3:.2f}")
    print(f"thin_oxide_devices_probed = {len(devices)}")
    print(f"bit_errors = {errors}")
    print(f"bits_counted = {counted}")
    print(f"eye_height_mv = {height * 1e3:.2f}")
    print(f"sampling_offset_ps = {sampling_offset * 1e12:.2f}")
    print(f"soa_warnings = {soa}")
    print(f"run_minutes = {(time.time() - started) / 60:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, RuntimeError, ValueError, KeyError, OSError) as error:
        print(f"lane bench failed: {error}", file=sys.stderr)
        sys.exit(1)
