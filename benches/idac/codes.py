#!/usr/bin/env python3
# ------------------------------------------------------------------
# codes.py: INL, DNL and end currents of all 256 codes: on SG13G2 the
# decoder alone and then the IDAC without it, one DC point a code, and
# on sky130 a transient staircase through the decoder
# (risprim.measure.run.code_currents, README 9.1)
# ------------------------------------------------------------------

import sys

from risprim.measure.run import codes_figures, main

sys.exit(main(codes_figures))
