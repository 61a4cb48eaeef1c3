import re

from vicinal import netlist

LIMIT = 1.32
THIN_OXIDE = ("sg13_lv_nmos", "sg13_lv_pmos")
KINDS = ("vgs", "vgd", "vds", "vgb")


def thin_oxide_devices(cells_text, top_lines):
    """(name, drain, gate, source, body) of every thin-oxide MOS under the top-level lines, as flat names."""
    cells = netlist.subcircuits(cells_text)
    devices = []
    for name, target, nets in netlist.instances(top_lines, cells, into=set(cells)):
        if target in THIN_OXIDE:
            if len(nets) != 4:
                raise ValueError(f"{name} has {len(nets)} pins, a MOS has four")
            devices.append((name, *nets))
    return devices


def nodes(devices):
    return sorted({node for device in devices for node in device[1:] if node != "0"})


def _voltage(node):
    return "0" if node == "0" else f"v({node})"


def probe_lines(devices):
    """Control lines that measure the largest |Vgs|, |Vgd|, |Vds| and |Vgb| of each device over the transient."""
    lines = []
    for index, (_, drain, gate, source, body) in enumerate(devices):
        pairs = {"vgs": (gate, source), "vgd": (gate, drain), "vds": (drain, source), "vgb": (gate, body)}
        for kind in KINDS:
            high, low = pairs[kind]
            lines.append(f"let p = abs({_voltage(high)} - {_voltage(low)})")
            lines.append(f"meas tran mos{kind}{index} max p")
    return "\n".join(lines) + "\n"


def breaches(log, measured, devices, limit=LIMIT):
    """(instance, quantity) of every HBT limit warning in the log and every probe over limit."""
    found = set()
    for line in log.splitlines():
        match = re.search(r"Instance: (\S+) .*\|(\w+)\|=\S+ has exceeded", line)
        if match:
            found.add((match.group(1), match.group(2).lower()))
    for index, (name, *_) in enumerate(devices):
        for kind in KINDS:
            key = f"mos{kind}{index}"
            if key not in measured:
                raise RuntimeError(f"probe {key} of {name} was not measured")
            if measured[key] > limit:
                found.add((name, kind))
    return found


def soa_count(log, measured, devices, limit=LIMIT):
    return len(breaches(log, measured, devices, limit))
