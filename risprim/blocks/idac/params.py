# ------------------------------------------------------------------
# params.py: IDAC device sizes from the gm/ID tables
# ------------------------------------------------------------------

import math
from dataclasses import dataclass

from risprim.sizing.gmid import operating_point, size

# ------------------------------------------------------------------
# Currents (A)
# ------------------------------------------------------------------

IREF = 2e-6
UNIT_CURRENT = 0.5e-6
REFERENCE_UNITS = 16            # 8 uA into the reference, 1:16 per array unit
BIAS_UNIT = 1e-6                # every mirror is a multiple of one 1 uA device
TAIL = 2e-6
REPLICA_UNITS = 4               # 2 uA in the zero-code replica
FULL_SCALE = 255 * UNIT_CURRENT
VREF = 0.45

# threshold rise of the reference cascode, whose source sits at VREF (V)
BODY = 0.14


@dataclass(frozen=True)
class Size:
    w: float            # um, total over the fingers
    l: float
    fingers: int = 1


@dataclass(frozen=True)
class Follower:
    """Source follower that drives the array's VBN from a copy of the reference's."""
    device: Size        # M1R at 1 uA, whose source is the reference's gate
    follower: Size      # M1 at 1 uA, narrower than M1R for its larger VDS
    units: int          # copies of M1, over a sink of as many uA


@dataclass(frozen=True)
class IdacParams:
    bias_n: Size        # 1 uA NMOS mirror unit, gate on IREF
    bias_p: Size        # 1 uA PMOS mirror unit, gate on VBP
    cascode_gate: Size  # diode that sets VBC, 2 uA
    fold_gate: Size     # diode that sets VCN, 1 uA
    load_gate: Size     # diode that sets VCP, 1 uA
    pair: Size          # PMOS input pair, 1 uA each
    fold_cascode: Size  # NMOS cascodes of the folding branches
    load_cascode: Size  # PMOS cascodes of the load
    load: Size          # PMOS wide-swing load
    compensation: Size  # MOS capacitor on VG
    mc: Size            # regulated cascode, full scale
    replica_mc: Size    # MC scaled to the replica's current
    replica_switch: Size
    input_switch: Size  # moves the inverting input between X and the replica
    reference_units: int = REFERENCE_UNITS
    follower: Follower | None = None


def _up(value, step=0.05):
    return round(math.ceil(value / step - 1e-6) * step, 3)


def _width(kit, device, current, l, vds, **target):
    point = size(kit.name, device, "tt", current, l, vds, **target)
    return max(_up(point.w), kit.devices[device].min_w)


def _width_at(kit, device, current, l, vds, vgs):
    """Width that carries current at a given VGS, by bisection on the table."""
    low, high = kit.devices[device].min_w, 200.0
    for _ in range(60):
        middle = (low * high) ** 0.5
        if operating_point(kit.name, device, "tt", current, middle, l, vds).vgs > vgs:
            low = middle
        else:
            high = middle
    return _up(high)


# ------------------------------------------------------------------
# Bias choices
# ------------------------------------------------------------------

BIASES = {                      # reference units, follower units
    "reference16": (16, 0),
    "reference24": (24, 0),
    "reference32": (32, 0),
    "follower4":   (8, 4),
    "follower8":   (8, 8),
}
CHOSEN_BIAS = "follower4"
FOLLOWER_L = 4.0


def follower_vds(kit):
    """M1's VDS at tt: the supply less VBN, which sits at the reference MS's VGS."""
    source = operating_point(kit.name, "nmos", "tt", UNIT_CURRENT, kit.unit["source_w"],
                             kit.unit["source_l"], VREF)
    return kit.supply - source.vgs


def follower(kit, units):
    """M1R and M1 near gm/ID 16, M1 at M1R's VGS with its drain on VDD.

    M1R's VDS is its VGS, M1's VDD - VBN, and drain-induced lowering of
    M1's threshold would lift VBN above the reference's gate. M1 is
    therefore sized at its own VDS for the VGS that M1R takes in the
    0.45 V column.
    """
    device = Size(_width(kit, "nmos", BIAS_UNIT, FOLLOWER_L, 0.45, gm_id=16.0), FOLLOWER_L)
    vgs = operating_point(kit.name, "nmos", "tt", BIAS_UNIT, device.w, FOLLOWER_L, 0.45).vgs

    # M1 is read from the tables' 2.5 V column rather than solved by an
    # ngspice operating point, so that a netlist still builds from the
    # committed tables alone, without a simulator or the kit's models.
    width = _width_at(kit, "nmos", BIAS_UNIT, FOLLOWER_L, follower_vds(kit), vgs)
    return Follower(device, Size(width, FOLLOWER_L), units)


def design(kit, bias=CHOSEN_BIAS):
    """IDAC sizes at the typical corner, from gm/ID or overdrive targets."""
    if bias not in BIASES:
        raise ValueError(f"no bias {bias!r}; the choices are {', '.join(BIASES)}")
    short = kit.devices["nmos"].min_l
    unit = kit.unit

    # mirrors near gm/ID 10, long for output resistance
    bias_n = Size(_width(kit, "nmos", BIAS_UNIT, 8.0, 0.45, gm_id=10.0), 8.0)
    bias_p = Size(_width(kit, "pmos", BIAS_UNIT, 8.0, 0.45, gm_id=10.0), 8.0)

    # input pair near gm/ID 14, cascodes near 14, load near 8
    pair = Size(_width(kit, "pmos", TAIL / 2, 2.0, 1.0, gm_id=14.0), 2.0)
    fold_cascode = Size(_width(kit, "nmos", BIAS_UNIT, 1.0, 0.45, gm_id=14.0), 1.0)
    load_cascode = Size(_width(kit, "pmos", BIAS_UNIT, 1.0, 0.45, gm_id=14.0), 1.0)
    load = Size(_width(kit, "pmos", BIAS_UNIT, 4.0, 0.45, gm_id=8.0), 4.0)

    # Cascode gate diodes: each sits one overdrive step above the device it biases,
    # so the device below keeps about 0.3 V (VREF for the reference's MS).
    cascode = operating_point(kit.name, "nmos", "tt", UNIT_CURRENT, unit["source_w"],
                              unit["cascode_l"], VREF).vgs
    cascode_gate = Size(_width_at(kit, "nmos", IREF, 4.0, 1.0, cascode + VREF + BODY), 4.0)
    fold_gate = Size(_width(kit, "nmos", BIAS_UNIT, 4.0, 1.0, overdrive=0.45), 4.0)
    load_gate = Size(_width(kit, "pmos", BIAS_UNIT, 4.0, 1.0, overdrive=0.45), 4.0)

    # MC: wide enough to stay in regulation in triode at 0.5 V output
    mc = Size(40.0, short, 8)
    replica_mc = Size(_up(mc.w * REPLICA_UNITS / 255), short)
    replica_switch = Size(REPLICA_UNITS * unit["switch_w"], unit["switch_l"], REPLICA_UNITS)
    input_switch = Size(unit["switch_w"], short)

    # about 2 pF of gate oxide on VG
    compensation = Size(48.0, 16.0, 4)
    reference_units, follower_units = BIASES[bias]
    return IdacParams(bias_n, bias_p, cascode_gate, fold_gate, load_gate, pair, fold_cascode,
                      load_cascode, load, compensation, mc, replica_mc, replica_switch,
                      input_switch, reference_units,
                      follower(kit, follower_units) if follower_units else None)
