#!/usr/bin/env python3
"""The demux cell's locked rows, judged from the runs of bench demux that the sign-off made.

The sign-off refuses to judge demux_cell and demux_bits, because the demux deck never uses
{vdd}, and a locked row cannot carry the reason that the cell has no vdd supply. It still runs
the deck at every corner for the project's own demux_soa row, which carries that reason. This
reads the figures that those runs printed, at every corner of the locked limits, and judges them
against the locked rows' own bounds.
"""
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "lane.limits.toml"
ROWS = ("demux_cell", "demux_bits")
LINE = re.compile(r"^(\w+) = ([-+0-9.eE]+)\s*$")


def locked_rows(limits_text):
    limits = tomllib.loads(limits_text)
    corners = [corner["name"] for corner in limits.get("corner", [])]
    rows = {row["name"]: row for row in limits.get("spec", []) if row["name"] in ROWS}
    missing = [name for name in ROWS if name not in rows]
    if missing or not corners:
        raise ValueError(f"the locked limits lack {', '.join(missing) or 'corners'}")
    return corners, rows


def figures(log_text):
    """Every 'name = number' line of a run log; a name printed twice with two values fails."""
    found = {}
    for line in log_text.splitlines():
        match = LINE.match(line.strip())
        if match:
            name, value = match.group(1), float(match.group(2))
            if name in found and found[name] != value:
                raise ValueError(f"{name} printed as {found[name]} and {value}")
            found[name] = value
    return found


def judge(corners, rows, logs):
    """(passed, lines) over every row and corner; logs maps a corner to its run log's text or None."""
    passed, lines = True, []
    for corner in corners:
        text = logs.get(corner)
        if text is None:
            lines.append(f"fail {corner}: no run log of bench demux")
            passed = False
            continue
        found = figures(text)
        for name, row in rows.items():
            figure = row["figure"].split(".", 1)[1]
            if figure not in found:
                lines.append(f"fail {name} at {corner}: {figure} was not printed")
                passed = False
                continue
            value = found[figure]
            ok = ("max" not in row or value <= row["max"]) and ("min" not in row or value >= row["min"])
            bound = f"at most {row['max']}" if "max" in row else f"at least {row['min']}"
            lines.append(f"{'pass' if ok else 'fail'} {name} at {corner}: {value:g} {row.get('unit', '')} ({bound})")
            passed = passed and ok
    return passed, lines


def main(folder):
    corners, rows = locked_rows(LIMITS.read_text())
    logs = {}
    for corner in corners:
        log = Path(folder) / "spec" / "demux" / corner / "run.log"
        logs[corner] = log.read_text(errors="replace") if log.exists() else None
    passed, lines = judge(corners, rows, logs)
    print("demux rows judged here while the sign-off cannot (signoff/pending, tool:):")
    for line in lines:
        print(f"  {line}")
    return 0 if passed else 1


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/lane"))
    except (ValueError, KeyError, OSError) as error:
        print(f"demux_rows: {error}", file=sys.stderr)
        sys.exit(1)
