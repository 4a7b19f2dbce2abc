# ------------------------------------------------------------------
# trust.py: DC sweeps that must converge from their neighbour
# ------------------------------------------------------------------

import os
import re
import sys
from pathlib import Path

import numpy as np

from risprim.measure.codes import (FALLBACKS, ITERATIONS, LEAD_IN, MARKER,  # noqa: F401
                                   RAIL_SLACK, code_currents, codes_figures, judged,
                                   parted_currents, rails)
from risprim.measure.figures import MeasureError
from risprim.measure.floating import floating_nodes
from risprim.measure.run import (OPTIONS, OUTPUT_VOLTAGE, Setting, alter, deck, drive,
                                 named_table, prepare, printed)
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

STEP = 10e-6            # V of IOUT between points
STEPS = 10
MAX_ITERATIONS = 20     # Newton iterations a point, as itl2
TRUST_CODES = (0, 4, 135, 255)
ROW_CHANGE = 240        # first code of the row reached by the step
TRUST_OPTIONS = f"{OPTIONS} itl2={MAX_ITERATIONS} noopiter"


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
    names, data = named_table(path)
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
    """Fallbacks and Newton iterations of the codes bench's sweep across code - 1 to code.

    The sweep is the codes bench's own (codes.parted_sweep): the decoder
    alone, then the IDAC without it from code - 2 to code with its
    lines at the decoder's levels, under the trust options (an
    iteration limit of MAX_ITERATIONS). The judged points are codes
    code - 2, code - 1 and code, reached from their neighbours.
    """
    first = code - 2
    if first < 1 or code > 255:
        raise MeasureError(f"code {code} leaves no two codes before it within 1 to 255")
    currents, own, _ = parted_currents(setting, list(range(first, code + 1)), TRUST_OPTIONS)
    return {
        "fallbacks":       own["fallbacks"],
        "iterations":      own["newton_per_point"],
        "most_iterations": own["newton_most"],
        "rail_excess_v":   own["rail_excess_v"],
        "step_ua":         float(currents[-1] - currents[-2]) * 1e6,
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
        names, rows = named_table(setting.folder / name)
        points.append(dict(zip((word.lower() for word in names), rows[0])))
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

# Codes 0 and 255 and the first code of each row (R21), and the codes
# at which the codes bench, which drops the capacitors and the
# resistors that carry no DC current and solves the decoder apart, is
# held to the whole netlist more tightly (design review R24).
COLD_CODES = (0, *range(16, 256, 16), 255)
COLD_LIMIT_LSB = 0.01
FULL_CODES = (0, 1, 15, 16, 128, 255)
FULL_LIMIT_LSB = 0.001


def cold_limit(code):
    return FULL_LIMIT_LSB if code in FULL_CODES else COLD_LIMIT_LSB


def worst_against_limits(differences):
    """The code whose difference in LSB is largest against its limit, and that share."""
    if not differences:
        raise MeasureError("no code to compare")
    shares = {code: difference / cold_limit(code) for code, difference in differences.items()}
    worst = max(shares, key=shares.get)
    return worst, shares[worst]


def cold_currents(setting, codes=None):
    """Output current of each code by an operating point from scratch, in A."""
    codes = list(codes) if codes else sorted(set(COLD_CODES) | set(FULL_CODES))
    flat, kit_name = prepare(setting)
    control = []
    for code in codes:
        control += alter(code, setting.vdd)
        control += ["op", f"let cold{code} = -i(vout)", f"print cold{code}"]
    text = deck(setting, flat, "operating points from scratch of the whole netlist",
                drive(flat, codes[0], setting.vdd), control)
    log = run_logged(text, setting.folder, kit_name)
    values = printed(log, [f"cold{code}" for code in codes])
    return {code: values[f"cold{code}"] for code in codes}


def cold_against_neighbour(setting, cold_codes=None):
    """The codes bench against operating points of the whole netlist from scratch.

    The worst code is the one whose difference is largest against its
    own limit, FULL_LIMIT_LSB at FULL_CODES and COLD_LIMIT_LSB at the
    others; over_limit above 1 is a miss.
    """
    codes, currents, _ = code_currents(Setting(setting.header, setting.netlist,
                                               setting.folder / "codes", setting.vdd,
                                               setting.corner))
    cold = cold_currents(Setting(setting.header, setting.netlist, setting.folder / "cold",
                                 setting.vdd), cold_codes)
    lsb = (currents[-1] - currents[0]) / (currents.size - 1)
    by_code = dict(zip((int(round(code)) for code in codes), currents))
    missing = [code for code in cold if code not in by_code]
    if missing:
        raise MeasureError(f"the codes bench gave no current at codes {missing}")
    differences = {code: abs(by_code[code] - value) / lsb for code, value in cold.items()}
    worst, share = worst_against_limits(differences)
    values = {"cold_difference_lsb": differences[worst], "cold_worst_code": float(worst),
              "over_limit": share}
    full = [differences[code] for code in FULL_CODES if code in differences]
    if full:
        values["full_codes_difference_lsb"] = max(full)
    return values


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


# the supplies of the IDAC configurations' corners
CORNER_SUPPLIES = {"tt": 3.3, "ss_hot_low": 3.0, "ff_cold_high": 3.6}


def main(argv=None):
    import argparse

    from risprim.sizing.ngspice import corner_lines

    parser = argparse.ArgumentParser(description="Trust sweeps of IOUT at fixed codes.")
    parser.add_argument("netlist", help="netlist that defines idac")
    parser.add_argument("folder", help="run folder")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--vdd", type=float, help="supply in V; the corner's by default")
    parser.add_argument("--code", type=int, action="append")
    parser.add_argument("--step", action="store_true", help="the row-change step alone")
    parser.add_argument("--floating", action="store_true",
                        help="floating nodes by gmin stepping against the transient op")
    parser.add_argument("--cold", action="store_true",
                        help="codes bench against operating points from scratch")
    parser.add_argument("--codes", action="store_true",
                        help="the codes bench's figures, with its CPU seconds")
    parser.add_argument("--array", help="netlist of an extracted idac_array to use instead")
    parser.add_argument("--config", help="sign-off configuration whose [spice] init is added")
    args = parser.parse_args(argv)
    if args.vdd is None:
        if args.corner not in CORNER_SUPPLIES:
            print(f"no supply known for corner {args.corner}; give --vdd", file=sys.stderr)
            return 1
        args.vdd = CORNER_SUPPLIES[args.corner]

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
            else "cold" if args.cold else "codes" if args.codes else "sweep")
    codes = {"step": [ROW_CHANGE], "cold": [""], "codes": [""],
             "floating": args.code or (0, 4)}.get(kind, args.code or TRUST_CODES)
    jobs = [(kind, code) for code in codes]
    for kind, code in jobs:
        run_folder = folder / f"{kind}{code}" / args.corner
        run_folder.mkdir(parents=True, exist_ok=True)
        header = run_folder / "header.spice"
        header.write_text(f"* {args.corner}\n{corner_lines(args.kit, args.corner)}\n"
                          f".param vdd={args.vdd:g}\n")
        os.environ["SPICE_USERINIT_DIR"] = str(run_folder.resolve())
        before = os.times()
        try:
            startup(args.kit, run_folder, configured(args.config) if args.config else [])
            # the codes bench starts its runs from the corner's stored solutions
            setting = Setting(header.resolve(), netlist.resolve(), run_folder, args.vdd,
                              args.corner if kind in ("codes", "cold") else None)
            if kind == "cold":
                values = cold_against_neighbour(setting, args.code)
            elif kind == "codes":
                values = codes_figures(setting)
            else:
                measure = {"step": trust_step, "sweep": trust_sweep,
                           "floating": operating_points}[kind]
                values = measure(setting, code)
        except (MeasureError, SpiceError) as error:
            print(f"{kind} {code}: {error}", file=sys.stderr)
            status = 1
            continue
        after = os.times()
        values["cpu_s"] = (after.children_user + after.children_system
                           - before.children_user - before.children_system)
        print(f"{kind} {code} {args.corner}: " + ", ".join(f"{name} = {value:.6g}"
                                                         for name, value in values.items()))
        if (values.get("fallbacks", 0) > 0 or values.get("rail_excess_v", 0) > RAIL_SLACK
                or values.get("most_iterations", 0) > MAX_ITERATIONS
                or values.get("over_limit", 0) > 1):
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
