"""Largest series resistance of the top's tank and supply routes, from its route table."""

import os
import sys

from fantail.routes import TABLE, largest, read_table

CELL = "fantail"


def cell_ports(path, cell=CELL):
    """Ports of the cell's subcircuit in a SPICE netlist, upper case."""
    with open(path) as handle:
        lines = handle.read().splitlines()
    for index, line in enumerate(lines):
        fields = line.split()
        if len(fields) < 2 or fields[0].lower() != ".subckt" or fields[1].lower() != cell:
            continue
        for more in lines[index + 1:]:
            if not more.startswith("+"):
                break
            fields += more[1:].split()
        return {field.upper() for field in fields[2:] if "=" not in field}
    raise ValueError(f"{path}: no subcircuit {cell}")


def check_nets(routes, ports):
    """Each route starts at a pin of the circuit: LP_core at LP, VDD_tail at VDD."""
    for name, _, _ in routes:
        net = name.partition("_")[0].upper()
        if net not in ports:
            raise ValueError(f"route {name} starts at {net}, which is no port of {CELL}")


def series(routes):
    """signoff sim arguments that put the largest tank route in each side and the largest
    VDD and VSS routes in the supplies of the margin bench."""
    tank = max(total for _, kind, total in routes if kind == "tank")
    supply = {}
    for net in ("VDD", "VSS"):
        totals = [total for name, kind, total in routes if kind == "supply" and name.startswith(net + "_")]
        if not totals:
            raise ValueError(f"no {net} route")
        supply[net] = max(totals)
    return f"--at r_tank={tank:.4f} --at r_vdd={supply['VDD']:.4f} --at r_vss={supply['VSS']:.4f}"


def main(argv):
    arguments = argv[1:]
    as_series = "--series" in arguments
    if as_series:
        arguments.remove("--series")
    if len(arguments) > 1:
        print("usage: python3 -m fantail.routes_bench [--series] [TABLE]", file=sys.stderr)
        return 2
    path = arguments[0] if arguments else TABLE
    try:
        routes = read_table(path)
        totals = largest(routes)
        if as_series:
            print(series(routes))
            return 0
        netlist = os.environ.get("SIGNOFF_NETLIST")
        if not netlist:
            raise ValueError("SIGNOFF_NETLIST is not set; the table is checked against the circuit's netlist")
        check_nets(routes, cell_ports(netlist))
    except (OSError, ValueError) as error:
        print(f"routes_bench: {error}", file=sys.stderr)
        return 1
    print(f"tank_route_ohm = {totals['tank']:.4f}")
    print(f"supply_route_ohm = {totals['supply']:.4f}")
    for name, _, total in routes:
        print(f"route_{name}_ohm = {total:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
