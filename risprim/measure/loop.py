# ------------------------------------------------------------------
# loop.py: IDAC regulation loop gain through a Tian probe
# ------------------------------------------------------------------

import numpy as np

from risprim.measure import figures
from risprim.measure.figures import MeasureError
from risprim.measure.run import (SEEDED_OPTIONS, counted, deck, drive, prepare, seeded, simulate,
                                 solve_at, table, voltage)
from risprim.measure.solutions import POINTS
from risprim.measure.spice import Element, cut_gate, find_mc

# ------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------

LOOP_SWEEP = "ac dec 20 1 10g"
PROBE_LOAD = "tian_load"


def least(per_code, names):
    """Smallest of each figure over the codes, then each code's own figures."""
    values = {name: min(result[name] for result in per_code.values()) for name in names}
    for code, result in per_code.items():
        values.update({f"{name}_code{code}": result[name] for name in names})
    return values


def insert_probe(flat):
    """Cut the cascode's gate and insert the probe; the drive-side node."""
    flat.check_free(["vtian", "itian"], [])
    drive_node = cut_gate(flat, find_mc(flat), PROBE_LOAD)
    flat.elements += [Element("vtian", [PROBE_LOAD, drive_node], rest=["dc", "0", "ac", "1"]),
                      Element("itian", ["0", drive_node], rest=["dc", "0", "ac", "0"])]
    return drive_node


def loop_figures(setting, points=POINTS["loop"]):
    flat, kit_name = prepare(setting)
    drive_node = insert_probe(flat)
    probes = f"{voltage(flat, drive_node)} {voltage(flat, PROBE_LOAD)} i(v.xdut.vtian)"
    start_ = seeded(setting, flat, kit_name, points)
    codes = [point.code for point in points]

    # each ac solves its operating point again, from the same nodesets
    control, outputs = [], []
    for index, point in enumerate(points):
        control += solve_at(start_, index, point, setting.vdd)
        for run_name, voltage_mag, current_mag in (("v", 1, 0), ("i", 0, 1)):
            outputs.append(f"loop_code{point.code}_{run_name}.txt")
            control += [f"alter v.xdut.vtian acmag={voltage_mag}",
                        f"alter i.xdut.itian acmag={current_mag}",
                        LOOP_SWEEP,
                        *(["rusage totiter"] if run_name == "v" else []),
                        f"wrdata {outputs[-1]} {probes}"]
    text = deck(setting, flat, "loop gain of the regulation loop, Tian probe at MC's gate",
                drive(flat, codes[0], setting.vdd) + start_.lines, control,
                options=SEEDED_OPTIONS)
    stdout = simulate(text, setting.folder, kit_name, outputs, merged=True)

    per_code = {}
    for code in codes:
        voltage_run = table(setting.folder / f"loop_code{code}_v.txt", 7)
        current_run = table(setting.folder / f"loop_code{code}_i.txt", 7)
        if not np.array_equal(voltage_run[0], current_run[0]):
            raise MeasureError(f"the two probe runs of code {code} differ in frequency")
        va = voltage_run[1] + 1j * voltage_run[2]
        vb = voltage_run[3] + 1j * voltage_run[4]
        ib = -(current_run[5] + 1j * current_run[6])
        per_code[code] = figures.loop(voltage_run[0], figures.tian(va, vb, ib))
    return {**least(per_code, ("pm_deg", "dc_gain_db", "ugb_mhz")), **counted(stdout, points)}
