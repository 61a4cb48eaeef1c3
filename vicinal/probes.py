import re

from vicinal import netlist

LIMIT = 1.32
THIN_OXIDE = ("sg13_lv_nmos", "sg13_lv_pmos")
KINDS = ("vgs", "vgd", "vds", "vgb")
HBT = ("npn13g2", "npn13g2l", "npn13g2v")
VCE_LIMIT = 1.6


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


def hbt_devices(cells_text, top_lines):
    """(name, collector, base, emitter) of every HBT under the top-level lines, as flat names."""
    cells = netlist.subcircuits(cells_text)
    devices = []
    for name, target, nets in netlist.instances(top_lines, cells, into=set(cells)):
        if target in HBT:
            if len(nets) < 3:
                raise ValueError(f"{name} has {len(nets)} pins, an HBT has at least three")
            devices.append((name, *nets[:3]))
    return devices


def vce_lines(devices):
    """Control lines that measure the largest Vce of each HBT over the transient."""
    lines = []
    for index, (_, collector, _, emitter) in enumerate(devices):
        lines.append(f"let p = {_voltage(collector)} - {_voltage(emitter)}")
        lines.append(f"meas tran hbtvce{index} max p")
    return "\n".join(lines) + "\n"


def worst_vce(measured, devices, prefixes=("",)):
    """The largest Vce over the HBTs whose names start with one of prefixes, and where it was."""
    worst = (None, None)
    for index, (name, *_) in enumerate(devices):
        if not name.startswith(tuple(prefixes)):
            continue
        key = f"hbtvce{index}"
        if key not in measured:
            raise RuntimeError(f"probe {key} of {name} was not measured")
        if worst[0] is None or measured[key] > worst[0]:
            worst = (measured[key], name)
    if worst[0] is None:
        raise ValueError(f"no HBT under {', '.join(prefixes)} to judge")
    return worst


def vce_over(measured, devices, limit=VCE_LIMIT):
    """Names of the HBTs whose largest Vce reached limit."""
    over = []
    for index, (name, *_) in enumerate(devices):
        key = f"hbtvce{index}"
        if key not in measured:
            raise RuntimeError(f"probe {key} of {name} was not measured")
        if measured[key] >= limit:
            over.append(name)
    return over


def worst_oxide(measured, devices, prefixes=("",)):
    """The largest thin-oxide probe over the devices whose names start with one of prefixes,
    with the device and the probe, or None where there is no such device."""
    worst = None
    for index, (name, *_) in enumerate(devices):
        if not name.startswith(tuple(prefixes)):
            continue
        for kind in KINDS:
            key = f"mos{kind}{index}"
            if key not in measured:
                raise RuntimeError(f"probe {key} of {name} was not measured")
            if worst is None or measured[key] > worst[0]:
                worst = (measured[key], name, kind)
    return worst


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
