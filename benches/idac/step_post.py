#!/usr/bin/env python3
# ------------------------------------------------------------------
# step_post.py: settling and bias jumps of the code step
# ------------------------------------------------------------------

import sys

from risprim.measure import figures
from risprim.measure.figures import TOP_CODE
from risprim.measure.run import post

EDGE = 100e-9   # s, where step.sp starts the bit edges


def step(times, currents, gate, bias):
    values = figures.settle(times, currents, EDGE, abs(currents[-1]) / TOP_CODE)
    values.update(figures.jumps(times, gate, bias, EDGE))
    return values


sys.exit(post("step.txt", 4, step))
