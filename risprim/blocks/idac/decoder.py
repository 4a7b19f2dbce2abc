# ------------------------------------------------------------------
# decoder.py: static CMOS gates and the IDAC thermometer decoder
# ------------------------------------------------------------------

from dataclasses import dataclass

from risprim.primitives import DeviceLine, Primitive

INPUTS = tuple(f"D{n}" for n in range(8))
OUTPUTS = (tuple(f"F_{i}" for i in range(15)) + tuple(f"A_{i}" for i in range(16))
           + tuple(f"C_{j}" for j in range(15)) + ("ZERO", "ZERO_B"))
PORTS = INPUTS + OUTPUTS + ("VDD", "VSS")


# ------------------------------------------------------------------
# Expected levels
# ------------------------------------------------------------------

def truth(code):
    """Output levels (1 high, 0 low) of the decoder at an 8-bit code."""
    if isinstance(code, bool) or not isinstance(code, int):
        raise ValueError(f"the code must be an int, got {code!r}")
    if not 0 <= code <= 255:
        raise ValueError(f"the code must lie in 0..255, got {code}")
    high, low = divmod(code, 16)
    levels = {}
    levels.update({f"F_{i}": int(i < high) for i in range(15)})
    levels.update({f"A_{i}": int(i == high) for i in range(16)})
    levels.update({f"C_{j}": int(j < low) for j in range(15)})
    levels["ZERO"] = int(code == 0)
    levels["ZERO_B"] = int(code != 0)
    return levels


# ------------------------------------------------------------------
# Gates
# ------------------------------------------------------------------
# Every gate runs on the 5 V devices at 3.3 V. Stacked devices keep the
# single-device widths, so the series PMOS of NOR2 and OAI21 pull up at
# about half the strength of the inverter.

@dataclass(frozen=True)
class GateSize:
    nmos_w: float = 1.0     # um
    pmos_w: float = 2.0
    l: float = 0.5

    def __post_init__(self):
        for name in ("nmos_w", "pmos_w", "l"):
            value = getattr(self, name)
            if not value > 0:
                raise ValueError(f"gate size {name} must be positive, got {value!r}")


def _checked(kit, size):
    size = GateSize() if size is None else size
    for kind, width in (("nmos", size.nmos_w), ("pmos", size.pmos_w)):
        device = kit.devices[kind]
        if width < device.min_w or size.l < device.min_l:
            raise ValueError(f"{kind} of {width:g}/{size.l:g} um is below the {kit.name} "
                             f"minimum of {device.min_w:g}/{device.min_l:g} um")
    return size


def _name(kind, size):
    """Gate cell name; sizes other than the defaults go into it, in nm."""
    if size == GateSize():
        return kind
    return f"{kind}_{size.nmos_w * 1000:.0f}_{size.pmos_w * 1000:.0f}_{size.l * 1000:.0f}"


def _gate(kit, size, kind, inputs, pull_up, pull_down):
    """A gate from its (drain, gate, source) triples of PMOS and NMOS devices."""
    size = _checked(kit, size)
    devices = [DeviceLine(f"MP{n}", "pmos", size.pmos_w, size.l, 1, (*nets, "VDD"))
               for n, nets in enumerate(pull_up)]
    devices += [DeviceLine(f"MN{n}", "nmos", size.nmos_w, size.l, 1, (*nets, "VSS"))
                for n, nets in enumerate(pull_down)]
    return Primitive(_name(kind, size), kit, None, (*inputs, "Y", "VDD", "VSS"), devices)


def inverter(kit, size=None):
    return _gate(kit, size, "inv", ("A",),
                 [("Y", "A", "VDD")],
                 [("Y", "A", "VSS")])


def nand2(kit, size=None):
    return _gate(kit, size, "nand2", ("A", "B"),
                 [("Y", "A", "VDD"), ("Y", "B", "VDD")],
                 [("Y", "A", "N1"), ("N1", "B", "VSS")])


def nor2(kit, size=None):
    return _gate(kit, size, "nor2", ("A", "B"),
                 [("P1", "A", "VDD"), ("Y", "B", "P1")],
                 [("Y", "A", "VSS"), ("Y", "B", "VSS")])


def oai21(kit, size=None):
    """Y = not((A1 or A2) and B)."""
    return _gate(kit, size, "oai21", ("A1", "A2", "B"),
                 [("P1", "A1", "VDD"), ("Y", "A2", "P1"), ("Y", "B", "VDD")],
                 [("Y", "A1", "N1"), ("Y", "A2", "N1"), ("N1", "B", "VSS")])


GATES = {"inv": inverter, "nand2": nand2, "nor2": nor2, "oai21": oai21}


# ------------------------------------------------------------------
# Decoder
# ------------------------------------------------------------------
# Each nibble is split into two bit pairs. A pair is predecoded into
# the complements of (pair == a) and (pair > a), and one gate per output
# then forms
#   nibble > 4a + b  =  (upper > a) or (upper == a and lower > b)
#   nibble == 4a + b =  (upper == a) and (lower == b)
# from those complements. Each D pin drives one inverter only.

def decoder(kit, params=None):
    size = _checked(kit, params)
    gates = {kind: make(kit, size) for kind, make in GATES.items()}
    instances = []

    def place(kind, inputs, output):
        gate = gates[kind]
        instances.append((f"g_{output}", gate,
                          dict(zip(gate.ports, (*inputs, output, "VDD", "VSS")))))
        return output

    def buffered(bit, level):
        return f"D{bit}_BUF" if level else f"D{bit}_INV"

    def predecode(pair, high, low, equal):
        equal_b = {}
        if equal:
            for a in range(4):
                equal_b[a] = place("nand2", (buffered(high, a >> 1), buffered(low, a & 1)),
                                   f"{pair}_EQ{a}_B")
            above_two = equal_b[3]
        else:
            above_two = place("nand2", (buffered(high, 1), buffered(low, 1)), f"{pair}_GT2_B")
        above_zero = place("nor2", (buffered(high, 1), buffered(low, 1)), f"{pair}_GT0_B")
        return equal_b, (above_zero, buffered(high, 0), above_two)

    def thermometer(prefix, upper_equal_b, upper_above_b, lower_above_b):
        for i in range(15):
            a, b = divmod(i, 4)
            if b == 3:
                place("inv", (upper_above_b[a],), f"{prefix}_{i}")
            elif a == 3:
                place("nor2", (upper_equal_b[a], lower_above_b[b]), f"{prefix}_{i}")
            else:
                place("oai21", (upper_equal_b[a], lower_above_b[b], upper_above_b[a]),
                      f"{prefix}_{i}")

    # input buffers
    for bit in range(8):
        place("inv", (f"D{bit}",), buffered(bit, 0))
        place("inv", (buffered(bit, 0),), buffered(bit, 1))

    # pair predecode
    upper_equal, upper_above = predecode("H1", 7, 6, True)
    middle_equal, middle_above = predecode("H0", 5, 4, True)
    third_equal, third_above = predecode("L1", 3, 2, True)
    _, lowest_above = predecode("L0", 1, 0, False)

    # upper nibble outputs
    thermometer("F", upper_equal, upper_above, middle_above)
    for i in range(16):
        place("nor2", (upper_equal[i >> 2], middle_equal[i & 3]), f"A_{i}")

    # lower nibble outputs
    thermometer("C", third_equal, third_above, lowest_above)

    # zero flag
    high_zero = place("nor2", (upper_equal[0], middle_equal[0]), "HIGH_ZERO")
    lowest_nonzero = place("nand2", (buffered(1, 0), buffered(0, 0)), "L0_EQ0_B")
    low_zero = place("nor2", (third_equal[0], lowest_nonzero), "LOW_ZERO")
    place("nand2", (high_zero, low_zero), "ZERO_B")
    place("inv", ("ZERO_B",), "ZERO")

    return Primitive("idac_decoder", kit, None, PORTS, [], instances)
