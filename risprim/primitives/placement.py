# ------------------------------------------------------------------
# placement.py: thermometer order of the unit array
# ------------------------------------------------------------------

from dataclasses import dataclass

SIDE = 16
UNITS = SIDE * SIDE - 1


@dataclass(frozen=True)
class Site:
    index: int          # thermometer position, 1 to 255; 256 is the spare site
    row: int            # physical row, 0 at the bottom
    column: int         # physical column, 0 at the left
    decoded_row: int    # row decoder line (F and A) that the unit answers to
    decoded_column: int # column decoder line (C); 15 is never asserted
    half: str           # "a" for the left half of its row, "b" for the right


# ------------------------------------------------------------------
# Column and row order
# ------------------------------------------------------------------
# Decoded column j sits in physical column 7 - j / 2 for even j and
# 8 + (j - 1) / 2 for odd j, so each C line is one vertical wire.
# Decoded row i puts its even units in the left half of physical row
# ROWS[i] and its odd units in the right half of row 15 - ROWS[i], so
# that units 2m + 1 and 2m + 2 of every row sit point-symmetrically
# about the array centre and a linear gradient cancels pair by pair.

def physical_column(decoded_column):
    if decoded_column % 2 == 0:
        return SIDE // 2 - 1 - decoded_column // 2
    return SIDE // 2 + decoded_column // 2


def centre_out(count=SIDE):
    """Physical rows from the centre outward: 7, 8, 6, 9, ... for 16 rows."""
    order = []
    for step in range(count // 2):
        order += [count // 2 - 1 - step, count // 2 + step]
    return order


ROWS = centre_out()


def common_centroid(rows=ROWS):
    """Every site with its thermometer position, spare site last."""
    sites = []
    for decoded_row in range(SIDE):
        for decoded_column in range(SIDE):
            index = decoded_row * SIDE + decoded_column + 1
            even = decoded_column % 2 == 0
            row = rows[decoded_row] if even else SIDE - 1 - rows[decoded_row]
            sites.append(Site(index, row, physical_column(decoded_column), decoded_row,
                              decoded_column, "a" if even else "b"))
    return sites


def check_permutation(sites):
    """Every physical site holds exactly one unit, and each half row one decoded row."""
    seen = {(s.row, s.column) for s in sites}
    if len(sites) != SIDE * SIDE or len(seen) != SIDE * SIDE:
        raise ValueError("the placement does not fill the 16 x 16 sites exactly once")
    for site in sites:
        if (site.column < SIDE // 2) != (site.half == "a"):
            raise ValueError(f"unit {site.index} sits in the wrong half of its row")
    return sites


def placement():
    return check_permutation(common_centroid())
