#!/usr/bin/env python3
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from vicinal import raw

UI = 62.5e-12


def lane_raws(corner):
    # the parts of the last lane run of make lane or of signoff run
    folders = [ROOT / "build" / "signoff" / name / "spec" / "lane" / corner for name in ("lane.sim.lane", "lane")]
    found = [folder for folder in folders if (folder / "lane1" / "lane1.raw").exists()]
    if not found:
        raise FileNotFoundError(f"no lane run at {corner} under build/signoff")
    folder = max(found, key=lambda path: (path / "lane1" / "lane1.raw").stat().st_mtime)
    return sorted(folder.glob("lane[0-9]*/lane[0-9]*.raw"))


def run_label():
    # the run whose results the plot shows, named by make plots
    run = os.environ.get("PLOT_RUN")
    if not run:
        raise RuntimeError("PLOT_RUN names no run, so the plot's title could not say where it is from")
    return f"run of {run}"


def main(corner="tt", *paths):
    paths = [Path(path) for path in paths] or lane_raws(corner)
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    grid = np.linspace(-UI, UI, 201)
    for path in paths:
        fold(raw.read_raw(path), grid, axis, 512 // len(paths))
    axis.axvline(0, color="black", lw=0.6)
    axis.set_xlabel("time from the data clock's rising crossing (ps)")
    axis.set_ylabel("sampler input (mV differential)")
    axis.set_title(f"eye at the sampler input, extracted interpolator, schematic blocks, {corner}\n"
                   f"(bench lane, 512 counted bits, {run_label()})", fontsize=9)
    figure.tight_layout()
    out = ROOT / "doc" / f"eye_{corner}.png"
    figure.savefig(out)
    print(f"wrote {out}")
    return 0


def fold(data, grid, axis, counted):
    time_axis = data["time"]
    values = data["v(xlane.smp_p)"] - data["v(xlane.smp_n)"]
    clock = data["v(xlane.ckd_p)"] - data["v(xlane.ckd_n)"]

    # fold on the data clock's rising crossings over the counted window
    start = time_axis[-1] - counted * UI
    rising = np.nonzero((clock[:-1] < 0) & (clock[1:] >= 0) & (time_axis[:-1] > start))[0]
    for index in rising[:-1]:
        centre = time_axis[index]
        axis.plot(grid * 1e12, np.interp(centre + grid, time_axis, values) * 1e3, color="tab:blue", alpha=0.08, lw=0.8)


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
