#!/usr/bin/env python3
# ------------------------------------------------------------------
# units_codes.py: one mismatch sample's inl_lsb from its unit currents
# and from its code sweep (design review R9)
# ------------------------------------------------------------------
# Not a signoff bench: it runs the codes bench's sweep on one sample.
# Point the SIGNOFF_ variables at a units run folder that
# `signoff run` or `signoff sim ... units --samples N` left (its
# header.spice and cells.spice), with SIGNOFF_DIR a new folder and
# SIGNOFF_VDD the corner's supply; README 9.3 gives the recorded run.

import sys

from risprim.measure.codes import units_against_codes
from risprim.measure.run import main

sys.exit(main(units_against_codes))
