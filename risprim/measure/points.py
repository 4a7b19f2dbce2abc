# ------------------------------------------------------------------
# points.py: stored operating points solved, checked and compared
# ------------------------------------------------------------------

import argparse
import json
import os
import sys
from pathlib import Path

from risprim.measure.figures import MeasureError
from risprim.measure.compliance import compliance_figures
from risprim.measure.loop import loop_figures
from risprim.measure.run import (PINS, SEEDED_OPTIONS, Setting, deck, drive, named_table, prepare,
                                 simulate, solve_at)
from risprim.measure.solutions import (CORNERS, KITS, STORED, Start, analog_nodes, bench_node,
                                       check_fresh, nodeset_lines, path_of, read, same_answer,
                                       solves, write)
from risprim.measure.step import step_bench
from risprim.measure.supply import supply_figures
from risprim.measure.trust import CORNER_SUPPLIES, with_array
from risprim.measure.units import unit_run
from risprim.sizing.ngspice import SpiceError, corner_lines

ROOT = Path(__file__).resolve().parents[2]
RAIL_SLACK = 0.1        # V a solved node may lie outside the supplies
GENERATOR = "`make solutions` (python -m risprim.measure.points solve)"


# ------------------------------------------------------------------
# Set-up
# ------------------------------------------------------------------

def prepared(kit_name, corner, folder, netlist=None, array=None, header=None):
    """A Setting of the built schematic (or netlist) at a corner.

    With array, the netlist's idac_array is replaced by that extracted
    one. header replaces the corner's own model lines (a signoff run's
    mismatch header, say). The runs write the sign-off start-up file into
    their own folders (risprim.sizing.ngspice.run).
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vdd = CORNER_SUPPLIES[corner]
    netlist = Path(netlist or ROOT / "build" / kit_name / "spice" / "idac.spice")
    if array:
        text = with_array(netlist, array)
        netlist = folder / "idac_rc_array.spice"
        netlist.write_text(text)
    header_path = folder / "header.spice"
    if header:
        header_path.write_text(Path(header).read_text())
    else:
        header_path.write_text(f"* {corner}\n{corner_lines(kit_name, corner)}\n"
                               f".param vdd={vdd:g}\n")
    return Setting(header_path.resolve(), netlist.resolve(), folder, vdd, corner)


# ------------------------------------------------------------------
# Solves
# ------------------------------------------------------------------

def solve(setting, points=STORED, stored=None):
    """{Point: {node: volts}} of the analog nodes, and each solve's iterations and fallbacks.

    Each point is solved from the nodesets of stored, or from scratch
    when stored is None.
    """
    flat, kit_name = prepare(setting)
    nodes = analog_nodes(flat)
    if stored is None:
        start_ = Start([], False)
    else:
        start_ = Start(nodeset_lines(flat, kit_name, stored, points, setting.vdd, PINS), True)
    columns = " ".join(f"v({bench_node(flat, node, PINS)})" for node in nodes)
    control = []
    for index, point in enumerate(points):
        control += solve_at(start_, index, point, setting.vdd)
        control += ["op", "rusage totiter", f"wrdata point{index}.txt {columns}"]
    outputs = [f"point{index}.txt" for index in range(len(points))]
    text = deck(setting, flat, "operating points of the stored solutions",
                drive(flat, points[0].code, setting.vdd) + start_.lines, control,
                options=SEEDED_OPTIONS)
    stdout = simulate(text, setting.folder, kit_name, outputs, merged=True)
    counts = solves(stdout, points)

    names = [f"v({bench_node(flat, node, PINS)})".lower() for node in nodes]
    solved = {}
    for index, point in enumerate(points):
        found, rows = named_table(setting.folder / f"point{index}.txt")
        found = [name.lower() for name in found]
        missing = [name for name in names if name not in found]
        if missing or rows.shape[0] != 1:
            raise MeasureError(f"point{index}.txt holds {rows.shape[0]} rows and lacks "
                               f"{', '.join(missing[:4]) or 'nothing'}")
        values = [rows[0, found.index(name)] for name in names]
        outside = max(max(values) - setting.vdd, -min(values))
        if outside > RAIL_SLACK:
            raise MeasureError(f"a node at {point.label} lies {outside:.3g} V outside the "
                               f"supplies")
        solved[point] = dict(zip(nodes, (float(value) for value in values)))
    return solved, counts


def generate(kit_name, corner, folder):
    """Solve every stored point from scratch on the built schematic and write its file."""
    setting = prepared(kit_name, corner, folder)
    solved, counts = solve(setting)
    write(path_of(kit_name, corner), kit_name, corner, setting.vdd, solved, GENERATOR)
    return counts


def fresh(kit_name, corner, folder, netlist=None):
    """Worst distance of a fresh solve from the stored file: (V, point, node), and counts."""
    setting = prepared(kit_name, corner, folder, netlist)
    stored = read(path_of(kit_name, corner), kit_name, corner)
    solved, counts = solve(setting, tuple(sorted(stored)), stored)
    return check_fresh(stored, solved), counts


# ------------------------------------------------------------------
# Benches with and without nodesets
# ------------------------------------------------------------------

BENCHES = {
    "units":      lambda setting: units_values(setting),
    "supply":     supply_figures,
    "compliance": compliance_figures,
    "loop":       loop_figures,
    "step":       step_bench,
}


def units_values(setting):
    currents, isink, counts = unit_run(setting)
    values = {f"unit{index}": current for index, current in currents}
    return {"isink": isink, **values, **counts}


def timed(measure, setting):
    """Figures of a bench and the CPU seconds of its ngspice runs."""
    before = os.times()
    values = measure(setting)
    after = os.times()
    values["cpu_s"] = (after.children_user + after.children_system
                       - before.children_user - before.children_system)
    return values


MODES = ("seeded", "scratch")


def compare(kit_name, corner, folder, benches, array=None, header=None, modes=MODES):
    """Each bench run from its nodesets and from scratch: {bench: {seeded, scratch}}.

    Each bench's figures are written to compare.json as soon as it ends.
    """
    results = {}
    for name in benches:
        results[name] = {}
        for mode in modes:
            setting = prepared(kit_name, corner, Path(folder) / name / mode, array=array,
                               header=header)
            if mode == "scratch":
                setting.corner = None
            results[name][mode] = timed(BENCHES[name], setting)
            (Path(folder) / "compare.json").write_text(json.dumps(results, indent=1))
    return results


def summary(results):
    """One line a bench: worst difference against its limit, CPU seconds and solves."""
    lines, misses = [], 0
    for name, runs in results.items():
        solves_ = {mode: {key[7:]: int(value) for key, value in values.items()
                          if key.startswith("newton_")} for mode, values in runs.items()}
        falls = {mode: int(sum(value for key, value in values.items()
                               if key.startswith("fallbacks_"))) for mode, values in runs.items()}
        if set(runs) != set(MODES):
            lines.append(f"{name:<11} " + "; ".join(
                f"{mode}: CPU s {runs[mode]['cpu_s']:.1f}, Newton iterations {solves_[mode]}, "
                f"fallbacks {falls[mode]}" for mode in runs))
            continue
        share, figure, difference = same_answer(runs["seeded"], runs["scratch"])
        misses += share > 1
        lines.append(f"{name:<11} worst {figure} {difference:.3g} ({share:.2f} of its limit); "
                     f"CPU s {runs['seeded']['cpu_s']:.1f} seeded, "
                     f"{runs['scratch']['cpu_s']:.1f} from scratch; Newton iterations "
                     f"{solves_['seeded']} seeded, {solves_['scratch']} from scratch; "
                     f"fallbacks {falls['seeded']} seeded, {falls['scratch']} from scratch")
    return lines, misses


# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Stored operating points of the IDAC.")
    parser.add_argument("action", choices=("solve", "fresh", "compare"))
    parser.add_argument("--kit", action="append", choices=KITS)
    parser.add_argument("--corner", action="append", choices=CORNERS)
    parser.add_argument("--bench", action="append", choices=list(BENCHES))
    parser.add_argument("--array", help="extracted idac_array to use (compare)")
    parser.add_argument("--header", help="model header to use instead of the corner's (compare)")
    parser.add_argument("--folder", default="build/points", help="run folder")
    parser.add_argument("--seeded", action="store_true",
                        help="from nodesets alone, without the runs from scratch (compare)")
    args = parser.parse_args(argv)

    status = 0
    for kit_name in args.kit or KITS:
        for corner in args.corner or (CORNERS if args.action != "compare" else ("tt",)):
            folder = Path(args.folder) / args.action / f"{kit_name}_{corner}"
            try:
                if args.action == "solve":
                    counts = generate(kit_name, corner, folder)
                    print(f"{kit_name} {corner}: {json.dumps(counts)}")
                elif args.action == "fresh":
                    (distance, label, node), counts = fresh(kit_name, corner, folder)
                    print(f"{kit_name} {corner}: worst {distance * 1e3:.3f} mV ({node} at "
                          f"{label}); {json.dumps(counts)}")
                else:
                    results = compare(kit_name, corner, folder, args.bench or list(BENCHES),
                                      args.array, args.header,
                                      ("seeded",) if args.seeded else MODES)
                    lines, misses = summary(results)
                    print("\n".join(f"{kit_name} {corner} {line}" for line in lines))
                    status = status or int(misses > 0)
            except (MeasureError, SpiceError, OSError) as error:
                print(f"{kit_name} {corner}: {error}", file=sys.stderr)
                status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
