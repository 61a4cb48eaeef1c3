import re


def logical_lines(text):
    """SPICE lines with continuations joined and comments removed."""
    lines = []
    for raw in text.splitlines():
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        stripped = re.split(r"\s[;$]", " " + stripped, maxsplit=1)[0].strip()
        if stripped.startswith("+"):
            if not lines:
                raise ValueError(f"continuation with nothing to continue: {raw!r}")
            lines[-1] += " " + stripped[1:].strip()
        elif stripped:
            lines.append(stripped)
    return lines


def subcircuits(text):
    """Each subcircuit's ports and body lines, keyed by lower-case name."""
    cells = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise ValueError(f"nested subcircuit {words[1]} inside {current}")
            if len(words) < 2:
                raise ValueError(f"subcircuit without a name: {line!r}")
            current = words[1].lower()
            ports = [word.lower() for word in words[2:] if "=" not in word and word.lower() != "params:"]
            cells[current] = {"ports": ports, "lines": []}
        elif keyword == ".ends":
            if current is None:
                raise ValueError(f".ends without .subckt: {line!r}")
            current = None
        elif current is not None and not keyword.startswith("."):
            cells[current]["lines"].append(line)
    if current is not None:
        raise ValueError(f"subcircuit {current} has no .ends")
    return cells
