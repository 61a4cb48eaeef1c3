#!/usr/bin/env python3
"""Safe-operating-area figures of a deck bench, read from the node voltages that its run wrote."""
import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from vicinal import fingers, netlist, probes, raw  # noqa: E402

RAW = "oxide.raw"
VBE_LIMIT = 1.6
# the run must reach the end of its transient to within this fraction
END_TOLERANCE = 1e-3


class Unusable(Exception):
    pass


def circuit_lines(text):
    """The deck without its .control sections."""
    kept, inside = [], False
    for line in text.splitlines():
        word = line.split()[0].lower() if line.split() else ""
        if word == ".control":
            inside = True
        elif word == ".endc":
            inside = False
        elif not inside:
            kept.append(line)
    if inside:
        raise Unusable("the deck has a .control section without .endc")
    return "\n".join(kept) + "\n"


def transient_end(text):
    """Stop time of the deck's transient, from .tran or from a tran command in .control."""
    stops = []
    for statement in netlist.logical_lines(text):
        words = statement.split()
        if words[0].lower() in (".tran", "tran") and len(words) >= 3:
            try:
                stops.append(fingers.value(words[2]))
            except ValueError as error:
                raise Unusable(f"unparsed transient {statement!r}") from error
    if not stops:
        raise Unusable("the deck runs no transient, so its end can't be checked")
    return max(stops)


def ground(node):
    return node == "0" or node.endswith(".0")


def under_test(deck_text, cells_text, instances):
    """Thin-oxide MOS (name, d, g, s, b) and HBT (name, c, b, e) below the named top-level calls."""
    cells = netlist.subcircuits(cells_text)
    calls = {}
    for line in netlist.top_level(circuit_lines(deck_text)):
        words = line.split()
        if words[0].lower() in instances:
            calls[words[0].lower()] = line
    for name in instances:
        if name not in calls:
            raise Unusable(f"the deck has no call {name}")
        target = netlist.called_subckt(calls[name].split())
        if target not in cells:
            raise Unusable(f"{name} calls {target}, which is not among the cells of the run")
    top = [calls[name] for name in instances]
    mos = probes.thin_oxide_devices(cells_text, top)
    hbt = probes.hbt_devices(cells_text, top)
    if not mos and not hbt:
        raise Unusable(f"no thin-oxide MOS or HBT below {', '.join(instances)}")
    return mos, hbt


def needed_nodes(mos, hbt):
    return sorted({node for device in mos + hbt for node in device[1:] if not ground(node)})


def trace(vectors, node, length):
    if ground(node):
        return np.zeros(length)
    key = f"v({node})"
    if key not in vectors:
        raise Unusable(f"the raw file lacks {key}")
    values = vectors[key]
    if len(values) != length:
        raise Unusable(f"{key} has {len(values)} points, the time axis {length}")
    return values.real


def peaks(vectors, mos, hbt):
    """{(device, quantity): largest magnitude over the run}."""
    if "time" not in vectors:
        raise Unusable("the raw file has no time axis")
    length = len(vectors["time"])
    found = {}
    for name, drain, gate, source, body in mos:
        pairs = {"vgs": (gate, source), "vgd": (gate, drain), "vds": (drain, source), "vgb": (gate, body)}
        for kind in probes.KINDS:
            found[(name, kind)] = largest(vectors, *pairs[kind], length)
    for name, collector, base, emitter in hbt:
        found[(name, "vce")] = largest(vectors, collector, emitter, length)
        found[(name, "vbe")] = largest(vectors, base, emitter, length)
    return found


def largest(vectors, high, low, length):
    difference = np.abs(trace(vectors, high, length) - trace(vectors, low, length))
    return float(np.max(difference))


def limit(kind):
    return {"vce": probes.VCE_LIMIT, "vbe": VBE_LIMIT}.get(kind, probes.LIMIT)


def kit_warnings(log, hbt):
    """(device, quantity) of the kit's own limit warnings that ngspice gave for the HBTs under test."""
    names = {name for name, *_ in hbt}
    found = set()
    for line in log.splitlines():
        match = re.search(r"Instance: (\S+) .*\|(\w+)\|=\S+ has exceeded", line)
        if match:
            # ngspice names the device q.<path>.<model instance>
            device = ".".join(match.group(1).lower().split(".")[1:-1])
            if device in names:
                found.add((device, match.group(2).lower()))
    return found


def breaches(peak, warnings=()):
    """Every (device, quantity) over its limit, once, in order."""
    over = {key for key, value in peak.items() if value > limit(key[1])}
    return sorted(over | set(warnings))


def worst(peak, kinds):
    chosen = [(value, name, kind) for (name, kind), value in peak.items() if kind in kinds]
    if not chosen:
        return None
    return max(chosen, key=lambda item: item[0])


def figures(folder, instances, raw_name=RAW):
    folder = Path(folder)
    try:
        deck = (folder / "run.sp").read_text()
        cells = (folder / "cells.spice").read_text()
        log = (folder / "run.log").read_text()
    except OSError as error:
        raise Unusable(f"cannot read the run: {error}") from error
    try:
        mos, hbt = under_test(deck, cells, instances)
        vectors = raw.read_raw(folder / raw_name)
    except ValueError as error:
        raise Unusable(str(error)) from error
    peak = peaks(vectors, mos, hbt)
    end, reached = transient_end(deck), vectors["time"].real[-1]
    if reached < end * (1 - END_TOLERANCE):
        raise Unusable(f"the raw file stops at {reached:.4g} s of a {end:.4g} s transient")
    return mos, hbt, peak, breaches(peak, kit_warnings(log, hbt))


def report(mos, hbt, peak, over):
    lines = [f"soa_warnings = {len(over)}", f"thin_oxide_devices_probed = {len(mos)}", f"hbt_devices_probed = {len(hbt)}"]
    notes = []
    for figure, kinds in (("oxide_worst_v", probes.KINDS), ("hbt_vce_worst_v", ("vce",)), ("hbt_vbe_worst_v", ("vbe",))):
        found = worst(peak, kinds)
        if found:
            value, name, kind = found
            lines.append(f"{figure} = {value:.4f}")
            notes.append(f"worst |{kind}| {value:.4f} V at {name}")
    for name, kind in over:
        value = peak.get((name, kind))
        shown = f"{value:.4f} V" if value is not None and value > limit(kind) else "a warning of the kit's model"
        notes.append(f"over the limit: |{kind}| of {name}, {shown}")
    return "\n".join(lines + notes) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("instances", nargs="+", help="top-level calls of the cells under test")
    parser.add_argument("--raw", default=RAW)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    arguments = parser.parse_args()
    if not arguments.dir:
        print("oxide: no run folder (SIGNOFF_DIR or --dir)", file=sys.stderr)
        return 1
    try:
        found = figures(arguments.dir, [name.lower() for name in arguments.instances], arguments.raw)
    except Unusable as error:
        print(f"oxide: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(report(*found))
    return 0


if __name__ == "__main__":
    sys.exit(main())
