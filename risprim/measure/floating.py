# ------------------------------------------------------------------
# floating.py: IDAC nodes left to leakage at each code
# ------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

from risprim.blocks.idac.decoder import INPUTS, OUTPUTS, truth
from risprim.measure.figures import CODES, MeasureError
from risprim.measure.spice import GROUND, flatten, kit_of, net

TOP   = "idac"
SHOWN = 8               # names the CLI prints

# element letters by what they do to a DC operating point
WIRES    = {"r", "l"}   # one net in the logic pass and in the grouping
DRIVEN   = {"v", "e"}   # a source holds its output pair: one group
INERT    = {"c", "i", "g"}
CHANNELS = {"d"}        # conduct with an analog control, like a MOS on a bias gate


class Groups:
    """Union-find over node names."""

    def __init__(self, nodes):
        self.parent = {node: node for node in nodes}

    def find(self, node):
        parent = self.parent
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    def join(self, first, second):
        first, second = self.find(first), self.find(second)
        if first != second:
            self.parent[second] = first

    def members(self):
        found = {}
        for node in self.parent:
            found.setdefault(self.find(node), []).append(node)
        return found


def checked(code):
    if isinstance(code, bool) or not isinstance(code, int):
        raise MeasureError(f"the code must be an int, got {code!r}")
    if not 0 <= code < CODES:
        raise MeasureError(f"the code must lie in 0..{CODES - 1}, got {code}")
    return code


def letter(element):
    return element.name[0].lower()


def nodes_of(flat):
    return {node for element in flat.elements for node in element.nodes}


def is_on(device, level):
    return level if device.device == "nmos" else not level


# ------------------------------------------------------------------
# Decoder levels
# ------------------------------------------------------------------

def line_levels(code):
    """Level of every decoder line at a code, from the decoder's truth table."""
    return {line: bool(level) for line, level in truth(checked(code)).items()}


def drivers(flat, code, vdd_node, vss_node):
    """Nodes held at a level whatever the switches do: supplies and D pins."""
    ports = {port.upper() for port in flat.ports}
    missing = [pin for pin in INPUTS if pin not in ports]
    if missing:
        raise MeasureError(f"{flat.name} has no port {', '.join(missing)}")

    fixed, bits = {}, {pin: bool(code >> k & 1) for k, pin in enumerate(INPUTS)}
    for node in nodes_of(flat):
        name = net(node).upper()
        if name == vdd_node.upper():
            fixed[node] = True
        elif name == vss_node.upper() or node in GROUND:
            fixed[node] = False
        elif name in bits:
            fixed[node] = bits[name]
    for supply in (vdd_node, vss_node):
        if supply.upper() not in ports and not any(net(node).upper() == supply.upper()
                                                   for node in fixed):
            raise MeasureError(f"no node of {supply} in {flat.name}")
    return fixed


def logic_levels(flat, code, vdd_node="VDD", vss_node="VSS"):
    """Level of every node that switches join to a supply or a D pin at a code."""
    fixed = drivers(flat, checked(code), vdd_node, vss_node)
    nodes = nodes_of(flat)

    # Sources stay out of this pass: a DC value of a behavioural bench is
    # no logic level, and a 0.2 V hold would read as a low line.
    wires = [element.nodes for element in flat.elements if letter(element) in WIRES]
    devices = flat.devices()

    # settle
    levels = dict(fixed)
    for _ in range(len(nodes) + 1):
        groups = Groups(nodes)
        for first, second in wires:
            groups.join(first, second)
        for device in devices:
            level = levels.get(device.gate)
            if level is not None and is_on(device, level):
                groups.join(device.drain, device.source)

        settled = {}
        for members in groups.members().values():
            held = {fixed[node] for node in members if node in fixed}
            if len(held) > 1:
                raise MeasureError(f"driven both high and low at code {code}: "
                                   f"{', '.join(sorted(members)[:6])}")
            if held:
                level = held.pop()
                settled.update((node, level) for node in members)
        if settled == levels:
            break
        levels = settled
    else:
        raise MeasureError(f"the switch levels do not settle at code {code}")

    # undriven lines and gate outputs
    kinds = {}
    for device in devices:
        if device.gate in levels and net(device.gate).upper() not in (vdd_node.upper(),
                                                                       vss_node.upper()):
            for node in (device.drain, device.source):
                kinds.setdefault(node, set()).add(device.device)
    undriven = sorted(node for node in nodes if node not in levels
                      and (net(node).upper() in OUTPUTS or len(kinds.get(node, ())) == 2))
    if undriven:
        raise MeasureError(f"undriven at code {code}: {', '.join(undriven[:6])}")
    return levels


# ------------------------------------------------------------------
# Floating nodes
# ------------------------------------------------------------------

def floating_nodes(flat, code, vdd_node="VDD", vss_node="VSS"):
    """Nodes that no DC path sets at a code, every RC piece of their nets included.

    A group of nodes joined by resistors and on switches floats when it
    holds no top port and touches no conducting channel, or when all its
    analog channels lead to one other group that holds no supply. The
    series nodes of a NAND or NOR stack between two off devices float too.
    """
    levels = logic_levels(flat, code, vdd_node, vss_node)
    nodes = nodes_of(flat)

    # join and list the analog channels
    groups, channels = Groups(nodes), []
    for element in flat.elements:
        kind = letter(element)
        if element.device:
            level = levels.get(element.gate)
            if level is None:
                channels.append((element.drain, element.source))
            elif is_on(element, level):
                groups.join(element.drain, element.source)
        elif kind in WIRES or kind in DRIVEN:
            groups.join(element.nodes[0], element.nodes[1])
        elif kind in CHANNELS:
            channels.append((element.nodes[0], element.nodes[1]))
        elif kind not in INERT:
            raise MeasureError(f"cannot tell whether {element.name} ({element.model or kind}) "
                               f"conducts")

    # far groups of every group
    far = {}
    for first, second in channels:
        first, second = groups.find(first), groups.find(second)
        if first != second:
            far.setdefault(first, set()).add(second)
            far.setdefault(second, set()).add(first)

    ports = {port.upper() for port in flat.ports}
    supplies = {vdd_node.upper(), vss_node.upper()}
    members = groups.members()
    held = {root for root, group in members.items()
            if any(net(node).upper() in supplies or node in GROUND for node in group)}

    floating = set()
    for root, group in members.items():
        if any(net(node).upper() in ports for node in group):
            continue
        reached = far.get(root, set())
        if not reached or (len(reached) == 1 and not reached & held):
            floating.update(group)
    return floating


# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------

def read_netlist(path, top=TOP):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    return flatten(text, top, kit_of(text))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Nodes of the IDAC left to leakage at a code.")
    parser.add_argument("netlist")
    parser.add_argument("--code", type=int, required=True)
    parser.add_argument("--top", default=TOP)
    args = parser.parse_args(argv)
    try:
        found = sorted(floating_nodes(read_netlist(args.netlist, args.top), args.code))
    except MeasureError as error:
        print(f"floating: {error}", file=sys.stderr)
        return 1
    print(f"{len(found)} floating nodes at code {args.code}")
    for node in found[:SHOWN]:
        print(f"  {node}")
    if len(found) > SHOWN:
        print(f"  ... {len(found) - SHOWN} more")
    return 0


if __name__ == "__main__":
    sys.exit(main())
