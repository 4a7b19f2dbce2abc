#!/usr/bin/env python3
# ------------------------------------------------------------------
# step_post.py: settling and bias jumps of the code step
# ------------------------------------------------------------------

import sys

from risprim.measure.run import post_step

sys.exit(post_step())
