"""Largest voltage across two terminals of any transistor of the top, from a transient
record of every node those transistors touch.

The netlist is the deck as ngspice ran it. Its .include files are followed, its .lib
model libraries are not: the kit's transistors are leaves, named by their subcircuit,
and its passive subcircuits are passed over.
"""

import dataclasses
import itertools
import os
import re
import sys

import numpy as np

from fantail.raw import read_raw

CELL = "fantail"
TERMINALS = ("drain", "gate", "source", "bulk")
KIT_TRANSISTORS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
KIT_PASSIVES = ("cap_cmim", "cap_rfcmim", "rhigh", "rppd", "rsil", "dantenna", "dpantenna", "ntap1", "ptap1")
GROUND = ("0", "gnd")
TWO_TERMINAL = "bcdefghiklrv"
DOT_COMMANDS = {".param", ".params", ".option", ".options", ".temp", ".tran", ".op", ".ac", ".dc", ".noise",
                ".save", ".print", ".plot", ".probe", ".meas", ".measure", ".model", ".ic", ".nodeset",
                ".csparam", ".func", ".global", ".include", ".inc", ".lib", ".subckt", ".ends", ".end"}
PROBE_VARIABLE = "stress_probes"
LISTED = 5


@dataclasses.dataclass(frozen=True)
class Device:
    name: str
    model: str
    nodes: tuple


@dataclasses.dataclass
class Subckt:
    name: str
    ports: list
    where: str
    body: list = dataclasses.field(default_factory=list)


# netlist text

def fields_of(text):
    """Whitespace-separated fields, with braces and quotes kept whole and 'name = value' closed up."""
    text = re.sub(r"\s*=\s*", "=", text)
    fields, current, depth, quoted = [], "", 0, False
    for char in text:
        if char == "'":
            quoted = not quoted
        elif not quoted and char == "{":
            depth += 1
        elif not quoted and char == "}":
            depth -= 1
        if char.isspace() and depth == 0 and not quoted:
            if current:
                fields.append(current)
            current = ""
        else:
            current += char
    if depth or quoted:
        raise ValueError("unbalanced braces or quotes")
    if current:
        fields.append(current)
    return fields


def statements(path, reading=()):
    """(where, fields) of each statement of a netlist and the files it includes, with
    continuation lines joined and comments and .control blocks dropped."""
    path = os.path.abspath(path)
    if path in reading:
        raise ValueError(f"{path} includes itself")
    with open(path) as handle:
        lines = handle.read().splitlines()

    # the first line of the deck itself is its title, whatever it holds
    joined = []
    for number, line in enumerate(lines, 1):
        if number == 1 and not reading:
            continue
        line = re.sub(r"(^|\s)\$\s.*|;.*", "", line).rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not joined:
                raise ValueError(f"{path}:{number}: continuation line with nothing to continue")
            joined[-1][1] += " " + line.lstrip()[1:]
        else:
            joined.append([f"{path}:{number}", line])

    found, in_control = [], False
    for where, line in joined:
        keyword = line.split()[0].lower()
        if keyword == ".control":
            in_control = True
        if in_control:
            in_control = keyword != ".endc"
            continue
        if keyword == ".end":
            break
        try:
            fields = fields_of(line)
        except ValueError as error:
            raise ValueError(f"{where}: {error}") from None
        if keyword in (".include", ".inc"):
            if len(fields) != 2:
                raise ValueError(f"{where}: an include names one file")
            name = fields[1].strip("'\"")
            found += statements(os.path.join(os.path.dirname(path), name), (*reading, path))
        else:
            found.append((where, fields))
    if in_control:
        raise ValueError(f"{path}: .control without .endc")
    return found


def read_netlist(path):
    """Subcircuits by name, the top-level statements and the global nodes of a deck."""
    subckts, top, nodes_global, current = {}, [], set(GROUND), None
    for where, fields in statements(path):
        keyword = fields[0].lower()
        if keyword.startswith("."):
            if keyword not in DOT_COMMANDS:
                raise ValueError(f"{where}: {fields[0]} is not read here")
            if keyword == ".subckt":
                if current is not None:
                    raise ValueError(f"{where}: subcircuit {fields[1] if len(fields) > 1 else ''} inside {current.name}")
                if len(fields) < 2 or "=" in fields[1]:
                    raise ValueError(f"{where}: a subcircuit without a name")
                ports = [field.lower() for field in fields[2:] if "=" not in field and field.lower() != "params:"]
                current = Subckt(fields[1].lower(), ports, where)
            elif keyword == ".ends":
                if current is None:
                    raise ValueError(f"{where}: .ends outside a subcircuit")
                # ngspice keeps a subcircuit's first definition, and so does this reader
                subckts.setdefault(current.name, current)
                current = None
            elif keyword == ".global":
                nodes_global.update(field.lower() for field in fields[1:])
            elif keyword == ".lib" and len(fields) != 3:
                raise ValueError(f"{where}: a .lib line names a file and a section")
            continue
        check_element(where, fields)
        (top if current is None else current.body).append((where, fields))
    if current is not None:
        raise ValueError(f"{current.where}: subcircuit {current.name} has no .ends")
    return subckts, top, nodes_global


def positional(fields):
    return [field.lower() for field in fields if "=" not in field]


def check_element(where, fields):
    letter = fields[0][0].lower()
    count = len(positional(fields))
    if letter == "m" and count < 6:
        raise ValueError(f"{where}: a MOSFET needs four nodes and a model: {' '.join(fields)}")
    if letter == "x" and count < 3:
        raise ValueError(f"{where}: an instance needs a node and a subcircuit: {' '.join(fields)}")
    if letter in TWO_TERMINAL and count < 3:
        raise ValueError(f"{where}: an element needs two nodes: {' '.join(fields)}")
    if letter not in TWO_TERMINAL + "mx":
        raise ValueError(f"{where}: unknown element {fields[0]}")


# flattening

def transistors(path, cell=CELL):
    """Every transistor under each instance of the cell, with its drain, gate, source and
    bulk as the node names that ngspice gives them."""
    subckts, top, nodes_global = read_netlist(path)
    cell = cell.lower()
    if cell not in subckts:
        raise ValueError(f"{path}: no subcircuit {cell}")
    devices = []
    for where, fields in top:
        words = positional(fields)
        if words[0][0] == "x" and words[-1] == cell:
            outer = {node: "0" if node in GROUND else node for node in words[1:-1]}
            devices += expand(subckts, nodes_global, subckts[cell], words[0], words[1:-1], outer, where)
    if not devices:
        raise ValueError(f"{path}: no transistor under an instance of {cell}")
    return devices


def expand(subckts, nodes_global, subckt, prefix, connections, outer, where, depth=0):
    if len(connections) != len(subckt.ports):
        raise ValueError(f"{where}: {len(connections)} nodes for the {len(subckt.ports)} ports of {subckt.name}")
    if depth > 50:
        raise ValueError(f"{where}: subcircuit {subckt.name} nests without end")
    ports = dict(zip(subckt.ports, (outer[node] for node in connections)))

    def node(name):
        if name in ports:
            return ports[name]
        if name in nodes_global:
            return "0" if name in GROUND else name
        return f"{prefix}.{name}"

    devices = []
    for inner_where, fields in subckt.body:
        words = positional(fields)
        name, letter = f"{prefix}.{words[0]}", words[0][0]
        if letter == "m":
            devices.append(Device(name, words[5], tuple(node(word) for word in words[1:5])))
        elif letter == "x":
            model, nodes = words[-1], words[1:-1]
            if model in KIT_TRANSISTORS:
                if len(nodes) != len(TERMINALS):
                    raise ValueError(f"{inner_where}: {model} takes four nodes, found {len(nodes)}")
                devices.append(Device(name, model, tuple(node(word) for word in nodes)))
            elif model in subckts:
                inner = {word: node(word) for word in nodes}
                devices += expand(subckts, nodes_global, subckts[model], name, nodes, inner, inner_where, depth + 1)
            elif model not in KIT_PASSIVES:
                raise ValueError(f"{inner_where}: no subcircuit {model}")
    return devices


def probes(devices):
    """The node vectors that the record must hold, ground aside."""
    nodes = {node for device in devices for node in device.nodes if node != "0"}
    return [f"v({node})" for node in sorted(nodes)]


def probe_script(devices):
    return f"*ng_script\n.control\nset {PROBE_VARIABLE} = ( {' '.join(probes(devices))} )\n.endc\n"


# stress

def stresses(devices, waves):
    """(volts, device, first terminal, second terminal, time) for each device, largest first."""
    time = waves["time"]
    results = []
    for device in devices:
        levels = []
        for terminal, node in zip(TERMINALS, device.nodes):
            if node == "0":
                levels.append(np.zeros_like(time))
            elif f"v({node})" in waves:
                levels.append(waves[f"v({node})"])
            else:
                raise ValueError(f"no waveform for node {node}, the {terminal} of {device.name}")
        worst = None
        for (first, a), (second, b) in itertools.combinations(zip(TERMINALS, levels), 2):
            across = np.abs(a - b)
            index = int(np.argmax(across))
            if worst is None or across[index] > worst[0]:
                worst = (float(across[index]), device, first, second, float(time[index]))
        results.append(worst)
    results.sort(key=lambda result: -result[0])
    return results


def main(argv):
    arguments = argv[1:]
    if len(arguments) == 3 and arguments[0] == "--probes":
        netlist, script = arguments[1:]
        try:
            text = probe_script(transistors(netlist))
        except (OSError, ValueError) as error:
            print(f"stress: {error}", file=sys.stderr)
            if os.path.exists(script):
                os.remove(script)
            return 1
        with open(script, "w") as handle:
            handle.write(text)
        return 0
    if len(arguments) != 2:
        print("usage: python3 -m fantail.stress NETLIST RECORD\n"
              "       python3 -m fantail.stress --probes NETLIST SCRIPT", file=sys.stderr)
        return 2

    netlist, record = arguments
    try:
        devices = transistors(netlist)
        results = stresses(devices, read_raw(record))
    except (OSError, ValueError) as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1
    for volts, device, first, second, moment in results[:LISTED]:
        print(f"stress: {volts:.4f} V from {first} to {second} of {device.name} ({device.model}) at {moment * 1e9:.3f} ns")
    print(f"device_vmax_v = {results[0][0]:.4f}")
    print(f"devices = {len(devices)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
