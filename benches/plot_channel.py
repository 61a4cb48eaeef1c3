import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from vicinal import channel  # noqa: E402
from vicinal.spice import ROOT  # noqa: E402

FOLDER = ROOT / "build" / "channel" / "plot"
OUTPUT = ROOT / "doc" / "channel.png"


def main():
    frequency, sdd = channel.sweep(FOLDER / "sweep")
    nyquist = -channel.s21_db([8e9], FOLDER / "nyquist")[0]
    fft_time, fft_response = channel.pulse_fft(FOLDER / "fft")
    time, response = channel.pulse_spice(FOLDER / "tran")
    peak_time, values = channel.cursors(time, response)

    # figures
    print(f"loss_8g = {nyquist:.3f}")
    print(f"loss_dc = {-20 * np.log10(abs(sdd[0])):.3f}")
    print(f"peak_time = {peak_time:.4e}")
    for offset, value in values.items():
        name = "main" if offset == 0 else ("pre" if offset < 0 else "post") + str(abs(offset))
        print(f"cursor_{name} = {value:.4f}")

    figure, (left, right) = plt.subplots(1, 2, figsize=(9, 3.4), dpi=90)
    shown = (frequency > 0) & (frequency <= 20e9)
    left.plot(frequency[shown] / 1e9, 20 * np.log10(np.abs(sdd[shown])), color="tab:blue")
    left.plot([8], [-nyquist], "o", color="tab:red")
    left.annotate(f"{-nyquist:.2f} dB at 8 GHz", (8, -nyquist), xytext=(9.5, -nyquist + 4))
    left.set_xlabel("frequency (GHz)")
    left.set_ylabel("S21dd (dB)")
    left.set_xlim(0, 20)
    left.grid(alpha=0.3)

    window = (time > peak_time - 4 * channel.UI) & (time < peak_time + 10 * channel.UI)
    right.plot(time[window] * 1e12, response[window], color="tab:blue", label="transient")
    right.plot(fft_time[window] * 1e12, fft_response[window], "--", color="tab:orange", label="FFT of S21")
    for offset in range(-4, 11):
        right.axvline((peak_time + offset * channel.UI) * 1e12, color="grey", lw=0.5, alpha=0.5)
    right.plot([(peak_time + k * channel.UI) * 1e12 for k in values], list(values.values()), "o", color="tab:red", ms=4)
    right.set_xlabel("time (ps), grid at 1 UI from the peak")
    right.set_ylabel("differential (V)")
    right.legend(frameon=False)

    figure.suptitle("ngspice AC and transient of benches/parts/channel.sp at 27 C, "
                    "50 ohm and 200 fF at each end, 1 V a side, 20 ps edges", fontsize=9)
    figure.tight_layout()
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(OUTPUT)
    return 0


if __name__ == "__main__":
    sys.exit(main())
