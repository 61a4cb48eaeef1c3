#!/usr/bin/env python3
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
WORK = ROOT / "build" / "flow" / "rx_logic"
PLATFORM = "ihp-sg13g2"
DESIGN = "rx_logic"
CORES = 4
# off the critical path of a whole run, as the interpolator benches are, so the lane runs take
# the cores first
NICENESS = 10
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

# the derate must cover every one of these, early and late
DERATE_TYPES = ("cell_delay", "net_delay")
DERATE_PATHS = ("clock", "data")
DERATE_EDGES = ("rise", "fall")


class FlowError(Exception):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise FlowError(f"{where}: {text!r} is not a finite number")
    return value


def corner_slacks(text):
    """Worst slack of each corner and check from the flow's slack_only tables."""
    tables = {}
    current = None
    for index, line in enumerate(text.splitlines(), 1):
        words = line.split()
        where = f"corner slack line {index}"
        if not words:
            continue
        if words[0] == "corner":
            if len(words) != 3 or words[1] not in CORNERS or words[2] not in CHECKS:
                raise FlowError(f"{where}: unknown section {line.strip()!r}")
            current = (words[1], words[2])
            if current in tables:
                raise FlowError(f"{where}: {current[0]} {current[1]} appears twice")
            tables[current] = []
        elif words == ["Group", "Slack"] or set(line.strip()) == {"-"}:
            if current is None:
                raise FlowError(f"{where}: table before any section")
        elif current is not None and len(words) == 2:
            tables[current].append(number(words[1], where))
        else:
            raise FlowError(f"{where}: unparsed {line.strip()!r}")

    slacks = {}
    for corner in CORNERS:
        for check in CHECKS:
            values = tables.get((corner, check))
            if not values:
                raise FlowError(f"no {check} paths at the {corner} corner")
            slacks[corner, check] = min(values)
    return slacks


def drc_violations(report, log):
    """Violations in the detailed router's DRC report, which must agree with its log."""
    count = 0
    for index, line in enumerate(report.splitlines(), 1):
        if line.startswith("violation type:"):
            count += 1
        elif line.strip() and not (line[0].isspace() and count):
            raise FlowError(f"router DRC line {index}: unparsed {line.strip()!r}")

    logged = []
    for index, line in enumerate(log.splitlines(), 1):
        if "DRT-0199" in line:
            match = re.fullmatch(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", line.strip())
            if not match:
                raise FlowError(f"route log line {index}: unparsed {line.strip()!r}")
            logged.append(int(match.group(1)))
    if not logged:
        raise FlowError("the route log holds no count of router violations")
    if logged[-1] != count:
        raise FlowError(f"the router logged {logged[-1]} violations and reported {count}")
    return count


def antenna_violations(log):
    """Nets that break the antenna rule, from the last check in the route log."""
    found = []
    for index, line in enumerate(log.splitlines(), 1):
        if "ANT-0002" in line:
            match = re.fullmatch(r"\[INFO ANT-0002\] Found (\d+) net violations\.", line.strip())
            if not match:
                raise FlowError(f"route log line {index}: unparsed {line.strip()!r}")
            found.append(int(match.group(1)))
    if not found:
        raise FlowError("the route log holds no antenna check")
    return found[-1]


def derate_pct(sdc):
    """Smallest global derate, in percent, from set_timing_derate lines as the flow wrote them."""
    factors = {}
    for index, line in enumerate(sdc.splitlines(), 1):
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        where = f"sdc line {index}"
        flags = [word[1:] for word in words[1:] if word.startswith("-")]
        values = [word for word in words[1:] if not word.startswith("-")]
        if not values:
            raise FlowError(f"{where}: no factor in {line.strip()!r}")
        if len(values) > 1:
            # a derate on named instances or cells is not the global one
            continue
        factor = number(values[0], where)
        unknown = set(flags) - {"early", "late", "rise", "fall", "clock", "data", "cell_delay",
                                "net_delay", "cell_check"}
        if unknown or ("early" in flags) == ("late" in flags):
            raise FlowError(f"{where}: unparsed {line.strip()!r}")
        when = "early" if "early" in flags else "late"
        named_types = [name for name in ("cell_delay", "net_delay", "cell_check") if name in flags]
        types = named_types or list(DERATE_TYPES)
        paths = [name for name in DERATE_PATHS if name in flags] or list(DERATE_PATHS)
        edges = [name for name in DERATE_EDGES if name in flags] or list(DERATE_EDGES)
        for kind in types:
            for path in paths:
                for edge in edges:
                    factors[kind, path, edge, when] = factor

    margins = []
    for kind in DERATE_TYPES:
        for path in DERATE_PATHS:
            for edge in DERATE_EDGES:
                for when, sign in (("early", -1.0), ("late", 1.0)):
                    if (kind, path, edge, when) not in factors:
                        raise FlowError(f"no {when} derate on {path} {kind} ({edge})")
                    margins.append(sign * (factors[kind, path, edge, when] - 1.0))
    return 100.0 * min(margins)


def cell_count(log):
    """Standard cells in the final report's cell usage, less fill and tap cells."""
    lines = log.splitlines()
    starts = [index for index, line in enumerate(lines) if line.startswith("Cell type report:")]
    if not starts:
        raise FlowError("the final report holds no cell usage")

    counts = {}
    for index, line in enumerate(lines[starts[-1] + 1:], starts[-1] + 2):
        match = re.fullmatch(r"\s+([A-Za-z][A-Za-z -]*?)\s+(\d+)\s+[0-9.]+", line)
        if not match:
            raise FlowError(f"final report line {index}: unparsed {line.strip()!r}")
        counts[match.group(1)] = int(match.group(2))
        if match.group(1) == "Total":
            break
    else:
        raise FlowError("the cell usage has no total")
    return counts["Total"] - counts.get("Fill cell", 0) - counts.get("Tap cell", 0)


def read(path):
    if not path.is_file():
        raise FlowError(f"missing {path.relative_to(ROOT)}")
    return path.read_text(errors="replace")


def thread_count(environment):
    """Threads for the flow: FLOW_CORES where it is set, otherwise the CI's own."""
    text = environment.get("FLOW_CORES", str(CORES))
    if not text.isdigit() or int(text) < 1:
        raise FlowError(f"FLOW_CORES: {text!r} is not a positive whole number")
    return int(text)


def run_flow():
    cores = thread_count(os.environ)
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not name an OpenROAD-flow-scripts flow folder")
    if WORK.exists():
        shutil.rmtree(WORK)
    WORK.mkdir(parents=True)

    # yosys-abc hangs where TERM is unset or dumb and TMPDIR is long
    environment = dict(os.environ, TMPDIR="/tmp")
    command = ["nice", "-n", str(NICENESS), "make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}",
               f"NUM_CORES={cores}", "finish"]
    start = time.monotonic()
    with open(WORK / "make.log", "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, env=environment)
    minutes = (time.monotonic() - start) / 60.0
    if result.returncode != 0:
        tail = read(WORK / "make.log").splitlines()[-30:]
        sys.stderr.write("\n".join(tail) + "\n")
        raise FlowError(f"the flow failed with exit code {result.returncode}")
    return minutes


def figures(minutes):
    stage = f"{PLATFORM}/{DESIGN}/base"
    reports = WORK / "reports" / stage
    logs = WORK / "logs" / stage
    results = WORK / "results" / stage

    slacks = corner_slacks(read(reports / "6_corner_slack.rpt"))
    route_log = read(logs / "5_2_route.log")
    violations = drc_violations(read(reports / "5_route_drc.rpt"), route_log)
    violations += antenna_violations(route_log)
    return {
        "route_violations": violations,
        "setup_slack_slow_ns": slacks["slow", "setup"],
        "hold_slack_slow_ns": slacks["slow", "hold"],
        "setup_slack_fast_ns": slacks["fast", "setup"],
        "hold_slack_fast_ns": slacks["fast", "hold"],
        "derate_pct": derate_pct(read(results / "6_final.sdc")),
        "cells": cell_count(read(logs / "6_report.log")),
        "minutes": minutes,
    }


def main():
    try:
        values = figures(run_flow())
    except FlowError as error:
        sys.stderr.write(f"flow: {error}\n")
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
