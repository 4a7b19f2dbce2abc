# ------------------------------------------------------------------
# codes.py: IDAC code sweep, decoder solved apart, in runs
# ------------------------------------------------------------------

import re

import numpy as np

from risprim.blocks.idac.decoder import truth
from risprim.measure import figures
from risprim.measure.figures import MeasureError
from risprim.measure.floating import Groups
from risprim.measure.run import (BITS, FLAT, OPTIONS, PINS, SEEDED_OPTIONS, Setting, deck, drive,
                                 named_table, prepare, seeded, simulate, table)
from risprim.measure.solutions import POINTS, Point, solves
from risprim.measure.spice import Flat, contract_dc, net
from risprim.measure.units import unit_currents, unit_summary

# ------------------------------------------------------------------
# Code sweep
# ------------------------------------------------------------------
# The decoder's lines, as its truth table names them (risprim.blocks.idac.decoder).

LINES = ([f"F_{i}" for i in range(15)] + [f"A_{i}" for i in range(16)]
         + [f"C_{j}" for j in range(15)] + ["ZERO", "ZERO_B"])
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
