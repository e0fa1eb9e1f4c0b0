"""SPICE subcircuit of a gate-level Verilog netlist of IHP SG13G2 standard cells.

The netlist is the structural Verilog that OpenROAD writes (one module, port and
wire declarations, named pin connections). Each instance's pins are written in
the order of its cell's subckt line in the kit's sg13g2_stdcell.spice, and the
power pins go to VDD and VSS. Cells that have only power pins (fillers, decaps)
are dropped. Anything else, such as an assign, a constant, a bus or a pin the
kit's cell does not have, stops the conversion.
"""

import argparse
import os
import re
import sys

POWER = ("VDD", "VSS")
TOKEN = re.compile(r"\s+|//[^\n]*|/\*.*?\*/|\\\S+|[A-Za-z_][A-Za-z0-9_$]*|[().,;]|.", re.DOTALL)
KEYWORDS = {"module", "endmodule", "input", "output", "inout", "wire"}
SAFE = re.compile(r"[^A-Za-z0-9_]")


def kit_library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ValueError("PDK_ROOT is not set, so the kit's cell netlist cannot be found")
    return os.path.join(root, "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")


def read_cells(text):
    """Pin order of every .subckt line in a SPICE library."""
    cells = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            if len(fields) < 2:
                raise ValueError(f"unreadable subckt line: {line.strip()}")
            cells[fields[1]] = fields[2:]
    if not cells:
        raise ValueError("the cell library holds no subckt")
    return cells


def tokens(text):
    """(token, line) pairs with white space and comments removed."""
    line = 1
    found = []
    for match in TOKEN.finditer(text):
        token = match.group(0)
        if token.isspace() or token.startswith("//") or token.startswith("/*"):
            pass
        elif token.startswith("\\"):
            found.append((token[1:], line, True))
        elif re.fullmatch(r"[A-Za-z_][A-Za-z0-9_$]*|[().,;]", token):
            found.append((token, line, False))
        else:
            raise ValueError(f"line {line}: cannot parse {token!r}")
        line += token.count("\n")
    return found


class Parser:
    def __init__(self, text):
        self.items = tokens(text)
        self.position = 0

    def peek(self):
        if self.position >= len(self.items):
            return None, None
        token, line, _ = self.items[self.position]
        return token, line

    def take(self, expected=None):
        if self.position >= len(self.items):
            raise ValueError(f"the netlist ends early, {expected or 'more'} expected")
        token, line, escaped = self.items[self.position]
        self.position += 1
        if expected is not None and (token != expected or escaped):
            raise ValueError(f"line {line}: {expected!r} expected, found {token!r}")
        return token, line, escaped

    def name(self):
        token, line, escaped = self.take()
        if not escaped and (token in KEYWORDS or not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_$]*", token)):
            raise ValueError(f"line {line}: a name expected, found {token!r}")
        return token

    def names(self, end):
        found = [self.name()]
        while self.peek()[0] == ",":
            self.take(",")
            found.append(self.name())
        self.take(end)
        return found

    def module(self):
        self.take("module")
        module = {"name": self.name(), "ports": [], "directions": {}, "wires": set(), "instances": []}
        self.take("(")
        if self.peek()[0] != ")":
            module["ports"] = self.names(")")
        else:
            self.take(")")
        self.take(";")
        while True:
            token, line = self.peek()
            if token is None:
                raise ValueError("endmodule missing")
            if token == "endmodule":
                self.take("endmodule")
                break
            if token in ("input", "output", "inout"):
                self.take(token)
                for port in self.names(";"):
                    if port in module["directions"]:
                        raise ValueError(f"line {line}: {port} declared twice")
                    module["directions"][port] = token
            elif token == "wire":
                self.take("wire")
                module["wires"].update(self.names(";"))
            elif token in KEYWORDS:
                raise ValueError(f"line {line}: {token} out of place")
            else:
                module["instances"].append(self.instance())
        if self.peek()[0] is not None:
            raise ValueError(f"line {self.peek()[1]}: only one module is read")
        for port in module["ports"]:
            if port not in module["directions"]:
                raise ValueError(f"port {port} has no direction")
        for port in module["directions"]:
            if port not in module["ports"]:
                raise ValueError(f"{port} is declared but is not a port")
        return module

    def instance(self):
        line = self.peek()[1]
        cell = self.name()
        name = self.name()
        self.take("(")
        pins = {}
        while self.peek()[0] != ")":
            if pins:
                self.take(",")
            self.take(".")
            pin = self.name()
            self.take("(")
            if self.peek()[0] == ")":
                raise ValueError(f"line {line}: pin {pin} of {name} is left open")
            net = self.name()
            self.take(")")
            if pin in pins:
                raise ValueError(f"line {line}: pin {pin} of {name} connected twice")
            pins[pin] = net
        self.take(")")
        self.take(";")
        return {"cell": cell, "name": name, "pins": pins, "line": line}


def spice_name(name, used, net=False):
    safe = SAFE.sub("_", name)
    # Yosys names inner nets _0_, _1_ and so on, and the sign-off extraction of the routed
    # control turned _0_ into node 0, the ground, so such nets get a leading n.
    if net and safe.startswith("_"):
        safe = "n" + safe
    if used.get(safe, name) != name:
        raise ValueError(f"{name} and {used[safe]} both become {safe} in SPICE")
    used[safe] = name
    return safe


def convert(verilog, cells, source, ports=None):
    """SPICE text of the netlist, and the number of power-only cells dropped."""
    module = Parser(verilog).module()
    if ports is not None:
        if sorted(ports) != sorted(module["ports"]):
            raise ValueError(f"ports {' '.join(ports)} do not match the module's {' '.join(module['ports'])}")
        module["ports"] = list(ports)
    declared = set(module["ports"]) | module["wires"]
    for power in POWER:
        if power in module["ports"]:
            raise ValueError(f"{power} is a signal port, but it is kept for the supply")

    nets = {}
    instances = {}
    lines = []
    dropped = 0
    for instance in module["instances"]:
        cell = instance["cell"]
        if cell not in cells:
            raise ValueError(f"line {instance['line']}: {cell} is not a cell of the kit")
        order = cells[cell]
        for pin in instance["pins"]:
            if pin not in order:
                raise ValueError(f"line {instance['line']}: {cell} has no pin {pin}")
        if all(pin in POWER for pin in order):
            dropped += 1
            continue
        fields = ["x" + spice_name(instance["name"], instances)]
        for pin in order:
            if pin in instance["pins"]:
                net = instance["pins"][pin]
                if net not in declared and net not in POWER:
                    raise ValueError(f"line {instance['line']}: net {net} is not declared")
                fields.append(spice_name(net, nets, net=True))
            elif pin in POWER:
                fields.append(pin)
            else:
                raise ValueError(f"line {instance['line']}: pin {pin} of {instance['name']} is not connected")
        fields.append(cell)
        lines.append(" ".join(fields))
    if not lines:
        raise ValueError("the netlist has no cell but fillers")

    header = [f"* generated by python3 -m fantail.netlist from the flow netlist {source}"]
    if dropped:
        header.append(f"* {dropped} filler and decap cells, which have only power pins, were dropped")
    ports = [spice_name(port, nets) for port in module["ports"]]
    text = header + ["", ".subckt " + " ".join([module["name"]] + ports + list(POWER))] + lines + [".ends", ""]
    return "\n".join(text), dropped


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m fantail.netlist")
    parser.add_argument("netlist", help="gate-level Verilog from the flow")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--ports", help="subckt port order, comma-separated (default: the module's own)")
    parser.add_argument("--cells", help="kit cell netlist (default: sg13g2_stdcell.spice under PDK_ROOT)")
    arguments = parser.parse_args(argv[1:])
    ports = arguments.ports.split(",") if arguments.ports else None
    try:
        with open(arguments.cells or kit_library()) as handle:
            cells = read_cells(handle.read())
        with open(arguments.netlist) as handle:
            verilog = handle.read()
        text, dropped = convert(verilog, cells, arguments.netlist, ports)
    except (OSError, ValueError) as error:
        print(f"netlist: {error}", file=sys.stderr)
        return 1
    with open(arguments.output, "w") as handle:
        handle.write(text)
    count = sum(1 for line in text.splitlines() if line.startswith("x"))
    print(f"netlist: {count} cells written to {arguments.output}, {dropped} fillers dropped")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
