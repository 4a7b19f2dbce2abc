# ------------------------------------------------------------------
# __init__.py: Hdl21 netlists of the primitives
# ------------------------------------------------------------------

import io
from decimal import Decimal

import hdl21 as h
from hdl21.prefix import µ

# ------------------------------------------------------------------
# Device lines per kit
# ------------------------------------------------------------------
# sky130's models read w and l as bare numbers in um, while the SG13G2
# models read metres, so sg13g2 sizes carry the micro prefix.
#
# sky130 fingers are written as one finger's width with m and mult set
# to the finger count. Written with nf, a wide device falls into another
# model bin than its fingers do (w=16 nf=8 carried 7 % more current than
# eight devices of w=2 at 0.9 V), while the extracted layout holds one
# device per finger. mult equals m because the model's mult only scales
# the mismatch.


def _sky130_device(line):
    import sky130_hdl21 as sky130

    count = line.fingers * line.multiplier
    params = sky130.Sky130MosParams(
        w=Decimal(f"{line.w / line.fingers:g}"), l=Decimal(f"{line.l:g}"), nf=1,
        m=count, mult=count)
    if line.kind == "nmos":
        return sky130.primitives.NMOS_5p5V_D10_STD(params)
    return sky130.primitives.PMOS_5p5V_D10_STD(params)


def _sg13g2_device(line):
    import ihp_hdl21 as ihp

    params = ihp.IhpMosHvParams(
        w=Decimal(f"{line.w:g}") * µ, l=Decimal(f"{line.l:g}") * µ,
        ng=line.fingers, m=line.multiplier)
    if line.kind == "nmos":
        return ihp.primitives.HV_NMOS(params)
    return ihp.primitives.HV_PMOS(params)


DEVICE = {"sky130": _sky130_device, "sg13g2": _sg13g2_device}


def module(primitive, done=None):
    """Hdl21 module of a primitive: its ports, device lines and subcell instances."""
    done = {} if done is None else done
    if primitive.name in done:
        return done[primitive.name]
    make = DEVICE[primitive.kit.name]
    target = h.Module(name=primitive.name)
    nets = {}

    def net(name):
        if name not in nets:
            nets[name] = target.add(h.Signal(name=name))
        return nets[name]

    for port in primitive.ports:
        nets[port] = target.add(h.Port(name=port))
    for line in primitive.devices:
        drain, gate, source, bulk = (net(n) for n in line.nets)
        instance = make(line)(d=drain, g=gate, s=source, b=bulk)
        target.add(instance, name=line.name)
    for name, sub, connections in primitive.instances:
        child = module(sub, done)
        target.add(child(**{port: net(connections[port]) for port in sub.ports}), name=name)
    done[primitive.name] = target
    return target


def spice(primitive):
    """SPICE text of a primitive's subcircuit."""
    buffer = io.StringIO()
    h.netlist(module(primitive), buffer, fmt="spice")
    return buffer.getvalue()
