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

from vicinal import budget, spice


def corner_figures(folder):
    """The model bench's printed figures at each corner of a signoff run."""
    figures = {}
    for log in sorted(Path(folder).glob("*/command.log")):
        found = spice.measures(log.read_text())
        for name in ("jitter_dj_ps", "jitter_rj_ps", "eye_width_ui"):
            if name not in found:
                raise ValueError(f"{log} has no {name}")
        figures[log.parent.name] = found
    if "tt" not in figures:
        raise ValueError(f"no model bench at tt under {folder}")
    return figures


def run_label():
    # the run whose results the plot shows, named by make plots
    run = os.environ.get("PLOT_RUN")
    if not run:
        raise RuntimeError("PLOT_RUN names no run, so the plot's title could not say where it is from")
    return f"run of {run}"


def main(folder, out):
    figures = corner_figures(folder)
    worst = min(figures, key=lambda corner: figures[corner]["eye_width_ui"])
    offsets = np.linspace(0, budget.UI_PS, 2001)
    figure, axes = plt.subplots(figsize=(6, 4))
    for corner in dict.fromkeys(["tt", worst]):
        found = figures[corner]
        ber = budget.bathtub(found["jitter_dj_ps"], found["jitter_rj_ps"], offsets)
        axes.semilogy(offsets / budget.UI_PS, np.maximum(ber, 1e-18),
                      label=f"{corner}: DJ {found['jitter_dj_ps']:.1f} ps, RJ {found['jitter_rj_ps']:.2f} ps rms, "
                            f"{found['eye_width_ui']:.3f} UI at 1e-12")
    axes.axhline(1e-12, color="grey", linestyle=":")
    axes.set_ylim(1e-16, 1)
    axes.set_xlabel("sampling instant (UI)")
    axes.set_ylabel("bit error ratio, estimate")
    axes.set_title(f"bathtub from the model's timing budget (1.0 ps rms RJ assumed), {run_label()}", fontsize=9)
    axes.legend(fontsize=7, loc="lower center")
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    print(f"wrote {out} from {folder} (tt and {worst})")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print("usage: plot_bathtub.py SIGNOFF_MODEL_FOLDER OUT.png", file=sys.stderr)
        sys.exit(2)
    sys.exit(main(sys.argv[1], sys.argv[2]))
