# ------------------------------------------------------------------
# trust.py: DC sweeps that must converge from their neighbour
# ------------------------------------------------------------------

import os
import re
import sys
from pathlib import Path

import numpy as np

from risprim.measure.figures import MeasureError
from risprim.measure.floating import floating_nodes
from risprim.measure.run import (OPTIONS, OUTPUT_VOLTAGE, Setting, alter, blended,
                                 code_currents, code_sweep_deck, deck, drive, prepare, printed,
                                 table)
from risprim.measure.spice import find_mc
from risprim.sizing.ngspice import SpiceError, configured, inner, run, startup

# ------------------------------------------------------------------
# Sweep
# ------------------------------------------------------------------
# ngspice starts the Newton iterations of a DC sweep point from the
# device history held in the state vector that it reuses for that
# point. The first point is solved from scratch, and the next two
# reuse vectors that no point has written yet (one per integration
# order), so they fall back on the sky130 IDAC. Three lead-in points
# fill the history before the points that are judged.

LEAD_IN = 3
STEP = 10e-6            # V of IOUT between points
STEPS = 10
MAX_ITERATIONS = 20     # Newton iterations a point, as itl2
RAIL_SLACK = 0.1        # V a node may lie outside the supplies
TRUST_CODES = (0, 4, 135, 255)
ROW_CHANGE = 240        # first code of the row reached by the step
TRUST_OPTIONS = f"{OPTIONS} itl2={MAX_ITERATIONS} noopiter"
MARKER = "risprim_judged_sweep"

# noopiter sends every fallback to an operating point straight to gmin
# stepping, so each one leaves one of these notes in the log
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
            "reset",
            f"echo {MARKER}",
            f"dc vout {start:.7f} {stop:.7f} {STEP:g}",
            "rusage totiter",
            "wrdata trust.txt all"]


# ------------------------------------------------------------------
# Log
# ------------------------------------------------------------------

def judged(log, points):
    """Fallbacks, mean Newton iterations and the most any one point can have taken.

    A reset between the two sweeps gives both the same fresh state, so
    the full sweep repeats the lead-in exactly and its own share is the
    difference of the two. ngspice splits a sweep step that does not
    converge within its limit into smaller ones without a note in the
    log, so the iteration count is the only sign of that. Every point
    takes at least two iterations, so no single point can have taken
    more than the share less two for each of the others.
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
    iterations = totals[1] - totals[0]
    if points < 1:
        raise MeasureError("no judged point")
    if full_falls < lead_falls or iterations < 2 * points:
        raise MeasureError("the full sweep did less than its lead-in and two iterations a "
                           "point, so the log is not of one deck")
    return full_falls - lead_falls, iterations / points, iterations - 2 * (points - 1)


def rails(names, rows, vdd):
    """Largest distance in V by which a node voltage lies outside 0 to vdd."""
    columns = [k for k, name in enumerate(names[1:], start=1)
               if "#branch" not in name.lower()
               and (name.lower().startswith("v(") or not re.match(r"^[a-z]+\(", name.lower()))]
    if not columns:
        raise MeasureError("the sweep record holds no node voltage")
    values = rows[:, columns]
    return float(max(np.max(values - vdd), np.max(-values), 0.0))


# ------------------------------------------------------------------
# Run
# ------------------------------------------------------------------

def run_logged(text, folder, kit_name, timeout=1800):
    """Run a deck in folder; standard output and error in their order, kept as deck.log."""
    try:
        log = run(text, folder, kit_name, timeout=timeout, merged=True)
    except SpiceError as error:
        raise MeasureError(str(error)) from None
    (Path(folder) / "deck.log").write_text(log)
    return log


def trust_sweep(setting, code):
    """Fallbacks, iterations a point, rail excess and output current range of one code."""
    flat, kit_name = prepare(setting)
    text = deck(setting, flat, f"trust sweep of IOUT at code {code}",
                drive(flat, code, setting.vdd), control(), options=TRUST_OPTIONS)
    (setting.folder / "trust.txt").unlink(missing_ok=True)
    log = run_logged(text, setting.folder, kit_name)
    falls, iterations, most = judged(log, STEPS + 1)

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
        "most_iterations":    float(most),
        "rail_excess_v":      rails(names, judged_rows, setting.vdd),
        "current_ua":         float(np.mean(current) * 1e6),
        "current_spread_lsb": float(np.ptp(current) / 0.5e-6),
    }


def trust_step(setting, code=ROW_CHANGE):
    """Fallbacks and iterations a point of the blend sweep across code - 1 to code.

    One source counts the points, two a code. The lead-in covers the two
    codes before the step, four points, so the judged points are both
    blends of code - 1 and of code.
    """
    first = code - 3
    if first < 0 or code > 255:
        raise MeasureError(f"code {code} leaves no lead-in within 0 to 255")
    control = [f"dc vpoint {2 * first} {2 * first + 3} 1",
               "rusage totiter",
               "reset",
               f"echo {MARKER}",
               f"dc vpoint {2 * first} {2 * code + 1} 1",
               "rusage totiter",
               "let isink = -i(vout)",
               "wrdata codes.txt v(code) v(blend) isink"]
    text, kit_name = code_sweep_deck(setting, first, control,
                                     options=TRUST_OPTIONS, single=True)
    (setting.folder / "codes.txt").unlink(missing_ok=True)
    log = run_logged(text, setting.folder, kit_name)
    falls, iterations, most = judged(log, 4)
    _, codes, blends, currents = table(setting.folder / "codes.txt", 4)
    codes, currents, moved = blended(codes, blends, currents, first, code)
    return {
        "fallbacks":       float(falls),
        "iterations":      iterations,
        "most_iterations": float(most),
        "step_ua":    float(currents[-1] - currents[-2]) * 1e6,
        "moved_ua":   moved * 1e6,
    }


# ------------------------------------------------------------------
# Floating nodes under two ways to an operating point
# ------------------------------------------------------------------
# Both ways start from the same initial value of every floating node,
# 0 V, given as a nodeset, which adds no conductance. The transient
# runs for 50 ms, because a node held by nothing but leakage and gmin
# settles with a time constant of up to a millisecond: after 10 us X
# still lay 32 mV from its DC value at code 0 on sky130.

OPTRAN = "optran 1 0 0 100u 50m 0"
DRAIN_CURRENT = {"sky130": "id", "sg13g2": "ids"}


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

    # The branch current of vout after a transient operating point still
    # carries the charge currents of its last step (12 nA at code 4 on
    # sky130), so the output current is read as MC's own drain current.
    quantity = DRAIN_CURRENT[kit_name]
    fingers = [inner(kit_name, "nmos", f"dut.{device.name}", quantity)
               for device in find_mc(flat)]
    sink = ["let sink = " + " + ".join(fingers)]
    control = ["op", *sink, "print sink", "wrdata gmin.txt all", "reset", OPTRAN, "op", *sink,
               "print sink", "wrdata optran.txt all"]
    for name in ("gmin.txt", "optran.txt"):
        (setting.folder / name).unlink(missing_ok=True)
    text = deck(setting, flat, f"floating nodes at code {code}, two ways", body, control,
                options=".options klu reltol=1e-6 abstol=1e-15 noopiter")
    log = run_logged(text, setting.folder, kit_name)
    if "transient op started" not in log.lower():
        raise MeasureError("the second operating point was not a transient operating point")
    sinks = [float(value) for value in re.findall(r"^sink\s*=\s*(\S+)\s*$", log, re.MULTILINE)]
    if len(sinks) != 2:
        raise MeasureError(f"the log holds {len(sinks)} drain currents of MC, not two")

    points = []
    for name in ("gmin.txt", "optran.txt"):
        path = setting.folder / name
        if not path.is_file():
            raise MeasureError(f"no output file {path}")
        names = [word.lower() for word in path.read_text().splitlines()[0].split()]
        points.append(dict(zip(names, table(path, len(names))[:, 0])))
    wanted = [f"xdut.{node.lower()}" for node in nodes]
    missing = [name for name in wanted if name not in points[0] or name not in points[1]]
    if missing:
        raise MeasureError(f"the records lack {', '.join(missing[:4])}")
    volts = max(abs(points[0][name] - points[1][name]) for name in wanted)
    lsb = abs(sinks[0] - sinks[1]) / 0.5e-6
    return {"node_difference_v": float(volts), "current_difference_lsb": float(lsb),
            "floating_nodes": float(len(nodes))}


# ------------------------------------------------------------------
# Cold against neighbour
# ------------------------------------------------------------------

COLD_CODES = (0, *range(16, 256, 16), 255)
COLD_LIMIT_LSB = 0.01


def cold_currents(setting, codes=COLD_CODES):
    """Output current of each code by an operating point from scratch, in A."""
    flat, kit_name = prepare(setting)
    control = []
    for code in codes:
        control += alter(code, setting.vdd)
        control += ["op", f"let cold{code} = -i(vout)", f"print cold{code}"]
    text = deck(setting, flat, "operating points from scratch at the first code of each row",
                drive(flat, codes[0], setting.vdd), control)
    log = run_logged(text, setting.folder, kit_name)
    values = printed(log, [f"cold{code}" for code in codes])
    return {code: values[f"cold{code}"] for code in codes}


def cold_against_neighbour(setting):
    """Largest difference in LSB between the codes bench and cold operating points."""
    codes, currents, _ = code_currents(Setting(setting.header, setting.netlist,
                                               setting.folder / "codes", setting.vdd))
    cold = cold_currents(Setting(setting.header, setting.netlist, setting.folder / "cold",
                                 setting.vdd))
    lsb = (currents[-1] - currents[0]) / (currents.size - 1)
    by_code = dict(zip((int(round(code)) for code in codes), currents))
    missing = [code for code in cold if code not in by_code]
    if missing:
        raise MeasureError(f"the codes bench gave no current at codes {missing}")
    differences = {code: abs(by_code[code] - value) / lsb for code, value in cold.items()}
    worst = max(differences, key=differences.get)
    return {"cold_difference_lsb": differences[worst], "cold_worst_code": float(worst)}


def with_array(netlist, array):
    """Netlist text whose idac_array subcircuit is taken from another netlist."""
    lines = Path(netlist).read_text().splitlines()
    kept, skipping = [], False
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt" and words[1:2] == ["idac_array"]:
            skipping = True
        if not skipping:
            kept.append(line)
        elif words and words[0].lower() == ".ends":
            skipping = False
    extracted = Path(array).read_text()
    if len(kept) == len(lines):
        raise MeasureError(f"{netlist} defines no idac_array")
    if not re.search(r"^\.subckt\s+idac_array\s", extracted, re.MULTILINE | re.IGNORECASE):
        raise MeasureError(f"{array} defines no idac_array")
    return "\n".join(kept) + "\n" + extracted


def main(argv=None):
    import argparse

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
    parser.add_argument("--cold", action="store_true",
                        help="codes bench against operating points from scratch")
    parser.add_argument("--array", help="netlist of an extracted idac_array to use instead")
    parser.add_argument("--config", help="sign-off configuration whose [spice] init is added")
    args = parser.parse_args(argv)

    folder = Path(args.folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = Path(args.netlist)
    if args.array:
        try:
            text = with_array(netlist, args.array)
        except (OSError, MeasureError) as error:
            print(error, file=sys.stderr)
            return 1
        netlist = folder / "idac_rc_array.spice"
        netlist.write_text(text)
    status = 0
    kind = ("step" if args.step else "floating" if args.floating
            else "cold" if args.cold else "sweep")
    codes = {"step": [ROW_CHANGE], "cold": [""],
             "floating": args.code or (0, 4)}.get(kind, args.code or TRUST_CODES)
    jobs = [(kind, code) for code in codes]
    for kind, code in jobs:
        run_folder = folder / f"{kind}{code}"
        run_folder.mkdir(parents=True, exist_ok=True)
        header = run_folder / "header.spice"
        header.write_text(f"* {args.corner}\n{corner_lines(args.kit, args.corner)}\n"
                          f".param vdd={args.vdd:g}\n")
        os.environ["SPICE_USERINIT_DIR"] = str(run_folder.resolve())
        try:
            startup(args.kit, run_folder, configured(args.config) if args.config else [])
            setting = Setting(header.resolve(), netlist.resolve(), run_folder, args.vdd)
            if kind == "cold":
                values = cold_against_neighbour(setting)
            else:
                measure = {"step": trust_step, "sweep": trust_sweep,
                           "floating": operating_points}[kind]
                values = measure(setting, code)
        except (MeasureError, SpiceError) as error:
            print(f"{kind} {code}: {error}", file=sys.stderr)
            status = 1
            continue
        print(f"{kind} {code}: " + ", ".join(f"{name} = {value:.6g}"
                                           for name, value in values.items()))
        if (values.get("fallbacks", 0) > 0 or values.get("rail_excess_v", 0) > RAIL_SLACK
                or values.get("most_iterations", 0) > MAX_ITERATIONS
                or values.get("cold_difference_lsb", 0) > COLD_LIMIT_LSB):
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
