# ------------------------------------------------------------------
# wiring_order.py: switching order of the drawn unit array
# ------------------------------------------------------------------
# The order is read from the drawn wiring and never from the placer.
# Unit 16 i + j + 1 answers to F_i, A_i and C_j, and the lines F_15
# and C_15 are drawn as VSS.

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from risprim.kit import load

SIDE = 16
SITES = SIDE * SIDE
TOP = "idac_array"
TIED = "VSS"
BIAS = "VBN"
OUTPUT = "X"


class WiringError(ValueError):
    pass


@dataclass(frozen=True)
class Unit:
    """One unit as drawn; a line is a net name, "" for an unlabelled net, None for no switch."""
    position: tuple     # centre of MS's channel (x, y), um; () in a netlist
    full: str           # gate of MWF (F, row full)
    active: str         # gate of MWA (A, row active)
    column: str         # gate of MWC (C, column on)
    note: str = ""      # what kept the unit from being read
    name: str = ""      # drain net of MS in a netlist


# ------------------------------------------------------------------
# Thermometer index from the lines
# ------------------------------------------------------------------

SWITCHES = {"full": ("MWF", "F"), "active": ("MWA", "A"), "column": ("MWC", "C")}


def _line(unit, field):
    """Number of the line on one switch gate, or a problem as text."""
    switch, kind = SWITCHES[field]
    name = getattr(unit, field)
    if name is None:
        return None, f"{switch} not found"
    if name == "":
        return None, f"{switch} gate on an unlabelled net"
    if name == TIED and kind != "A":
        return SIDE - 1, ""
    found = re.fullmatch(rf"{kind}_(\d+)", name)
    highest = SIDE - 1 if kind == "A" else SIDE - 2
    if not found or int(found.group(1)) > highest:
        return None, f"{switch} gate on {name}, which is no {kind} line"
    return int(found.group(1)), ""


def where(unit):
    if unit.name:
        return f"unit {unit.name}"
    x, y = unit.position
    return f"unit at ({x:.3f}, {y:.3f}) um"


def index_of(unit):
    """Thermometer index 1 to 256 of one unit, or a list of its problems."""
    if unit.note:
        return None, [unit.note]
    lines, problems = {}, []
    for field in SWITCHES:
        lines[field], problem = _line(unit, field)
        if problem:
            problems.append(problem)
    if problems:
        return None, problems
    if lines["full"] != lines["active"]:
        return None, [f"row lines disagree: MWF on {unit.full} with MWA on {unit.active}"]
    return SIDE * lines["full"] + lines["column"] + 1, []


def thermometer_order(units):
    """(index, Unit) pairs sorted by index; WiringError unless 1 to 256 appear once each."""
    problems, found = [], {}
    for unit in units:
        index, faults = index_of(unit)
        for fault in faults:
            problems.append(f"{where(unit)}: {fault}")
        if index is not None:
            found.setdefault(index, []).append(unit)

    for index in sorted(found):
        if len(found[index]) > 1:
            places = ", ".join(where(unit) for unit in sorted(found[index], key=lambda u: u.position))
            problems.append(f"index {index} is drawn {len(found[index])} times: {places}")
    missing = [index for index in range(1, SITES + 1) if index not in found]
    if missing:
        shown = ", ".join(str(index) for index in missing[:12])
        more = f" and {len(missing) - 12} more" if len(missing) > 12 else ""
        problems.append(f"{len(missing)} of {SITES} indices have no unit: {shown}{more}")

    if problems:
        shown = "\n  ".join(problems[:20])
        more = f"\n  and {len(problems) - 20} more" if len(problems) > 20 else ""
        raise WiringError(f"{len(problems)} wiring problems, so the drawn order is not a "
                          f"permutation of 1 to {SITES}:\n  {shown}{more}")
    return [(index, found[index][0]) for index in sorted(found)]


def positions(order):
    """Unit positions in switching order, the spare site left out."""
    return [unit.position for index, unit in order if index < SITES]


# ------------------------------------------------------------------
# Extraction
# ------------------------------------------------------------------

def _netlist(layout, cell, kit):
    """Flat extracted circuit of the cell, with the top cell's labels as net names.

    KLayout destroys the circuit with the LayoutToNetlist object, so the
    caller must hold both.
    """
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    made = {}

    def grab(name):
        if name not in made:
            index = layout.find_layer(*kit.layer(name))
            made[name] = l2n.make_layer(index, name) if index is not None else l2n.make_layer(name)
        return made[name]

    # n-channel diffusion and p-tap
    nmos, pmos = kit.devices["nmos"], kit.devices["pmos"]
    ptap = grab(nmos.tap)
    for layer, _, _ in nmos.tap_implants:
        ptap = ptap & grab(layer)
    ndiff = grab(nmos.diffusion)
    for layer, _, _ in nmos.implants:
        ndiff = ndiff & grab(layer)
    for layer, _, _ in nmos.tap_implants + pmos.implants:
        ndiff = ndiff - grab(layer)
    if pmos.well:
        ndiff = ndiff - grab(pmos.well)
    poly = grab("poly")
    gate, source_drain = ndiff & poly, ndiff - poly
    bulk = l2n.make_layer("bulk")
    for region, name in ((ptap, "ptap"), (gate, "gate"), (source_drain, "source_drain")):
        l2n.register(region, name)

    # devices
    l2n.extract_devices(db.DeviceExtractorMOS4Transistor("NMOS"),
                        {"SD": source_drain, "G": gate, "P": poly, "W": bulk})

    # contact stack, vias and labels
    below = [source_drain, ptap, poly]
    for level in kit.stack:
        cut, metal = grab(level.cut), grab(level.metal)
        for region in below + [cut, metal]:
            l2n.connect(region)
        for region in below:
            l2n.connect(cut, region)
        l2n.connect(cut, metal)
        below = [metal]
    for level in kit.vias:
        cut, metal = grab(level.cut), grab(level.metal)
        l2n.connect(cut)
        l2n.connect(metal)
        l2n.connect(below[0], cut)
        l2n.connect(cut, metal)
        below = [metal]
    for metal, (_, label) in kit.pins.items():
        index = layout.find_layer(*label)
        if metal in made and index is not None:
            l2n.connect(made[metal], l2n.make_text_layer(index, f"{metal}_label"))
    l2n.connect_global(bulk, "SUBSTRATE")
    l2n.connect_global(ptap, "SUBSTRATE")
    l2n.extract_netlist()

    netlist = l2n.netlist()
    netlist.flatten()
    circuit = netlist.circuit_by_name(cell.name)
    if circuit is None:
        raise WiringError(f"{cell.name} extracted to no circuit")
    return l2n, circuit


def _name(net):
    return (net.name or "") if net is not None else ""


@dataclass(frozen=True)
class _Device:
    number: int
    ends: tuple         # keys of the source and drain nets
    gate: str           # name of the gate net, "" when unlabelled
    centre: tuple       # centre of the channel (x, y), um

    def other(self, key):
        first, second = self.ends
        return second if first == key else first


def _devices(circuit):
    """Every extracted device, and the keys of the labelled nets."""
    def key(net):
        return net.expanded_name() if net is not None else None

    labelled = {}
    for net in circuit.each_net():
        if net.name:
            if net.name in labelled:
                raise WiringError(f"label {net.name} marks two separate nets")
            labelled[net.name] = key(net)

    devices = []
    for device in circuit.each_device():
        terminals = {t.name: t.id() for t in device.device_class().terminal_definitions()}
        source, gate, drain = (device.net_for_terminal(terminals[name]) for name in "SGD")
        centre = device.trans.disp
        devices.append(_Device(device.id(), (key(source), key(drain)), _name(gate),
                               (round(centre.x, 4), round(centre.y, 4))))
    return devices, labelled


def units_of(circuit):
    """Unit records of an extracted circuit, one for every MS (gate on VBN)."""
    devices, labelled = _devices(circuit)
    if OUTPUT not in labelled or TIED not in labelled:
        raise WiringError(f"the layout labels no {OUTPUT} or no {TIED} net")
    output, tied = labelled[OUTPUT], labelled[TIED]
    touching = {}
    for device in devices:
        for key in set(device.ends):
            touching.setdefault(key, []).append(device)

    units = []
    for source in devices:
        if source.gate != BIAS:
            continue
        if tied not in source.ends or source.other(tied) == tied:
            units.append(Unit(source.centre, None, None, None, "MS is not between VSS and a drain"))
            continue
        node = source.other(tied)

        # MWF from N to X, MWC from N to M, MWA from M to X
        found = {"full": [], "active": [], "column": []}
        for device in touching.get(node, []):
            far = device.other(node)
            if device.number == source.number or far in (node, tied):
                continue
            found["full" if far == output else "column"].append(device)
        if len(found["column"]) == 1:
            middle = found["column"][0].other(node)
            found["active"] = [device for device in touching.get(middle, [])
                               if device.other(middle) == output]

        lines, note = {}, ""
        for field, switches in found.items():
            if len(switches) > 1:
                note = f"{len(switches)} {SWITCHES[field][0]} switches on one unit"
            lines[field] = switches[0].gate if len(switches) == 1 else None
        units.append(Unit(source.centre, lines["full"], lines["active"], lines["column"], note))
    return units


def read_units(path, kit, top=TOP):
    path = Path(path)
    if not path.is_file():
        raise WiringError(f"no layout at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise WiringError(f"{path} cannot be read: {error}") from None
    cell = layout.cell(top)
    if cell is None:
        raise WiringError(f"{path} holds no cell {top}")
    extraction, circuit = _netlist(layout, cell, kit)
    units = units_of(circuit)
    if not units:
        raise WiringError(f"{top} in {path} holds no unit (no device gate on {BIAS})")
    return units


def drawn_order(path, kit, top=TOP):
    """(index, Unit) pairs of the drawn array, in switching order."""
    return thermometer_order(read_units(path, kit, top))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Switching order of the drawn unit array.")
    parser.add_argument("layout")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--top", default=TOP)
    args = parser.parse_args(argv)
    try:
        order = drawn_order(args.layout, load(args.kit), args.top)
    except WiringError as error:
        print(f"wiring order: {error}")
        return 1
    print(f"wiring order: {len(order) - 1} units and the spare site, each index drawn once")
    return 0


if __name__ == "__main__":
    sys.exit(main())
