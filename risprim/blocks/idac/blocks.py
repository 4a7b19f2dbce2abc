# ------------------------------------------------------------------
# blocks.py: IDAC bias, amplifier, cascode and replica, drawn
# ------------------------------------------------------------------

from risprim.blocks.idac.params import BIAS_UNIT, REPLICA_UNITS, UNIT_CURRENT
from risprim.draw import Canvas
from risprim.primitives import Primitive
from risprim.primitives.assembly import Part, assemble
from risprim.primitives.diff_pair import PairParams, diff_pair
from risprim.primitives.mos import MosParams, mos
from risprim.primitives.row import unit_row
from risprim.primitives.unit_source import reference_row


# ------------------------------------------------------------------
# Parts
# ------------------------------------------------------------------

def mos_part(kit, name, kind, size, nets, multiplier=1, dummies=False):
    """One device of several fingers, one per unit of the multiplier."""
    fingers = size.fingers * multiplier
    drawn = mos(kit, MosParams(kind, size.w * multiplier, size.l, fingers, dummies), name)
    names = {"M0": name, "MDL": f"{name}DL", "MDR": f"{name}DR"}
    return Part(name, drawn, dict(zip(("D", "G", "S", "B"), nets)), names)


def centroid_order(counts):
    """Units of each letter split evenly about the middle; odd ones meet there."""
    halves = {letter: count // 2 for letter, count in counts.items()}
    left = []
    while any(halves.values()):
        for letter in sorted(halves, key=lambda k: -halves[k]):
            if halves[letter]:
                left.append(letter)
                halves[letter] -= 1
    middle = [letter for letter, count in counts.items() if count % 2]
    return "".join(left + middle + list(reversed(left)))


def mirror_part(kit, name, kind, unit_w, l, gate, drains, source, body):
    """Ratioed mirror row: drains maps a device name to (drain net, units), all on one gate."""
    letters = {device: chr(ord("a") + index) for index, device in enumerate(drains)}
    pattern = centroid_order({letters[device]: units for device, (_, units) in drains.items()})
    canvas = Canvas(kit, name)
    row = unit_row(canvas, kind, unit_w, l, pattern, gate_of={c: gate for c in pattern},
                   drain_of={letters[device]: net for device, (net, _) in drains.items()},
                   source=source, body=body)
    nets = {}
    for net, places in row.points.items():
        for index, (metal, box) in enumerate(places):
            port = f"{net}.{index}"
            canvas.pin(port, metal, box)
            nets[port] = net
    names = {f"M{letter}": device for device, letter in letters.items()}
    names.update({"MDL": f"{name}DL", "MDR": f"{name}DR"})
    return Part(name, Primitive(name, kit, canvas, tuple(nets), row.devices), nets, names)


# ------------------------------------------------------------------
# Bias
# ------------------------------------------------------------------
# IREF sinks into MN0. MN1 and MP0 turn it into VBP, which feeds the
# reference of unit sources, the VBC diode and the VCN diode. MP0 and
# MP1 are cascoded from VCP, so both sit at the same VDS and the
# reference current holds its ratio to IREF.
# The reference is a wide-swing cascode: MK's drain is VBN, and its MS
# drains are VREF, the node that the amplifier copies onto X.
#
# With a follower, the reference's own gate is VBR. M1R lifts it by one
# VGS to VIN, and the source follower M1 over the sink MNF brings VIN
# back down onto the array's VBN. M1R's 1 uA flows into the reference,
# so MP1 delivers that much less.

BIAS_PORTS = ("VDD", "VSS", "IREF", "VBN", "VREF", "VBP", "VCN", "VCP")


def bias(kit, params):
    n, p = params.bias_n, params.bias_p
    driver = params.follower
    gate = "VBR" if driver else "VBN"
    mirror = round(params.reference_units * UNIT_CURRENT / BIAS_UNIT) - (1 if driver else 0)

    sinks = {"MN0": ("IREF", 2), "MN1": ("VBP", 2), "MN2": ("VCP", 1)}
    sources = {"MP0": ("P0", 2), "MP1": ("P1", mirror), "MP2": ("VBC", 2), "MP3": ("VCN", 1)}
    if driver:
        sinks["MNF"] = ("VBN", driver.units)
        sources["MP4"] = ("P4", 1)
    reference = reference_row(kit, params.reference_units, "reference")
    mirror_row = [
        mirror_part(kit, "MN", "nmos", n.w, n.l, "IREF", sinks, "VSS", "VSS"),
        mos_part(kit, "MBC", "nmos", params.cascode_gate, ("VBC", "VBC", "VSS", "VSS")),
        mos_part(kit, "MBN", "nmos", params.fold_gate, ("VCN", "VCN", "VSS", "VSS")),
    ]
    reference_row_parts = [
        Part("MSR", reference, {"G": gate, "C": "VBC", "N": "VREF", "D": gate, "VSS": "VSS"},
             {"MS": "MSR", "MK": "MKR", "MSD": "MSRD", "MKD": "MKRD"}),
    ]
    pmos_row = [
        mirror_part(kit, "MP", "pmos", p.w, p.l, "VBP", sources, "VDD", "VDD"),
        mos_part(kit, "MP0C", "pmos", params.load_cascode, ("VBP", "VCP", "P0", "VDD"), 2),
        mos_part(kit, "MP1C", "pmos", params.load_cascode, (gate, "VCP", "P1", "VDD"), mirror),
        mos_part(kit, "MBP", "pmos", params.load_gate, ("VCP", "VCP", "VDD", "VDD")),
    ]
    if driver:
        reference_row_parts += [
            mos_part(kit, "M1R", "nmos", driver.device, ("VIN", "VIN", "VBR", "VSS")),
            mos_part(kit, "M1", "nmos", driver.follower, ("VDD", "VIN", "VBN", "VSS"),
                     driver.units),
        ]
        pmos_row.append(mos_part(kit, "MP4C", "pmos", params.load_cascode,
                                 ("VIN", "VCP", "P4", "VDD")))
    rows = [mirror_row, reference_row_parts, pmos_row]
    return assemble(kit, "idac_bias", BIAS_PORTS, rows)


# ------------------------------------------------------------------
# Regulation amplifier
# ------------------------------------------------------------------
# PMOS-input folded cascode with a wide-swing cascode load. INN's
# device folds into the output side, so a rising X lowers OUT. The
# pair sits in an n-tap ring of its own, which collects the carriers
# that the array and the decoder inject into the substrate.

AMPLIFIER_PORTS = ("VDD", "VSS", "INP", "INN", "OUT", "VBP", "VBS", "VCN", "VCP")


def amplifier(kit, params):
    n, p = params.bias_n, params.bias_p
    pair = diff_pair(kit, PairParams("pmos", params.pair.w / 2, params.pair.l, "abba"), "pair")
    nmos_row = [
        mirror_part(kit, "MNS", "nmos", n.w, n.l, "VBS", {"MN3": ("FL", 2), "MN4": ("FR", 2)},
                    "VSS", "VSS"),
        mos_part(kit, "MN5", "nmos", params.fold_cascode, ("L", "VCN", "FL", "VSS")),
        mos_part(kit, "MN6", "nmos", params.fold_cascode, ("OUT", "VCN", "FR", "VSS")),
        mos_part(kit, "MCC", "nmos", params.compensation, ("VSS", "OUT", "VSS", "VSS")),
    ]
    pmos_row = [
        mirror_part(kit, "MTS", "pmos", p.w, p.l, "VBP", {"MT": ("T", 2)}, "VDD", "VDD"),
        Part("MI", pair, {"DA": "FL", "DB": "FR", "GA": "INP", "GB": "INN", "S": "T", "B": "VDD"},
             {"MA": "M1", "MB": "M2", "MDL": "MIDL", "MDR": "MIDR"}, ring="n", ring_net="VDD"),
        mos_part(kit, "MP7", "pmos", params.load_cascode, ("L", "VCP", "PL", "VDD")),
        mos_part(kit, "MP8", "pmos", params.load_cascode, ("OUT", "VCP", "PR", "VDD")),
        mirror_part(kit, "MPL", "pmos", params.load.w, params.load.l, "L",
                    {"MP5": ("PL", 1), "MP6": ("PR", 1)}, "VDD", "VDD"),
    ]
    return assemble(kit, "idac_amplifier", AMPLIFIER_PORTS, [nmos_row, pmos_row])


# ------------------------------------------------------------------
# Regulated cascode
# ------------------------------------------------------------------

CASCODE_PORTS = ("IOUT", "VG", "X", "VSS")


# IOUT and X carry full scale, so each rises on four via stacks side by
# side, which quarters the resistance of the single cuts.
CASCODE_RISERS = 4


def cascode(kit, params):
    part = mos_part(kit, "MC", "nmos", params.mc, ("IOUT", "VG", "X", "VSS"), dummies=True)
    part.risers = {"D": CASCODE_RISERS, "S": CASCODE_RISERS}
    return assemble(kit, "idac_cascode", CASCODE_PORTS, [[part]])


# ------------------------------------------------------------------
# Zero-code replica
# ------------------------------------------------------------------
# A scaled MC over four unit sources, its switch held on. At code 0
# the inverting input leaves X for XR, so the amplifier keeps VG where
# full scale needs it. The replica's current comes from VDD.

REPLICA_PORTS = ("VDD", "VSS", "VG", "VBN", "X", "INN", "ZERO", "ZERO_B")


def replica(kit, params):
    units = reference_row(kit, REPLICA_UNITS, "units", cascode=False)
    row = [
        mos_part(kit, "MCR", "nmos", params.replica_mc, ("VDD", "VG", "XR", "VSS")),
        mos_part(kit, "MWR", "nmos", params.replica_switch, ("XR", "VDD", "NR", "VSS")),
        Part("MSR", units, {"G": "VBN", "D": "NR", "VSS": "VSS"},
             {"MS": "MSR", "MSD": "MSRD"}),
        mos_part(kit, "MIX", "nmos", params.input_switch, ("INN", "ZERO_B", "X", "VSS")),
        mos_part(kit, "MIR", "nmos", params.input_switch, ("INN", "ZERO", "XR", "VSS")),
    ]
    return assemble(kit, "idac_replica", REPLICA_PORTS, [row])
