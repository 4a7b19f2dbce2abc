#!/usr/bin/env python3
# ------------------------------------------------------------------
# loop.py: phase margin and loop gain of the regulation loop
# ------------------------------------------------------------------

import sys

from risprim.measure.loop import loop_figures
from risprim.measure.run import main

sys.exit(main(loop_figures))
