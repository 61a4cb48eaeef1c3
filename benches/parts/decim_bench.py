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

deck = (ROOT / "benches" / "parts" / "decim_bench.template").read_text()
for k in range(4):
    deck = deck.replace(f"PWL{k}P", pwl(streams[k], offsets[k], +1))
    deck = deck.replace(f"PWL{k}N", pwl(streams[k], offsets[k], -1))
deck = deck.replace("BITS0", " ".join(str(b) for b in streams[0]))
deck = deck.replace("BITS1", " ".join(str(b) for b in streams[1]))
(ROOT / "benches" / "decim.sp").write_text(deck)
