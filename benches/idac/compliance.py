#!/usr/bin/env python3
# ------------------------------------------------------------------
# compliance.py: current deviation and rout of the output sweep
# ------------------------------------------------------------------

import sys

from risprim.measure.run import compliance_figures, main

sys.exit(main(compliance_figures))
