#!/usr/bin/env python3
# ------------------------------------------------------------------
# codes.py: INL, DNL and end currents of all 256 codes through the
# decoder: a nested DC sweep on SG13G2 and a transient staircase on
# sky130 (risprim.measure.run.code_currents, README 9.1)
# ------------------------------------------------------------------

import sys

from risprim.measure.run import codes_figures, main

sys.exit(main(codes_figures))
