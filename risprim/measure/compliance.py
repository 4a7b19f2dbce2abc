# ------------------------------------------------------------------
# compliance.py: IDAC output compliance and output resistance
# ------------------------------------------------------------------

from risprim.measure import figures
from risprim.measure.run import (counted, deck, drive, prepare, printed, seeded, simulate,
                                 solve_at, table)
from risprim.measure.solutions import POINTS, SWEEP

# ------------------------------------------------------------------
# Compliance
# ------------------------------------------------------------------
# The sweep runs down from 1.65 V in 10 mV steps, so that it meets the
# edge of MC's triode region from the saturated side in steps that
# Newton follows. Swept up from 0.4 V in 50 mV steps, its points at 0.45
# and 0.5 V fell back to gmin stepping on the SG13G2 schematic at tt;
# swept down in 50 mV steps, the step to 0.5 V still did at ss_hot_low
# and the one to 0.4 V at tt, and in 10 mV steps none did, in less
# time. The sweep ends one step below the row's 0.5 V. The AC analysis
# comes first, and its operating point is the bench's first solve.

COMPLIANCE_END = 0.45   # V, the sweep's lowest point
COMPLIANCE_STEP = 0.01  # V between sweep points
COMPLIANCE_OPTIONS = ".options klu reltol=1e-5"


def compliance_figures(setting):
    """Deviation over the sweep at code 255, and rout from the admittance at 1 Hz."""
    flat, kit_name = prepare(setting)
    points = POINTS["compliance"]
    start_ = seeded(setting, flat, kit_name, points)
    point = points[0]
    control = solve_at(start_, 0, point, setting.vdd)
    control += ["ac lin 1 1 1", "rusage totiter",
                "let rout_mohm = -1e-6 / real(i(vout))", "print rout_mohm",
                f"echo {SWEEP}",
                f"dc vout {point.vout:g} {COMPLIANCE_END:g} {-COMPLIANCE_STEP:g}",
                "let isink = -i(vout)", "wrdata compliance.txt isink"]
    text = deck(setting, flat, "compliance: code 255, output swept from 1.65 V down to 0.45 V",
                drive(flat, point.code, setting.vdd, output="ac 1") + start_.lines, control,
                options=COMPLIANCE_OPTIONS)
    stdout = simulate(text, setting.folder, kit_name, outputs=("compliance.txt",), merged=True)
    values = figures.compliance(*table(setting.folder / "compliance.txt", 2))
    values.update(printed(stdout, ["rout_mohm"]))
    return {**values, **counted(stdout, points)}
