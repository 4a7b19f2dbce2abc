# ------------------------------------------------------------------
# cells.py: test cells that sign-off judges, per kit
# ------------------------------------------------------------------

from risprim.primitives.mos import MosParams, cell_name, mos
from risprim.primitives.unit_source import array_unit, reference_unit, unit_source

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


def primitive_cells(kit):
    """Every primitive test cell of one kit, in sign-off order."""
    cells = [mos(kit, params) for params in MOS_CELLS]
    cells.append(unit_source(kit, array_unit(kit), "unit_array"))
    cells.append(unit_source(kit, reference_unit(kit), "unit_reference"))
    return cells


def primitive_names():
    return [cell_name(params) for params in MOS_CELLS] + ["unit_array", "unit_reference"]
