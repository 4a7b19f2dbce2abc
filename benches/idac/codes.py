#!/usr/bin/env python3
# ------------------------------------------------------------------
# codes.py: INL, DNL and end currents of all 256 codes, in runs
# ------------------------------------------------------------------

import sys

from risprim.measure.codes import codes_figures
from risprim.measure.run import main

sys.exit(main(codes_figures))
