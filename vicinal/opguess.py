import re
import sys
import threading
from pathlib import Path

from vicinal import netlist, raw, spice
from vicinal.decks import CLOCK_MIDDLE, call, supplies

# The operating point of the larger decks sometimes fails when the kit's hbt self-heating node
# goes to NaN in the first newton steps. Which remedy works differs from deck to deck, so each
# deck is tried with the plain solver, then with 1 nS of gmin (far below any current that
# matters here), then with an operating point found by a 1 us transient in 1 ns steps.
REMEDIES = ["", ".option gminsteps=0\n", ".option gmin=1e-9\n", ".control\noptran 0 0 0 1n 1u 0\n.endc\n"]

# input pins of each leaf block and the level each one is held at for the block's own
# operating point; other pins are outputs, supplies or the bias input
DATA_PINS = {"pad_p": 0.1, "pad_n": -0.1, "in_p": 0.05, "in_n": -0.05, "d_p": 0.05, "d_n": -0.05,
             **{f"e{index}_{side}": level for index in range(4) for side, level in (("p", 0.05), ("n", -0.05))}}
CLOCK_PINS = {"ck_p": 0.15, "ck_n": -0.15, "i_p": 0.15, "i_n": -0.15, "q_p": 0.15, "q_n": -0.15}
CLOCKED = {"pi", "sampler", "div2", "dmx12", "dmx12_2ma", "decim", "c2c_clk"}
# c2c_clk's reset is held like a code line, low unless the deck's levels say otherwise
CODE_PIN = re.compile(r"^(b[0-2]|quad[01]|w[0-9]+|rst_n)$")
SUPPLY_PINS = {"vcc", "vdd", "vss", "vtt", "ib"}
SUPPLY_NETS = ("0", "vcc", "vdd", "vtt", "vnext", "vnextd")

_lock = threading.Lock()
# one lock a block state, so two lane transients of one bench never run the same state deck
# into one folder at once, where one thread read a raw file that the other was copying
_state_locks = {}


def simulate(corner, title, body, folder, name):
    """Run a deck, retrying the operating point with the next remedy when it fails.

    A remedy that the deck's body holds already is left out, because the same run would fail
    the same way.
    """
    remedies = [remedy for remedy in REMEDIES if not remedy or remedy not in body]
    for attempt, remedy in enumerate(remedies):
        try:
            return spice.run(corner.deck(title, body, remedy), folder, name)
        except spice.SpiceError:
            log = Path(folder) / f"{name}.log"
            text = log.read_text() if log.exists() else ""
            # a singular matrix in the first newton steps (a resistor's inner node at ss_hot) is
            # retried too, because spice.run rejects the run even when gmin stepping recovers
            retry = "operating point could not be simulated" in text or "singular matrix" in text
            if not retry or attempt == len(remedies) - 1:
                raise
            print(f"{name}: operating point failed, trying remedy {attempt + 1}", file=sys.stderr)


def is_clock_input(cell, port):
    # the sampler's q pins are its outputs, the interpolator's its q clock
    return cell in CLOCKED and port in CLOCK_PINS and not (cell == "sampler" and port in ("q_p", "q_n"))


def leaf_instances(corner, body):
    """(path, cell, nets) of every leaf block in a deck body, inside the lane top and its excerpts."""
    leaves = set(netlist.subcircuits(corner.netlist))
    cells = netlist.subcircuits(corner.netlist + corner.lane + body)
    parents = set(cells) - leaves
    found = netlist.instances(netlist.top_level(body), cells, into=parents)
    return [(path, cell, nets) for path, cell, nets in found if cell in leaves]


def block_state(corner, cell, codes):
    """Node voltages of one leaf block at its own operating point, with its inputs decided."""
    key = (cell, tuple(sorted(codes.items())))
    with _lock:
        if key in corner.states:
            return corner.states[key]
        guard = _state_locks.setdefault((id(corner), key), threading.Lock())
    with guard:
        with _lock:
            if key in corner.states:
                return corner.states[key]
        return _block_state(corner, cell, codes, key)


def _block_state(corner, cell, codes, key):
    ports = netlist.subcircuits(corner.netlist)[cell]["ports"]
    body = supplies(corner, ports) + "iref ib_src ib 100u\nvib ib_src vcc 0\n"
    for port in ports:
        if port in DATA_PINS:
            body += f"vin_{port} {port} vcc {-0.2 + DATA_PINS[port]}\n"
        elif is_clock_input(cell, port):
            body += f"vin_{port} {port} vcc {CLOCK_MIDDLE + CLOCK_PINS[port]}\n"
        elif CODE_PIN.match(port):
            body += f"vin_{port} {port} {'vdd' if codes.get(port) else '0'} 0\n"
    body += call("xdut", cell, ports)
    body += ".control\nset num_threads=1\nset filetype=binary\nop\nwrite state.raw all\n.endc\n"
    name = f"{cell}_" + "".join(str(codes[pin]) for pin in sorted(codes)) if codes else cell
    folder = corner.folder / "states" / name
    simulate(corner, f"operating point of {cell}", body, folder, "state")
    data = raw.read_raw(folder / "state.raw")
    state = {}
    for vector, values in data.items():
        match = re.fullmatch(r"v\((.+)\)", vector) or re.fullmatch(r"([^()]+)", vector)
        if match and not vector.startswith("i("):
            state[match.group(1)] = float(values[0].real)
    with _lock:
        corner.states[key] = state
    return state


def nodesets(corner, body, levels, bias=False):
    """Initial guesses for every node of every leaf block, from each block's own operating point.

    The large decks' operating point fails from the default guess of zero (the kit's HBT
    self-heating node goes to NaN), and converges from a guess near the solution. With bias,
    the nets into the blocks' bias pins are guessed too, which the lane's plain operating point
    needs; source stepping, which starts every source at zero, converged at ff_cold without
    them and failed with them.
    """
    guesses = {}
    later = []
    leaves = netlist.subcircuits(corner.netlist)
    for path, cell, nets in leaf_instances(corner, body):
        ports = leaves[cell]["ports"]
        codes = {port: levels[net] for port, net in zip(ports, nets) if CODE_PIN.match(port) and net in levels}
        state = block_state(corner, cell, codes)
        for node, value in state.items():
            if node.startswith("xdut."):
                guesses[f"{path}.{node[5:]}"] = value
        for port, net in zip(ports, nets):
            if bias and port == "ib" and net not in SUPPLY_NETS:
                # a bench current into a bias pin guessed at 0 V meets a mirror that is off, and
                # the first newton step puts the pin at volts that overflow the hbt's heating
                # (without this guess the lane at tt converged at data code 38 and not at 39)
                guesses.setdefault(net, state["ib"])
                continue
            if net in SUPPLY_NETS or port in SUPPLY_PINS or CODE_PIN.match(port):
                continue
            if port not in DATA_PINS and not is_clock_input(cell, port):
                guesses.setdefault(net, state.get(port, corner.vcc - 0.15))
            else:
                later.append((net, state.get(port)))
    for net, value in later:
        if value is not None:
            guesses.setdefault(net, value)
    return "".join(f".nodeset v({node})={value:.6g}\n" for node, value in sorted(guesses.items()))
