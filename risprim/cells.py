# ------------------------------------------------------------------
# cells.py: test cells that sign-off judges, per kit
# ------------------------------------------------------------------

from risprim.primitives.diff_pair import PairParams, diff_pair
from risprim.primitives.dummy_edge import edged_cell
from risprim.primitives.guard_ring import ringed_mos
from risprim.primitives.mirror import MirrorParams, mirror
from risprim.primitives.mos import MosParams, cell_name, mos
from risprim.primitives.placer import unit_array
from risprim.primitives.unit_source import array_tile, reference_unit, unit_source

# ------------------------------------------------------------------
# MOS units
# ------------------------------------------------------------------
# One finger at the smallest 5 V length, four fingers at 1 um, and
# edge dummies beside an odd and an even finger count.

MOS_CELLS = (
    MosParams("nmos", 2.0, 0.5, 1),
    MosParams("nmos", 8.0, 1.0, 4),
    MosParams("pmos", 2.0, 0.5, 1),
    MosParams("pmos", 8.0, 1.0, 4),
    MosParams("nmos", 6.0, 1.0, 3, dummies=True),
    MosParams("pmos", 8.0, 1.0, 4, dummies=True),
)


# ------------------------------------------------------------------
# Pairs and mirrors
# ------------------------------------------------------------------
# The mirror is the 1:4 cell of the mirror_ratio row: units of two
# fingers of 2/2 um, so 2 uA puts the reference near moderate inversion.

PAIR_CELLS = {
    "pair_abba_n":  PairParams("nmos", 4.0, 1.0, "abba"),
    "pair_cross_p": PairParams("pmos", 4.0, 1.0, "cross"),
}

MIRROR_CELLS = {
    "mirror_1to4": MirrorParams("nmos", 4.0, 2.0, reference=1, output=4),
}


def primitive_cells(kit):
    """Every primitive test cell of one kit, in sign-off order."""
    cells = [mos(kit, params) for params in MOS_CELLS]
    cells.append(array_tile(kit, "a", "unit_array").primitive)
    cells.append(unit_source(kit, reference_unit(kit), "unit_reference"))
    cells.append(ringed_mos(kit, MosParams("nmos", 8.0, 1.0, 4), "p"))
    cells.append(ringed_mos(kit, MosParams("pmos", 8.0, 1.0, 4), "n"))
    cells.append(edged_cell(kit, array_tile(kit, "a", "unit_core").primitive, "unit_array_edge"))
    cells += [diff_pair(kit, params, name) for name, params in PAIR_CELLS.items()]
    cells += [mirror(kit, params, name) for name, params in MIRROR_CELLS.items()]
    cells.append(unit_array(kit).primitive)
    return cells


def primitive_names():
    return ([cell_name(params) for params in MOS_CELLS] + ["unit_array", "unit_reference"]
            + ["nmos_w8_l1_f4_ring", "pmos_w8_l1_f4_ring", "unit_array_edge"]
            + list(PAIR_CELLS) + list(MIRROR_CELLS) + ["idac_array"])
