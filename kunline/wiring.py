import argparse
import sys
from dataclasses import dataclass

import numpy

from .netlist import NetlistError, read_subcircuit
from .sizing import SizingError, parse_engineering

CAPACITORS = ("cap_cmim",)


class WiringError(ValueError):
    pass


@dataclass
class Terminal:
    instance: str
    node: str
    ohms: float


def _in_net(node, net):
    return node == net or node.startswith(net + "__")


def _resistors(path, subcircuit, net):
    """The wire resistors of one net as (first node, second node, ohms)."""
    found = []
    for instance, nodes, value, _ in subcircuit.devices:
        if instance[0].upper() != "R":
            continue
        if len(nodes) != 2:
            raise WiringError(f"{path}: cannot read resistor {instance} with nodes {nodes}")
        inside = [_in_net(node, net) for node in nodes]
        if not any(inside):
            continue
        if not all(inside):
            outside = nodes[inside.index(False)]
            raise WiringError(f"{path}: resistor {instance} joins net {net} to {outside}")
        try:
            ohms = parse_engineering(value)
        except SizingError:
            raise WiringError(f"{path}: resistor {instance} has the value '{value}', which is no number") from None
        if ohms < 0:
            raise WiringError(f"{path}: resistor {instance} is negative ({value})")
        found.append((nodes[0], nodes[1], ohms))
    return found


def effective_resistances(resistors, port, targets):
    """Resistance in ohms from port to each target node through a network of (node, node, ohms)."""
    # ZERO-OHM LINKS
    # Merged into one node first, because they have no finite conductance.
    parent = {}

    def root(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    links = []
    for first, second, ohms in resistors:
        if ohms == 0:
            parent[root(first)] = root(second)
        else:
            links.append((first, second, ohms))
    links = [(root(first), root(second), ohms) for first, second, ohms in links]
    links = [link for link in links if link[0] != link[1]]

    # PART CONNECTED TO THE PORT
    start = root(port)
    neighbours = {}
    for first, second, _ in links:
        neighbours.setdefault(first, set()).add(second)
        neighbours.setdefault(second, set()).add(first)
    reached, frontier = {start}, [start]
    while frontier:
        node = frontier.pop()
        for other in neighbours.get(node, ()):
            if other not in reached:
                reached.add(other)
                frontier.append(other)
    cut_off = [target for target in targets if root(target) not in reached]
    if cut_off:
        raise WiringError(f"no resistor path from {port} to {', '.join(sorted(cut_off))}")

    # NODAL SOLUTION
    # The port is the reference node; a unit current into each target gives its voltage, the resistance.
    others = sorted(reached - {start})
    if not others:
        return {target: 0.0 for target in targets}
    index = {node: position for position, node in enumerate(others)}
    matrix = numpy.zeros((len(others), len(others)))
    for first, second, ohms in links:
        if first not in reached:
            continue
        conductance = 1.0 / ohms
        for node in (first, second):
            if node != start:
                matrix[index[node], index[node]] += conductance
        if first != start and second != start:
            matrix[index[first], index[second]] -= conductance
            matrix[index[second], index[first]] -= conductance
    columns = sorted({root(target) for target in targets} - {start})
    currents = numpy.zeros((len(others), len(columns)))
    for column, node in enumerate(columns):
        currents[index[node], column] = 1.0
    try:
        voltages = numpy.linalg.solve(matrix, currents)
    except numpy.linalg.LinAlgError:
        raise WiringError(f"the resistor network of {port} cannot be solved") from None
    result = {}
    for target in targets:
        node = root(target)
        result[target] = 0.0 if node == start else float(voltages[index[node], columns.index(node)])
    return result


def terminal_resistances(path, cell, net, models=CAPACITORS):
    """Each capacitor terminal on net with its resistance from the port node, highest first."""
    try:
        subcircuit = read_subcircuit(path, cell)
    except NetlistError as error:
        raise WiringError(str(error)) from None
    if net not in subcircuit.ports:
        raise WiringError(f"{path}: {net} is no port of {cell}")
    terminals = [(instance, node) for instance, nodes, model, _ in subcircuit.devices
                 if instance[0].upper() == "X" and model in models for node in nodes if _in_net(node, net)]
    if not terminals:
        raise WiringError(f"{path}: no {' or '.join(models)} terminal on net {net} of {cell}")
    resistors = _resistors(path, subcircuit, net)
    ohms = effective_resistances(resistors, net, [node for _, node in terminals])
    result = [Terminal(instance, node, ohms[node]) for instance, node in terminals]
    return sorted(result, key=lambda terminal: (-terminal.ohms, terminal.instance))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kunline.wiring",
                                     description="wire resistance from a port to each capacitor terminal of its net")
    parser.add_argument("netlist", help="extracted netlist, e.g. build/signoff/splitter/netlists/bias_gen.spice")
    parser.add_argument("--cell", default="bias_gen")
    parser.add_argument("--net", action="append", required=True, help="port net; give it once for each net")
    arguments = parser.parse_args(argv)
    try:
        rows = [(net, terminal) for net in arguments.net
                for terminal in terminal_resistances(arguments.netlist, arguments.cell, net)]
    except WiringError as error:
        print(f"wiring: {error}", file=sys.stderr)
        return 2
    print(f"{'net':6} {'capacitor':10} {'node':28} {'ohm':>9}")
    for net, terminal in rows:
        print(f"{net:6} {terminal.instance:10} {terminal.node:28} {terminal.ohms:9.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
