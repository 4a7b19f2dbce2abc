# ------------------------------------------------------------------
# trust.py: DC sweeps that must converge from their neighbour
# ------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from risprim.kit import pdk_root
from risprim.measure.figures import MeasureError
from risprim.measure.floating import floating_nodes
from risprim.measure.run import (OPTIONS, OUTPUT_VOLTAGE, blended, code_sweep_deck, deck,
                                 drive, prepare, table)
from risprim.sizing.ngspice import simulator

# ------------------------------------------------------------------
# Sweep
# ------------------------------------------------------------------
# ngspice starts the Newton iterations of a DC sweep point from the
# device history held in the state vector that it reuses for that
# point. The first point is solved from scratch, and the next two
# reuse vectors that no point has written yet (maxorder + 1 of them),
# so they start from zeros and fall back on the sky130 IDAC. Three
# lead-in points fill the history before the points that are judged.

LEAD_IN = 3
STEP = 10e-6            # V of IOUT between points
STEPS = 10
MAX_ITERATIONS = 20     # Newton iterations a point, as itl2
RAIL_SLACK = 0.1        # V a node may lie outside the supplies
TRUST_CODES = (0, 4, 135, 255)
ROW_CHANGE = 240        # first code of the row reached by the step
TRUST_OPTIONS = f"{OPTIONS} itl2={MAX_ITERATIONS} noopiter"
MARKER = "risprim_judged_sweep"

# noopiter sends every fallback straight to gmin stepping, so each one
# leaves one of these notes in the log
FALLBACKS = ("starting dynamic gmin stepping", "starting true gmin stepping",
             "starting source stepping", "transient op started")
ITERATIONS = re.compile(r"^\s*Total iterations\s*=\s*(\d+)\s*$", re.MULTILINE)


def sweep_points(centre=OUTPUT_VOLTAGE):
    """Start of the lead-in, end of the lead-in and end of the judged points, in V."""
    start = centre - LEAD_IN * STEP
    return start, start + (LEAD_IN - 1) * STEP, centre + STEPS * STEP


def control():
    start, lead_end, stop = sweep_points()
    return [f"dc vout {start:.7f} {lead_end:.7f} {STEP:g}",
            "rusage totiter",
            f"echo {MARKER}",
            f"dc vout {start:.7f} {stop:.7f} {STEP:g}",
            "rusage totiter",
            "wrdata trust.txt all"]


# ------------------------------------------------------------------
# Log
# ------------------------------------------------------------------

def judged(log, points):
    """Fallbacks and Newton iterations a point of the judged points of a sweep log.

    The full sweep repeats the lead-in sweep exactly, so its own share
    is the difference of the two.
    """
    if log.count(MARKER) != 1:
        raise MeasureError(f"the log holds the marker {log.count(MARKER)} times, not once")
    lead, full = log.split(MARKER)
    totals = [int(value) for value in ITERATIONS.findall(log)]
    if len(totals) != 2 or len(ITERATIONS.findall(lead)) != 1:
        raise MeasureError(f"the log holds {len(totals)} iteration counts, not one after "
                           f"each sweep")
    lower_lead, lower_full = lead.lower(), full.lower()
    lead_falls = sum(lower_lead.count(note) for note in FALLBACKS)
    full_falls = sum(lower_full.count(note) for note in FALLBACKS)
    iterations = totals[1] - 2 * totals[0]
    if full_falls < lead_falls or iterations < 0:
        raise MeasureError("the full sweep did less than its own lead-in, so the log is "
                           "not of one deck")
    if points < 1:
        raise MeasureError("no judged point")
    return full_falls - lead_falls, iterations / points


def rails(names, rows, vdd):
    """Largest distance in V by which a node voltage lies outside 0 to vdd."""
    columns = [k for k, name in enumerate(names) if name.lower().startswith("v(")
               or not re.match(r"^[a-z]+\(", name.lower())]
    columns = [k for k in columns if k > 0 and not names[k].lower().startswith("i(")
               and "#branch" not in names[k].lower()]
    if not columns:
        raise MeasureError("the sweep record holds no node voltage")
    values = rows[:, columns]
    return float(max(np.max(values - vdd), np.max(-values), 0.0))


# ------------------------------------------------------------------
# Run
# ------------------------------------------------------------------

def startup(kit_name, folder, lines):
    """Write the start-up file into folder, as signoff writes its own."""
    text = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    if kit_name == "sky130":
        text.append("set ngbehavior=hsa")
    else:
        osdi = pdk_root() / "ihp-sg13g2/libs.tech/ngspice/osdi"
        text += [f"osdi {osdi / name}.osdi"
                 for name in ("mosvar", "psp103", "psp103_nqs", "r3_cmc")]
    (Path(folder) / ".spiceinit").write_text("\n".join(text + list(lines)) + "\n")


def run_logged(text, folder, timeout=1800):
    """Run a deck in folder; standard output and error in their order."""
    folder = Path(folder)
    (folder / "deck.sp").write_text(text)
    environment = dict(os.environ, PDK_ROOT=str(pdk_root()), PDK="ihp-sg13g2",
                       OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["stdbuf", "-oL", "-eL", "ngspice", "-b", "deck.sp"], cwd=folder,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                              timeout=timeout, env=environment)
    except FileNotFoundError:
        raise MeasureError("ngspice or stdbuf is not installed") from None
    except subprocess.TimeoutExpired:
        raise MeasureError(f"ngspice ran longer than {timeout} s in {folder}") from None
    (folder / "deck.log").write_text(done.stdout)
    if done.returncode != 0:
        raise MeasureError(f"ngspice failed with code {done.returncode} in {folder}:\n"
                           + done.stdout[-2000:])
    return done.stdout


def trust_sweep(setting, code):
    """Fallbacks, iterations a point, rail excess and output current range of one code."""
    flat, kit_name = prepare(setting)
    simulator(kit_name)
    text = deck(setting, flat, f"trust sweep of IOUT at code {code}",
                drive(flat, code, setting.vdd), control(), options=f".options {TRUST_OPTIONS}")
    (setting.folder / "trust.txt").unlink(missing_ok=True)
    log = run_logged(text, setting.folder)
    falls, iterations = judged(log, STEPS + 1)

    path = setting.folder / "trust.txt"
    if not path.is_file():
        raise MeasureError(f"no output file {path}")
    names = path.read_text().splitlines()[0].split()
    data = table(path, len(names)).T
    if data.shape[0] != LEAD_IN + STEPS + 1:
        raise MeasureError(f"{path} holds {data.shape[0]} points, not {LEAD_IN + STEPS + 1}")
    judged_rows = data[LEAD_IN:]
    sink = [k for k, name in enumerate(names) if name.lower() in ("i(vout)", "vout#branch")]
    if len(sink) != 1:
        raise MeasureError(f"{path} holds no current of vout")
    current = -judged_rows[:, sink[0]]
    return {
        "fallbacks":          float(falls),
        "iterations":         iterations,
        "rail_excess_v":      rails(names, judged_rows, setting.vdd),
        "current_ua":         float(np.mean(current) * 1e6),
        "current_spread_lsb": float(np.ptp(current) / 0.5e-6),
    }


def trust_step(setting, code=ROW_CHANGE):
    """Fallbacks and iterations a point of the nested blend sweep across code - 1 to code.

    The lead-in covers the two codes before the step, four points, so
    the judged points are both blends of code - 1 and of code.
    """
    first = code - 3
    if first < 0 or code > 255:
        raise MeasureError(f"code {code} leaves no lead-in within 0 to 255")
    control = [f"dc vpoint {2 * first} {2 * first + 3} 1",
               "rusage totiter",
               f"echo {MARKER}",
               f"dc vpoint {2 * first} {2 * code + 1} 1",
               "rusage totiter",
               "let isink = -i(vout)",
               "wrdata codes.txt v(code) v(blend) isink"]
    text, kit_name = code_sweep_deck(setting, first, control,
                                     options=f".options {TRUST_OPTIONS}", single=True)
    (setting.folder / "codes.txt").unlink(missing_ok=True)
    log = run_logged(text, setting.folder)
    falls, iterations = judged(log, 4)
    _, codes, blends, currents = table(setting.folder / "codes.txt", 4)
    codes, currents, moved = blended(codes, blends, currents, first, code)
    return {
        "fallbacks":  float(falls),
        "iterations": iterations,
        "step_ua":    float(currents[-1] - currents[-2]) * 1e6,
        "moved_ua":   moved * 1e6,
    }


# ------------------------------------------------------------------
# Floating nodes under two ways to an operating point
# ------------------------------------------------------------------
# Both ways start from the same initial value of every floating node,
# 0 V, given as a nodeset, which adds no conductance.

OPTRAN = "optran 1 0 0 10n 10u 0"


def operating_points(setting, code):
    """Largest difference of the floating nodes in V and of the output current in LSB.

    One operating point is found by gmin stepping, the other by the
    transient operating point, in one deck.
    """
    flat, kit_name = prepare(setting)
    nodes = sorted(floating_nodes(flat, code))
    if not nodes:
        raise MeasureError(f"no node floats at code {code}")
    body = drive(flat, code, setting.vdd)
    body += [f".nodeset v(xdut.{node})=0" for node in nodes]
    control = ["op", "wrdata gmin.txt all", "reset", OPTRAN, "op", "wrdata optran.txt all"]
    for name in ("gmin.txt", "optran.txt"):
        (setting.folder / name).unlink(missing_ok=True)
    text = deck(setting, flat, f"floating nodes at code {code}, two ways", body, control,
                options=".options klu reltol=1e-6 abstol=1e-15 noopiter")
    log = run_logged(text, setting.folder)
    if "transient op started" not in log.lower():
        raise MeasureError("the second operating point was not a transient operating point")

    points = []
    for name in ("gmin.txt", "optran.txt"):
        path = setting.folder / name
        if not path.is_file():
            raise MeasureError(f"no output file {path}")
        names = [word.lower() for word in path.read_text().splitlines()[0].split()]
        points.append(dict(zip(names, table(path, len(names))[:, 0])))
    wanted = [f"xdut.{node.lower()}" for node in nodes]
    missing = [name for name in wanted + ["vout#branch"] if name not in points[0]
               or name not in points[1]]
    if missing:
        raise MeasureError(f"the records lack {', '.join(missing[:4])}")
    volts = max(abs(points[0][name] - points[1][name]) for name in wanted)
    lsb = abs(points[0]["vout#branch"] - points[1]["vout#branch"]) / 0.5e-6
    return {"node_difference_v": float(volts), "current_difference_lsb": float(lsb),
            "floating_nodes": float(len(nodes))}


def main(argv=None):
    import argparse

    from risprim.measure.run import Setting
    from risprim.sizing.ngspice import corner_lines

    parser = argparse.ArgumentParser(description="Trust sweeps of IOUT at fixed codes.")
    parser.add_argument("netlist", help="netlist that defines idac")
    parser.add_argument("folder", help="run folder")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--vdd", type=float, default=3.3)
    parser.add_argument("--code", type=int, action="append")
    parser.add_argument("--step", action="store_true", help="the row-change step alone")
    parser.add_argument("--floating", action="store_true",
                        help="floating nodes by gmin stepping against the transient op")
    parser.add_argument("--init", action="append", default=[],
                        help="start-up line added after the kit's own")
    args = parser.parse_args(argv)

    folder = Path(args.folder)
    status = 0
    kind = "step" if args.step else "floating" if args.floating else "sweep"
    codes = [ROW_CHANGE] if args.step else args.code or ((0, 4) if args.floating
                                                         else TRUST_CODES)
    jobs = [(kind, code) for code in codes]
    for kind, code in jobs:
        run_folder = folder / f"{kind}{code}"
        run_folder.mkdir(parents=True, exist_ok=True)
        header = run_folder / "header.spice"
        header.write_text(f"* {args.corner}\n{corner_lines(args.kit, args.corner)}\n"
                          f".param vdd={args.vdd:g}\n")
        startup(args.kit, run_folder, args.init)
        try:
            setting = Setting(header.resolve(), Path(args.netlist).resolve(), run_folder,
                              args.vdd)
            measure = {"step": trust_step, "sweep": trust_sweep,
                       "floating": operating_points}[kind]
            values = measure(setting, code)
        except MeasureError as error:
            print(f"code {code}: {error}", file=sys.stderr)
            status = 1
            continue
        print(f"{kind} {code}: " + ", ".join(f"{name} = {value:.6g}"
                                           for name, value in values.items()))
        if values.get("fallbacks", 0) > 0 or values.get("rail_excess_v", 0) > RAIL_SLACK:
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
