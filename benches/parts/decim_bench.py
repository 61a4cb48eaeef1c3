from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent

def prbs7(n, start=0):
    state = [1] * 7
    out = []
    for _ in range(n + start):
        bit = state[6] ^ state[5]
        out.append(state[6])
        state = [bit] + state[:6]
    return out[start:]

BITS = 88
UI = 250.0
RAMP = 30.0
streams = [prbs7(BITS, 0), prbs7(BITS, 32), prbs7(BITS, 64), prbs7(BITS, 96)]
offsets = [0.0, 0.0, 62.5, 62.5]
SHIFT = -2.0   # source offset so that e0 and e1 change at the decimator pins as the clock crosses

def fmt(t):
    return f"{t:.1f}p"

def pwl(bits, offset, sign):
    level = lambda b: (0.0 if b else -0.3) if sign > 0 else (-0.3 if b else 0.0)
    points = [(0.0, level(bits[0]))]
    for i in range(1, len(bits)):
        if bits[i] != bits[i - 1]:
            t = i * UI + offset + SHIFT
            points.append((t - RAMP / 2, level(bits[i - 1])))
            points.append((t + RAMP / 2, level(bits[i])))
    text = " ".join(f"{fmt(t)} {v:g}" for t, v in points)
    words = text.split(" ")
    lines, line = [], ""
    for j in range(0, len(words), 2):
        pair = words[j] + " " + words[j + 1]
        if len(line) + len(pair) > 88:
            lines.append(line)
            line = pair
        else:
            line = (line + " " + pair).strip()
    lines.append(line)
    return "\n+ ".join(lines)

cell = (ROOT / "ip" / "decim.sp").read_text()
ports = cell.split("\n")[0].split()[2:]
top = {p: p for p in ports}
top["vcc"] = "vcc_dut"
top["vss"] = "0"

def net(n):
    return top[n] if n in top else f"xdut.{n}"

def volt(n):
    m = net(n)
    return "0" if m == "0" else f"v({m})"

hbts, moses = [], []
for line in cell.split("\n"):
    words = line.split()
    if not words:
        continue
    if words[0].startswith("xq"):
        hbts.append((words[0], words[1], words[2], words[3]))
    if words[0].startswith("xm"):
        moses.append((words[0], words[1], words[2], words[3], words[4]))

probes = []
for index, (name, d, g, s, b) in enumerate(moses):
    pairs = {"vgs": (g, s), "vgd": (g, d), "vds": (d, s), "vgb": (g, b)}
    for kind, (hi, lo) in pairs.items():
        probes.append(f"let p = abs({volt(hi)} - {volt(lo)})")
        probes.append(f"let mos{kind}{index} = -1")
        probes.append(f"meas tran mos{kind}{index} max p")
        probes.append(f"if mos{kind}{index} < 0")
        probes.append("  let soa = soa + 1000")
        probes.append("end")
        probes.append(f"if mos{kind}{index} > 1.32")
        probes.append("  let soa = soa + 1")
        probes.append("end")
for index, (name, c, b, e) in enumerate(hbts):
    for kind, (hi, lo) in {"vce": (c, e), "vbe": (b, e)}.items():
        probes.append(f"let p = abs({volt(hi)} - {volt(lo)})")
        probes.append(f"let hbt{kind}{index} = -1")
        probes.append(f"meas tran hbt{kind}{index} max p")
        probes.append(f"if hbt{kind}{index} < 0")
        probes.append("  let soa = soa + 1000")
        probes.append("end")
        probes.append(f"if hbt{kind}{index} > 1.6")
        probes.append("  let soa = soa + 1")
        probes.append("end")

deck = (ROOT / "benches" / "parts" / "decim_bench.template").read_text()
for k in range(4):
    deck = deck.replace(f"PWL{k}P", pwl(streams[k], offsets[k], +1))
    deck = deck.replace(f"PWL{k}N", pwl(streams[k], offsets[k], -1))
deck = deck.replace("BITS0", " ".join(str(b) for b in streams[0]))
deck = deck.replace("BITS1", " ".join(str(b) for b in streams[1]))
deck = deck.replace("PROBES", "\n".join(probes))
deck = deck.replace("NMOS", str(len(moses))).replace("NHBT", str(len(hbts)))
(ROOT / "benches" / "decim.sp").write_text(deck)
