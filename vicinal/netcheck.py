import re
from pathlib import Path

from vicinal.netlist import called_subckt, statements, subckt_names, tokens

KIT = {
    "npn13g2", "npn13g2l", "npn13g2v",
    "rppd", "rsil", "rhigh",
    "cap_cmim", "cap_rfcmim",
    "sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos",
    "diodevdd_2kv", "diodevss_2kv", "diodevdd_4kv", "diodevss_4kv",
}

# plain capacitors stand only for estimated wire loads and the pad
PLAIN_CAPACITOR = re.compile(r"wire|pad", re.I)
DOT_ALLOWED = {".subckt", ".ends", ".param", ".include", ".inc", ".global", ".end"}


def check_text(text, known=()):
    """Problems in one ip/ file as 'line N: reason' strings; an empty list passes."""
    if not isinstance(text, str) or not text.strip():
        raise ValueError("no SPICE text to check")
    allowed = KIT | {name.lower() for name in known} | subckt_names(text)
    problems = []
    depth = 0
    defined = 0
    control = False

    for number, statement, comment in statements(text):
        words = tokens(statement)
        head = words[0].lower()
        where = f"line {number}"

        if control:
            control = head != ".endc"
            continue
        if head == ".control":
            problems.append(f"{where}: .control block in a block")
            control = True
            continue

        if head.startswith("."):
            if head == ".subckt":
                depth += 1
                defined += 1
            elif head == ".ends":
                depth -= 1
                if depth < 0:
                    problems.append(f"{where}: .ends without .subckt")
                    depth = 0
            elif head == ".model":
                problems.append(f"{where}: .model card (kit devices are subcircuits)")
            elif head in (".include", ".inc"):
                target = Path(words[1].strip("'\"")) if len(words) > 1 else None
                if target is None or target.parent.name not in ("", "ip"):
                    problems.append(f"{where}: include of a file outside ip/")
            elif head not in DOT_ALLOWED:
                problems.append(f"{where}: {head} does not belong in a block")
            continue

        if depth == 0:
            problems.append(f"{where}: element {words[0]} outside a .subckt")
        letter = head[0]
        if letter == "x":
            name = called_subckt(words)
            if name is None:
                problems.append(f"{where}: x line without a subcircuit name")
            elif name not in allowed:
                problems.append(f"{where}: {words[0]} calls {name}, neither a kit device nor a block in ip/")
        elif letter == "c":
            if not PLAIN_CAPACITOR.search(comment):
                problems.append(f"{where}: plain capacitor {words[0]} without a wire or pad comment (use cap_cmim)")
        elif letter == "r":
            problems.append(f"{where}: plain resistor {words[0]} (use rppd, rsil or rhigh)")
        else:
            problems.append(f"{where}: element {words[0]} is not a kit device")

    if depth != 0:
        problems.append("end of file: .subckt without .ends")
    if defined == 0:
        problems.append("end of file: no .subckt defined")
    return problems


def check_folder(folder):
    """Problems for every *.sp file in folder, by path."""
    paths = sorted(Path(folder).glob("*.sp"))
    texts = {path: path.read_text(errors="replace") for path in paths}
    known = set()
    for text in texts.values():
        if text.strip():
            known |= subckt_names(text)
    return {path: check_text(text, known) for path, text in texts.items()}
