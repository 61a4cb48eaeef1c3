#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
import threading
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from vicinal import crossed

LANE = ROOT / "signoff" / "lane.toml"
CONFIG = ROOT / "build" / "scratch" / "crossed.toml"
OUT = ROOT / "build" / "crossed"

# the mixed mos corners have no passive or hbt counterpart in the kit, so sf and fs keep typical ones
CROSSED = [
    {"name": "ss_cold_hv", "process": "ss", "vdd": 1.26, "temp": -40, "res": "wcs", "cap": "wcs", "hbt": "wcs",
     "params": {"vcc": 2.625}},
    {"name": "ff_hot_lv", "process": "ff", "vdd": 1.14, "temp": 105, "res": "bcs", "cap": "bcs", "hbt": "bcs",
     "params": {"vcc": 2.375}},
    {"name": "ss_bcs", "process": "ss", "vdd": 1.2, "temp": 27, "res": "bcs", "cap": "bcs", "hbt": "bcs",
     "params": {"vcc": 2.5}},
    {"name": "ff_wcs", "process": "ff", "vdd": 1.2, "temp": 27, "res": "wcs", "cap": "wcs", "hbt": "wcs",
     "params": {"vcc": 2.5}},
    {"name": "sf", "process": "sf", "vdd": 1.2, "temp": 27, "params": {"vcc": 2.5}},
    {"name": "fs", "process": "fs", "vdd": 1.2, "temp": 27, "params": {"vcc": 2.5}},
]

# each block's shortest bench, the lane's own entry where it has one
LANE_BENCHES = ["rl", "pi_op", "sampler"]
BLOCK_DECKS = {
    "ctle_op": ("benches/blocks/ctle_op.sp", 10),
    "clkbuf_tran": ("benches/blocks/clkbuf_tran.sp", 20),
    "div2_start": ("benches/blocks/div2_start.sp", 20),
    "dmx12_op": ("benches/blocks/dmx12_op.sp", 10),
}


def value(item):
    if isinstance(item, bool):
        return "true" if item else "false"
    if isinstance(item, (int, float)):
        return repr(item)
    if isinstance(item, str):
        return '"' + item.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(item, list):
        return "[" + ", ".join(value(entry) for entry in item) + "]"
    if isinstance(item, dict):
        return "{ " + ", ".join(f"{key} = {value(entry)}" for key, entry in item.items()) + " }"
    raise TypeError(f"no toml form for {item!r}")


def table(name, entries):
    return f"[[{name}]]\n" + "".join(f"{key} = {value(entry)}\n" for key, entry in entries.items())


def configuration(lane_text, limits_text):
    """The scratch configuration: the locked tt corner, the crossed corners, the lane's cells and
    the benches to run, with no spec rows."""
    lane = tomllib.loads(lane_text)
    limits = tomllib.loads(limits_text)
    typical = [corner for corner in limits.get("corner", []) if corner["name"] == "tt"]
    if len(typical) != 1:
        raise ValueError("the lane's limits hold no single tt corner")
    benches = {bench["name"]: bench for bench in lane.get("bench", [])}
    missing = [name for name in LANE_BENCHES if name not in benches]
    if missing:
        raise ValueError(f"the lane configuration lacks bench {', '.join(missing)}")
    if not lane.get("cell"):
        raise ValueError("the lane configuration lists no cells")

    parts = [
        "# written by benches/crossed_corners.py from signoff/lane.toml; do not edit\n"
        f"kind = {value(limits['kind'])}\nkit = {value(limits['kit'])}\n\n"
        f"[models]\nno_liberty = {value(limits['models']['no_liberty'])}\n"
    ]
    parts += [table("corner", corner) for corner in typical + CROSSED]
    parts += [table("cell", cell) for cell in lane["cell"]]
    parts += [table("bench", benches[name]) for name in LANE_BENCHES]
    parts += [table("bench", {"name": name, "deck": deck, "minutes": minutes})
              for name, (deck, minutes) in BLOCK_DECKS.items()]
    return "\n".join(parts)


def corner_names():
    return ["tt"] + [corner["name"] for corner in CROSSED]


def run_one(bench, corner, log):
    """One signoff sim run, its output in log, with its exit code and CPU seconds."""
    folder = OUT / bench / corner
    command = ["signoff", "sim", str(CONFIG.relative_to(ROOT)), bench, "--corner", corner,
               "--out", str(folder.relative_to(ROOT)), "-j", "1"]
    with open(log, "w") as stream:
        stream.write("$ " + " ".join(command) + "\n")
        stream.flush()
        process = subprocess.Popen(command, cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        seconds = usage.ru_utime + usage.ru_stime
        stream.write(f"\nexit {process.returncode}, {seconds:.1f} cpu seconds\n")
    return process.returncode, seconds


def run_text(bench, corner):
    """What signoff sim printed, then the deck's or the command's own log."""
    text = (OUT / f"{bench}.{corner}.log").read_text()
    folder = OUT / bench / corner / "spec" / bench / corner
    for name in ("run.log", "command.log"):
        if (folder / name).exists():
            text += "\n" + (folder / name).read_text()
    return text


def sweep(runs, jobs):
    OUT.mkdir(parents=True, exist_ok=True)
    results, lock, queue = {}, threading.Lock(), list(runs)

    def worker():
        while True:
            with lock:
                if not queue:
                    return
                bench, corner = queue.pop(0)
            log = OUT / f"{bench}.{corner}.log"
            code, seconds = run_one(bench, corner, log)
            verdict = crossed.judge(bench, run_text(bench, corner), code)
            with lock:
                results[(bench, corner)] = (verdict, seconds)
                state = "pass" if verdict.passed else "fail"
                print(f"{bench} {corner}: {state}, {verdict.figures}; {seconds / 60:.1f} CPU min", flush=True)

    threads = [threading.Thread(target=worker) for _ in range(jobs)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    return results


def rejudge(runs):
    results = {}
    for bench, corner in runs:
        log = OUT / f"{bench}.{corner}.log"
        if not log.exists():
            results[(bench, corner)] = (crossed.Verdict(False, "not run", f"{log.name} is missing"), 0.0)
            continue
        match = re.search(r"^exit (-?\d+), ([\d.]+) cpu seconds$", log.read_text(), re.M)
        if not match:
            results[(bench, corner)] = (crossed.Verdict(False, "unfinished", "the log has no exit line"), 0.0)
            continue
        verdict = crossed.judge(bench, run_text(bench, corner), int(match.group(1)))
        results[(bench, corner)] = (verdict, float(match.group(2)))
        print(f"{bench} {corner}: {'pass' if verdict.passed else 'fail'}, {verdict.figures}", flush=True)
    return results


def main():
    parser = argparse.ArgumentParser(description="each block's shortest bench at the crossed corners and tt")
    parser.add_argument("--bench", action="append", help="only this bench (repeatable)")
    parser.add_argument("--corner", action="append", help="only this corner (repeatable)")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    parser.add_argument("--write-only", action="store_true", help="write the configuration and stop")
    parser.add_argument("--judge-only", action="store_true", help="judge the logs of an earlier sweep again")
    args = parser.parse_args()

    text = configuration(LANE.read_text(), (ROOT / tomllib.loads(LANE.read_text())["include"]).read_text())
    CONFIG.parent.mkdir(parents=True, exist_ok=True)
    CONFIG.write_text(text)
    if args.write_only:
        return 0

    benches = args.bench or LANE_BENCHES + list(BLOCK_DECKS)
    corners = args.corner or corner_names()
    unknown = [name for name in benches if name not in crossed.JUDGES] + \
              [name for name in corners if name not in corner_names()]
    if unknown:
        parser.error(f"unknown bench or corner: {', '.join(unknown)}")
    runs = [(bench, corner) for bench in benches for corner in corners]
    results = rejudge(runs) if args.judge_only else sweep(runs, args.jobs)

    rows = [(bench, corner, *results[(bench, corner)]) for bench, corner in runs]
    (OUT / "results.md").write_text(crossed.table(rows))
    failed = sum(1 for _, _, verdict, _ in rows if not verdict.passed)
    minutes = sum(seconds for *_, seconds in rows) / 60
    print(f"{len(rows) - failed} of {len(rows)} runs met their limits, {minutes:.1f} CPU minutes; "
          f"table in {(OUT / 'results.md').relative_to(ROOT)}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
