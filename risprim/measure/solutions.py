# ------------------------------------------------------------------
# solutions.py: stored IDAC operating points and their nodesets
# ------------------------------------------------------------------

import math
import re
import tomllib
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from risprim.blocks.idac.decoder import OUTPUTS, decoder, truth
from risprim.kit import load
from risprim.measure.figures import MeasureError

ROOT = Path(__file__).resolve().parents[2]
FOLDER = ROOT / "benches" / "idac" / "solutions"
CORNERS = ("tt", "ss_hot_low", "ff_cold_high")
KITS = ("sky130", "sg13g2")

OUTPUT_VOLTAGE = 1.65   # V on IOUT where a bench does not move it
FRESH_LIMIT = 10e-3     # V a fresh solve may lie from the stored one
PARAMETER = "nodeset_point"
MARKER = "risprim_solve"
SWEEP = "risprim_sweep"      # where a sweep from a solved point starts

# pins that the bench drives, the ground node and the decoder's outputs
DRIVEN = {"0", "VDD", "VSS", "IOUT"} | {f"D{bit}" for bit in range(8)} | set(OUTPUTS)
ARRAY, DECODER = "xarray", "xdecoder"

# noopiter sends every fallback straight to gmin stepping; without it
# ngspice tries source stepping or the transient operating point next
FALLBACKS = ("starting dynamic gmin stepping", "starting true gmin stepping",
             "starting source stepping", "transient op started")
ITERATIONS = re.compile(r"^\s*Total iterations\s*=\s*(\d+)\s*$", re.MULTILINE)
TRANSIENT_ITERATIONS = re.compile(r"^\s*Transient iterations\s*=\s*(\d+)\s*$", re.MULTILINE)


@dataclass(frozen=True, order=True)
class Point:
    code: int
    vout: float = OUTPUT_VOLTAGE

    @property
    def label(self):
        """code255, or code255_v0p4 away from 1.65 V."""
        if self.vout == OUTPUT_VOLTAGE:
            return f"code{self.code}"
        return f"code{self.code}_v{self.vout:g}".replace(".", "p")


# Each bench's solves that start from scratch, in the order it runs them
POINTS = {
    "units":      (Point(255),),
    "supply":     (Point(0), Point(255)),
    "compliance": (Point(255),),
    "loop":       (Point(1), Point(16), Point(255)),
    "step":       (Point(0), Point(255)),
    # the first code of each run of the codes bench: code 0, the low codes
    # in runs that double, then every row
    "codes":      (Point(0), Point(1), Point(2), Point(4), Point(8),
                   *(Point(code) for code in range(16, 256, 16))),
}
STORED = tuple(sorted({point for points in POINTS.values() for point in points}))


# ------------------------------------------------------------------
# Nodes
# ------------------------------------------------------------------

def analog_nodes(flat):
    """Nodes of every element outside the array and the decoder.

    The bench's pins and the decoder's outputs are left out; the
    decoder's levels come from its logic (decoder_levels).
    """
    nodes = set()
    blocks = (f"{ARRAY}.", f"{DECODER}.")
    for element in flat.elements:
        # the flattener keeps an element's letter in front of its path (rxarray.r5)
        name = element.name.lower()
        if name.startswith(blocks) or name[1:].startswith(blocks):
            continue
        nodes.update(node for node in element.nodes if node.upper() not in DRIVEN)
    if not nodes:
        raise MeasureError(f"{flat.name} has no node outside the array and the decoder")
    return sorted(nodes, key=str.upper)


GATES = {
    "inv":   lambda a: not a[0],
    "nand2": lambda a: not (a[0] and a[1]),
    "nor2":  lambda a: not (a[0] or a[1]),
    "oai21": lambda a: not ((a[0] or a[1]) and a[2]),
}


@lru_cache(maxsize=None)
def _decoder(kit_name):
    return decoder(load(kit_name))


def decoder_levels(kit_name, code):
    """Logic level (0 or 1) of every gate output of the decoder at a code, by net name."""
    cell = _decoder(kit_name)
    if not 0 <= code <= 255:
        raise MeasureError(f"code {code} is outside 0 to 255")
    levels = {f"D{bit}": bool(code >> bit & 1) for bit in range(8)}
    waiting = list(cell.instances)
    while waiting:
        left = []
        for name, gate, ports in waiting:
            inputs = [ports[port] for port in gate.ports[:-3]]
            if all(net in levels for net in inputs):
                kind = gate.name.split("_")[0]
                levels[ports["Y"]] = GATES[kind]([levels[net] for net in inputs])
            else:
                left.append((name, gate, ports))
        if len(left) == len(waiting):
            raise MeasureError(f"decoder gates with unresolved inputs: {left[0][0]}")
        waiting = left
    outputs = {net: int(level) for net, level in levels.items() if net not in
               {f"D{bit}" for bit in range(8)}}
    wrong = [line for line, level in truth(code).items() if outputs.get(line) != level]
    if wrong:
        raise MeasureError(f"the decoder's gates disagree with its truth table at code "
                           f"{code} on {', '.join(wrong[:4])}")
    ports = set(cell.ports)
    return {(net if net in ports else f"{DECODER}.{net}"): level
            for net, level in outputs.items()}


# ------------------------------------------------------------------
# Stored files
# ------------------------------------------------------------------

def path_of(kit_name, corner):
    return FOLDER / f"{kit_name}_{corner}.toml"


def write(path, kit_name, corner, vdd, solved, command):
    """A stored file of the solved points: {Point: {node: volts}}."""
    lines = [f"# Generated by {command}; edits are lost when it runs again.",
             f"# The IDAC's nodes outside its array and decoder, solved on the schematic "
             f"from scratch.",
             f'kit    = "{kit_name}"', f'corner = "{corner}"', f"vdd    = {vdd:g}", ""]
    for point in sorted(solved):
        lines += [f"[{point.label}]", f"code = {point.code}", f"vout = {point.vout:g}", "",
                  f"[{point.label}.nodes]"]
        width = max(len(node) for node in solved[point]) + 2
        lines += [f'{f"{chr(34)}{node}{chr(34)}":<{width}} = {value:.6f}'
                  for node, value in solved[point].items()]
        lines.append("")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))


def read(path, kit_name, corner):
    """{Point: {node: volts}} of a stored file, which must be of this kit and corner."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no stored solution {path} (run make solutions)")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise MeasureError(f"{path} is no TOML: {error}") from None
    if data.get("kit") != kit_name:
        raise MeasureError(f"{path} holds a solution of kit {data.get('kit')!r}, "
                           f"not {kit_name}")
    if data.get("corner") != corner:
        raise MeasureError(f"{path} holds corner {data.get('corner')!r}, not {corner}")
    solved = {}
    for label, table in data.items():
        if label in ("kit", "corner", "vdd"):
            continue
        if not isinstance(table, dict) or set(table) != {"code", "vout", "nodes"}:
            raise MeasureError(f"{path}: [{label}] must hold code, vout and nodes")
        code, vout, nodes = table["code"], table["vout"], table["nodes"]
        if not isinstance(code, int) or not isinstance(vout, (int, float)):
            raise MeasureError(f"{path}: [{label}] has a code or vout that is no number")
        point = Point(code, float(vout))
        if point.label != label:
            raise MeasureError(f"{path}: [{label}] holds the point {point.label}")
        bad = [node for node, value in nodes.items()
               if isinstance(value, bool) or not isinstance(value, (int, float))
               or not math.isfinite(value)]
        if bad:
            raise MeasureError(f"{path}: [{label}] node {bad[0]} holds no number")
        if not nodes:
            raise MeasureError(f"{path}: [{label}] holds no node")
        solved[point] = {node: float(value) for node, value in nodes.items()}
    if not solved:
        raise MeasureError(f"{path} holds no point")
    return solved


# ------------------------------------------------------------------
# Nodesets
# ------------------------------------------------------------------

def bench_node(flat, node, pins):
    """The node as the bench deck names it: a pin's bench node, else inside xdut."""
    for port in flat.ports:
        if port.upper() == node.upper():
            return pins[port.upper()]
    return f"xdut.{node}"


def starting_values(flat, kit_name, stored, point, vdd, with_decoder=True):
    """{node: volts} at a point: the stored analog nodes and the decoder's levels.

    With with_decoder false, the netlist holds the decoder's lines by sources and
    its gates are left out.
    """
    if point not in stored:
        raise MeasureError(f"no stored solution at {point.label}")
    known = {node.upper() for element in flat.elements for node in element.nodes}
    known.update(port.upper() for port in flat.ports)
    levels = {}
    if with_decoder:
        levels = {node: vdd * level
                  for node, level in decoder_levels(kit_name, point.code).items()}
    for kind, nodes in (("stored solution", stored[point]), ("decoder's logic", levels)):
        missing = sorted(node for node in nodes if node.upper() not in known)
        if missing:
            raise MeasureError(f"the {kind} names {len(missing)} nodes that {flat.name} "
                               f"lacks: {', '.join(missing[:4])}")
    return {**stored[point], **levels}


def nodeset_lines(flat, kit_name, stored, points, vdd, pins, with_decoder=True):
    """Deck lines that set every node at the point that nodeset_point selects."""
    per_point = [starting_values(flat, kit_name, stored, point, vdd, with_decoder)
                 for point in points]
    nodes = sorted(set().union(*per_point), key=str.upper)
    lines = [f".param {PARAMETER}=0"]
    for node in nodes:
        values = [values.get(node) for values in per_point]
        if any(value is None for value in values):
            raise MeasureError(f"node {node} is stored at some points of the bench only")
        expression = f"{values[-1]:.6g}"
        for index in range(len(points) - 2, -1, -1):
            expression = f"({PARAMETER}=={index} ? {values[index]:.6g} : {expression})"
        value = expression if len(points) > 1 else f"{values[0]:.6g}"
        lines.append(f".nodeset v({bench_node(flat, node, pins)})="
                     + (f"{{{value}}}" if len(points) > 1 else value))
    return lines


@dataclass
class Start:
    """A bench's nodesets: deck lines, and control lines before each solve."""
    lines: list
    seeded: bool

    def before(self, index, point):
        """The solve's marker, and for a later solve the move of the nodesets to its point.

        The reset zeroes ngspice's iteration count, so each solve is
        counted on its own, and drops every alter made before it.
        """
        lines = [f"echo {MARKER} {point.label}"]
        if index and self.seeded:
            lines.append(f"alterparam {PARAMETER}={index}")
        return lines + (["reset"] if index else [])


def start(setting, flat, kit_name, points, pins, with_decoder=True):
    """Nodesets at a bench's points from the stored file of the setting's corner, or none.

    A setting without a corner (a study outside signoff) solves from scratch.
    """
    if not getattr(setting, "corner", None):
        return Start([], False)
    stored = read(path_of(kit_name, setting.corner), kit_name, setting.corner)
    return Start(nodeset_lines(flat, kit_name, stored, points, setting.vdd, pins, with_decoder),
                 True)


# ------------------------------------------------------------------
# Log
# ------------------------------------------------------------------

def solves(log, points, transient_first=False):
    """{label: (Newton iterations, fallbacks)} of each solve, from the merged log.

    Each solve follows its marker, and rusage totiter follows it. With
    transient_first, the first solve is a transient's operating point,
    whose own share is the total less the transient's iterations. The
    fallbacks of a sweep that follows a solve are counted under "sweep".
    """
    parts = log.split(f"{MARKER} ")
    if len(parts) != len(points) + 1:
        raise MeasureError(f"the log holds {len(parts) - 1} solve markers, not {len(points)}")
    result, swept = {}, 0
    for number, (point, part) in enumerate(zip(points, parts[1:])):
        part, _, sweep = part.partition(SWEEP)
        swept += sum(sweep.lower().count(note) for note in FALLBACKS)
        if part.split(None, 1)[:1] != [point.label]:
            raise MeasureError(f"solve {number + 1} of the log is not {point.label}")
        totals = ITERATIONS.findall(part)
        if len(totals) != 1:
            raise MeasureError(f"the log holds {len(totals)} iteration counts after "
                               f"{point.label}, not one")
        iterations = int(totals[0])
        if transient_first and number == 0:
            transient = TRANSIENT_ITERATIONS.findall(part)
            if len(transient) != 1:
                raise MeasureError("the log holds no single transient iteration count")
            iterations -= int(transient[0])
        if iterations < 1:
            raise MeasureError(f"{point.label} took {iterations} Newton iterations")
        lower = part.lower()
        result[point.label] = (iterations, sum(lower.count(note) for note in FALLBACKS))
    if SWEEP in log:
        result["sweep"] = (None, swept)
    return result


def solve_figures(counts):
    """newton_LABEL and fallbacks_LABEL of every solve."""
    values = {}
    for label, (iterations, fallbacks) in counts.items():
        if iterations is not None:
            values[f"newton_{label}"] = float(iterations)
        values[f"fallbacks_{label}"] = float(fallbacks)
    return values


# ------------------------------------------------------------------
# Freshness
# ------------------------------------------------------------------

def worst_distance(stored, fresh):
    """Largest |fresh - stored| in V over every point and node, with its point and node."""
    worst = (-1.0, "", "")
    for point, nodes in stored.items():
        if point not in fresh:
            raise MeasureError(f"no fresh solve at {point.label}")
        for node, value in nodes.items():
            if node not in fresh[point]:
                raise MeasureError(f"the fresh solve at {point.label} has no node {node}")
            distance = abs(fresh[point][node] - value)
            if not math.isfinite(distance):
                raise MeasureError(f"node {node} at {point.label} is no number")
            if distance > worst[0]:
                worst = (distance, point.label, node)
    if worst[0] < 0:
        raise MeasureError("no stored node to compare")
    return worst


def check_fresh(stored, fresh, limit=FRESH_LIMIT):
    distance, label, node = worst_distance(stored, fresh)
    if distance > limit:
        raise MeasureError(f"{node} at {label} lies {distance * 1e3:.1f} mV from its stored "
                           f"value, over {limit * 1e3:g} mV: run make solutions")
    return distance, label, node


# ------------------------------------------------------------------
# Same answer with and without nodesets
# ------------------------------------------------------------------
# A nodeset only chooses where Newton starts, so a bench must give the
# same figures either way. Currents are held to 1e-4 LSB, the phase
# margin to 0.01 deg and settling to 1 ns. Figures that the benches
# print in other units get the limit that their own resolution allows.

LSB = 0.5e-6            # A
CURRENT_LIMIT = 1e-4    # LSB
FULL_SCALE = 255 * LSB

# figure: (limit, how the difference is scaled before it is held to the limit)
LIMITS = {
    "isink":            (CURRENT_LIMIT, lambda amps: amps / LSB),
    "unit":             (CURRENT_LIMIT, lambda amps: amps / LSB),
    "overhead_ua":      (CURRENT_LIMIT, lambda microamps: microamps * 1e-6 / LSB),
    "deviation_pct":    (CURRENT_LIMIT, lambda percent: percent / 100 * FULL_SCALE / LSB),
    "rout_mohm":        (1e-3, None),       # relative
    "pm_deg":           (0.01, lambda degrees: degrees),
    "dc_gain_db":       (0.01, lambda decibels: decibels),
    "ugb_mhz":          (1e-3, None),
    "settle_us":        (1e-3, lambda microseconds: microseconds),
    "final_gap_lsb":    (CURRENT_LIMIT, lambda lsb: lsb),
    "vg_jump_mv":       (0.01, lambda millivolts: millivolts),
    "vbn_jump_mv":      (0.01, lambda millivolts: millivolts),
    "headroom_mv":      (0.01, lambda millivolts: millivolts),
}
UNCOMPARED = ("newton_", "fallbacks_", "cpu_s")


def limit_of(figure):
    """(limit, scale) of a figure by the longest name that it starts with."""
    found = [name for name in LIMITS if figure == name or figure.startswith(name)]
    if not found:
        raise MeasureError(f"no limit for figure {figure}")
    return LIMITS[max(found, key=len)]


def same_answer(seeded, scratch):
    """(worst share of its limit, figure, difference) over every compared figure.

    A share above 1 is a miss. Figures missing from either run fail.
    """
    compared = [figure for figure in scratch if not figure.startswith(UNCOMPARED)]
    missing = sorted(set(compared) ^ {figure for figure in seeded
                                      if not figure.startswith(UNCOMPARED)})
    if missing:
        raise MeasureError(f"figures in one run only: {', '.join(missing[:4])}")
    if not compared:
        raise MeasureError("no figure to compare")
    worst = (-1.0, "", 0.0)
    for figure in compared:
        limit, scale = limit_of(figure)
        first, second = seeded[figure], scratch[figure]
        if not (math.isfinite(first) and math.isfinite(second)):
            raise MeasureError(f"{figure} is no number")
        if scale is None:
            difference = abs(first - second) / max(abs(second), 1e-30)
        else:
            difference = abs(scale(first - second))
        if difference / limit > worst[0]:
            worst = (difference / limit, figure, difference)
    return worst
