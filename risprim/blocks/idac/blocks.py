# ------------------------------------------------------------------
# blocks.py: IDAC bias, amplifier, cascode and replica netlists
# ------------------------------------------------------------------

from risprim.blocks.idac.params import BIAS_UNIT, REPLICA_UNITS, UNIT_CURRENT, Size
from risprim.primitives import DeviceLine, Primitive


def _line(name, kind, size, nets, multiplier=1):
    return DeviceLine(name, kind, size.w, size.l, size.fingers, tuple(nets), multiplier)


def _block(kit, name, ports, devices, instances=()):
    return Primitive(name, kit, None, tuple(ports), list(devices), list(instances))


# ------------------------------------------------------------------
# Bias
# ------------------------------------------------------------------
# IREF sinks into MN0. MN1 and MP0 turn it into VBP, which feeds the
# reference of 16 unit sources (8 uA), the VBC diode and the VCN diode.
# MP0 and MP1 are cascoded from VCP, so both sit at the same VDS and
# the reference current holds its ratio to IREF.
# The reference is a wide-swing cascode: MK's drain is VBN, and its MS
# drains are VREF, the node that the amplifier copies onto X.
#
# With a follower, the reference's own gate is VBR. M1R lifts it by one
# VGS to VIN, and the source follower M1 over the sink MNF brings VIN
# back down onto the array's VBN. M1R's 1 uA flows into the reference,
# so MP1 delivers that much less.

BIAS_PORTS = ("VDD", "VSS", "IREF", "VBN", "VREF", "VBP", "VCN", "VCP")


def bias(kit, params):
    unit = kit.unit
    source = Size(unit["source_w"], unit["source_l"])
    cascode = Size(unit["source_w"], unit["cascode_l"])
    n, p = params.bias_n, params.bias_p
    driver = params.follower
    gate = "VBR" if driver else "VBN"
    mirror = round(params.reference_units * UNIT_CURRENT / BIAS_UNIT) - (1 if driver else 0)
    devices = [
        _line("MN0", "nmos", n, ("IREF", "IREF", "VSS", "VSS"), 2),
        _line("MN1", "nmos", n, ("VBP", "IREF", "VSS", "VSS"), 2),
        _line("MN2", "nmos", n, ("VCP", "IREF", "VSS", "VSS"), 1),
        _line("MP0", "pmos", p, ("P0", "VBP", "VDD", "VDD"), 2),
        _line("MP0C", "pmos", params.load_cascode, ("VBP", "VCP", "P0", "VDD"), 2),
        _line("MP1", "pmos", p, ("P1", "VBP", "VDD", "VDD"), mirror),
        _line("MP1C", "pmos", params.load_cascode, (gate, "VCP", "P1", "VDD"), mirror),
        _line("MP2", "pmos", p, ("VBC", "VBP", "VDD", "VDD"), 2),
        _line("MP3", "pmos", p, ("VCN", "VBP", "VDD", "VDD"), 1),
        _line("MSR", "nmos", source, ("VREF", gate, "VSS", "VSS"), params.reference_units),
        _line("MKR", "nmos", cascode, (gate, "VBC", "VREF", "VSS"), params.reference_units),
        _line("MBC", "nmos", params.cascode_gate, ("VBC", "VBC", "VSS", "VSS")),
        _line("MBN", "nmos", params.fold_gate, ("VCN", "VCN", "VSS", "VSS")),
        _line("MBP", "pmos", params.load_gate, ("VCP", "VCP", "VDD", "VDD")),
    ]
    if driver:
        devices += [
            _line("MP4", "pmos", p, ("P4", "VBP", "VDD", "VDD")),
            _line("MP4C", "pmos", params.load_cascode, ("VIN", "VCP", "P4", "VDD")),
            _line("M1R", "nmos", driver.device, ("VIN", "VIN", "VBR", "VSS")),
            _line("M1", "nmos", driver.follower, ("VDD", "VIN", "VBN", "VSS"), driver.units),
            _line("MNF", "nmos", n, ("VBN", "IREF", "VSS", "VSS"), driver.units),
        ]
    return _block(kit, "idac_bias", BIAS_PORTS, devices)


# ------------------------------------------------------------------
# Regulation amplifier
# ------------------------------------------------------------------
# PMOS-input folded cascode with a wide-swing cascode load. INN's
# device folds into the output side, so a rising X lowers OUT.

AMPLIFIER_PORTS = ("VDD", "VSS", "INP", "INN", "OUT", "VBP", "VBS", "VCN", "VCP")


def amplifier(kit, params):
    n, p = params.bias_n, params.bias_p
    devices = [
        _line("MT", "pmos", p, ("T", "VBP", "VDD", "VDD"), 2),
        _line("M1", "pmos", params.pair, ("FL", "INP", "T", "VDD")),
        _line("M2", "pmos", params.pair, ("FR", "INN", "T", "VDD")),
        _line("MN3", "nmos", n, ("FL", "VBS", "VSS", "VSS"), 2),
        _line("MN4", "nmos", n, ("FR", "VBS", "VSS", "VSS"), 2),
        _line("MN5", "nmos", params.fold_cascode, ("L", "VCN", "FL", "VSS")),
        _line("MN6", "nmos", params.fold_cascode, ("OUT", "VCN", "FR", "VSS")),
        _line("MP5", "pmos", params.load, ("PL", "L", "VDD", "VDD")),
        _line("MP6", "pmos", params.load, ("PR", "L", "VDD", "VDD")),
        _line("MP7", "pmos", params.load_cascode, ("L", "VCP", "PL", "VDD")),
        _line("MP8", "pmos", params.load_cascode, ("OUT", "VCP", "PR", "VDD")),
        _line("MCC", "nmos", params.compensation, ("VSS", "OUT", "VSS", "VSS")),
    ]
    return _block(kit, "idac_amplifier", AMPLIFIER_PORTS, devices)


# ------------------------------------------------------------------
# Regulated cascode
# ------------------------------------------------------------------

def cascode(kit, params):
    devices = [_line("MC", "nmos", params.mc, ("IOUT", "VG", "X", "VSS"))]
    return _block(kit, "idac_cascode", ("IOUT", "VG", "X", "VSS"), devices)


# ------------------------------------------------------------------
# Zero-code replica
# ------------------------------------------------------------------
# A scaled MC over four unit sources, its switch held on. At code 0
# the inverting input leaves X for XR, so the amplifier keeps VG where
# full scale needs it. The replica's current comes from VDD.

REPLICA_PORTS = ("VDD", "VSS", "VG", "VBN", "X", "INN", "ZERO", "ZERO_B")


def replica(kit, params):
    unit = kit.unit
    source = Size(unit["source_w"], unit["source_l"])
    devices = [
        _line("MCR", "nmos", params.replica_mc, ("VDD", "VG", "XR", "VSS")),
        _line("MWR", "nmos", params.replica_switch, ("XR", "VDD", "NR", "VSS")),
        _line("MSR", "nmos", source, ("NR", "VBN", "VSS", "VSS"), REPLICA_UNITS),
        _line("MIX", "nmos", params.input_switch, ("INN", "ZERO_B", "X", "VSS")),
        _line("MIR", "nmos", params.input_switch, ("INN", "ZERO", "XR", "VSS")),
    ]
    return _block(kit, "idac_replica", REPLICA_PORTS, devices)
