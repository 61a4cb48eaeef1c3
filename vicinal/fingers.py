import re

from vicinal import netlist

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
# parameters that add up over parallel fingers; every other parameter must match to merge
SUMMED = ("w", "ng", "ad", "as", "pd", "ps")


def value(text):
    """A SPICE number with its scale suffix (5u, 0.95p, 1meg)."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise ValueError(f"not a number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def join_continuations(text):
    """The text with each + line joined onto the line it continues."""
    lines = []
    for number, line in enumerate(text.splitlines(), start=1):
        if line.lstrip().startswith("+"):
            if not lines or lines[-1].lstrip().startswith("*"):
                raise ValueError(f"line {number}: continuation with nothing to continue")
            lines[-1] += " " + line.lstrip()[1:].strip()
        else:
            lines.append(line)
    return lines


def finger(line):
    """(name, drain, gate, source, body, model, parameters) of an extracted MOS finger, or None.

    A finger is a MOS call with its diffusion areas given, as an extractor writes them. A call
    with as left out or zero lets the model compute the areas from ng, and it is kept as written.
    """
    words = netlist.tokens(netlist.split_comment(line)[0])
    if not words or words[0][0].lower() not in "xm":
        return None
    pins = netlist.positional(words)
    if len(pins) != 5 or pins[4].lower() not in MOS_MODELS:
        return None
    parameters = {}
    for word in words[1:]:
        if "=" in word:
            key, text = word.split("=", 1)
            parameters[key.lower()] = text
    if value(parameters.get("as", "0")) <= 0:
        return None
    if value(parameters.get("m", "1")) != 1:
        return None
    return (words[0], *[pin.lower() for pin in pins[:4]], pins[4].lower(), parameters)


def merge_parallel(text):
    """Extracted MOS fingers that share their four nets, model, length and finger width, as one
    call each, and the number of calls removed.

    The merged call carries the summed width, the finger count as ng and the summed areas and
    perimeters of each side, the form in which the kit's model takes an extracted multi-finger
    device. Drain and source may be swapped between fingers.
    """
    lines = join_continuations(text)
    groups = {}
    owner = {}
    cell = None
    for index, line in enumerate(lines):
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            cell = words[1].lower() if len(words) > 1 else ""
        elif keyword == ".ends":
            cell = None
        found = finger(line) if cell is not None else None
        if found is None:
            continue
        name, drain, gate, source, body, model, parameters = found
        count = value(parameters.get("ng", "1"))
        rest = tuple(sorted((key, text.lower()) for key, text in parameters.items() if key not in SUMMED))
        key = (cell, model, gate, body, frozenset((drain, source)), round(value(parameters["w"]) / count, 15), rest)
        groups.setdefault(key, []).append((index, found))
        owner[index] = key

    removed = 0
    output = []
    for index, line in enumerate(lines):
        if index not in owner:
            output.append(line)
            continue
        members = groups[owner[index]]
        if members[0][0] != index:
            removed += 1
            continue
        if len(members) == 1:
            output.append(line)
            continue
        output.append(merged([found for _, found in members]))
    return "\n".join(output) + "\n", removed


def merged(fingers):
    name, drain, gate, source, body, model, parameters = fingers[0]
    total = {key: 0.0 for key in SUMMED}
    for _, finger_drain, _, _, _, _, finger_parameters in fingers:
        flipped = finger_drain != drain
        total["w"] += value(finger_parameters["w"])
        total["ng"] += value(finger_parameters.get("ng", "1"))
        for side, other in (("ad", "as"), ("pd", "ps")):
            near, far = (other, side) if flipped else (side, other)
            total[side] += value(finger_parameters.get(near, "0"))
            total[other] += value(finger_parameters.get(far, "0"))
    kept = " ".join(f"{key}={text}" for key, text in parameters.items() if key not in SUMMED)
    summed = (f"w={total['w']:.6g} ng={int(round(total['ng']))} ad={total['ad']:.6g} as={total['as']:.6g} "
              f"pd={total['pd']:.6g} ps={total['ps']:.6g}")
    return f"{name} {drain} {gate} {source} {body} {model} {summed} {kept}".rstrip() + f" $ {len(fingers)} fingers"
