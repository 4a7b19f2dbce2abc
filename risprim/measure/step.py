# ------------------------------------------------------------------
# step.py: IDAC code step from 0 to 255
# ------------------------------------------------------------------

import re

from risprim.measure import figures
from risprim.measure.figures import TOP_CODE, MeasureError
from risprim.measure.run import (BITS, counted, deck, drive, named_table, prepare, seeded,
                                 simulate, solve_at, table, voltage)
from risprim.measure.solutions import POINTS

# ------------------------------------------------------------------
# Code step
# ------------------------------------------------------------------

STEP_EDGE = 100e-9      # s, where the bit edges start
STEP_RISE = 1e-9        # s
STEP_TRAN = "tran 1n 3u 0 5n"
STEP_OPTIONS = ".options klu method=gear"
FINAL = ("isink", "v(xdut.vg)", "v(xdut.vbn)")
DIGITAL = re.compile(r"^vd[0-7]\s", re.IGNORECASE)     # the D0 to D7 sources of drive()


def step_sources(vdd):
    """D0 to D7 from 0 to vdd at STEP_EDGE; the dc value is code 0 until altered."""
    return [f"vd{bit} d{bit} 0 dc 0 pwl(0 0 {STEP_EDGE:g} 0 {STEP_EDGE + STEP_RISE:g} {vdd:g})"
            for bit in range(BITS)]


def step_run(setting, timeout=900):
    """The code step from the code-0 operating point, then the operating point at code 255.

    Writes step.txt (time, current, VG, VBN) and final.txt in the run
    folder; returns the Newton iterations and fallbacks of both solves.
    """
    flat, kit_name = prepare(setting)
    points = POINTS["step"]
    start_ = seeded(setting, flat, kit_name, points)
    probes = f"{voltage(flat, 'VG')} {voltage(flat, 'VBN')}"
    body = [line for line in drive(flat, points[0].code, setting.vdd)
            if not DIGITAL.match(line)]
    control = start_.before(0, points[0])
    control += [STEP_TRAN, "rusage totiter", "rusage traniter", "let isink = -i(vout)",
                f"wrdata step.txt isink {probes}"]
    control += solve_at(start_, 1, points[1], setting.vdd)
    control += ["op", "rusage totiter", "let isink = -i(vout)", f"wrdata final.txt isink {probes}"]
    text = deck(setting, flat, "code 0 to 255 at 100 ns with 1 ns edges, output at 1.65 V",
                step_sources(setting.vdd) + body + start_.lines, control, options=STEP_OPTIONS)
    stdout = simulate(text, setting.folder, kit_name, outputs=("step.txt", "final.txt"),
                      timeout=timeout, merged=True)
    return counted(stdout, points, transient_first=True)


def final_point(path):
    """Output current, VG and VBN of the step's operating point at code 255."""
    names, rows = named_table(path)
    names = [name.lower() for name in names]
    missing = [name for name in FINAL if name not in names]
    if missing:
        raise MeasureError(f"{path} holds no {', '.join(missing)}")
    if rows.shape[0] != 1:
        raise MeasureError(f"{path} holds {rows.shape[0]} points, not one")
    return tuple(float(rows[0, names.index(name)]) for name in FINAL)


def step_record(folder):
    """The step's transient (time, current, VG, VBN) and its operating point at code 255."""
    return table(folder / "step.txt", 4), final_point(folder / "final.txt")


def step_figures(folder, record=None):
    """Settling against the final operating point, VG's shift and VBN's jump."""
    (times, currents, gate, bias), (current, final_gate, _) = record or step_record(folder)
    values = figures.settle(times, currents, STEP_EDGE, current, abs(current) / TOP_CODE)
    values.update(figures.jumps(times, gate, bias, STEP_EDGE, final_gate))
    return values


def step_bench(setting):
    counts = step_run(setting)
    return {**step_figures(setting.folder), **counts}
