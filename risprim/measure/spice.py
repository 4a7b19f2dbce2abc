# ------------------------------------------------------------------
# spice.py: SPICE reader and flattener for the IDAC benches
# ------------------------------------------------------------------

import re
from collections import namedtuple
from dataclasses import dataclass, field

from risprim.checks.wiring_order import BIAS, OUTPUT, SWITCHES, TIED, Unit
from risprim.kit import KITS, load
from risprim.measure.figures import MeasureError

# Hierarchical names join with a dot, as ngspice's own expansion does,
# so xdut.xarray.xu3.N reads the same in a flat and a nested netlist.
SEPARATOR = "."
GROUND = {"0", "gnd"}
OUTPUT_PIN = "IOUT"

# nodes of every element kind the reader carries; X and M apart
NODE_COUNTS = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "d": 2, "e": 4, "g": 4}
DEVICE_TERMINALS = ("drain", "gate", "source", "bulk")


@dataclass
class Element:
    name: str
    nodes: list
    model: str = ""         # subcircuit or model of X and M lines
    rest: list = field(default_factory=list)   # value and parameters as written
    device: str = ""        # "nmos" or "pmos" for the kit's MOS devices

    def line(self):
        return " ".join([self.name, *self.nodes, *([self.model] if self.model else []),
                         *self.rest])

    @property
    def drain(self):
        return self.nodes[0]

    @property
    def gate(self):
        return self.nodes[1]

    @property
    def source(self):
        return self.nodes[2]


@dataclass
class Subckt:
    name: str
    ports: list
    lines: list             # token lists of the element lines


@dataclass
class Flat:
    name: str
    ports: list
    elements: list

    def text(self, name=None):
        name = name or self.name
        body = "\n".join(element.line() for element in self.elements)
        return f".subckt {name} {' '.join(self.ports)}\n{body}\n.ends {name}\n"

    def devices(self):
        return [element for element in self.elements if element.device]

    def check_free(self, names, nodes):
        """MeasureError when an element name or a node is already in use."""
        used_names = {element.name.lower() for element in self.elements}
        used_nodes = {node.lower() for element in self.elements for node in element.nodes}
        clashes = sorted({name for name in names if name.lower() in used_names}
                         | {node for node in nodes if node.lower() in used_nodes})
        if clashes:
            raise MeasureError(f"{', '.join(clashes[:6])} already in use in {self.name}")


def net(node):
    """Net of a node: an extracted RC piece NET__something belongs to NET."""
    head = node.split("__", 1)[0]
    return head or node


def same(first, second):
    return first.upper() == second.upper()


# ------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------

def scan(line, strict=False):
    """(index, char, bare) of every char, bare outside quotes and braces.

    With strict, an unclosed quote or brace at the end of the line fails.
    """
    depth, quote = 0, ""
    for k, char in enumerate(line):
        if quote:
            quote = "" if char == quote else quote
        elif char in "'\"":
            quote = char
        elif char == "{":
            depth += 1
        elif char == "}":
            depth -= 1
        else:
            yield k, char, depth == 0
            continue
        yield k, char, False
    if strict and (quote or depth):
        raise MeasureError(f"unclosed quote or brace in: {line.strip()}")


def strip_comment(line):
    """Text before an inline ';' or ' $' comment, outside quotes and braces."""
    for k, char, bare in scan(line):
        if bare and (char == ";" or (char == "$" and (k == 0 or line[k - 1] in " \t"))):
            return line[:k]
    return line


def tokens(line):
    """Words of a line; quoted and braced text stays whole, and k = v joins to k=v."""
    words, word = [], ""
    for _, char, bare in scan(line, strict=True):
        if bare and char.isspace():
            if word:
                words.append(word)
            word = ""
        else:
            word += char
    if word:
        words.append(word)

    joined = []
    for word in words:
        if joined and (word.startswith("=") or joined[-1].endswith("=")):
            joined[-1] += word
        else:
            joined.append(word)
    return joined


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        stripped = strip_comment(stripped).strip()
        if not stripped:
            continue
        if stripped.startswith("+"):
            if not lines:
                raise MeasureError("a continuation line opens the netlist")
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


def is_parameter(word):
    return "=" in word or word.lower() == "params:"


def read(text):
    """Subcircuits of a netlist by lower-case name."""
    subckts, current = {}, None
    for line in logical_lines(text):
        words = tokens(line)
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise MeasureError(f"nested .subckt {words[1:2]} inside {current.name}")
            if len(words) < 2:
                raise MeasureError(".subckt without a name")
            if any(is_parameter(word) for word in words[2:]):
                raise MeasureError(f"subcircuit {words[1]} takes parameters, which the "
                                   f"flattener cannot carry")
            current = Subckt(words[1], words[2:], [])
            if words[1].lower() in subckts:
                raise MeasureError(f"subcircuit {words[1]} is defined twice")
            subckts[words[1].lower()] = current
        elif keyword == ".ends":
            if current is None:
                raise MeasureError(".ends without .subckt")
            current = None
        elif keyword == ".end":
            break
        elif keyword.startswith("."):
            raise MeasureError(f"cannot carry {words[0]} in a netlist to flatten: {line}")
        elif current is None:
            raise MeasureError(f"element outside any subcircuit: {line}")
        else:
            current.lines.append(words)
    if current is not None:
        raise MeasureError(f"subcircuit {current.name} has no .ends")
    return subckts


# ------------------------------------------------------------------
# Flattening
# ------------------------------------------------------------------

def split_instance(words):
    nodes = [word for word in words[1:] if not is_parameter(word)]
    if len(nodes) < 2:
        raise MeasureError(f"instance without nodes and subcircuit: {' '.join(words)}")
    parameters = [word for word in words[1:] if is_parameter(word)]
    return nodes[:-1], nodes[-1], parameters


def refuse_quotes(name, words):
    """MeasureError on a quoted value or parameter of element name.

    ngspice evaluates a quoted expression one instance at a time, at a
    cost that grows with the square of the device count, so a bench
    netlist carries bare numbers alone.
    """
    for word in words:
        if "'" in word or '"' in word:
            key, equals, _ = word.partition("=")
            what = f"parameter {key}" if equals and key[:1] not in "'\"" else "value"
            raise MeasureError(f"{name}: {what} is quoted ({word}); a flat netlist carries "
                               f"bare numbers alone")


def flat_name(path, name):
    """Path-qualified name that still starts with the element's own letter."""
    joined = SEPARATOR.join([*path, name])
    return joined if joined[0].lower() == name[0].lower() else name[0] + joined


def models(kit_name):
    kit = load(kit_name)
    return {kit.devices[kind].model.lower(): kind for kind in ("nmos", "pmos")}


def kit_of(text):
    """The one kit whose device models the netlist uses."""
    lower = text.lower()
    found = [name for name in KITS
             if any(re.search(rf"\b{re.escape(model)}\b", lower) for model in models(name))]
    if len(found) != 1:
        raise MeasureError(f"the netlist uses device models of {len(found)} kits "
                           f"({', '.join(found) or 'none'}), not of exactly one")
    return found[0]


def flatten(text, top, kit_name):
    """Every leaf element of subcircuit top, with hierarchical names and nodes."""
    subckts = read(text)
    if top.lower() not in subckts:
        raise MeasureError(f"the netlist defines no subcircuit {top}")
    kinds = models(kit_name)
    elements, names = [], set()

    def expand(subckt, path, ports, trail):
        def node(name):
            if name.lower() in GROUND:
                return "0"
            if name.lower() in ports:
                return ports[name.lower()]

            # an RC piece of a port net stays on the outer net, with the path kept unique
            head, _, tail = name.partition("__")
            if path and head and tail and head.lower() in ports:
                return f"{ports[head.lower()]}__{SEPARATOR.join([*path, tail])}"
            return SEPARATOR.join([*path, name])

        for words in subckt.lines:
            letter = words[0][0].lower()
            name = flat_name(path, words[0])
            refuse_quotes(name, words[1:])
            if letter == "x":
                nodes, model, parameters = split_instance(words)
                inner = subckts.get(model.lower())
                if inner is not None:
                    if model.lower() in trail:
                        raise MeasureError(f"subcircuit {model} instantiates itself")
                    if len(nodes) != len(inner.ports):
                        raise MeasureError(f"{name} gives {len(nodes)} nodes to {model}, "
                                           f"which has {len(inner.ports)} ports")
                    if parameters:
                        raise MeasureError(f"{name} passes parameters to {model}, which the "
                                           f"flattener cannot carry")
                    mapping = {port.lower(): node(n) for port, n in zip(inner.ports, nodes)}
                    expand(inner, [*path, words[0]], mapping, trail | {model.lower()})
                    continue
                element = Element(name, [node(n) for n in nodes], model, parameters)
            elif letter == "m":
                if len(words) < 6:
                    raise MeasureError(f"MOS line without four nodes and a model: "
                                       f"{' '.join(words)}")
                element = Element(name, [node(n) for n in words[1:5]], words[5], words[6:])
            elif letter in NODE_COUNTS:
                count = NODE_COUNTS[letter]
                if len(words) < count + 2 or any(is_parameter(w) for w in words[1:count + 1]):
                    raise MeasureError(f"line without {count} nodes and a value: "
                                       f"{' '.join(words)}")
                element = Element(name, [node(n) for n in words[1:count + 1]], "",
                                  words[count + 1:])
            else:
                raise MeasureError(f"the flattener cannot carry element {words[0]}")

            kind = kinds.get(element.model.lower(), "")
            if kind:
                if len(element.nodes) != 4:
                    raise MeasureError(f"{name} is a {kind} with {len(element.nodes)} nodes")
                element.device = kind
            if name.lower() in names:
                raise MeasureError(f"two elements flatten to the name {name}")
            names.add(name.lower())
            elements.append(element)

    subckt = subckts[top.lower()]
    expand(subckt, [], {port.lower(): port for port in subckt.ports}, {top.lower()})
    return Flat(subckt.name, list(subckt.ports), elements)


# ------------------------------------------------------------------
# Regulating cascode
# ------------------------------------------------------------------

def far_side(device, side):
    """The channel terminal of a device opposite the one on net `side`."""
    if same(net(device.drain), side):
        return device.source
    return device.drain


def find_mc(flat):
    """The cascode fingers: every MOS with one channel end on IOUT."""
    fingers = []
    for device in flat.devices():
        ends = [same(net(device.drain), OUTPUT_PIN), same(net(device.source), OUTPUT_PIN)]
        if any(ends) and not all(ends):
            fingers.append(device)
    if not fingers:
        raise MeasureError(f"no MOS device has its drain or source on {OUTPUT_PIN}")
    gates = sorted({net(device.gate).upper() for device in fingers})
    if len(gates) != 1:
        raise MeasureError(f"the {len(fingers)} MOS devices on {OUTPUT_PIN} have their gates on "
                           f"{len(gates)} nets ({', '.join(gates)}), not on one")
    others = sorted({net(far_side(device, OUTPUT_PIN)).upper() for device in fingers})
    if len(others) != 1:
        raise MeasureError(f"the MOS devices on {OUTPUT_PIN} lead to {', '.join(others)}, "
                           f"not to one other net")
    return sorted(fingers, key=lambda device: device.name)


def cut_gate(flat, devices, node):
    """Move the gates of devices to a new node; the old gate node of the first one.

    In an extracted netlist the fingers' gates can sit on different RC
    pieces of one net. All of them move to the one new node, so the
    gate wiring between the fingers drops out of the loop.
    """
    if not devices:
        raise MeasureError("no device to cut from its gate")
    flat.check_free([], [node])
    old = devices[0].gate
    for device in devices:
        device.nodes[1] = node
    return old


# ------------------------------------------------------------------
# Unit array
# ------------------------------------------------------------------

Array = namedtuple("Array", "units sources others")


def array_units(flat, output=OUTPUT):
    """Unit records of every MS that reaches the output through switches.

    MS is an NMOS with its gate on VBN and one channel end on VSS; its
    fingers share the drain net N. sources maps N to the fingers, and
    others lists the MS devices whose N does not reach the output
    (the reference and its replica).
    """
    touching = {}
    for device in flat.devices():
        for end in {net(device.drain).upper(), net(device.source).upper()}:
            touching.setdefault(end, []).append(device)
    output = output.upper()

    sources = {}
    for device in flat.devices():
        if device.device != "nmos" or not same(net(device.gate), BIAS):
            continue
        ends = [net(device.drain).upper(), net(device.source).upper()]
        if TIED not in ends or ends == [TIED, TIED]:
            continue
        drain = device.source if ends[0] == TIED else device.drain
        sources.setdefault(net(drain).upper(), []).append(device)

    units, array, others = [], {}, []
    for drain, fingers in sorted(sources.items()):
        found = {"full": [], "active": [], "column": []}
        for device in touching.get(drain, []):
            far = net(far_side(device, drain)).upper()
            if any(device is finger for finger in fingers) or far in (drain, TIED):
                continue
            found["full" if far == output else "column"].append(device)
        if len(found["column"]) == 1:
            middle = net(far_side(found["column"][0], drain)).upper()
            found["active"] = [device for device in touching.get(middle, [])
                               if net(far_side(device, middle)).upper() == output]
        if not found["full"] and not found["active"]:
            others.extend(fingers)
            continue

        lines, note = {}, ""
        for kind, switches in found.items():
            if len(switches) > 1:
                note = f"{len(switches)} {SWITCHES[kind][0]} switches on one unit"
            lines[kind] = net(switches[0].gate).upper() if len(switches) == 1 else None
        name = net(far_side(fingers[0], TIED))
        units.append(Unit((), lines["full"], lines["active"], lines["column"], note, name))
        array[name] = fingers
    return Array(units, array, others)


# ------------------------------------------------------------------
# DC reduction
# ------------------------------------------------------------------
# In DC a capacitor is open, and a resistor that no DC current can
# pass leaves its two nodes at one voltage, so both may be joined into
# one node without changing any DC solution. A resistor passes no DC
# current when one of its sides reaches no other entry of current:
# a node where current enters is a port, a channel end or body of a
# MOS device, or a node of any element other than a resistor, a
# capacitor or a MOS gate. Two passes find them: a node of one resistor
# that no current enters is folded into its neighbour until none is
# left, and a resistor network that current enters at one node at most
# is folded into that node.

def _is(element, letter):
    return element.name[:1].lower() == letter and not element.device


def contract_dc(flat):
    """Drop the capacitors and join the nodes of resistors that carry no DC current.

    Returns the number of resistors and capacitors removed. Works in
    place; a node kept for a joined set is an entry of current where
    there is one, so ports and device ends keep their names.
    """
    resistors = [element for element in flat.elements if _is(element, "r")]
    capacitors = [element for element in flat.elements if _is(element, "c")]
    for element in resistors + capacitors:
        if len(element.nodes) != 2:
            raise MeasureError(f"{element.name} has {len(element.nodes)} nodes, not two")
    entries = {port for port in flat.ports} | {"0"}
    for element in flat.elements:
        if element.device:
            entries.update(element.nodes[k] for k in (0, 2, 3))
        elif not (_is(element, "r") or _is(element, "c")):
            entries.update(element.nodes)

    neighbours = {}
    for number, element in enumerate(resistors):
        a, b = element.nodes
        if a == b:
            continue
        neighbours.setdefault(a, {}).setdefault(number, b)
        neighbours.setdefault(b, {}).setdefault(number, a)
    joined = {}     # node -> node it is joined into
    removed = set()

    # pass 1: fold leaves that no current enters
    leaves = [node for node, edges in neighbours.items()
              if len(edges) == 1 and node not in entries]
    while leaves:
        node = leaves.pop()
        edges = neighbours.get(node, {})
        if len(edges) != 1 or node in entries:
            continue
        (number, other), = edges.items()
        removed.add(number)
        joined[node] = other
        del neighbours[node]
        del neighbours[other][number]
        if len(neighbours[other]) == 1 and other not in entries:
            leaves.append(other)

    # pass 2: networks that current enters at one node at most
    seen = set()
    for start in list(neighbours):
        if start in seen or not neighbours.get(start):
            continue
        group, stack = [], [start]
        seen.add(start)
        while stack:
            node = stack.pop()
            group.append(node)
            for other in neighbours[node].values():
                if other not in seen:
                    seen.add(other)
                    stack.append(other)
        inlets = [node for node in group if node in entries]
        if len(inlets) > 1:
            continue
        keep = inlets[0] if inlets else min(group)
        for node in group:
            removed.update(neighbours[node])
            if node != keep:
                joined[node] = keep

    def root(node):
        while node in joined:
            node = joined[node]
        return node

    dropped = {id(resistors[number]) for number in removed} | {id(c) for c in capacitors}
    dropped |= {id(element) for element in resistors if element.nodes[0] == element.nodes[1]}
    flat.elements = [element for element in flat.elements if id(element) not in dropped]
    for element in flat.elements:
        element.nodes = [root(node) for node in element.nodes]
    return len(dropped)
