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
from risprim.measure.figures import CODE_SLACK, MeasureError, series
from risprim.measure.spice import (OUTPUT_PIN, Element, array_units, cut_gate, far_side,
                                   find_mc, flatten, kit_of, net, same)
from risprim.sizing.ngspice import SpiceError, inner, run

TOP = "idac"
FLAT = "idac_flat"
IREF = 2e-6             # A, pushed into IREF
OUTPUT_VOLTAGE = 1.65   # V on IOUT
BITS = 8
LOOP_CODES = (1, 16, 255)
LOOP_SWEEP = "ac dec 20 1 10g"
OPTIONS = ".options klu reltol=1e-6 abstol=1e-15"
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


def setting(environment=None):
    """The run's files and supply from the SIGNOFF_ variables."""
    environment = os.environ if environment is None else environment
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR",
                                 "SIGNOFF_VDD") if not environment.get(name)]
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
    return Setting(header.resolve(), netlist.resolve(), Path(environment["SIGNOFF_DIR"]), vdd)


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


def drive(flat, code, vdd):
    lines = ["vdd vdd 0 dc {vdd}",
             f"iref 0 iref dc {IREF:g}",
             f"vout out 0 dc {OUTPUT_VOLTAGE:g}"]
    lines += [f"vd{bit} d{bit} 0 dc {level:g}" for bit, level in enumerate(levels(code, vdd))]
    lines.append("xdut " + " ".join(PINS[port.upper()] for port in flat.ports) + f" {FLAT}")
    return lines


def alter(code, vdd):
    return [f"alter vd{bit} dc={level:g}" for bit, level in enumerate(levels(code, vdd))]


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
    return "\n".join([f"* {title}",
                      f".include {setting.header}",
                      f".include {netlist.resolve()}",
                      options,
                      *body,
                      ".control",
                      "set num_threads=1",
                      "set numdgt=10",
                      "set wr_singlescale",
                      "set wr_vecnames",
                      *control,
                      ".endc",
                      ".end",
                      ""])


def simulate(text, folder, kit_name, outputs=(), timeout=900):
    """Run a deck in folder; stale outputs are removed first."""
    folder = Path(folder)
    for name in outputs:
        (folder / name).unlink(missing_ok=True)
    try:
        stdout = run(text, folder, kit_name, timeout=timeout)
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


def post(file_name, columns, compute):
    """Figures of a deck bench from the wrdata file it left in $SIGNOFF_DIR."""
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise MeasureError("SIGNOFF_DIR is not set")
        values = compute(*table(Path(folder) / file_name, columns))
    except MeasureError as error:
        print(f"{Path(sys.argv[0]).stem}: {error}", file=sys.stderr)
        return 1
    report(values)
    return 0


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


def loop_figures(setting, codes=LOOP_CODES):
    flat, kit_name = prepare(setting)
    drive_node = insert_probe(flat)
    probes = f"{voltage(flat, drive_node)} {voltage(flat, PROBE_LOAD)} i(v.xdut.vtian)"

    control, outputs = [], []
    for code in codes:
        control += alter(code, setting.vdd)
        for run_name, voltage_mag, current_mag in (("v", 1, 0), ("i", 0, 1)):
            outputs.append(f"loop_code{code}_{run_name}.txt")
            control += [f"alter v.xdut.vtian acmag={voltage_mag}",
                        f"alter i.xdut.itian acmag={current_mag}",
                        LOOP_SWEEP,
                        f"wrdata {outputs[-1]} {probes}"]
    text = deck(setting, flat, "loop gain of the regulation loop, Tian probe at MC's gate",
                drive(flat, codes[0], setting.vdd), control)
    simulate(text, setting.folder, kit_name, outputs)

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
    return least(per_code, ("pm_deg", "dc_gain_db", "ugb_mhz"))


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
    flat, kit_name = prepare(setting)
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

    control = ["op", "let isink = -i(vout)", "print isink"]
    control += [f"let unit{index} = {expression}" for index, expression in sums.items()]
    indices = list(sums)
    control += [f"print {' '.join(f'unit{index}' for index in indices[k:k + 16])}"
                for k in range(0, len(indices), 16)]
    text = deck(setting, flat, "unit currents at code 255",
                drive(flat, 2 ** BITS - 1, setting.vdd), control)
    stdout = simulate(text, setting.folder, kit_name)

    values = printed(stdout, ["isink"] + [f"unit{index}" for index in sums])
    return [(index, values[f"unit{index}"]) for index in sums], values["isink"]


def unit_summary(currents):
    amps = series([current for _, current in currents], "unit currents")
    if amps.size < 2:
        raise MeasureError("a spread needs two unit currents")
    result = figures.units(currents)
    result["unit_count"] = float(amps.size)
    result["sigma_pct"] = float(np.std(amps, ddof=1) / np.mean(amps) * 100)
    return result


def unit_figures(setting):
    currents, _ = unit_currents(setting)
    return unit_summary(currents)


# ------------------------------------------------------------------
# Code sweep
# ------------------------------------------------------------------
# A DC sweep with the decoder in the circuit fails to converge at every
# decoder transition and falls back to gmin stepping (README 9.1). On
# SG13G2 the codes bench therefore reaches each code in two DC points
# of a nested sweep. At blend 0 every decoder line is driven to the
# level that the decoder must give at the new code, while the decoder,
# cut from its lines, finds its own new outputs; at blend 1 each line follows its
# decoder output through a unity buffer, and that point is read. The
# lines load the decoder with MOS gates alone, so at blend 1 the DC
# solution is the IDAC's own. A decoder output that differs from the
# expected level moves its line at blend 1, so a wrong decoder still
# shows in the figures, and decoder_lsb prints the largest such move.

LINES = ([f"F_{i}" for i in range(15)] + [f"A_{i}" for i in range(16)]
         + [f"C_{j}" for j in range(15)] + ["ZERO", "ZERO_B"])
CODE, BLEND = "CODE", "BLEND"
DIGITAL = re.compile(r"^vd[0-7]\s", re.IGNORECASE)     # the D0 to D7 sources of drive()
SWEEP_OPTIONS = ".options klu reltol=1e-5 itl2=100"
CODES_TIMEOUT = 3000    # s of one ngspice run of either way, against the bench's 60 minutes in signoff


def line_level(line, vdd):
    """B-source expression of a line's level at the code on node CODE."""
    code = f"v({CODE})"
    step = lambda expression: f"u({expression})"
    if line == "ZERO":
        on = step(f"0.5 - {code}")
    elif line == "ZERO_B":
        on = step(f"{code} - 0.5")
    else:
        kind, number = line.split("_")
        number = int(number)
        if kind == "F":
            on = step(f"{code} - {16 * number + 15.5}")
        elif kind == "A":
            on = f"{step(f'{code} - {16 * number - 0.5}')} * {step(f'{16 * number + 15.5} - {code}')}"
        else:
            on = step(f"{code} - 16 * floor(({code} + 0.5) / 16) - {number + 0.5}")
    return f"{vdd:g} * {on}"


def split_lines(flat):
    """Move the decoder's end of every line to PIECE_dec; the line-side node of each line.

    The decoder drives each line from the drains of its last gate, while
    the array's and the replica's switches hang on it by their gates, so
    every device with its drain or source on a line is the decoder's. An
    extracted line may come in pieces joined by resistors, which carry no
    DC current; the decoder's ends must then all sit on one piece, which
    is where the line is cut.
    """
    seen, driven = set(), {line: set() for line in LINES}
    for element in flat.elements:
        for number, node in enumerate(element.nodes):
            line = net(node).upper()
            if line in LINES:
                seen.add(line)
                if element.device and number in (0, 2):
                    driven[line].add(node)
    missing = [line for line in LINES if line not in seen]
    undriven = [line for line in LINES if line in seen and not driven[line]]
    if missing or undriven:
        raise MeasureError(f"no line {', '.join(missing[:6])} in {flat.name}; lines without "
                           f"a driving device: {', '.join(undriven[:6])}")
    spread = [line for line in LINES if len(driven[line]) > 1]
    if spread:
        raise MeasureError(f"the decoder drives {', '.join(spread[:6])} from more than one "
                           f"extracted piece, which the codes bench cannot cut")
    node_of = {line: next(iter(driven[line])) for line in LINES}
    flat.check_free([f"bline_{line}" for line in LINES],
                    [f"{node}_dec" for node in node_of.values()] + [CODE, BLEND])

    loads = {line: 0 for line in LINES}
    for element in flat.elements:
        for number, node in enumerate(element.nodes):
            line = net(node).upper()
            if line not in LINES:
                continue
            if element.device and number in (0, 2):
                element.nodes[number] = f"{node}_dec"
            else:
                # a gate, or a resistor of the line's extracted pieces
                loads[line] += 1
    unused = [line for line in LINES if not loads[line]]
    if unused:
        raise MeasureError(f"lines on no gate: {', '.join(unused[:6])}")
    return node_of


def code_sweep_deck(setting, first, control, options=SWEEP_OPTIONS, single=False):
    """Deck of a blend and code sweep from code first, and its kit.

    With single, one source vpoint counts the points (2 code + blend), so
    that the sweep is not nested: ngspice restarts a nested sweep from its
    junction guess at every step of the outer source.
    """
    flat, kit_name = prepare(setting)
    node_of = split_lines(flat)
    for line, node in node_of.items():
        flat.elements.append(Element(
            f"bline_{line}", [node, "0"],
            rest=["v", "=", f"v({BLEND}) * v({node}_dec) + (1 - v({BLEND})) * "
                            f"{line_level(line, setting.vdd)}"]))
    body = [line for line in drive(flat, first, setting.vdd)
            if not DIGITAL.match(line) and not line.startswith("xdut")]
    flat.ports += [CODE, BLEND]
    if single:
        body += [f"vpoint point 0 dc {2 * first}",
                 "bcode code 0 v = floor((v(point) + 0.5) / 2)",
                 "bblend blend 0 v = v(point) - 2 * floor((v(point) + 0.5) / 2)"]
    else:
        body += [f"vcode code 0 dc {first}", "vblend blend 0 dc 0"]
    for bit in range(BITS):
        body.append(f"bd{bit} d{bit} 0 v = {setting.vdd:g} * (floor((v(code) + 0.5) / {2 ** bit})"
                    f" - 2 * floor((v(code) + 0.5) / {2 ** (bit + 1)}))")
    pins = {**PINS, CODE: "code", BLEND: "blend"}
    body.append("xdut " + " ".join(pins[port.upper()] for port in flat.ports) + f" {FLAT}")
    text = deck(setting, flat, "code sweep through the decoder", body, control, options=options)
    return text, kit_name


def code_sweep(setting, first=0, last=2 ** BITS - 1):
    """Codes, currents at blend 1 and the largest blend 0 to 1 move, of a nested sweep."""
    if not 0 <= first <= last < 2 ** BITS:
        raise MeasureError(f"codes {first} to {last} are not within 0 to {2 ** BITS - 1}")
    control = [f"dc vblend 0 1 1 vcode {first} {last} 1", "set numdgt=15",
               "let isink = -i(vout)", "wrdata codes.txt v(code) v(blend) isink"]
    text, kit_name = code_sweep_deck(setting, first, control)
    simulate(text, setting.folder, kit_name, outputs=["codes.txt"], timeout=CODES_TIMEOUT)
    _, codes, blends, currents = table(setting.folder / "codes.txt", 4)
    return blended(codes, blends, currents, first, last)


def blended(codes, blends, currents, first, last):
    """Codes and currents at blend 1, and the largest move from blend 0, in A."""
    expected = np.repeat(np.arange(first, last + 1, dtype=float), 2)
    pattern = np.tile([0.0, 1.0], last - first + 1)
    if (codes.size != expected.size or np.any(np.abs(codes - expected) > CODE_SLACK)
            or np.any(np.abs(blends - pattern) > CODE_SLACK)):
        raise MeasureError(f"the sweep holds {codes.size} points, not codes {first} to {last} "
                           f"at blend 0 and 1 each")
    moved = np.abs(currents[1::2] - currents[0::2])
    return expected[1::2], currents[1::2], float(np.max(moved))


# On sky130 the nested sweep falls back to an operating point from
# scratch at nearly every point, even where nothing moves (README 9.1),
# so its codes are stepped in time instead: D0 to D7 count up as pulse
# sources, one code every HOLD, and each code is read at the end of its
# step once it has stopped moving (figures.staircase).

HOLD = 8e-6             # s a code
EDGE = 1e-9             # s
STAIRCASE_OPTIONS = ".options klu method=gear trtol=25"
STAIRCASE_STEP = 0.25e-6  # s, largest time step


def staircase_sources(vdd):
    """Pulse sources of D0 to D7 that count from 0 to 255, one code every HOLD."""
    lines = []
    for bit in range(BITS):
        delay = 2 ** bit * HOLD
        lines.append(f"vd{bit} d{bit} 0 pulse(0 {vdd:g} {delay:.6g} {EDGE:g} {EDGE:g} "
                     f"{delay - EDGE:.9g} {2 * delay:.6g})")
    return lines


def code_staircase(setting):
    """Codes, currents at the end of each step, and the largest late move in LSB."""
    flat, kit_name = prepare(setting)
    body = [line for line in drive(flat, 0, setting.vdd) if not DIGITAL.match(line)]
    control = ["set numdgt=15", f"tran {EDGE:g} {2 ** BITS * HOLD:.6g} 0 {STAIRCASE_STEP:g}",
               "let isink = -i(vout)", "wrdata codes.txt isink"]
    text = deck(setting, flat, "codes 0 to 255 in a staircase", staircase_sources(setting.vdd)
                + body, control, options=STAIRCASE_OPTIONS)
    simulate(text, setting.folder, kit_name, outputs=["codes.txt"], timeout=CODES_TIMEOUT)
    return figures.staircase(*table(setting.folder / "codes.txt", 2))


def code_currents(setting):
    """Codes and currents of all 256 codes by the kit's method, and its own figure."""
    if kit_of(setting.netlist.read_text()) == "sky130":
        codes, currents, drift = code_staircase(setting)
        return codes, currents, {"drift_lsb": drift}
    codes, currents, moved = code_sweep(setting)
    lsb = (currents[-1] - currents[0]) / (2 ** BITS - 1)
    return codes, currents, {"decoder_lsb": moved / lsb}


def codes_figures(setting):
    codes, currents, own = code_currents(setting)
    return {**figures.codes(codes, currents), **own}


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

    control = ["op", "let supply0 = -i(vdd)", "print supply0"]
    control += alter(2 ** BITS - 1, setting.vdd)
    control += ["op", "let supply255 = -i(vdd)", "print supply255"]
    for number, device in enumerate(devices):
        tied = tied_end(device)
        drain, source = device.nodes[2 - tied], device.nodes[tied]
        control += [f"let vds{number} = {voltage(flat, drain)} - {voltage(flat, source)}",
                    f"let vdsat{number} = {inner(kit_name, 'nmos', f'dut.{device.name}', 'vdsat')}",
                    f"print vds{number} vdsat{number}"]
    text = deck(setting, flat, "supply current at codes 0 and 255, headroom at 255",
                drive(flat, 0, setting.vdd), control)
    stdout = simulate(text, setting.folder, kit_name)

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
    }
