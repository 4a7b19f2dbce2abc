#!/usr/bin/env python3
# ------------------------------------------------------------------
# compliance.py: current deviation and rout of the output sweep
# ------------------------------------------------------------------

import sys

from risprim.measure.compliance import compliance_figures
from risprim.measure.run import main

sys.exit(main(compliance_figures))
