#!/usr/bin/env python3
# ------------------------------------------------------------------
# codes_post.py: INL, DNL and end currents of the code sweep
# ------------------------------------------------------------------

import sys

from risprim.measure import figures
from risprim.measure.run import post

sys.exit(post("codes.txt", 2, figures.codes))
