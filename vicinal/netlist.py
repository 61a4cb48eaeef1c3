import re


def split_comment(line):
    """A physical line's text and its inline ; or $ comment."""
    match = re.search(r";|(?:(?<=\s)|^)\$", line)
    if not match:
        return line, ""
    return line[:match.start()], line[match.start() + 1:]


def statements(text):
    """(first line number, text, inline comment) of each statement, continuations joined."""
    found = []
    for number, physical in enumerate(text.splitlines(), start=1):
        stripped = physical.strip()
        if not stripped or stripped.startswith("*"):
            continue
        body, comment = split_comment(stripped)
        body = body.strip()
        if body.startswith("+"):
            if not found:
                raise ValueError(f"line {number}: continuation with nothing to continue")
            first, previous, notes = found[-1]
            found[-1] = (first, (previous + " " + body[1:].strip()).strip(), (notes + " " + comment.strip()).strip())
        else:
            found.append((number, body, comment.strip()))
    return [statement for statement in found if statement[1]]


def logical_lines(text):
    return [body for _, body, _ in statements(text)]


def tokens(statement):
    # close up spaces around = and inside braces so that each parameter is one token
    statement = re.sub(r"\{[^}]*\}", lambda match: re.sub(r"\s+", "", match.group(0)), statement)
    statement = re.sub(r"\s*=\s*", "=", statement)
    return statement.split()


def positional(words):
    """Nodes and the model or subcircuit name of an element, parameters dropped."""
    return [word for word in words[1:] if "=" not in word and word.lower() != "params:"]


def called_subckt(words):
    nodes_and_name = positional(words)
    if len(nodes_and_name) < 2:
        return None
    return nodes_and_name[-1].lower()


def subckt_names(text):
    names = set()
    for statement in logical_lines(text):
        words = tokens(statement)
        if words[0].lower() == ".subckt" and len(words) > 1:
            names.add(words[1].lower())
    return names


def subcircuits(text):
    """Each subcircuit's ports, element lines and .param lines, keyed by lower-case name."""
    cells = {}
    current = None
    for statement in logical_lines(text):
        words = tokens(statement)
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise ValueError(f"nested subcircuit {words[1]} inside {current}")
            if len(words) < 2:
                raise ValueError(f"subcircuit without a name: {statement!r}")
            current = words[1].lower()
            ports = [word.lower() for word in words[2:] if "=" not in word and word.lower() != "params:"]
            cells[current] = {"ports": ports, "lines": [], "params": []}
        elif keyword == ".ends":
            if current is None:
                raise ValueError(f".ends without .subckt: {statement!r}")
            current = None
        elif current is not None and keyword == ".param":
            cells[current]["params"].append(statement)
        elif current is not None and not keyword.startswith("."):
            cells[current]["lines"].append(" ".join(words))
    if current is not None:
        raise ValueError(f"subcircuit {current} has no .ends")
    return cells


def top_level(text):
    """Element lines outside every subcircuit."""
    lines, inside = [], False
    for statement in logical_lines(text):
        keyword = statement.split()[0].lower()
        if keyword == ".subckt":
            inside = True
        elif keyword == ".ends":
            inside = False
        elif not inside and not keyword.startswith("."):
            lines.append(" ".join(tokens(statement)))
    return lines


def instances(lines, cells, path="", nodes=None, into=()):
    """(path, cell, nets) of every call in lines, walking down into the cells named in into."""
    nodes = nodes or {}
    found = []
    for line in lines:
        words = line.split()
        if not words[0].lower().startswith("x"):
            continue
        pins = positional(words)
        target = pins[-1].lower()
        nets = [nodes.get(pin.lower(), f"{path}{pin.lower()}") for pin in pins[:-1]]
        name = f"{path}{words[0].lower()}"
        found.append((name, target, nets))
        if target in into and target in cells:
            inner = dict(zip(cells[target]["ports"], nets))
            found += instances(cells[target]["lines"], cells, f"{name}.", inner, into)
    return found
