# ------------------------------------------------------------------
# top.py: the IDAC top cell
# ------------------------------------------------------------------

from risprim.blocks.idac.blocks import amplifier, bias, cascode, replica
from risprim.blocks.idac.params import design
from risprim.primitives import Primitive
from risprim.primitives.placer import PORTS as ARRAY_PORTS

PORTS = ("VDD", "VSS", "IREF", "IOUT") + tuple(f"D{bit}" for bit in range(8))


def idac(kit, array, decoder, params=None):
    """The IDAC: decoder, array, bias, amplifier, MC and the zero-code replica."""
    params = params or design(kit)
    same = lambda block: {port: port for port in block.ports}

    blocks = {
        "bias": bias(kit, params),
        "amplifier": amplifier(kit, params),
        "cascode": cascode(kit, params),
        "replica": replica(kit, params),
    }
    connections = {
        "bias": same(blocks["bias"]),
        "amplifier": {"VDD": "VDD", "VSS": "VSS", "INP": "VREF", "INN": "INN", "OUT": "VG",
                      "VBP": "VBP", "VBS": "IREF", "VCN": "VCN", "VCP": "VCP"},
        "cascode": same(blocks["cascode"]),
        "replica": same(blocks["replica"]),
    }
    instances = [(name, blocks[name], connections[name]) for name in blocks]
    instances.append(("array", array, {port: port for port in ARRAY_PORTS}))
    instances.append(("decoder", decoder, same(decoder)))
    return Primitive("idac", kit, None, PORTS, [], instances)
