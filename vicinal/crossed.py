import re
from dataclasses import dataclass

VCE_LIMIT = 1.6
OXIDE_LIMIT = 1.32
RETURN_LOSS_MIN_DB = 8.0
OFFSET_LIMIT_MV = 10.0
CLOCK_SWING_MIN_VPPD = 0.4
DIVIDER_GHZ = 4.0
DIVIDER_TOLERANCE = 0.01
DIVIDER_STATES = 5
PI_OPERATING_POINTS = 108
# below this a dmx12 output is read as balanced rather than latched
LATCHED_SWING_V = 0.25

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.()]*)\s*=\s*(.*?)\s*$")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
NO_OPERATING_POINT = re.compile(r"iteration limit reached|simulation\(s\) aborted|\bop failed", re.I)
FAILED_MEASURE = re.compile(r"^\s*meas\S*\s.*\bfailed!", re.I | re.M)


class Garbled(ValueError):
    pass


@dataclass
class Verdict:
    passed: bool
    figures: str
    cause: str = ""


def figures(text):
    """Every "name = numbers" line of a log, each name's values in the order printed."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        words = match.group(2).split()
        values = []
        for word in words:
            if word.lower().startswith("at="):
                break
            if not NUMBER.match(word):
                values = None
                break
            values.append(float(word))
        if values:
            found.setdefault(match.group(1).lower(), []).append(values)
    return found


def one(found, name):
    lines = found.get(name)
    if not lines:
        raise Garbled(f"{name} is missing")
    if len(lines) != 1 or len(lines[0]) != 1:
        raise Garbled(f"{name} is printed {sum(len(values) for values in lines)} times, not once")
    return lines[0][0]


def every(found, name, count):
    values = [value for line in found.get(name, []) for value in line]
    if len(values) != count:
        raise Garbled(f"{name} has {len(values)} values, not {count}")
    return values


def judge_rl(found):
    loss = one(found, "rl_min_db")
    passed = loss >= RETURN_LOSS_MIN_DB
    return Verdict(passed, f"{loss:.2f} dB", "" if passed else f"return loss {loss:.2f} dB under {RETURN_LOSS_MIN_DB} dB")


def judge_pi_op(found):
    points = one(found, "operating_points")
    if points != PI_OPERATING_POINTS:
        raise Garbled(f"{points:.0f} operating points, not {PI_OPERATING_POINTS}")
    oxide = one(found, "thin_oxide_worst_v")
    breaches = one(found, "thin_oxide_breaches")
    vce = one(found, "hbt_vce_worst_v")
    causes = []
    if breaches > 0 or oxide > OXIDE_LIMIT:
        causes.append(f"{breaches:.0f} thin-oxide probes over {OXIDE_LIMIT} V, worst {oxide:.3f} V")
    if vce >= VCE_LIMIT:
        causes.append(f"Vce {vce:.3f} V")
    text = f"oxide {oxide:.3f} V, {breaches:.0f} breaches, Vce {vce:.3f} V"
    return Verdict(not causes, text, ", ".join(causes))


def judge_sampler(found, text):
    up = one(found, "up_mv")
    down = one(found, "down_mv")
    offset = one(found, "offset_mv")
    hysteresis = one(found, "hysteresis_mv")
    if "offset_check = fail" in text or up > 999 or down > 999:
        return Verdict(False, "no flip on both ramps", "the output did not flip on both ramps")
    passed = abs(offset) <= OFFSET_LIMIT_MV
    return Verdict(passed, f"offset {offset:.2f} mV, hysteresis {hysteresis:.2f} mV",
                   "" if passed else f"offset {offset:.2f} mV beyond {OFFSET_LIMIT_MV} mV")


def judge_ctle_op(found):
    vce = [one(found, "vce_max_v")] + every(found, "tran_stage1_vce_max_v", 2) + every(found, "tran_stage2_vce_max_v", 2)
    switch = [one(found, "stage1_switch_vgs_v")] + every(found, "tran_switch_vgs_max_v", 2)
    margins = [one(found, f"stage{stage}_tail_vds_v") - one(found, f"stage{stage}_tail_vdsat_v") for stage in (1, 2)]
    swing = one(found, "tran_output_vppd")
    causes = []
    if max(vce) >= VCE_LIMIT:
        causes.append(f"Vce {max(vce):.3f} V")
    if max(switch) > OXIDE_LIMIT:
        causes.append(f"switch Vgs {max(switch):.3f} V")
    if min(margins) <= 0:
        causes.append(f"a tail below Vdsat by {-min(margins):.3f} V")
    text = (f"Vce {max(vce):.3f} V, switch Vgs {max(switch):.3f} V, tail margin {min(margins):.2f} V, "
            f"{swing:.2f} Vppd out")
    return Verdict(not causes, text, ", ".join(causes))


def judge_clkbuf_tran(found):
    ckd = one(found, "swing_vppd")
    cke = one(found, "cke_swing_vppd")
    vce = max(one(found, "vce_pair_max"), one(found, "vce_follower_max"))
    delay = one(found, "delay_ps")
    causes = [f"{name} {swing:.3f} Vppd" for name, swing in (("ckd", ckd), ("cke", cke)) if swing < CLOCK_SWING_MIN_VPPD]
    if vce >= VCE_LIMIT:
        causes.append(f"Vce {vce:.3f} V")
    text = f"ckd {ckd:.3f} Vppd, cke {cke:.3f} Vppd, Vce {vce:.3f} V, delay {delay:.1f} ps"
    return Verdict(not causes, text, ", ".join(causes))


def judge_div2_start(found):
    frequencies = every(found, "fout_ghz", DIVIDER_STATES)
    phases = every(found, "phase_deg", DIVIDER_STATES)
    off = [state + 1 for state, frequency in enumerate(frequencies)
           if abs(frequency - DIVIDER_GHZ) > DIVIDER_TOLERANCE * DIVIDER_GHZ]
    if off:
        low, high = min(frequencies), max(frequencies)
        return Verdict(False, f"{low:.3f} to {high:.3f} GHz", f"start states {off} off 4 GHz")
    return Verdict(True, f"4 GHz from all five states, {min(phases):.2f} to {max(phases):.2f} deg")


def judge_dmx12_op(found):
    states = every(found, "state", 2)
    if states != [1.0, 0.0]:
        raise Garbled(f"clock states {states}, not 1 then 0")
    vce = every(found, "max_vce_v", 2)
    tails = every(found, "min_tail_v", 2)
    swings = every(found, "q0_swing_v", 2) + every(found, "q1_swing_v", 2)
    balanced = sum(1 for swing in swings if abs(swing) < LATCHED_SWING_V)
    outputs = "outputs latched" if not balanced else (
        "outputs balanced" if balanced == len(swings) else "outputs partly balanced")
    passed = max(vce) < VCE_LIMIT
    text = f"Vce {max(vce):.3f} V, least tail {min(tails):.3f} V, {outputs}"
    return Verdict(passed, text, "" if passed else f"Vce {max(vce):.3f} V")


JUDGES = {
    "rl": judge_rl,
    "pi_op": judge_pi_op,
    "sampler": judge_sampler,
    "ctle_op": judge_ctle_op,
    "clkbuf_tran": judge_clkbuf_tran,
    "div2_start": judge_div2_start,
    "dmx12_op": judge_dmx12_op,
}


def before_failure(bench, found):
    """What a two-state dmx12 run read before its second operating point failed."""
    states = [value for line in found.get("state", []) for value in line]
    vce = [value for line in found.get("max_vce_v", []) for value in line]
    if bench == "dmx12_op" and states == [1.0, 0.0] and len(vce) == 1:
        return f"clock high: Vce {vce[0]:.3f} V, clock low: no operating point"
    return "no operating point"


def judge(bench, text, code):
    """Verdict on one run from its log and the exit code of signoff sim."""
    if bench not in JUDGES:
        raise KeyError(f"no limits for bench {bench}")
    if NO_OPERATING_POINT.search(text):
        return Verdict(False, before_failure(bench, figures(text)), "no operating point")
    if FAILED_MEASURE.search(text):
        return Verdict(False, "a measure failed", FAILED_MEASURE.search(text).group(0).strip())
    if code != 0:
        return Verdict(False, "run failed", f"signoff sim exited with {code}")
    found = figures(text)
    try:
        if bench == "sampler":
            return judge_sampler(found, text)
        return JUDGES[bench](found)
    except Garbled as error:
        return Verdict(False, "unread output", str(error))


def table(rows):
    """Markdown table of (bench, corner, verdict, cpu seconds) rows."""
    lines = ["| bench | corner | key figures | result | cause | CPU min |", "|---|---|---|---|---|---|"]
    for bench, corner, verdict, seconds in rows:
        lines.append(f"| {bench} | {corner} | {verdict.figures} | {'pass' if verdict.passed else 'fail'} | "
                     f"{verdict.cause} | {seconds / 60:.1f} |")
    return "\n".join(lines) + "\n"
