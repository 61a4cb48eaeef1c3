#!/usr/bin/env python3
import argparse
import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BEGIN = "<!-- figures: begin -->"
END = "<!-- figures: end -->"
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")

# what each bench's figures are simulated on
SOURCES = {
    "lane": "schematic, extracted interpolator",
    "pi": "extracted",
    "pi_op": "extracted",
    "rl": "schematic",
    "sampler": "schematic",
    "demux": "schematic",
    "decim": "schematic",
    "slice": "schematic",
    "pairing": "schematic",
    "model": "model",
    "logic": "model and RTL",
    "reset": "RTL",
    "flow": "routed logic",
}


def specs(path):
    """Every [[spec]] row of a configuration and of the files it includes, in order."""
    text = tomllib.loads(Path(path).read_text())
    found = []
    if "include" in text:
        found += specs(ROOT / text["include"])
    return found + text.get("spec", [])


def values(path):
    """{row: {where: (value, unit)}} from a sign-off run's values.csv."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no values at {path}")
    found = {}
    with path.open(newline="") as stream:
        reader = csv.DictReader(stream)
        missing = {"row", "where", "value", "unit"} - set(reader.fieldnames or ())
        if missing:
            raise ValueError(f"{path} has no column {', '.join(sorted(missing))}")
        for line in reader:
            try:
                value = float(line["value"])
            except ValueError:
                raise ValueError(f"{path}: row {line['row']} at {line['where']} has no number: {line['value']!r}") from None
            found.setdefault(line["row"], {})[line["where"]] = (value, line["unit"])
    return found


def source(spec):
    bench = spec["figure"].split(".", 1)[0]
    if bench not in SOURCES:
        raise KeyError(f"no source is known for bench {bench}")
    return SOURCES[bench]


def limit(spec):
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    return ", ".join(parts)


def number(value):
    return f"{value:.4g}"


def cell(text):
    """Text for one table cell: a bar in it (|Vgs|) would split the cell, so it is escaped."""
    return str(text).replace("|", "\\|")


def table(rows, measured, run):
    """The figures table: each row's limit, its value at every corner (or sample) and its source."""
    lines = ["| row | figure | limit | unit | tt | ss_hot | ss_cold | ff_cold | other runs | source |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for spec in rows:
        found = measured.get(spec["name"], {})
        cells = [number(found[corner][0]) if corner in found else "" for corner in CORNERS]
        others = ", ".join(f"{number(value)} ({where})" for where, (value, _) in found.items() if where not in CORNERS)
        if not found:
            cells[0] = "not measured"
        lines.append(f"| {spec['name']} | {cell(spec['about'])} | {limit(spec)} | {spec.get('unit', '')} | "
                     + " | ".join(cells) + f" | {others} | {source(spec)} |")
    lines.append("")
    lines.append(f"Made by benches/datasheet_figures.py from the values of {run}.")
    return "\n".join(lines)


def fill(document, text):
    """The document with the text between its figure markers replaced."""
    if document.count(BEGIN) != 1 or document.count(END) != 1 or document.index(BEGIN) > document.index(END):
        raise ValueError("the document needs one begin and one end marker, in that order")
    head, rest = document.split(BEGIN)
    _, tail = rest.split(END)
    return f"{head}{BEGIN}\n{text}\n{END}{tail}"


def main():
    parser = argparse.ArgumentParser(description="the datasheet's figures table from a sign-off run")
    parser.add_argument("run", help="the run that made the values, named in the table")
    parser.add_argument("--signoff", default=str(ROOT / "build" / "signoff"))
    parser.add_argument("--datasheet", default=str(ROOT / "doc" / "datasheet.md"))
    args = parser.parse_args()
    measured = {}
    rows = []
    for name in ("lane", "pi"):
        found = values(Path(args.signoff) / name / "spec" / "values.csv")
        config_rows = specs(ROOT / "signoff" / f"{name}.toml")
        prefix = "" if name == "lane" else "pi."
        for spec in config_rows:
            spec = dict(spec, name=prefix + spec["name"])
            rows.append(spec)
        measured |= {prefix + row: where for row, where in found.items()}
    path = Path(args.datasheet)
    path.write_text(fill(path.read_text(), table(rows, measured, args.run)))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet_figures: {error}", file=sys.stderr)
        sys.exit(1)
