from pathlib import Path

import numpy as np

from vicinal import decks, netlist, opguess, params, raw, spice, tx, wave
from vicinal.decks import CLOCK_PERIOD, CLOCK_START, SETTLE, TX_START, UI

FRONT_END = ["xterm", "xctle1", "xctle2", "xsd0", "xsd1", "xse0", "xse1"]
CLOCK_PATH = ["xcbdi", "xcbdq", "xcbei", "xcbeq", "xpid", "xcbd", "xsd0", "xsd1", "xdiv1"]
RETIMING = ["xsd0", "xxd0", "xdiv1", "xdiv2"]
BOOST_CODES = range(8)
AC_SWEEP = "dec 20 10e6 40e9"
STEP_LENGTH = 3.5e-9
STEP_DT = 1e-12
STEP_LEAD = 8
# periods each code is held in the clock decks, whose last period is read. A code acts 140 to
# 270 ps after its step, through the logic's buffer and the unit switches, and within a quadrant
# it sits within 0.02 ps of its settled phase by its fourth period (tt). After a quadrant change
# the idle side moves only through its keeper, so the quadrant's first code still drifts by about
# 0.05 ps a period after ten periods, and the code after it settles in six.
GRID_HOLD = 4
BOUNDARY_HOLD = 10
AFTER_BOUNDARY_HOLD = 6
# the quadrant below's last code is the deck's operating point, so it needs only its read period
START_HOLD = 2
ROOT = Path(__file__).resolve().parent.parent

# the benches of the cells outside the transistor lane: deck, the cells it needs, figures read
CELL_BENCHES = {
    "demux": ("benches/demux.sp", ("dmx12_2ma",), ("power_mw", "delay_ps")),
    "decim": ("benches/decim.sp", ("decim", "c2c_slice"), ("power_mw", "delay_ps")),
    "slice": ("benches/slice.sp", ("c2c_clk", "c2c_slice"),
              ("clk_power_mw", "slice_power_mw", "delay_ps", "ck1g_delay_ps", "ck250_delay_ps", "latency_ns")),
}
# the counted cells' power, as bench and figure in mW
BENCHED_POWER = {"dmx12_2ma": ("demux", "power_mw"), "decim": ("decim", "power_mw"), "c2c_clk": ("slice", "clk_power_mw"),
                 "c2c_slice": ("slice", "slice_power_mw")}
# every output measured for its delay follows the rising edge of its cell's clock: the
# sampler's slave, both dmx12 outputs and the divider's master output qi
RISING = +1


# measurements

def step_response(time_axis, values, crossing, length=STEP_LENGTH, dt=STEP_DT):
    """Level before the step and the response less that level on a uniform grid from crossing."""
    time_axis, values = wave.trace(time_axis, values)
    if time_axis[0] > crossing or time_axis[-1] < crossing + length:
        raise ValueError(f"the record from {time_axis[0]:.3e} to {time_axis[-1]:.3e} s does not hold the step")
    before = values[time_axis <= crossing]
    v0 = float(before[0])
    grid = crossing + np.arange(int(round(length / dt)) + 1) * dt
    step = np.interp(grid, time_axis, values) - v0
    if abs(step[-1]) < 1e-3:
        raise ValueError(f"the response moves by only {step[-1] * 1e3:.3f} mV: no step")
    return v0, step


def settling_time(step, dt=STEP_DT, band=0.01):
    """Time after which a step response stays within band of its final value."""
    step = np.asarray(step, dtype=float)
    if step.size < 2 or not np.all(np.isfinite(step)) or step[-1] == 0:
        raise ValueError("no step to judge")
    outside = np.nonzero(np.abs(step - step[-1]) > band * abs(step[-1]))[0]
    return 0.0 if outside.size == 0 else float((outside[-1] + 1) * dt)


def midpoint_delay(time_axis, values, reference):
    """Time from reference to the first crossing of the midpoint between the first and last values."""
    time_axis, values = wave.trace(time_axis, values)
    level = (values[0] + values[-1]) / 2
    direction = 1 if values[-1] > values[0] else -1
    found = wave.crossings(time_axis, values, level, direction)
    found = found[found > reference]
    if found.size == 0:
        raise ValueError("no crossing after the reference")
    return float(found[0] - reference)


def ac_responses(plots, codes=BOOST_CODES):
    """Stage responses {1: {code: (f, H)}, 2: {...}} from one plot of h1 and h2 for each code."""
    codes = list(codes)
    if len(plots) != len(codes):
        raise ValueError(f"{len(plots)} ac plots for {len(codes)} codes")
    found = {1: {}, 2: {}}
    for code, (_, vectors) in zip(codes, plots):
        for stage in (1, 2):
            name = f"h{stage}"
            if name not in vectors or "frequency" not in vectors:
                raise ValueError(f"code {code}: the ac plot lacks {name}")
            response = np.asarray(vectors[name], dtype=complex)
            frequency = np.real(np.asarray(vectors["frequency"]))
            if response.size < 10 or not np.all(np.isfinite(response)):
                raise ValueError(f"code {code}: stage {stage} response is empty or not finite")
            found[stage][code] = (frequency, response)
    return found


def dc_transfer(vectors):
    """(vin, vout) of each stage, in rising vin, from the swept rin, c1 and smp."""
    try:
        table = np.array([np.real(np.asarray(vectors[name], dtype=complex)) for name in ("rin", "c1", "smp")])
    except KeyError as error:
        raise ValueError(f"the dc sweep lacks {error}") from error
    if table.ndim != 2 or table.shape[1] < 5 or not np.all(np.isfinite(table)):
        raise ValueError("too few or unusable dc points")
    found = {}
    for stage in (1, 2):
        vin, vout = table[stage - 1], table[stage]
        order = np.argsort(vin)
        if np.ptp(vout) <= 0:
            raise ValueError(f"stage {stage} output does not move")
        found[stage] = (vin[order], vout[order])
    return found


def clock_crossings(time_axis, clock, codes, start, holds, reference=CLOCK_START):
    """Rising and falling crossings of the data clock after the reference, 0 to T, for each code,
    read over the last clock period before the next code's flop edge.

    The first code holds from the operating point until start plus its hold, and each later code
    for its own hold (seconds, one for every code or a list)."""
    if np.ndim(holds) == 0:
        holds = [float(holds)] * len(codes)
    if len(holds) != len(codes) or min(holds) < CLOCK_PERIOD + decks.FLOP_EDGE:
        raise ValueError("every code needs a hold of more than one clock period")
    ends = start + np.cumsum(holds) - decks.FLOP_EDGE
    found = {}
    for direction, name in ((+1, "rise"), (-1, "fall")):
        crossings = wave.crossings(time_axis, clock, 0.0, direction)
        delays = []
        for code, end in zip(codes, ends):
            settled = crossings[(crossings > end - CLOCK_PERIOD) & (crossings <= end)]
            if not 1 <= len(settled) <= 2:
                raise RuntimeError(f"code {code}: {len(settled)} data clock {name} crossings in the measuring window")
            delays.append(float(np.angle(np.mean(np.exp(2j * np.pi * (settled - reference) / CLOCK_PERIOD)))
                                / (2 * np.pi) * CLOCK_PERIOD % CLOCK_PERIOD))
        found[name] = np.array(delays)
    return found


def clock_to_output(time_axis, clock, output, direction, start):
    """Median time from each output crossing's latest clock crossing of the given direction."""
    edges = wave.crossings(time_axis, clock, 0.0, direction)
    changes = np.sort(np.concatenate([wave.crossings(time_axis, output, 0.0, +1),
                                      wave.crossings(time_axis, output, 0.0, -1)]))
    changes = changes[changes > start]
    delays = []
    for change in changes:
        earlier = edges[edges < change]
        if earlier.size:
            delays.append(change - earlier[-1])
    if len(delays) < 2:
        raise ValueError("fewer than two output changes after a clock edge")
    return float(np.median(delays))


def aperture_flip(offsets, captured):
    """The last offset still captured and the first one missed, for captured levels that flip once."""
    ones = np.asarray(captured) > 0
    flips = np.nonzero(ones[:-1] & ~ones[1:])[0]
    if len(flips) != 1 or not ones[0] or ones[-1]:
        raise RuntimeError(f"sampler aperture: captured levels {np.round(captured, 3).tolist()} do not flip once")
    return offsets[flips[0]], offsets[flips[0] + 1]


# decks

class Deck:
    """One simulation: its title, body and folder, and how its results are read."""

    def __init__(self, corner, name, title, body, read):
        self.corner, self.name, self.title, self.body, self.read = corner, name, title, body, read
        self.folder = corner.folder / name

    def __call__(self):
        log = opguess.simulate(self.corner, self.title, self.body, self.folder, self.name)
        return self.read(self.folder, log)


def lane_part(corner, keep, expose=()):
    """A cut of the lane top with its wire loads, its supplies and bias, and the call that places it."""
    text, ports = decks.excerpt(corner, keep, expose)
    body = text + decks.supplies(corner, ports)
    body += decks.bias([port for port in ports if port.startswith("ib_")])
    body += decks.call("xlane", "lane_part", ports)
    return body, ports


def front_end(corner, clocked):
    body, ports = lane_part(corner, FRONT_END, ["ckd_p", "ckd_n", "cke_p", "cke_n"])
    body += corner.channel + "xch tx_p tx_n pad_p pad_n 0 channel\n"
    if clocked:
        body += decks.sampler_clock("ckd") + decks.sampler_clock("cke", CLOCK_START + UI / 2)
    else:
        body += decks.held_clock("ckd") + decks.held_clock("cke")
    return body


def ac_transmitter(corner):
    # the bench transmitter at its crossing, where the small-signal gain is the one that shapes
    # the edges, with an ac drive of 1 V differential
    middle = corner.vcc - tx.SWING / 2
    return (f"vtx_p tx_src_p 0 dc {middle} ac 0.5\nvtx_n tx_src_n 0 dc {middle} ac 0.5 180\n"
            f"rtx_p tx_src_p tx_p {tx.SOURCE:g}\nrtx_n tx_src_n tx_n {tx.SOURCE:g}\n"
            f"ctx_p tx_p 0 {tx.PAD}\nctx_n tx_n 0 {tx.PAD}\n")


def differential(name):
    return f"(v(xlane.{name}_p) - v(xlane.{name}_n))"


def step_deck(corner, boost):
    bits = [0] * STEP_LEAD + [1] * (int(STEP_LENGTH / UI) + 8)
    crossing = TX_START + STEP_LEAD * UI
    body = front_end(corner, clocked=True) + decks.transmitter(corner, bits)
    body += decks.boost_sources(1, boost, corner.vdd) + decks.boost_sources(2, boost, corner.vdd)
    body += opguess.nodesets(corner, body, {**decks.boost_levels(1, boost), **decks.boost_levels(2, boost)})
    saves = ["v(pad_p)", "v(pad_n)", "v(xlane.rin_p)", "v(xlane.rin_n)"]
    body += decks.control(f"tran 1p {crossing + STEP_LENGTH + 20e-12:.4e} 0 1p", saves, "step.raw")

    def read(folder, log):
        data = raw.read_raw(folder / "step.raw")
        time_axis = np.real(data["time"])
        v0, step = step_response(time_axis, np.real(data["v(xlane.rin_p)"] - data["v(xlane.rin_n)"]), crossing)
        pad = midpoint_delay(time_axis, np.real(data["v(pad_p)"] - data["v(pad_n)"]), crossing)
        return {"channel": {"dt": STEP_DT, "v0": v0, "step": step}, "pad_delay": pad}
    return Deck(corner, "step", "channel step at the ctle input", body, read)


def ac_deck(corner):
    body = front_end(corner, clocked=False) + ac_transmitter(corner) + decks.switchable_boost(corner.vdd)
    body += opguess.nodesets(corner, body, {**decks.boost_levels(1, 0), **decks.boost_levels(2, 0)})
    saves = [f"v(xlane.{name}_{side})" for name in ("rin", "c1", "smp") for side in "pn"]
    lines = [".control", "set num_threads=1", "set filetype=binary", "set appendwrite", "save " + " ".join(saves)]
    for code in BOOST_CODES:
        lines += decks.boost_alters(code, corner.vdd)
        lines += [f"ac {AC_SWEEP}", f"let h1 = {differential('c1')} / {differential('rin')}",
                  f"let h2 = {differential('smp')} / {differential('c1')}", "write ctle_ac.raw h1 h2"]
    body += "\n".join(lines + [".endc"]) + "\n"

    def read(folder, log):
        return {"ctle_ac": ac_responses(raw.read_plots(folder / "ctle_ac.raw"))}
    return Deck(corner, "ctle_ac", "front-end ac for each boost code", body, read)


def dc_deck(corner, boost, span=1.5, points=61):
    middle = corner.vcc - tx.SWING / 2
    # the n side mirrors the p side about the transmitter's common mode, so one dc sweep moves
    # the differential drive alone and each point starts from the last
    body = front_end(corner, clocked=False) + (
        f"vtx_p tx_src_p 0 dc {middle}\nbtx_n tx_src_n 0 v = {2 * middle} - v(tx_src_p)\n"
        f"rtx_p tx_src_p tx_p {tx.SOURCE:g}\nrtx_n tx_src_n tx_n {tx.SOURCE:g}\n")
    body += decks.boost_sources(1, boost, corner.vdd) + decks.boost_sources(2, boost, corner.vdd)
    body += opguess.nodesets(corner, body, {**decks.boost_levels(1, boost), **decks.boost_levels(2, boost)})
    # each point starts from the last, and at ss_cold a 25 mV step took more than the default 50
    # newton iterations at the CTLE input pair with two regeneration instances a side in every
    # sampler (the sweep is unchanged within 0.15 mV where both converge)
    body += ".option itl2=500\n"
    step = span / (points - 1)
    sweep = f"dc vtx_p {middle - span / 2:.6f} {middle + span / 2 + step / 2:.6f} {step:.6f}"
    lets = "".join(f"let {name} = {differential(name)}\n" for name in ("rin", "c1", "smp"))
    saves = [f"v(xlane.{name}_{side})" for name in ("rin", "c1", "smp") for side in "pn"]
    body += (".control\nset num_threads=1\nset filetype=binary\nsave " + " ".join(saves) + f"\n{sweep}\n"
             + lets + "write ctle_dc.raw rin c1 smp\n.endc\n")

    def read(folder, log):
        return {"ctle_dc": dc_transfer(raw.read_raw(folder / "ctle_dc.raw"))}
    return Deck(corner, "ctle_dc", "front-end differential dc transfer", body, read)


def noise_deck(corner, boost):
    body = front_end(corner, clocked=False) + ac_transmitter(corner)
    body += decks.boost_sources(1, boost, corner.vdd) + decks.boost_sources(2, boost, corner.vdd)
    body += opguess.nodesets(corner, body, {**decks.boost_levels(1, boost), **decks.boost_levels(2, boost)})
    # klu gives wrong .noise results, so this deck alone runs on the sparse solver
    body += (".option sparse\n.control\nset num_threads=1\n"
             f"noise v(xlane.smp_p,xlane.smp_n) vtx_p {AC_SWEEP}\nsetplot noise2\n"
             "let noise_total = onoise_total\nprint noise_total\n.endc\n")

    def read(folder, log):
        found = spice.measures(log)
        if "noise_total" not in found or not np.isfinite(found["noise_total"]) or found["noise_total"] <= 0:
            raise RuntimeError("the noise run printed no usable onoise_total")
        # onoise_total is already the integrated rms voltage, not its square
        return {"noise_rms": found["noise_total"]}
    return Deck(corner, "noise", "integrated noise at the sampler input", body, read)


def quadrant_schedules(codes):
    """The codes of the four clock decks, each with its hold in periods.

    Each deck starts from the operating point at the last code of the quadrant below, steps one
    code at a time into the quadrant's first two codes, as the loop moves, and then through the
    codes asked for in that quadrant. Reading the first code of a quadrant after a longer jump
    gave up to 5.5 ps of error at ss_hot.
    """
    codes = sorted(set(int(code) for code in codes))
    if not codes or codes[0] < 0 or codes[-1] >= 128:
        raise ValueError("codes must lie in 0..127")
    schedules = []
    for base in range(0, 128, 32):
        schedule = [((base - 1) % 128, START_HOLD), (base, BOUNDARY_HOLD), (base + 1, AFTER_BOUNDARY_HOLD)]
        schedule += [(code, GRID_HOLD) for code in codes if base + 2 <= code < base + 32]
        schedules.append(schedule)
    return schedules


def clock_deck(corner, schedule, name):
    codes = [code for code, _ in schedule]
    holds = [periods * CLOCK_PERIOD for _, periods in schedule]
    body, _ = lane_part(corner, CLOCK_PATH, ["smp_p", "smp_n"])
    body += decks.bench_clocks()
    body += "vsmp_p smp_sp vcc -0.1\nvsmp_n smp_sn vcc -0.2\nrsmp_p smp_sp smp_p 50\nrsmp_n smp_sn smp_n 50\n"
    start = SETTLE
    changes = start + np.cumsum(holds)
    stop = changes[-1]
    steps = [(0.0, codes[0])] + [(float(time), code) for time, code in zip(changes[:-1], codes[1:])]
    body += decks.code_schedule("d", steps, corner.vdd) + decks.code_driver_cell()
    body += opguess.nodesets(corner, body, decks.code_levels("d", codes[0]))
    # a 2 ps step ceiling moved no crossing by more than 0.04 ps against 1 ps. klu moved none
    # either, but its operating point failed from codes 63 and 95 at tt, so the deck keeps sparse.
    body += decks.control(f"tran 1p {stop:.4e} 0 2p", ["v(xlane.ckd_p)", "v(xlane.ckd_n)"], "clock.raw")

    def read(folder, log):
        data = raw.read_raw(folder / "clock.raw")
        clock = np.real(data["v(xlane.ckd_p)"] - data["v(xlane.ckd_n)"])
        found = clock_crossings(np.real(data["time"]), clock, codes, start, holds)
        return {"clock": {"codes": codes, "rise": found["rise"], "fall": found["fall"]}}
    return Deck(corner, name, "data clock against code", body, read)


def merge_clock(results):
    """One clock table, in code order, from the clock decks' parts. A code measured by more than
    one deck takes the later deck's reading."""
    table = {}
    for result in results:
        part = result["clock"]
        if not len(part["codes"]) == len(part["rise"]) == len(part["fall"]):
            raise ValueError("a clock deck gave a different number of codes and crossings")
        for code, rise, fall in zip(part["codes"], part["rise"], part["fall"]):
            table[int(code)] = (float(rise), float(fall))
    codes = sorted(table)
    return {"codes": codes, "rise": np.array([table[code][0] for code in codes]),
            "fall": np.array([table[code][1] for code in codes])}


def aperture_deck(corner, offsets, name):
    """Captured level for each data step offset from the clock crossing at the sampler's pins."""
    crossing = SETTLE
    # the clock runs from the start, so the latches settle before the measured edge
    first = crossing - CLOCK_PERIOD * np.floor((crossing - CLOCK_START) / CLOCK_PERIOD)
    body = decks.supplies(corner, ["vcc"]) + decks.sampler_clock("ck", first)
    data_edge = 20e-12 / 0.6
    level, half = -0.15, 0.05
    for index, offset in enumerate(offsets):
        begin = crossing + offset - data_edge / 2
        body += (f"vd{index}_p d{index}_sp vcc pwl(0 {level - half} {begin:.4e} {level - half} {begin + data_edge:.4e} {level + half})\n"
                 f"vd{index}_n d{index}_sn vcc pwl(0 {level + half} {begin:.4e} {level + half} {begin + data_edge:.4e} {level - half})\n"
                 f"rd{index}_p d{index}_sp d{index}_p 50\nrd{index}_n d{index}_sn d{index}_n 50\n"
                 f"xs{index} d{index}_p d{index}_n ck_p ck_n q{index}_p q{index}_n ibs{index} vcc 0 sampler\n")
    body += decks.bias([f"ibs{index}" for index in range(len(offsets))])
    saves = ["v(ck_p)", "v(ck_n)"] + [f"v(q{index}_{side})" for index in range(len(offsets)) for side in "pn"]
    body += opguess.nodesets(corner, body, {})
    body += decks.control(f"tran 0.5p {crossing + 60e-12:.4e} 0 1p", saves, "aperture.raw")

    def read(folder, log):
        data = raw.read_raw(folder / "aperture.raw")
        rising = wave.crossings(np.real(data["time"]), np.real(data["v(ck_p)"] - data["v(ck_n)"]), 0.0, +1)
        pins = rising[np.argmin(np.abs(rising - crossing))]
        captured = np.array([np.real(data[f"v(q{index}_p)"][-1] - data[f"v(q{index}_n)"][-1]) for index in range(len(offsets))])
        return captured, pins - crossing
    return Deck(corner, name, "sampler aperture", body, read)


COARSE = np.arange(-24e-12, 25e-12, 3e-12)


class Aperture:
    """The coarse pass, then a fine one around its flip, in one worker."""

    def __init__(self, corner):
        self.corner = corner
        self.coarse = aperture_deck(corner, COARSE, "aperture_coarse")

    def __call__(self):
        captured, pin_delay = self.coarse()
        early, late = aperture_flip(COARSE, captured)
        # the fine pass overlaps its neighbours by a coarse step, because a latch that only just
        # resolved in one deck can miss in the other; its flip, if clean, refines the coarse one
        fine = np.linspace(early - 3e-12, late + 3e-12, 19)
        captured, fine_delay = aperture_deck(self.corner, fine, "aperture_fine")()
        try:
            early, late = aperture_flip(fine, captured)
            pin_delay = fine_delay
        except RuntimeError:
            pass
        return {"aperture": (early + late) / 2 - pin_delay}


def delay_deck(corner):
    body, ports = lane_part(corner, RETIMING, ["ckd_p", "ckd_n", "smp_p", "smp_n"])
    body += decks.sampler_clock("ckd")
    # data at the ctle output level, 11110000 at 16 GBd, so the sampler's output toggles every
    # second capture and each dmx12 output every capture
    bits = [1, 1, 1, 1, 0, 0, 0, 0] * 12
    delay = CLOCK_START + UI / 2
    for side, pattern in (("p", bits), ("n", [1 - bit for bit in bits])):
        body += f"vsmp_{side} smp_s{side} vcc {tx.pwl(tx.corners(pattern, -0.05, -0.35, delay))}\n"
        body += f"rsmp_{side} smp_s{side} smp_{side} 50\n"
    # the next stage of the lane on the outputs, on its own supply
    body += ("vvnext vnext 0 {:.4f}\niref_ibn vnext ibn 100u\n".format(corner.vcc)
             + "xnext d4g0_p d4g0_n ck2g_p ck2g_n n0a_p n0a_n n0b_p n0b_n ibn vnext 0 dmx12\n")
    body += opguess.nodesets(corner, body, {})
    vectors = {"ckd": "ckd", "sd0": "xlane.sd0", "c4q": "xlane.c4q", "c4i": "xlane.c4i", "d4g0": "d4g0"}
    saves = [f"v({node}_{side})" for node in vectors.values() for side in "pn"]
    stop = delay + len(bits) * UI
    body += decks.control(f"tran 1p {stop:.4e} 0 1p", saves, "delays.raw")

    def read(folder, log):
        data = raw.read_raw(folder / "delays.raw")
        time_axis = np.real(data["time"])
        start = stop - 2e-9

        def pair(name):
            return np.real(data[f"v({vectors[name]}_p)"] - data[f"v({vectors[name]}_n)"])
        return {"delays": {
            "sampler": clock_to_output(time_axis, pair("ckd"), pair("sd0"), RISING, start),
            "dmx12": clock_to_output(time_axis, pair("c4q"), pair("d4g0"), RISING, start),
            "div2": clock_to_output(time_axis, pair("ckd"), pair("c4i"), RISING, start),
        }}
    return Deck(corner, "delays", "clock-to-output delays", body, read)


def characterise(corner, boost, codes=tuple(range(0, 128, 4)), workers=spice.WORKERS, cell_benches=False,
                 clock_first=False):
    """Every block measurement at the corner, its decks run side by side. The data clock is
    measured at the codes given and, one code at a time, across every quadrant change.

    The decks are built one after another, because building one runs the operating points
    that its guesses come from and those are shared. With cell_benches, the cells outside the
    transistor lane are run on their own benches too, for their power and delays. With
    clock_first, the clock decks run before the rest, and a data clock that does not turn once
    over the codes ends the characterisation there, with "clock" and "clock_turns" alone.
    """
    clocks = [clock_deck(corner, schedule, f"clock_q{index}") for index, schedule in enumerate(quadrant_schedules(codes))]
    measured = {"corner": corner.name}
    if clock_first:
        measured["clock"] = merge_clock(spice.run_all(clocks, workers))
        measured["clock_turns"] = clock_turns(measured["clock"])
        if measured["clock_turns"] != 1:
            return measured
        clocks = []

    benches = benched_cells(corner) if cell_benches else {}
    cells = [CellBench(corner, ROOT / path, figures) for path, _, figures in benches.values()]
    # the longest decks first, so the last ones to start are short
    others = [Aperture(corner), step_deck(corner, boost), ac_deck(corner), dc_deck(corner, boost),
              noise_deck(corner, boost), delay_deck(corner)]
    results = spice.run_all(clocks + cells + others, workers)
    if clocks:
        measured["clock"] = merge_clock(results[:len(clocks)])
        measured["clock_turns"] = clock_turns(measured["clock"])
    measured["cells"] = dict(zip(benches, results[len(clocks):len(clocks) + len(cells)]))
    for result in results[len(clocks) + len(cells):]:
        measured.update(result)
    measured["power"] = cell_power(measured["cells"])
    measured["delays"].update(cell_latencies(measured["delays"], measured["cells"]))
    return measured


def clock_turns(clock):
    """Whole turns of the data clock over its measured codes."""
    return params.clock_turns(clock["codes"], clock["rise"])[1]


def benched_cells(corner):
    """The cell benches whose cells are all in this run's netlist."""
    present = netlist.subcircuits(corner.netlist)
    return {name: entry for name, entry in CELL_BENCHES.items() if all(cell in present for cell in entry[1])}


def cell_latencies(delays, cells):
    """Latency terms from the measured cells, for those whose benches ran.

    A bit waits in the CML tree for its partner at each 1:2 stage, up to half a period of that
    stage's clock (4, 2 and 1 GHz), on top of the sampler, the first dmx12 and two 2 mA cells.
    The slice's own latency runs from the group's first bit at its input to the latest q, and
    the clock path to ck250 is the c2c_clk's from the 1 GHz CML crossing.
    """
    terms = {}
    if "demux" in cells and "slice" in cells:
        collection = sum(CLOCK_PERIOD * 2 ** stage / 2 for stage in (1, 2, 3))
        terms["cml_latency"] = (delays["sampler"] + delays["dmx12"] + 2 * float(cells["demux"]["delay_ps"]) * 1e-12
                                + collection)
    if "slice" in cells:
        terms["cmos_latency"] = float(cells["slice"]["latency_ns"]) * 1e-9
        terms["c2c_clk"] = float(cells["slice"]["ck250_delay_ps"]) * 1e-12
    for name, value in terms.items():
        if not np.isfinite(value) or value <= 0:
            raise ValueError(f"latency term {name} = {value} s from the cell benches")
    return terms


def cell_power(cells):
    """Power of each counted cell in watts, from the figures of its bench."""
    power = {}
    for cell, (bench, figure) in BENCHED_POWER.items():
        if bench in cells:
            value = float(cells[bench][figure]) * 1e-3
            if not np.isfinite(value) or value <= 0:
                raise ValueError(f"{bench} bench gave {figure} = {cells[bench][figure]}")
            power[cell] = value
    return power

def plain_deck_body(text, root=None):
    """A plain bench deck without its title line, its cells' includes and its .end, as signoff runs it.

    The cells come from the corner's netlist, so an include of a cell file (under ip/) and a
    model library are dropped, and an include of a bench part under $ROOT (a clock source, say)
    is written in its place, as signoff does.
    """
    root = Path(root) if root is not None else ROOT
    lines = text.splitlines()
    if not lines or not lines[0].strip() or lines[0].lstrip().startswith("."):
        raise ValueError("a plain deck starts with its title line")
    body = []
    for line in lines[1:]:
        word = line.split()[0].lower() if line.split() else ""
        if word == ".lib":
            continue
        if word in (".include", ".inc"):
            target = line.split()[1] if len(line.split()) > 1 else ""
            if not target.startswith("$ROOT/"):
                raise ValueError(f"the deck includes {target!r}, which is not under $ROOT")
            relative = target[len("$ROOT/"):]
            if relative.startswith("ip/"):
                continue
            part = root / relative
            if not part.is_file():
                raise ValueError(f"the deck includes {relative}, which does not exist")
            body.append(part.read_text().rstrip("\n"))
            continue
        if word == ".end":
            break
        body.append(line)
    if not any(line.split() and line.split()[0].lower() == ".control" for line in body):
        raise ValueError("the deck has no .control section, so it prints no figures")
    return "\n".join(body) + "\n"


class CellBench:
    """A cell's own plain bench, run inside this corner's folder for the figures it prints."""

    def __init__(self, corner, path, figures):
        self.corner, self.path, self.figures = corner, Path(path), tuple(figures)
        self.name = f"bench_{self.path.stem}"
        self.folder = corner.folder / self.name

    def __call__(self):
        body = plain_deck_body(self.path.read_text())
        text = f"* {self.path.stem} bench\n{self.corner.header}{self.corner.netlist}{body}.end\n"
        found = spice.measures(spice.run(text, self.folder, self.name))
        missing = [name for name in self.figures if name not in found]
        if missing:
            raise RuntimeError(f"{self.path.name} printed no {', '.join(missing)}")
        return {name: found[name] for name in self.figures}
