#!/usr/bin/env python3
# ------------------------------------------------------------------
# compliance_post.py: current deviation and rout of the output sweep
# ------------------------------------------------------------------

import sys

from risprim.measure import figures
from risprim.measure.run import post

sys.exit(post("compliance.txt", 2, figures.compliance))
