#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np

from vicinal import clocks, decks, netlist, opguess, probes, raw, spice, tx
from vicinal.decks import CLOCK_PERIOD, CLOCK_START, UI

# the data clock path from the bench clocks, the three dividers and every block they clock
KEEP = ["xcbdi", "xcbdq", "xcbei", "xcbeq", "xpid", "xcbd", "xsd0", "xsd1", "xse0", "xse1",
        "xdiv1", "xdiv2", "xdiv3", "xxd0", "xxd1", "xxe0", "xxe1"]
DATA_CODE = 0
# as in the lane bench, ff_cold goes from a failed plain newton straight to source stepping
SOURCE_STEPPING = ("ff_cold",)
STOP = 8e-9
WINDOW = 4e-9
# clock, its quadrature partner and its period
CLOCKS = {
    "ckd": (None, CLOCK_PERIOD),
    "c4i": ("c4q", 2 * CLOCK_PERIOD),
    "ck2g": ("c2q", 4 * CLOCK_PERIOD),
    "ck1g": ("c1q", 8 * CLOCK_PERIOD),
}
# devices judged apart: the dividers, the blocks that they clock, and the whole deck
GROUPS = {
    "div2": ("xlane.xdiv",),
    "loads": ("xlane.xdiv", "xlane.xx", "xr"),
    "all": ("",),
}
NETS = {"ckd": "xlane.ckd", "c4i": "xlane.c4i", "c4q": "xlane.c4q", "ck2g": "ck2g", "c2q": "xlane.c2q",
        "ck1g": "ck1g", "c1q": "xlane.c1q"}


def deck(corner):
    """The lane's clock path and dividers with their own loads, and the lane's next stages on ck2g."""
    text, ports = decks.excerpt(corner, KEEP, ["smp_p", "smp_n", "cke_p", "cke_n"], name="div2_part")
    body = text + decks.supplies(corner, list(ports) + ["vnext", "vnextd"])
    body += ".option warn=1 maxwarns=20\n"
    if corner.name in SOURCE_STEPPING:
        body += ".option gminsteps=0\n"
    body += decks.bias([port for port in ports if port.startswith("ib_")])
    body += decks.call("xlane", "div2_part", ports)
    body += decks.bench_clocks()
    body += decks.code_sources("d", DATA_CODE, corner.vdd)
    body += decks.sampler_clock("cke", CLOCK_START + UI / 2)

    # data at the ctle output level, 11110000 at 16 GBd, so every sampler and dmx12 toggles
    bits = [1, 1, 1, 1, 0, 0, 0, 0] * int(np.ceil(STOP / (8 * UI)))
    for side, pattern in (("p", bits), ("n", [1 - bit for bit in bits])):
        body += f"vsmp_{side} smp_s{side} vcc {tx.pwl(tx.corners(pattern, -0.05, -0.35, CLOCK_START))}\n"
        body += f"rsmp_{side} smp_s{side} smp_{side} 50\n"

    # the second demux rank, the decimator and c2c_clk on the outputs and clocks, as in silicon
    body += decks.second_rank()
    body += opguess.nodesets(corner, body, decks.code_levels("d", DATA_CODE), bias=corner.name not in SOURCE_STEPPING)

    top = netlist.top_level(body)
    oxide = probes.thin_oxide_devices(corner.netlist + body, top)
    hbts = probes.hbt_devices(corner.netlist + body, top)
    saves = [f"v({net}_{side})" for net in NETS.values() for side in "pn"]
    probed = sorted(set(probes.nodes(oxide)) | set(probes.nodes(hbts)))
    text = ".control\nset num_threads=1\nset filetype=binary\n"
    text += "save " + " ".join(sorted(set(saves + [f"v({node})" for node in probed]))) + "\n"
    text += f"tran 1p {STOP:.4e} 0 1p\n"
    text += probes.probe_lines(oxide) + probes.vce_lines(hbts)
    text += "write div2.raw " + " ".join(saves) + "\n.endc\n"
    return body + text, oxide, hbts


def differential(data, name):
    net = NETS[name]
    return np.real(data[f"v({net}_p)"] - data[f"v({net}_n)"])


def figures(data, start, stop):
    """Swing, edges and duty of every clock, and the phase of each divider's second output."""
    time_axis = np.real(data["time"])
    found = {}
    for name, (partner, period) in CLOCKS.items():
        for clock in (name, partner) if partner else (name,):
            found[clock] = clocks.measure(time_axis, differential(data, clock), start, stop, period, period / 8)
    lines = []
    for name, (partner, _) in CLOCKS.items():
        for clock in (name, partner) if partner else (name,):
            result = found[clock]
            lines.append(f"{clock}_swing_mvppd = {result['swing'] * 1e3:.1f}")
            lines.append(f"{clock}_rise_ps = {result['rise'] * 1e12:.2f}")
            lines.append(f"{clock}_fall_ps = {result['fall'] * 1e12:.2f}")
            lines.append(f"{clock}_duty_pct = {result['duty'] * 100:.2f}")
        if partner:
            phase = clocks.quadrature(found[name]["rising"], found[partner]["rising"])
            lines.append(f"{name}_{partner}_quadrature_deg = {phase:.2f}")
    return lines


def main():
    argparse.ArgumentParser(description="the three dividers' outputs with the lane's loads").parse_args()
    corner = decks.Corner.from_signoff()
    body, oxide, hbts = deck(corner)
    folder = corner.folder / "div2"
    log = opguess.simulate(corner, "divider chain with the lane's clock path and loads", body, folder, "div2")
    data = raw.read_raw(folder / "div2.raw")

    for line in figures(data, STOP - WINDOW, STOP):
        print(line)
    measured = spice.measures(log)
    breaches = sorted(probes.breaches(log, measured, oxide))
    for name, kind in breaches:
        print(f"breach {name} {kind}")
    print(f"thin_oxide_devices_probed = {len(oxide)}")
    print(f"hbt_devices_probed = {len(hbts)}")
    for group, prefixes in GROUPS.items():
        oxide_worst = probes.worst_oxide(measured, oxide, prefixes)
        if oxide_worst is not None:
            print(f"{group}_thin_oxide_worst at {oxide_worst[1]} {oxide_worst[2]}")
            print(f"{group}_thin_oxide_worst_v = {oxide_worst[0]:.4f}")
        vce, where = probes.worst_vce(measured, hbts, prefixes)
        print(f"{group}_hbt_vce_worst at {where}")
        print(f"{group}_hbt_vce_worst_v = {vce:.4f}")
    print(f"hbt_vce_over_limit = {len(probes.vce_over(measured, hbts))}")
    print(f"soa_warnings = {len(breaches)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, RuntimeError, ValueError, KeyError, OSError) as error:
        print(f"div2 bench failed: {error}", file=sys.stderr)
        sys.exit(1)
