#!/usr/bin/env python3
import subprocess
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

BINARY = ROOT / "build" / "logic" / "bench" / "logic_bench"
STATES = ["RESET", "ACQUIRE", "LOCKED", "ALIGN", "RUN", "FAIL"]


def trace(params):
    result = subprocess.run([str(BINARY), str(params), "trace"], stdout=subprocess.PIPE, text=True, check=True)
    rows = [line.split()[1:] for line in result.stdout.splitlines() if line.startswith("trace ")]
    if not rows:
        raise RuntimeError("the logic bench printed no trace")
    return np.array(rows, dtype=int)


def run_label():
    # the run whose results the plot shows, named by make plots
    run = os.environ.get("PLOT_RUN")
    if not run:
        raise RuntimeError("PLOT_RUN names no run, so the plot's title could not say where it is from")
    return f"run of {run}"


def main(params, out):
    rows = trace(params)
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True, height_ratios=[1, 2])
    upper.step(rows[:, 0], rows[:, 1], where="post")
    upper.set_yticks(range(len(STATES)), STATES, fontsize=7)
    upper.set_title(f"training on the tt model, PRBS7 from reset, {run_label()}", fontsize=9)
    lower.plot(rows[:, 0], rows[:, 2], ".", markersize=1)
    lower.set_ylabel("data code")
    lower.set_xlabel("word (8 ns)")
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    print(f"wrote {out}: {len(rows)} words")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print("usage: plot_training.py PARAMETER_FILE OUT.png", file=sys.stderr)
        sys.exit(2)
    sys.exit(main(sys.argv[1], sys.argv[2]))
