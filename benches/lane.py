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
SAMPLER_OFFSETS_PS = np.arange(-24.0, 25.0, 3.0)
LEAVES = ["rx_term", "ctle", "clkbuf", "pi", "sampler", "div2", "dmx12"]
SOA_LIMIT = 1.32
BOOST_CODES = range(8)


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

    def deck(self, title, body):
        return f"* {title}\n{self.header}{self.netlist}{body}\n.end\n"


def supplies(corner):
    return f"vvcc vcc 0 {corner.vcc}\nvvdd vdd 0 {corner.vdd}\n"


def bias(names):
    # bench reference currents into each block's ib pin
    return "".join(f"iref_{name} vcc {name} 100u\n" for name in names)


def transmitter(corner, sent):
    return "\n".join(tx.lines(sent, corner.vcc, "tx_p", "tx_n", delay=TX_START)) + "\n"


def logic_level(node, value, vdd):
    # code bits come from cmos logic, modelled as a 1 kohm driver
    return f"vl_{node} {node}_src 0 {vdd if value else 0}\nrl_{node} {node}_src {node} 1k\n"


def code_sources(prefix, code, vdd):
    quad0, quad1, weights = picode.code_to_bits(code)
    text = logic_level(f"{prefix}quad0", quad0, vdd) + logic_level(f"{prefix}quad1", quad1, vdd)
    for index, weight in enumerate(weights):
        text += logic_level(f"{prefix}w{index}", weight, vdd)
    return text


def boost_sources(stage, code, vdd):
    return "".join(logic_level(f"b{stage}_{bit}", (code >> bit) & 1, vdd) for bit in range(3))


def bench_clocks(corner, name_i="cki", name_q="ckq"):
    # 8 GHz i and q at the collector level through 50 ohm, 15 ps edges (20 to 80 %)
    high, low = corner.vcc - 0.0, corner.vcc - 0.3
    edge = 15e-12 / 0.6
    width = UI - edge
    lines = []
    for name, delay in ((name_i, CLOCK_START), (name_q, CLOCK_START + CLOCK_PERIOD / 4)):
        lines.append(f"vs_{name}_p {name}_sp 0 pulse({low} {high} {delay} {edge} {edge} {width} {CLOCK_PERIOD})")
        lines.append(f"vs_{name}_n {name}_sn 0 pulse({high} {low} {delay} {edge} {edge} {width} {CLOCK_PERIOD})")
        lines.append(f"rs_{name}_p {name}_sp {name}_p 50")
        lines.append(f"rs_{name}_n {name}_sn {name}_n 50")
    return "\n".join(lines) + "\n"


def clock_reference():
    """Time of the bench i clock's rising crossing that starts the pattern grid."""
    edge = 15e-12 / 0.6
    return CLOCK_START + edge / 2


def write_vectors(names, path):
    return f"write {path} " + " ".join(names)


def control(tran, saves, path, extra=""):
    return (".control\nset num_threads=1\nset filetype=binary\n"
            f"save {' '.join(saves)}\n{tran}\n{extra}{write_vectors(saves, path)}\n.endc\n")


def frontend_eye(corner, boost, sent):
    """Eye at the sampler input for one boost code, from the front end alone, loaded by four samplers."""
    folder = corner.folder / f"frontend_b{boost}"
    pattern = transmitter(corner, sent)
    # a static clock holds each load sampler in one phase
    clock_high, clock_low = corner.vcc - 1.0, corner.vcc - 1.2
    body = corner.channel + supplies(corner) + pattern + f"""
xch tx_p tx_n pad_p pad_n 0 channel
xterm pad_p pad_n rin_p rin_n vcc 0 rx_term
xctle1 rin_p rin_n c1_p c1_n b1_0 b1_1 b1_2 ib1 vcc vdd 0 ctle
xctle2 c1_p c1_n smp_p smp_n b2_0 b2_1 b2_2 ib2 vcc vdd 0 ctle
vck_p ck_p 0 {clock_high}
vck_n ck_n 0 {clock_low}
"""
    for index in range(4):
        body += f"xs{index} smp_p smp_n ck_p ck_n q{index}_p q{index}_n ibs{index} vcc 0 sampler\n"
    body += bias(["ib1", "ib2"] + [f"ibs{index}" for index in range(4)])
    body += boost_sources(1, boost, corner.vdd) + boost_sources(2, boost, corner.vdd)
    stop = TX_START + (len(sent) + 4) * UI
    body += control(f"tran 1p {stop:.4e} 0 2p", ["v(smp_p)", "v(smp_n)"], "frontend.raw")
    spice.run(corner.deck(f"front end, boost {boost}", body), folder, "frontend")
    data = raw.read_raw(folder / "frontend.raw")
    return data["time"], data["v(smp_p)"] - data["v(smp_n)"]


def eye_centre(time_axis, values, sent, first, count):
    """Phase in one UI, after TX_START, of the widest inner opening, and its height."""
    phases = np.arange(0.0, UI, 1e-12)
    heights = np.array(eye.eye_scan(time_axis, values, TX_START + first * UI, UI, count, sent[:127], phases))
    best = int(np.argmax(heights))
    return phases[best], heights[best]


def clock_phases(corner, codes):
    """Delay of the data clock's rising crossing at the samplers from the bench i clock, for each code."""
    folder = corner.folder / "clock"
    body = corner.channel + supplies(corner) + bench_clocks(corner) + """
xcbi cki_p cki_n pi_p pi_n ibci vcc 0 clkbuf
xcbq ckq_p ckq_n pq_p pq_n ibcq vcc 0 clkbuf
xpi pi_p pi_n pq_p pq_n dquad0 dquad1 """ + " ".join(f"dw{j}" for j in range(32)) + """ po_p po_n ibpi vcc vdd 0 pi
xcbd po_p po_n ckd_p ckd_n ibcd vcc 0 clkbuf
xs0 smp_p smp_n ckd_p ckd_n s0_p s0_n ibs0 vcc 0 sampler
xs1 smp_p smp_n ckd_n ckd_p s1_p s1_n ibs1 vcc 0 sampler
xdiv ckd_p ckd_n c4i_p c4i_n c4q_p c4q_n ibdv vcc 0 div2
vsmp_p smp_p 0 {vcc - 0.15}
vsmp_n smp_n 0 {vcc - 0.15}
"""
    body += bias(["ibci", "ibcq", "ibpi", "ibcd", "ibs0", "ibs1", "ibdv"])
    body += code_sources("d", codes[0], corner.vdd)
    stop = CLOCK_START + 12 * CLOCK_PERIOD
    saves = ["v(ckd_p)", "v(ckd_n)"]
    steps = []
    for index, code in enumerate(codes):
        if index:
            _, _, before = picode.code_to_bits(codes[index - 1])
            quad0, quad1, weights = picode.code_to_bits(code)
            steps.append(f"alter vl_dquad0 dc = {corner.vdd if quad0 else 0}")
            steps.append(f"alter vl_dquad1 dc = {corner.vdd if quad1 else 0}")
            for bit, weight in enumerate(weights):
                if weight != before[bit]:
                    steps.append(f"alter vl_dw{bit} dc = {corner.vdd if weight else 0}")
        steps.append(f"tran 0.5p {stop:.4e} 0 1p")
        steps.append(f"write clock_{index}.raw " + " ".join(saves))
    text = ".control\nset num_threads=1\nset filetype=binary\nsave " + " ".join(saves) + "\n"
    text += "\n".join(steps) + "\n.endc\n"
    spice.run(corner.deck("data clock against code", body + text), folder, "clock")
    delays = []
    for index, _ in enumerate(codes):
        data = raw.read_raw(folder / f"clock_{index}.raw")
        rising = wave.crossings(data["time"], data["v(ckd_p)"] - data["v(ckd_n)"], 0.0, +1)
        settled = rising[rising > CLOCK_START + 6 * CLOCK_PERIOD]
        if len(settled) < 3:
            raise RuntimeError(f"code {codes[index]}: the data clock did not toggle")
        delays.append(float(np.mean((settled - clock_reference()) % CLOCK_PERIOD)))
    return np.array(delays)


def aperture(corner):
    """Time from the sampler's clock crossing to its effective sampling instant."""
    folder = corner.folder / "aperture"
    clock_mid = corner.vcc - 1.05
    edge = 15e-12 / 0.6
    crossing = 300e-12
    body = supplies(corner)
    body += (f"vck_p ckp_s 0 pulse({clock_mid - 0.15} {clock_mid + 0.15} {crossing - edge / 2} {edge} {edge} {UI - edge} {CLOCK_PERIOD})\n"
             f"vck_n ckn_s 0 pulse({clock_mid + 0.15} {clock_mid - 0.15} {crossing - edge / 2} {edge} {edge} {UI - edge} {CLOCK_PERIOD})\n"
             "rck_p ckp_s ck_p 50\nrck_n ckn_s ck_n 50\n")
    data_edge = 20e-12 / 0.6
    level, half = corner.vcc - 0.15, 0.05
    names = []
    for index, offset in enumerate(SAMPLER_OFFSETS_PS):
        start = crossing + offset * 1e-12 - data_edge / 2
        body += (f"vd{index}_p d{index}_sp 0 pwl(0 {level - half} {start:.4e} {level - half} {start + data_edge:.4e} {level + half})\n"
                 f"vd{index}_n d{index}_sn 0 pwl(0 {level + half} {start:.4e} {level + half} {start + data_edge:.4e} {level - half})\n"
                 f"rd{index}_p d{index}_sp d{index}_p 50\nrd{index}_n d{index}_sn d{index}_n 50\n"
                 f"xs{index} d{index}_p d{index}_n ck_p ck_n q{index}_p q{index}_n ibs{index} vcc 0 sampler\n")
        names.append(f"ibs{index}")
    body += bias(names)
    saves = [f"v(q{index}_p)" for index in range(len(SAMPLER_OFFSETS_PS))]
    saves += [f"v(q{index}_n)" for index in range(len(SAMPLER_OFFSETS_PS))]
    body += control(f"tran 0.5p {crossing + 60e-12:.4e} 0 1p", saves, "aperture.raw")
    spice.run(corner.deck("sampler aperture", body), folder, "aperture")
    data = raw.read_raw(folder / "aperture.raw")
    captured = np.array([data[f"v(q{index}_p)"][-1] - data[f"v(q{index}_n)"][-1]
                         for index in range(len(SAMPLER_OFFSETS_PS))])
    # the data step lands before the sampling instant for the early offsets, so those capture a one
    ones = captured > 0
    flips = np.nonzero(ones[:-1] & ~ones[1:])[0]
    if len(flips) != 1 or not ones[0] or ones[-1]:
        raise RuntimeError(f"sampler aperture: captured levels {np.round(captured, 3).tolist()} do not flip once")
    index = flips[0]
    # interpolate on the captured level between the two offsets that straddle the flip
    fraction = captured[index] / (captured[index] - captured[index + 1])
    return (SAMPLER_OFFSETS_PS[index] + fraction * (SAMPLER_OFFSETS_PS[index + 1] - SAMPLER_OFFSETS_PS[index])) * 1e-12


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


def divider_start(corner):
    """One fixed power-up state for the three dividers, so that a run is repeatable.

    A divider left balanced at its operating point may never leave it in a noiseless
    simulation, so the master and slave latches are started at full swing.
    """
    lines = []
    for index in (1, 2, 3):
        if corner.behavioural:
            lines.append(f".ic v(xlane.xdiv{index}.xmaster.x)=0.3 v(xlane.xdiv{index}.xslave.x)=0.3")
        else:
            high, low = corner.vcc, corner.vcc - 0.3
            lines.append(f".ic v(xlane.xdiv{index}.m_p)={high} v(xlane.xdiv{index}.m_n)={low} "
                         f"v(xlane.xdiv{index}.s_p)={high} v(xlane.xdiv{index}.s_n)={low}")
    return "\n".join(lines) + "\n"


def lane_run(corner, sent, boost, code, count_bits):
    folder = corner.folder / "lane"
    edge_code = (code + 32) % 128
    ports = cell_ports(corner, "rx_lane")
    mapping = {port: port for port in ports}
    mapping["vss"] = "0"
    ib_pins = [port for port in ports if port.startswith("ib_")]
    body = corner.channel + corner.lane + supplies(corner) + bench_clocks(corner)
    body += ".option warn=1 maxwarns=20\n" + divider_start(corner)
    body += transmitter(corner, sent)
    body += "xch tx_p tx_n pad_p pad_n 0 channel\n"
    body += "xlane " + " ".join(mapping[port] for port in ports) + " rx_lane\n"
    body += bias(ib_pins + [f"ibn{index}" for index in range(8)])
    body += code_sources("d", code, corner.vdd) + code_sources("e", edge_code, corner.vdd)
    body += boost_sources(1, boost, corner.vdd) + boost_sources(2, boost, corner.vdd)

    # next-stage demux cells as the real load of every 4 Gb/s output
    outputs = [f"d4g{index}" for index in range(4)] + [f"e4g{index}" for index in range(4)]
    for index, name in enumerate(outputs):
        body += (f"xnext{index} {name}_p {name}_n ck2g_p ck2g_n n{index}a_p n{index}a_n "
                 f"n{index}b_p n{index}b_n ibn{index} vcc 0 dmx12\n")

    devices = thin_oxide_probes(corner)
    saves = ["v(xlane.smp_p)", "v(xlane.smp_n)", "v(xlane.ckd_p)", "v(xlane.ckd_n)", "i(vvcc)", "i(vvdd)"]
    saves += [f"v({name}_{side})" for name in outputs[:4] for side in "pn"]
    saves += ["v(xlane.sd0_p)", "v(xlane.sd0_n)", "v(xlane.c4q_p)", "v(xlane.c4q_n)"]
    probed = sorted({node for device in devices for node in device[1:] if node != "0"})
    stop = TX_START + len(sent) * UI
    text = ".control\nset num_threads=1\nset filetype=binary\n"
    text += "save " + " ".join(sorted(set(saves + [f"v({node})" for node in probed]))) + "\n"
    text += f"tran 1p {stop:.4e} 0 2p\n"
    text += probe_lines(devices)
    text += "write lane.raw " + " ".join(saves) + "\n.endc\n"
    log = spice.run(corner.deck("receiver lane, pads to the 4 Gb/s outputs", body + text), folder, "lane")
    data = raw.read_raw(folder / "lane.raw")
    return data, log, devices


def cell_ports(corner, name):
    return netlist.subcircuits(corner.netlist + corner.lane)[name]["ports"]


def decide_outputs(data, start, stop):
    """Bits of the four data outputs at one common instant in each 250 ps word of four bits."""
    period = 4 * UI
    time_axis = data["time"]
    outputs = [data[f"v(d4g{index}_p)"] - data[f"v(d4g{index}_n)"] for index in range(4)]
    count = int((stop - start) / period)
    best = None
    for phase in np.arange(0.0, period, 2.5e-12):
        instants = start + phase + period * np.arange(count)
        margin = min(np.min(np.abs(wave.sample(time_axis, values, instants))) for values in outputs)
        if best is None or margin > best[0]:
            best = (margin, instants)
    margin, instants = best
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
    short = sent[:2 * 127 + 20]
    best = None
    for boost in BOOST_CODES:
        time_axis, values = frontend_eye(corner, boost, short)
        phase, height = eye_centre(time_axis, values, short, 20, 2 * 127 - 10)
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
