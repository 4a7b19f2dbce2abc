# ------------------------------------------------------------------
# units.py: IDAC unit currents at code 255
# ------------------------------------------------------------------

import sys

import numpy as np

from risprim.checks.wiring_order import SITES, TIED, thermometer_order
from risprim.measure import figures
from risprim.measure.figures import MeasureError, series
from risprim.measure.run import (SEEDED_OPTIONS, counted, deck, drive, prepare, printed, seeded,
                                 simulate, solve_at)
from risprim.measure.solutions import POINTS
from risprim.measure.spice import OUTPUT_PIN, Element, array_units, far_side, find_mc, net, same

# ------------------------------------------------------------------
# Unit currents
# ------------------------------------------------------------------

def tied_end(device):
    """Index of the channel terminal on VSS (0 drain, 2 source)."""
    return 0 if same(net(device.drain), TIED) else 2


def array_of(flat):
    """Unit array found from the far side of the cascode."""
    return array_units(flat, net(far_side(find_mc(flat)[0], OUTPUT_PIN)))


def unit_currents(setting):
    """(index, current) of the 255 switched units at code 255, and the output current."""
    currents, isink, _ = unit_run(setting)
    return currents, isink


def unit_run(setting):
    """unit_currents, and the Newton iterations and fallbacks of its solve."""
    flat, kit_name = prepare(setting)
    points = POINTS["units"]
    start_ = seeded(setting, flat, kit_name, points)
    array = array_of(flat)
    order = thermometer_order(array.units)
    if array.others:
        print(f"{len(array.others)} MS devices outside the array (reference, replica) are "
              f"not counted", file=sys.stderr)

    # a 0 V source at the VSS end of every switched finger
    fingers = sum(len(array.sources[unit.name]) for index, unit in order if index != SITES)
    flat.check_free([f"vsense{k}" for k in range(1, fingers + 1)],
                    [f"sense{k}" for k in range(1, fingers + 1)])
    sums, count = {}, 0
    for index, unit in order:
        if index == SITES:
            continue
        terms = []
        for finger in array.sources[unit.name]:
            count += 1
            end = tied_end(finger)
            old, new = finger.nodes[end], f"sense{count}"
            finger.nodes[end] = new
            flat.elements.append(Element(f"vsense{count}", [new, old], rest=["dc", "0"]))
            terms.append(f"i(v.xdut.vsense{count})")
        sums[index] = " + ".join(terms)

    point = points[0]
    control = solve_at(start_, 0, point, setting.vdd)
    control += ["op", "rusage totiter", "let isink = -i(vout)", "print isink"]
    control += [f"let unit{index} = {expression}" for index, expression in sums.items()]
    indices = list(sums)
    control += [f"print {' '.join(f'unit{index}' for index in indices[k:k + 16])}"
                for k in range(0, len(indices), 16)]
    text = deck(setting, flat, "unit currents at code 255",
                drive(flat, point.code, setting.vdd) + start_.lines, control,
                options=SEEDED_OPTIONS)
    stdout = simulate(text, setting.folder, kit_name, merged=True)

    values = printed(stdout, ["isink"] + [f"unit{index}" for index in sums])
    return ([(index, values[f"unit{index}"]) for index in sums], values["isink"],
            counted(stdout, points))


def unit_summary(currents):
    amps = series([current for _, current in currents], "unit currents")
    if amps.size < 2:
        raise MeasureError("a spread needs two unit currents")
    result = figures.units(currents)
    result["unit_count"] = float(amps.size)
    result["sigma_pct"] = float(np.std(amps, ddof=1) / np.mean(amps) * 100)
    return result


def unit_figures(setting):
    currents, _, counts = unit_run(setting)
    return {**unit_summary(currents), **counts}
