#!/usr/bin/env python3
# ------------------------------------------------------------------
# step.py: settling and bias jumps of the code step
# ------------------------------------------------------------------

import sys

from risprim.measure.run import main
from risprim.measure.step import step_bench

sys.exit(main(step_bench))
