#!/usr/bin/env python3
# ------------------------------------------------------------------
# units.py: unit currents at code 255 in switching order
# ------------------------------------------------------------------

import sys

from risprim.measure.run import main
from risprim.measure.units import unit_figures

sys.exit(main(unit_figures))
