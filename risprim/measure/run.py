# ------------------------------------------------------------------
# run.py: IDAC bench setting, decks and ngspice output
# ------------------------------------------------------------------

import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from risprim.checks.wiring_order import WiringError
from risprim.kit import KitError
from risprim.measure.figures import MeasureError
from risprim.measure.solutions import solve_figures, solves, start
from risprim.measure.spice import flatten, kit_of, same
from risprim.sizing.ngspice import SpiceError, run

TOP = "idac"
FLAT = "idac_flat"
IREF = 2e-6             # A, pushed into IREF
OUTPUT_VOLTAGE = 1.65   # V on IOUT
BITS = 8
OPTIONS = ".options klu reltol=1e-6 abstol=1e-15"

# From nodesets Newton can stop while a node that only leakage holds
# still creeps by less than the default vntol of 1 uV an iteration: on
# the SG13G2 schematic at ss_hot_low code 192 so ended 33 nA (0.067 LSB)
# from its solution from scratch, and with vntol=1e-8 within 1e-14 A.
SEEDED_OPTIONS = f"{OPTIONS} vntol=1e-8"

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
