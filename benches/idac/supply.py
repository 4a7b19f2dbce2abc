#!/usr/bin/env python3
# ------------------------------------------------------------------
# supply.py: supply current and bias headroom
# ------------------------------------------------------------------

import sys

from risprim.measure.run import main
from risprim.measure.supply import supply_figures

sys.exit(main(supply_figures))
