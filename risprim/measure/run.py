# ------------------------------------------------------------------
# run.py: IDAC command benches, decks and ngspice output
# ------------------------------------------------------------------

import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from risprim.checks.wiring_order import (BIAS, SITES, TIED, WiringError, index_of,
                                         thermometer_order)
from risprim.kit import KitError
from risprim.measure import figures
from risprim.measure.figures import CODE_SLACK, TOP_CODE, MeasureError, series
from risprim.measure.floating import Groups
from risprim.measure.solutions import POINTS, SWEEP, Point, solve_figures, solves, start
from risprim.blocks.idac.decoder import truth
from risprim.measure.spice import (OUTPUT_PIN, Element, Flat, array_units, contract_dc,
                                   cut_gate, far_side, find_mc, flatten, kit_of, net, same)
from risprim.sizing.ngspice import SpiceError, inner, run

TOP = "idac"
FLAT = "idac_flat"
IREF = 2e-6             # A, pushed into IREF
OUTPUT_VOLTAGE = 1.65   # V on IOUT
BITS = 8
LOOP_SWEEP = "ac dec 20 1 10g"
OPTIONS = ".options klu reltol=1e-6 abstol=1e-15"

# From nodesets Newton can stop while a node that only leakage holds
# still creeps by less than the default vntol of 1 uV an iteration: on
# the SG13G2 schematic at ss_hot_low code 192 so ended 33 nA (0.067 LSB)
# from its solution from scratch, and with vntol=1e-8 within 1e-14 A.
SEEDED_OPTIONS = f"{OPTIONS} vntol=1e-8"
PROBE_LOAD = "tian_load"

# bench node of every IDAC pin
PINS = {"VDD": "vdd", "VSS": "0", "IREF": "iref", "IOUT": "out",
        **{f"D{bit}": f"d{bit}" for bit in range(BITS)}}

FAILURES = ("solution failed", "operating point failed", "simulation(s) aborted",
            "timestep too small")


@dataclass
class Setting:
    header: Path
    netlist: Path
    folder: Path
    vdd: float
    corner: str = None      # selects the stored solutions; none solves from scratch


def setting(environment=None):
    """The run's files and supply from the SIGNOFF_ variables."""
    environment = os.environ if environment is None else environment
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR",
                                 "SIGNOFF_VDD", "SIGNOFF_CORNER") if not environment.get(name)]
    if missing:
        raise MeasureError(f"{', '.join(missing)} not set")
    header, netlist = Path(environment["SIGNOFF_HEADER"]), Path(environment["SIGNOFF_NETLIST"])
    for path in (header, netlist):
        if not path.is_file():
            raise MeasureError(f"no file at {path}")
    try:
        vdd = float(environment["SIGNOFF_VDD"])
    except ValueError:
        raise MeasureError(f"SIGNOFF_VDD={environment['SIGNOFF_VDD']!r} is no number") from None
    if not 0 < vdd < 10:
        raise MeasureError(f"SIGNOFF_VDD={vdd} V is out of range")
    return Setting(header.resolve(), netlist.resolve(), Path(environment["SIGNOFF_DIR"]), vdd,
                   environment["SIGNOFF_CORNER"])


def prepare(setting):
    """Flat idac of the run's netlist and the kit it uses."""
    text = setting.netlist.read_text()
    kit_name = kit_of(text)
    flat = flatten(text, TOP, kit_name)
    ports = [port.upper() for port in flat.ports]
    if sorted(ports) != sorted(PINS):
        raise MeasureError(f"{TOP} has ports {' '.join(flat.ports)}, not "
                           f"{' '.join(PINS)}")
    return flat, kit_name


# ------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------

def levels(code, vdd):
    if not 0 <= code < 2 ** BITS:
        raise MeasureError(f"code {code} is outside 0 to {2 ** BITS - 1}")
    return [vdd if code >> bit & 1 else 0.0 for bit in range(BITS)]


def drive(flat, code, vdd, output=""):
    lines = ["vdd vdd 0 dc {vdd}",
             f"iref 0 iref dc {IREF:g}",
             f"vout out 0 dc {OUTPUT_VOLTAGE:g} {output}".rstrip()]
    lines += [f"vd{bit} d{bit} 0 dc {level:g}" for bit, level in enumerate(levels(code, vdd))]
    lines.append("xdut " + " ".join(PINS[port.upper()] for port in flat.ports) + f" {FLAT}")
    return lines


def alter(code, vdd):
    return [f"alter vd{bit} dc={level:g}" for bit, level in enumerate(levels(code, vdd))]


def seeded(setting, flat, kit_name, points, with_decoder=True):
    """Nodesets at the bench's points (solutions.start), with the bench's own pin names."""
    return start(setting, flat, kit_name, points, PINS, with_decoder)


def solve_at(start_, index, point, vdd, code=True):
    """Control lines that move the nodesets, code and output to a point before a solve."""
    lines = start_.before(index, point)
    if code:
        lines += alter(point.code, vdd)
    return lines + [f"alter vout dc={point.vout:g}"]


def counted(stdout, points, transient_first=False):
    """Newton iterations and fallbacks of each of the bench's solves."""
    return solve_figures(solves(stdout, points, transient_first))


def voltage(flat, node):
    """ngspice expression of a node of the flat cell, seen from the bench."""
    for port in flat.ports:
        if same(port, node):
            node = PINS[port.upper()]
            return "0" if node == "0" else f"v({node})"
    return "0" if node == "0" else f"v(xdut.{node})"


def deck(setting, flat, title, body, control, options=OPTIONS):
    setting.folder.mkdir(parents=True, exist_ok=True)
    netlist = setting.folder / f"{FLAT}.spice"
    netlist.write_text(f"* {FLAT}, flattened from {setting.netlist.name} by risprim.measure\n"
                       + flat.text(FLAT))
    return "\n".join([f"* {title}", f".include {setting.header}", f".include {netlist.resolve()}",
                      options, *body, *control_lines(control)])


def control_lines(control):
    """The control section of a bench deck, one thread, through the deck's end."""
    return [".control", "set num_threads=1", "set numdgt=10", "set wr_singlescale",
            "set wr_vecnames", *control, ".endc", ".end", ""]


def simulate(text, folder, kit_name, outputs=(), timeout=900, merged=False):
    """Run a deck in folder; stale outputs are removed first.

    With merged, standard error is interleaved with the output in its
    order, as judged() reads it.
    """
    folder = Path(folder)
    for name in outputs:
        (folder / name).unlink(missing_ok=True)
    try:
        stdout = run(text, folder, kit_name, timeout=timeout, merged=merged)
    except SpiceError as error:
        raise MeasureError(str(error)) from None
    for failure in FAILURES:
        if failure in stdout.lower():
            raise MeasureError(f"ngspice reports '{failure}' in {folder}")
    return stdout


# ------------------------------------------------------------------
# Output
# ------------------------------------------------------------------

NUMBER = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")


def printed(stdout, names):
    """Values of `print` lines by name; every name must appear once, as a finite number."""
    found = {}
    for line in stdout.splitlines():
        match = NUMBER.match(line)
        if match and match.group(1).lower() in names:
            name = match.group(1).lower()
            if name in found:
                raise MeasureError(f"{name} is printed twice")
            try:
                found[name] = float(match.group(2))
            except ValueError:
                raise MeasureError(f"{name} = {match.group(2)} is no number") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"ngspice printed no {', '.join(missing[:6])}"
                           + (f" and {len(missing) - 6} more" if len(missing) > 6 else ""))
    bad = [name for name, value in found.items() if not np.isfinite(value)]
    if bad:
        raise MeasureError(f"{', '.join(bad[:6])} is NaN or inf")
    return found


def table(path, columns):
    """Numeric columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no output file {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path} holds no data")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != columns:
            raise MeasureError(f"{path} line {number} has {len(words)} columns, not {columns}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path} line {number} holds a word that is no number") from None
    data = np.array(rows).T
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds NaN or inf")
    return data


def named_table(path):
    """Column names and rows of a wrdata file written with wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no output file {path}")
    names = path.read_text().split("\n", 1)[0].split()
    return names, table(path, len(names)).T


def report(values):
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


def main(bench):
    """Run a bench on the SIGNOFF_ setting; exit status 1 on any failure."""
    try:
        values = bench(setting())
    except (MeasureError, WiringError, KitError, OSError) as error:
        print(f"{Path(sys.argv[0]).stem}: {error}", file=sys.stderr)
        return 1
    report(values)
    return 0


# ------------------------------------------------------------------
# Code step
# ------------------------------------------------------------------

STEP_EDGE = 100e-9      # s, where the bit edges start
STEP_RISE = 1e-9        # s
STEP_TRAN = "tran 1n 3u 0 5n"
STEP_OPTIONS = ".options klu method=gear"
FINAL = ("isink", "v(xdut.vg)", "v(xdut.vbn)")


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


# ------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------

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


# ------------------------------------------------------------------
# Code sweep
# ------------------------------------------------------------------
# The decoder's lines, as its truth table names them (risprim.blocks.idac.decoder).

LINES = ([f"F_{i}" for i in range(15)] + [f"A_{i}" for i in range(16)]
         + [f"C_{j}" for j in range(15)] + ["ZERO", "ZERO_B"])
DIGITAL = re.compile(r"^vd[0-7]\s", re.IGNORECASE)     # the D0 to D7 sources of drive()
CODES_TIMEOUT = 3000    # s of one ngspice run of the codes bench, against its 60 minutes in signoff


def code_currents(setting):
    """Codes and currents of all 256 codes in runs (code_runs), and the runs' own figures."""
    return code_runs(setting)


def codes_figures(setting):
    codes, currents, own = code_currents(setting)
    return {**figures.codes(codes, currents), **own}


# ------------------------------------------------------------------
# Judged sweeps
# ------------------------------------------------------------------
# ngspice starts the Newton iterations of a DC sweep point from the
# device history held in the state vector that it reuses for that
# point. The first point is solved from scratch, and the next two
# reuse vectors that no point has written yet (one per integration
# order), so they fall back on the sky130 IDAC. LEAD_IN points fill
# the history before the points that are judged.

LEAD_IN = 3             # points that fill ngspice's device history before judged ones
MARKER = "risprim_judged_sweep"

# noopiter sends every fallback to an operating point straight to gmin
# stepping, so each one leaves one of these notes in the log
FALLBACKS = ("starting dynamic gmin stepping", "starting true gmin stepping",
             "starting source stepping", "transient op started")
ITERATIONS = re.compile(r"^\s*Total iterations\s*=\s*(\d+)\s*$", re.MULTILINE)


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


def rails(names, rows, vdd, skip=()):
    """Largest distance in V by which a node voltage lies outside 0 to vdd.

    The names in skip (the sweep's own vector, a bench node that counts
    points) are no node voltages of the circuit.
    """
    skipped = {name.lower() for name in skip}
    columns = [k for k, name in enumerate(names[1:], start=1)
               if "#branch" not in name.lower() and name.lower() not in skipped
               and (name.lower().startswith("v(") or not re.match(r"^[a-z]+\(", name.lower()))]
    if not columns:
        raise MeasureError("the sweep record holds no node voltage")
    values = rows[:, columns]
    return float(max(np.max(values - vdd), np.max(-values), 0.0))
# ------------------------------------------------------------------
# Code sweep in two parts
# ------------------------------------------------------------------
# The decoder's lines load it with MOS gates alone, so in DC its output
# levels do not depend on the array, and the array sees the decoder
# only through those levels. The codes bench therefore solves the two
# apart, which is exact in DC: first the decoder alone (the fan-in cone
# of the lines back to D0 to D7) over all 256 codes, then the rest of
# the IDAC with every line driven at the level that the decoder gave at
# each code. Both are single DC sweeps of one source that counts the
# points, so every point starts from its neighbour. When the decoder
# flips, the floating inner nodes of its gate stacks relax through
# leakage over tens of Newton iterations; solved apart, that cost falls
# on the small decoder circuit, and the array's points carry only the
# change of their lines (README 9.1).

SUPPLY_NETS = {"VDD", "VSS", "0"}
RAIL_SLACK = 0.1        # V a node of a read point may lie outside the supplies
PART_OPTIONS = f"{OPTIONS} itl2=100 noopiter"


def decoder_cone(flat):
    """Elements of the decoder: every element on a node of the lines' fan-in cone.

    Nodes joined by channels and resistors, apart from the supplies,
    form groups. The cone starts at the groups that hold a line and
    takes in the group of every gate of a device in it, back to the
    bench's pins.
    """
    ports = {port.upper() for port in flat.ports}
    movable = lambda node: net(node).upper() not in SUPPLY_NETS and node.upper() not in ports
    groups = Groups({node for element in flat.elements for node in element.nodes})
    find = groups.find

    def join(a, b):
        if movable(a) and movable(b):
            groups.join(a, b)

    for element in flat.elements:
        if element.device:
            join(element.drain, element.source)
        else:
            # a resistor joins its two nodes, a source or other element all of its own
            for node in element.nodes[1:]:
                join(element.nodes[0], node)

    by_group = {}
    for number, element in enumerate(flat.elements):
        ends = (element.drain, element.source) if element.device else element.nodes
        for node in ends:
            if movable(node):
                by_group.setdefault(find(node), set()).add(number)
    on_lines = {node for element in flat.elements for node in element.nodes
                if net(node).upper() in LINES}
    missing = sorted(set(LINES) - {net(node).upper() for node in on_lines})
    if missing:
        raise MeasureError(f"no line {', '.join(missing[:6])} in {flat.name}")
    todo = [find(node) for node in on_lines]
    taken, cone = set(), set()
    while todo:
        group = todo.pop()
        if group in taken:
            continue
        taken.add(group)
        for number in by_group.get(group, ()):
            element = flat.elements[number]
            cone.add(number)
            if element.device and movable(element.gate):
                todo.append(find(element.gate))
    elements = [flat.elements[number] for number in sorted(cone)]
    reached = sorted({node.upper() for element in elements for node in element.nodes
                      if node.upper() in ports} - SUPPLY_NETS - {f"D{bit}" for bit in range(BITS)})
    if reached:
        raise MeasureError(f"the decoder's cone reaches the pins {', '.join(reached)}")
    if not any(element.device for element in elements):
        raise MeasureError("no device drives the lines")
    return elements


def line_nodes(flat, cone):
    """The one node of each line that the decoder drives, after DC contraction."""
    inside = {id(element) for element in cone}
    driven = {line: set() for line in LINES}
    pieces = {line: set() for line in LINES}
    for element in flat.elements:
        for number, node in enumerate(element.nodes):
            line = net(node).upper()
            if line not in LINES:
                continue
            pieces[line].add(node)
            if id(element) in inside and element.device and number in (0, 2):
                driven[line].add(node)
    wrong = [f"{line} ({len(pieces[line])} pieces, {len(driven[line])} driven)"
             for line in LINES if len(driven[line]) != 1 or len(pieces[line]) != 1]
    if wrong:
        raise MeasureError(f"lines that are not one node driven by the decoder once: "
                           f"{', '.join(wrong[:4])}")
    return {line: next(iter(driven[line])) for line in LINES}


def split_decoder(flat):
    """The decoder as a flat cell of its own, the rest, and the node of each line."""
    contract_dc(flat)
    cone = decoder_cone(flat)
    nodes = line_nodes(flat, cone)
    inside = {id(element) for element in cone}
    rest = Flat(flat.name, list(flat.ports) + [nodes[line] for line in LINES],
                [element for element in flat.elements if id(element) not in inside])
    line_set = set(nodes.values())
    loads = {line: 0 for line in LINES}
    for element in rest.elements:
        for node in element.nodes:
            if node in line_set:
                loads[net(node).upper()] += 1
    unused = [line for line in LINES if not loads[line]]
    if unused:
        raise MeasureError(f"lines on no gate: {', '.join(unused[:6])}")
    used = {node.upper() for element in cone for node in element.nodes}
    pins = [port for port in flat.ports if port.upper() in used]
    decoder = Flat("idac_decoder_cone", pins + [nodes[line] for line in LINES], cone)
    return decoder, rest, nodes


def point_sources(codes, vdd):
    """Bench lines of vpoint and of D0 to D7, which follow the codes point by point."""
    lines = [f"vpoint point 0 dc 0"]
    for bit in range(BITS):
        table = ", ".join(f"{number},{vdd * (code >> bit & 1):g}"
                          for number, code in enumerate(codes))
        lines.append(f"bd{bit} d{bit} 0 v = pwl(v(point), {table})")
    return lines


def level_source(name, node, levels):
    """A B source that holds node at levels[k] at point k."""
    table = ", ".join(f"{number},{level:.12g}" for number, level in enumerate(levels))
    return f"{name} {node} 0 v = pwl(v(point), {table})"


def decoder_levels(setting, decoder, kit_name, codes):
    """Level of every line at each code, from a DC sweep of the decoder alone, in V."""
    folder = setting.folder / "decoder"
    folder.mkdir(parents=True, exist_ok=True)
    names = {node: f"line_{net(node)}".lower() for node in decoder.ports[-len(LINES):]}
    pins = {**PINS, **{node.upper(): bench for node, bench in names.items()}}
    body = [f"vdd vdd 0 dc {setting.vdd:g}", *point_sources(codes, setting.vdd),
            "xdec " + " ".join(pins[port.upper()] for port in decoder.ports) + f" {decoder.name}"]
    columns = " ".join(f"v({names[node]})" for node in decoder.ports[-len(LINES):])
    control = [f"dc vpoint 0 {len(codes) - 1} 1", "set numdgt=15", f"wrdata decoder.txt {columns}"]
    netlist = folder / f"{decoder.name}.spice"
    netlist.write_text(f"* the decoder's cone, cut from {setting.netlist.name} by risprim.measure\n"
                       + decoder.text())
    text = "\n".join([f"* decoder alone over codes {codes[0]} to {codes[-1]}",
                      f".include {setting.header}", f".include {netlist.resolve()}",
                      PART_OPTIONS, *body, ".control", "set num_threads=1",
                      "set wr_singlescale", "set wr_vecnames", *control, ".endc", ".end", ""])
    simulate(text, folder, kit_name, outputs=["decoder.txt"], timeout=CODES_TIMEOUT)
    data = table(folder / "decoder.txt", len(LINES) + 1)
    if data.shape[1] != len(codes):
        raise MeasureError(f"the decoder sweep holds {data.shape[1]} points, not {len(codes)}")
    return {line: data[1 + number] for number, line in enumerate(LINES)}


def decoder_error(levels, codes, vdd):
    """Largest distance in V of a line from its truth-table level, and its line and code."""
    expected = {code: truth(code) for code in codes}
    worst = (0.0, "", 0)
    for line, values in levels.items():
        for code, value in zip(codes, values):
            error = abs(value - vdd * expected[code][line])
            if error > worst[0]:
                worst = (float(error), line, int(code))
    return worst


ZERO_DONE = "risprim_code_zero_solved"
START_CODE = 4          # code at which the sweep starts from scratch
DOWN_STEPS = 8          # points a code of the walk down from START_CODE


def walk_points(swept):
    """Points of the sweep of the codes above 0, and the index of each code's read point.

    A point is (code before, code after, share of the way): its lines lie
    that share of the way from the levels of one code to the other's.
    LEAD_IN points sit at the start code (START_CODE, or the lowest code
    when START_CODE lies outside), the walk goes down to the lowest code
    in DOWN_STEPS equal steps a code, and then up one point a code. The
    lowest code is read at the turn, every other one on the way up.
    """
    if not swept or swept != list(range(swept[0], swept[-1] + 1)) or swept[0] < 1:
        raise MeasureError("the codes above 0 must be consecutive and rising")
    start = START_CODE if swept[0] <= START_CODE <= swept[-1] else swept[0]
    walk = [(start, start, 1.0)] + [(code + 1, code, step / DOWN_STEPS)
                                    for code in range(start - 1, swept[0] - 1, -1)
                                    for step in range(1, DOWN_STEPS + 1)]
    points = [(start, start, 1.0)] * LEAD_IN + walk + [(code, code, 1.0) for code in swept[1:]]
    return points, list(range(LEAD_IN + len(walk) - 1, len(points)))


def array_sweep(setting, rest, nodes, levels, codes, kit_name, options=None):
    """Output current at each code of the IDAC without its decoder, lines held at levels.

    At code 0 X is held by leakage alone (the zero-code replica holds
    the amplifier's input), so the step to code 1 moves a node that no
    conductance holds and fell back to gmin stepping on SG13G2. Code 0
    is therefore solved on its own from scratch. The other codes are one
    sweep (walk_points) that starts from scratch at START_CODE: on the
    SG13G2 RC array code 1 found no operating point from scratch, while
    codes 2 to 4 did. A reset between the lead-in and the full sweep
    makes the full sweep repeat the lead-in exactly, so the codes' own
    fallbacks and Newton iterations are the differences of the two
    (judged).
    """
    swept = [code for code in codes if code]
    alone = [0] if 0 in codes else []
    swept_points, read = walk_points(swept)
    points = [(0, 0, 1.0)] * len(alone) + swept_points
    index = {code: number for number, code in enumerate(codes)}
    names = {node: f"line_{net(node)}".lower() for node in nodes.values()}
    pins = {**PINS, **{node.upper(): bench for node, bench in names.items()}}
    pins_only = Flat(rest.name, rest.ports[:-len(LINES)], [])
    body = [line for line in drive(pins_only, codes[0], setting.vdd) if not line.startswith("xdut")]
    body.append("vpoint point 0 dc 0")
    for line, node in nodes.items():
        body.append(level_source(f"bline_{line}", names[node], [
            (1 - share) * levels[line][index[before]] + share * levels[line][index[after]]
            for before, after, share in points]))
    body.append("xdut " + " ".join(pins[port.upper()] for port in rest.ports) + f" {FLAT}")
    first, stop = len(alone), len(points) - 1
    control = ["set numdgt=15"]
    if alone:
        control += ["dc vpoint 0 0 1", "let isink = -i(vout)", "wrdata zero.txt isink",
                    "wrdata zero_nodes.txt all", "reset"]
    control += [f"echo {ZERO_DONE}", f"dc vpoint {first} {first + LEAD_IN - 1} 1",
                "rusage totiter", "reset", f"echo {MARKER}", f"dc vpoint {first} {stop} 1",
                "rusage totiter", "let isink = -i(vout)", "wrdata codes.txt isink",
                "wrdata nodes.txt all"]
    text = deck(setting, rest, f"codes {codes[0]} to {codes[-1]} with the lines held at the "
                f"decoder's levels", body, control, options=options or PART_OPTIONS)
    outputs = ["codes.txt", "nodes.txt", "zero.txt", "zero_nodes.txt"]
    log = simulate(text, setting.folder, kit_name, outputs=outputs, timeout=CODES_TIMEOUT,
                   merged=True)
    (setting.folder / "codes.log").write_text(log)
    if log.count(ZERO_DONE) != 1:
        raise MeasureError(f"the log holds {ZERO_DONE} {log.count(ZERO_DONE)} times, not once")
    falls, iterations, most = judged(log.split(ZERO_DONE)[1], len(points) - first - LEAD_IN)

    columns, rows = named_table(setting.folder / "nodes.txt")
    _, sink = named_table(setting.folder / "codes.txt")
    if rows.shape[0] != stop - first + 1 or sink.shape[0] != rows.shape[0]:
        raise MeasureError(f"the sweep holds {rows.shape[0]} points, not {stop - first + 1}")
    if read[-1] != rows.shape[0] - 1:
        raise MeasureError("the sweep's points and its read points disagree")
    skip = ("v-sweep", "point", "v(point)")
    currents, excess = sink[read, 1], rails(columns, rows[read], setting.vdd, skip)
    if alone:
        zero_columns, zero_rows = named_table(setting.folder / "zero_nodes.txt")
        _, zero_sink = named_table(setting.folder / "zero.txt")
        if zero_rows.shape[0] != 1:
            raise MeasureError("the code-0 record holds more than one point")
        currents = np.concatenate([zero_sink[:, 1], currents])
        excess = max(excess, rails(zero_columns, zero_rows, setting.vdd, skip))
    return currents, {"fallbacks": float(falls), "newton_per_point": iterations,
                      "newton_most": float(most), "rail_excess_v": excess}


def parted_currents(setting, codes, options=None, sweep=None):
    """Currents of consecutive codes in two parts, the sweep's figures and the decoder's error.

    The IDAC without its decoder is solved by sweep (run_sweep), or by
    the walk of array_sweep under options when sweep is None.
    """
    flat, kit_name = prepare(setting)
    decoder, rest, nodes = split_decoder(flat)
    levels = decoder_levels(setting, decoder, kit_name, codes)
    error, _, _ = decoder_error(levels, codes, setting.vdd)
    if sweep is None:
        currents, own = array_sweep(setting, rest, nodes, levels, codes, kit_name, options)
    else:
        currents, own = sweep(setting, rest, nodes, levels, codes, kit_name)
    return currents, own, error


def parted_sweep(setting, first=0, last=2 ** BITS - 1, sweep=None):
    """Codes and currents of the IDAC in two parts, and the bench's own figures."""
    if not 0 <= first < last < 2 ** BITS:
        raise MeasureError(f"codes {first} to {last} are not within 0 to {2 ** BITS - 1}")
    codes = list(range(first, last + 1))
    currents, own, error = parted_currents(setting, codes, sweep=sweep)
    if own["rail_excess_v"] > RAIL_SLACK:
        raise MeasureError(f"a node lies {own['rail_excess_v']:.3g} V outside the supplies")
    own["decoder_error_v"] = error
    return np.array(codes, dtype=float), currents, own


# ------------------------------------------------------------------
# Code runs
# ------------------------------------------------------------------
# The codes are solved in runs: code 0 alone, codes 1 to 15, and then
# one run for each row of 16 codes. Each run is one DC sweep of the
# point source over its codes, with the decoder's lines held at the
# levels that the decoder alone gave, and its first point starts from
# the nodesets of a stored solution at its own code. A row change then
# never lies between two points of one sweep, and a point that does not
# converge from its neighbour costs only its own run.
#
# The sweep must run without noopiter: ngspice solves the first point of
# a sweep through its operating-point routine when the first Newton run
# fails, and noopiter would send it straight to gmin stepping instead of
# Newton from the nodesets.

RUN_OPTIONS = f"{SEEDED_OPTIONS} itl2=100"


def runs_of(codes):
    """(first, last) of each run over consecutive codes, split at the stored run starts."""
    if not codes or codes != list(range(codes[0], codes[-1] + 1)):
        raise MeasureError("the codes must be consecutive and rising")
    starts = sorted({codes[0]} | {point.code for point in POINTS["codes"]
                                  if codes[0] < point.code <= codes[-1]})
    return [(first, (starts + [codes[-1] + 1])[number + 1] - 1)
            for number, first in enumerate(starts)]


def run_sweep(setting, rest, nodes, levels, codes, kit_name):
    """Output current at each code, lines held at levels, one sweep a run; and own figures."""
    runs = runs_of(codes)
    index = {code: number for number, code in enumerate(codes)}
    names = {node: f"line_{net(node)}".lower() for node in nodes.values()}
    pins = {**PINS, **{node.upper(): bench for node, bench in names.items()}}
    points = [Point(first) for first, _ in runs]
    start_ = seeded(setting, rest, kit_name, points, with_decoder=False)

    pins_only = Flat(rest.name, rest.ports[:-len(LINES)], [])
    body = [line for line in drive(pins_only, codes[0], setting.vdd) if not line.startswith("xdut")]
    body.append("vpoint point 0 dc 0")
    for line, node in nodes.items():
        body.append(level_source(f"bline_{line}", names[node], levels[line]))
    body.append("xdut " + " ".join(pins[port.upper()] for port in rest.ports) + f" {FLAT}")
    control = ["set numdgt=15"]
    for number, ((first, last), point) in enumerate(zip(runs, points)):
        control += start_.before(number, point)
        control += [f"dc vpoint {index[first]} {index[last]} 1", "rusage totiter",
                    "let isink = -i(vout)", f"wrdata run{number}.txt isink",
                    f"wrdata run{number}_nodes.txt all"]
    outputs = [f"run{number}{kind}.txt" for number in range(len(runs)) for kind in ("", "_nodes")]
    text = deck(setting, rest, f"codes {codes[0]} to {codes[-1]} in runs, the lines held at "
                f"the decoder's levels", body + start_.lines, control, options=RUN_OPTIONS)
    log = simulate(text, setting.folder, kit_name, outputs=outputs, timeout=CODES_TIMEOUT,
                   merged=True)
    (setting.folder / "codes.log").write_text(log)
    counts = solves(log, points)

    currents, excess = [], 0.0
    skip = ("v-sweep", "point", "v(point)")
    for number, (first, last) in enumerate(runs):
        _, sink = named_table(setting.folder / f"run{number}.txt")
        columns, rows = named_table(setting.folder / f"run{number}_nodes.txt")
        if sink.shape[0] != last - first + 1 or rows.shape[0] != sink.shape[0]:
            raise MeasureError(f"run {number} holds {sink.shape[0]} points, not "
                               f"{last - first + 1}")
        currents += list(sink[:, 1])
        excess = max(excess, rails(columns, rows, setting.vdd, skip))
    return np.array(currents), {**run_figures(counts, points, runs), "rail_excess_v": excess}


def run_figures(counts, points, runs):
    """Fallbacks, Newton iterations a point, and the most a point of any one run took on average."""
    if set(counts) != {point.label for point in points}:
        raise MeasureError("the counts are not those of the runs")
    sizes = [last - first + 1 for first, last in runs]
    per_run = [counts[point.label][0] / size for point, size in zip(points, sizes)]
    return {
        "fallbacks":        float(sum(falls for _, falls in counts.values())),
        "newton_per_point": sum(count for count, _ in counts.values()) / sum(sizes),
        "newton_run_most":  max(per_run),
    }


def code_runs(setting, first=0, last=2 ** BITS - 1):
    """Codes and currents of the IDAC in runs (run_sweep), and the bench's own figures."""
    return parted_sweep(setting, first, last, run_sweep)


# ------------------------------------------------------------------
# Units against the code sweep of the same sample (design review R9)
# ------------------------------------------------------------------

def units_against_codes(setting):
    """inl_lsb of one sample from its unit currents and from its code sweep.

    Both runs read the same flat netlist under the same header, so they
    simulate the same mismatch sample; their code-255 currents show it.
    """
    currents, isink = unit_currents(setting)
    from_units = unit_summary(currents)
    codes, sweep, _ = code_currents(Setting(setting.header, setting.netlist,
                                            setting.folder / "codes", setting.vdd))
    from_codes = figures.codes(codes, sweep)
    return {
        "inl_units_lsb":       from_units["inl_lsb"],
        "inl_codes_lsb":       from_codes["inl_lsb"],
        "inl_difference_lsb":  abs(from_units["inl_lsb"] - from_codes["inl_lsb"]),
        "full_scale_units_ua": isink * 1e6,
        "full_scale_codes_ua": from_codes["full_scale_ua"],
    }


# ------------------------------------------------------------------
# Supply current and headroom
# ------------------------------------------------------------------

def bias_devices(flat):
    """Every NMOS with its gate on VBN and one channel end on VSS, but the spare site.

    The spare unit never conducts, so its drain sits near VSS and its
    margin says nothing about the design.
    """
    array = array_of(flat)
    spare = [finger for unit in array.units if index_of(unit)[0] == SITES
             for finger in array.sources[unit.name]]
    found = []
    for device in flat.devices():
        if any(device is finger for finger in spare):
            continue
        ends = [net(device.drain).upper(), net(device.source).upper()]
        if (device.device == "nmos" and same(net(device.gate), BIAS) and TIED in ends
                and ends != [TIED, TIED]):
            if not device.name.lower().startswith("x"):
                raise MeasureError(f"{device.name} is no subcircuit instance, so its inner "
                                   f"quantities cannot be named")
            found.append(device)
    if not found:
        raise MeasureError(f"no NMOS has its gate on {BIAS} and its source on {TIED}")
    return found


def supply_figures(setting):
    flat, kit_name = prepare(setting)
    devices = bias_devices(flat)
    points = POINTS["supply"]
    start_ = seeded(setting, flat, kit_name, points)

    control = []
    for index, point in enumerate(points):
        control += solve_at(start_, index, point, setting.vdd)
        control += ["op", "rusage totiter", f"let supply{point.code} = -i(vdd)",
                    f"print supply{point.code}"]
    for number, device in enumerate(devices):
        tied = tied_end(device)
        drain, source = device.nodes[2 - tied], device.nodes[tied]
        control += [f"let vds{number} = {voltage(flat, drain)} - {voltage(flat, source)}",
                    f"let vdsat{number} = {inner(kit_name, 'nmos', f'dut.{device.name}', 'vdsat')}",
                    f"print vds{number} vdsat{number}"]
    text = deck(setting, flat, "supply current at codes 0 and 255, headroom at 255",
                drive(flat, 0, setting.vdd) + start_.lines, control, options=SEEDED_OPTIONS)
    stdout = simulate(text, setting.folder, kit_name, merged=True)

    names = ["supply0", "supply255"]
    names += [f"{kind}{number}" for number in range(len(devices)) for kind in ("vds", "vdsat")]
    values = printed(stdout, names)
    overhead = {code: (values[f"supply{code}"] + IREF) * 1e6 for code in (0, 255)}
    margins = [values[f"vds{number}"] - values[f"vdsat{number}"] for number in range(len(devices))]
    return {
        "overhead_ua":        max(overhead.values()),
        "headroom_mv":        min(margins) * 1e3,
        "overhead_ua_code0":   overhead[0],
        "overhead_ua_code255": overhead[255],
        **counted(stdout, points),
    }
