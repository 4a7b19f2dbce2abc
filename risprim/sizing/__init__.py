# ------------------------------------------------------------------
# __init__.py: gm/ID sizing of the 5 V devices and unit matching
# ------------------------------------------------------------------

from risprim.sizing.gmid import (TABLE_WIDTH, OperatingPoint, TableError, gm_id_range,
                                 operating_point, read_table, size, table)

__all__ = ["TABLE_WIDTH", "OperatingPoint", "TableError", "gm_id_range", "operating_point",
           "read_table", "size", "table"]
