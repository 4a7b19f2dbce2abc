#!/usr/bin/env python3
# ------------------------------------------------------------------
# budget.py: ngspice load and sweep timing on both kits
# ------------------------------------------------------------------

import argparse
import os
import platform
import re
import shutil
import statistics
import subprocess
import sys
import time
from pathlib import Path

from risprim.kit import pdk_root

PDK_ROOT = pdk_root()

# ------------------------------------------------------------------
# Kits
# ------------------------------------------------------------------

KITS = {
    "sky130": {
        "pdk":        "sky130A",
        "library":    str(PDK_ROOT / "sky130A/libs.tech/combined/sky130.lib.spice"),
        "tt":         "tt",
        "mismatch":   "tt_mm",
        "spiceinit":  PDK_ROOT / "sky130A/libs.tech/combined/spinit",
        "nmos":       "sky130_fd_pr__nfet_g5v0d10v5",
        "unit":       "",
        "source_w":   4.0,
        "source_l":   7.25,
    },
    "sg13g2": {
        "pdk":        "ihp-sg13g2",
        "library":    "cornerMOShv.lib",
        "tt":         "mos_tt",
        "mismatch":   "mos_tt_mismatch",
        "spiceinit":  PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/.spiceinit",
        "nmos":       "sg13_hv_nmos",
        "unit":       "u",
        "source_w":   2.4,
        "source_l":   7.1,
    },
}

# The classic sky130 library, loaded once for comparison with the combined one
SKY130_CLASSIC = str(PDK_ROOT / "sky130A/libs.tech/ngspice/sky130.lib.spice")

SWITCH_W = 0.42
SWITCH_L = 1.0
ROWS = 16
COLUMNS = 16
UNITS = 255
REFERENCE_UNITS = 16
IREF = 8e-6
VREF = 0.45
VDD = 3.3
SEED = 1

# Every device gets its own W, as an extraction writes them, so that no two
# instances share size-dependent model parameters.
GEOMETRY_STEP = 1e-5

# ------------------------------------------------------------------
# Stand-in netlist
# ------------------------------------------------------------------


class Devices:
    def __init__(self, kit):
        self.kit = kit
        self.count = 0

    def nmos(self, name, drain, gate, source, width, length):
        self.count += 1
        width *= 1 + GEOMETRY_STEP * self.count
        unit = self.kit["unit"]
        return (f"X{name} {drain} {gate} {source} 0 {self.kit['nmos']} "
                f"w={width:.6g}{unit} l={length:.6g}{unit}")


def decoder_lines():
    lines = ["* row and column decoder"]
    for row in range(ROWS):
        low = ROWS * row - 0.5
        high = ROWS * (row + 1) - 0.5
        lines.append(f"BF{row} f{row} 0 V = V(code) > {high} ? {VDD} : 0")
        lines.append(f"BA{row} a{row} 0 V = (V(code) > {low}) && (V(code) < {high}) ? {VDD} : 0")
    for column in range(COLUMNS - 1):
        lines.append(f"BC{column} c{column} 0 V = "
                     f"(V(code) - {COLUMNS}*floor((V(code) + 0.5)/{COLUMNS})) > {column + 0.5} ? {VDD} : 0")
    lines.append(f"VC{COLUMNS - 1} c{COLUMNS - 1} 0 0")
    return lines


def standin(kit, wires):
    devices = Devices(kit)
    width, length = kit["source_w"], kit["source_l"]
    lines = [f"IREF 0 vbn {IREF}"]

    # bias reference
    for index in range(REFERENCE_UNITS):
        lines.append(devices.nmos(f"REF{index}", "vbn", "vbn", "0", width, length))

    # unit array
    for index in range(UNITS):
        row, column = divmod(index, COLUMNS)
        drain, middle = f"d{index}", f"m{index}"
        gate_f, gate_a, gate_c = f"f{row}", f"a{row}", f"c{column}"
        bias, bus = "vbn", "x"
        if wires:
            gate_f, gate_a, gate_c = f"f{row}_{column}", f"a{row}_{column}", f"c{column}_{row}"
            bias, bus = f"vbn{index}", f"x{index}"
            previous = f"{index - 1}" if index else ""
            for start, end, ohms in ((f"x{previous}", bus, 0.5),
                                     (f"vbn{previous}", bias, 5.0),
                                     (drain, f"s{index}", 2.0)):
                lines.append(f"R{end}_{index} {start} {end} {ohms}")
            for line, name, position in (("f", gate_f, column), ("a", gate_a, column),
                                         ("c", gate_c, row)):
                base = f"{line}{row}" if line != "c" else f"c{column}"
                before = f"{base}_{position - 1}" if position else base
                lines.append(f"R{name} {before} {name} 5.0")
            for node in (bus, bias, f"s{index}", gate_f, gate_a, gate_c):
                lines.append(f"C{node}_{index} {node} 0 1f")
            lines.append(f"CK{index} {gate_f} {drain} 0.1f")
            drain_switch = f"s{index}"
        else:
            drain_switch = drain
        lines.append(devices.nmos(f"MS{index}", drain, bias, "0", width, length))
        lines.append(devices.nmos(f"MWF{index}", bus, gate_f, drain_switch, SWITCH_W, SWITCH_L))
        lines.append(devices.nmos(f"MWA{index}", middle, gate_a, drain_switch, SWITCH_W, SWITCH_L))
        lines.append(devices.nmos(f"MWC{index}", bus, gate_c, middle, SWITCH_W, SWITCH_L))

    return lines + decoder_lines(), devices.count


# ------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------


def library_line(kit, section, library=None):
    return f".lib {library or kit['library']} {section}"


def load_deck(kit, section, library=None):
    unit = kit["unit"]
    width, length = kit["source_w"], kit["source_l"]
    return "\n".join([
        "* model load, one device",
        library_line(kit, section, library),
        f"X1 d g 0 0 {kit['nmos']} w={width}{unit} l={length}{unit}",
        f"VD d 0 {VREF}",
        "VG g 0 1.0",
        ".control",
        "op",
        "let id = -i(vd)",
        'echo "id = $&id"',
        "rusage all",
        "quit",
        ".endc",
        ".end",
        "",
    ])


def sweep_deck(kit, section, solver, reltol, wires, single_code=None):
    netlist, count = standin(kit, wires)
    options = [solver]
    if reltol:
        options.append(f"reltol={reltol}")
    if single_code is None:
        source = "VCODE code 0 0"
        analysis = [f"dc vcode 0 {UNITS} 1"]
        probes = [0, 1, 16, 128, UNITS]
        readout = [f"let i{code} = iout[{code}]" for code in probes]
    else:
        source = f"VCODE code 0 {single_code}"
        analysis = ["op"]
        probes = [single_code]
        readout = [f"let i{single_code} = iout"]
    lines = [
        f"* stand-in array, {count} MOS",
        library_line(kit, section),
        f".options {' '.join(options)}",
        source,
        f"VX x 0 {VREF}",
        *netlist,
        ".control",
        *analysis,
        "let iout = -i(vx)",
        *readout,
        *[f'echo "iout_{code} = $&i{code}"' for code in probes],
        "rusage all",
        "quit",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines), count


# ------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------


def cases():
    table = []
    for name, kit in KITS.items():
        table.append((name, "load_tt", "model load, tt", load_deck(kit, kit["tt"]), None))
        table.append((name, "load_mismatch", f"model load, {kit['mismatch']}",
                      load_deck(kit, kit["mismatch"]), None))
        if name == "sky130":
            table.append((name, "load_tt_classic", "model load, tt, libs.tech/ngspice",
                          load_deck(kit, "tt", SKY130_CLASSIC), None))
        variants = (
            ("sweep_tt_sparse",        "sparse", None,  False, None, "256-point sweep, tt, Sparse"),
            ("sweep_tt_klu",           "klu",    None,  False, None, "256-point sweep, tt, KLU"),
            ("sweep_tt_reltol_sparse", "sparse", 1e-5,  False, None, "256-point sweep, tt, reltol 1e-5, Sparse"),
            ("sweep_tt_reltol_klu",    "klu",    1e-5,  False, None, "256-point sweep, tt, reltol 1e-5, KLU"),
            ("sweep_tt_rc_klu",        "klu",    1e-5,  True,  None, "256-point sweep, tt, RC stand-in, reltol 1e-5, KLU"),
            ("op_mismatch_klu",        "klu",    1e-5,  False, UNITS, f"op at code {UNITS}, {kit['mismatch']}, KLU"),
        )
        for label, solver, reltol, wires, code, title in variants:
            section = kit["mismatch"] if code is not None else kit["tt"]
            deck, count = sweep_deck(kit, section, solver, reltol, wires, code)
            table.append((name, label, f"{title} ({count} MOS)", deck, solver))
    return table


# ------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------

RUSAGE = {
    "load":      r"Netlist loading time = ([0-9.eE+-]+)",
    "expansion": r"Subckt and Param expansion time = ([0-9.eE+-]+)",
    "parsing":   r"Netlist parsing time = ([0-9.eE+-]+)",
    "analysis":  r"Total analysis time \(seconds\) = ([0-9.eE+-]+)",
    "device":    r"Matrix load time = ([0-9.eE+-]+)",
    "factor":    r"Matrix factor time = ([0-9.eE+-]+)",
    "solve":     r"Matrix solve time = ([0-9.eE+-]+)",
    "iterations": r"Total iterations = ([0-9]+)",
}


def prepare(folder):
    for name, kit in KITS.items():
        kit_folder = folder / name
        kit_folder.mkdir(parents=True, exist_ok=True)
        text = kit["spiceinit"].read_text()
        text += f"\n* budget runs\nset num_threads=1\nset rndseed={SEED}\n"
        (kit_folder / ".spiceinit").write_text(text)


def environment(kit):
    variables = dict(os.environ)
    variables.update(OMP_NUM_THREADS="1", PDK_ROOT=str(PDK_ROOT), PDK=kit["pdk"])
    return variables


def command_text(folder, kit_name, deck):
    kit = KITS[kit_name]
    return (f"cd {folder / kit_name} && OMP_NUM_THREADS=1 PDK_ROOT={PDK_ROOT} "
            f"PDK={kit['pdk']} ngspice -b {deck}")


def check_output(log, solver, label):
    problems = []
    for line in log.splitlines():
        if re.match(r"\s*(Error|error)\b", line) or "could not find" in line.lower():
            problems.append(line.strip())
    if solver:
        expected = {"klu": "Using KLU", "sparse": "Using SPARSE"}[solver]
        if expected not in log:
            problems.append(f"solver line '{expected}' missing")
    currents = {int(code): float(value)
                for code, value in re.findall(r"iout_(\d+) = ([0-9.eE+-]+)", log)}
    if label.startswith("sweep"):
        if len(currents) != 5:
            problems.append("sweep readout missing")
        else:
            lsb = currents[1]
            if lsb <= 0 or abs(currents[0]) > 0.01 * lsb:
                problems.append(f"codes 0 and 1 give {currents[0]:.3g} A and {lsb:.3g} A")
            for code in (16, 128, UNITS):
                if abs(currents[code] / (code * lsb) - 1) > 0.05:
                    problems.append(f"code {code} gives {currents[code] / lsb:.2f} LSB")
    if label.startswith("op") and len(currents) != 1:
        problems.append("op readout missing")
    if label.startswith("load") and not re.search(r"\bid = [0-9.eE+-]+", log):
        problems.append("device current missing")
    return problems, currents


def run_case(folder, kit_name, label, deck_text, solver, repeat):
    kit_folder = folder / kit_name
    deck = f"{label}.cir"
    (kit_folder / deck).write_text(deck_text)
    walls, figures, problems, currents = [], {}, [], {}

    for attempt in range(repeat):
        start = time.monotonic()
        result = subprocess.run(["ngspice", "-b", deck], cwd=kit_folder, env=environment(KITS[kit_name]),
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        walls.append(time.monotonic() - start)
        (kit_folder / f"{label}.{attempt}.log").write_text(result.stdout)
        if result.returncode != 0:
            problems.append(f"ngspice exit {result.returncode}")
        found, currents = check_output(result.stdout, solver, label)
        problems += found
        for key, pattern in RUSAGE.items():
            match = re.search(pattern, result.stdout)
            if match is None:
                problems.append(f"rusage '{key}' not found")
            else:
                figures.setdefault(key, []).append(float(match.group(1)))

    summary = {key: statistics.median(values) for key, values in figures.items()}
    if "factor" in summary and "solve" in summary:
        summary["factor_solve"] = summary["factor"] + summary["solve"]
    summary["wall"] = statistics.median(walls)
    summary["walls"] = walls
    return {
        "kit": kit_name, "label": label, "deck": deck, "figures": summary,
        "problems": sorted(set(problems)), "currents": currents,
        "command": command_text(folder, kit_name, deck),
    }


# ------------------------------------------------------------------
# Report
# ------------------------------------------------------------------


def machine():
    model = "unknown"
    try:
        for line in Path("/proc/cpuinfo").read_text().splitlines():
            if line.startswith("model name"):
                model = line.split(":", 1)[1].strip()
                break
    except OSError:
        pass
    version = subprocess.run(["ngspice", "-v"], stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                             text=True).stdout
    found = re.search(r"ngspice-(\S+)", version)
    load = os.getloadavg()[0]
    return (f"{platform.node()}, {os.cpu_count()} cores ({model}), load average {load:.2f}, "
            f"ngspice-{found.group(1) if found else 'unknown'}, "
            f"{time.strftime('%Y-%m-%d %H:%M %Z')}")


def number(figures, key, digits=2):
    value = figures.get(key)
    if value is None:
        return "n/a"
    return f"{value:.{digits}f}"


def report(results, titles, repeat, host):
    lines = [
        f"Machine: {host}. One thread per run, median of {repeat} run(s).",
        "",
        "| kit | case | wall s | wall range s | netlist load s | expansion s | parsing s | analysis s | device load s "
        "| factor and solve s | iterations | status | command |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for result in results:
        figures = result["figures"]
        status = "ok" if not result["problems"] else "FAIL: " + "; ".join(result["problems"])
        lines.append(
            f"| {result['kit']} | {titles[(result['kit'], result['label'])]} | "
            f"{number(figures, 'wall')} | {min(figures['walls']):.2f} to {max(figures['walls']):.2f} | "
            f"{number(figures, 'load')} | {number(figures, 'expansion')} | "
            f"{number(figures, 'parsing')} | {number(figures, 'analysis')} | {number(figures, 'device')} | "
            f"{number(figures, 'factor_solve')} | {int(figures.get('iterations', 0))} | {status} | "
            f"`{result['command']}` |")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------
# Projection
# ------------------------------------------------------------------

# The extracted IDAC is taken as 1.25 times the stand-in's MOS count (1,300
# devices). The RC stand-in took 1.3 to 1.6 times the analysis time of the
# plain one, so the product is rounded up to 2.
EXTRACTED_FACTOR = 2.0

# Iterations assumed for benches that were not run on the stand-in
COMPLIANCE_ITERATIONS = 150
LOOP_AC_POINTS        = 100
STEP_ITERATIONS       = 8000
OFFSET_ANALYSIS       = 1.0
DECISION_ANALYSIS     = 5.0

# Runs per kit, grouped as the budget table of the plan groups them
RUN_GROUPS = (
    ("IDAC benches at 3 corners", (("codes", 3), ("compliance", 3), ("loop", 3), ("step", 3), ("supply", 3))),
    ("IDAC Monte Carlo, units at tt", (("units", 40),)),
    ("IDAC faults", (("codes", 6), ("compliance", 3), ("loop", 3))),
    ("comparator, decision and offset", (("decision", 3), ("offset", 20))),
)


def run_costs(results, kit_name):
    found = {result["label"]: result["figures"] for result in results if result["kit"] == kit_name}
    needed = ("load_tt", "load_mismatch", "sweep_tt_reltol_klu", "op_mismatch_klu")
    if any(label not in found for label in needed):
        return None

    sweep = found["sweep_tt_reltol_klu"]
    point = found["op_mismatch_klu"]
    factor = EXTRACTED_FACTOR
    load = sweep["load"]
    setup = factor * (sweep["wall"] - sweep["analysis"] - sweep["load"])
    iteration = factor * sweep["analysis"] / sweep["iterations"]
    operating_point = factor * point["analysis"]
    return {
        "codes":      load + setup + factor * sweep["analysis"],
        "compliance": load + setup + operating_point + COMPLIANCE_ITERATIONS * iteration,
        "loop":       load + setup + 3 * (operating_point + LOOP_AC_POINTS * iteration),
        "step":       load + setup + operating_point + STEP_ITERATIONS * iteration,
        "supply":     load + setup + 2 * operating_point,
        "units":      point["wall"] + (factor - 1) * (point["wall"] - point["load"]),
        "decision":   found["load_tt"]["wall"] + DECISION_ANALYSIS,
        "offset":     found["load_mismatch"]["wall"] + OFFSET_ANALYSIS,
    }


def projection(results):
    costs = {name: run_costs(results, name) for name in KITS}
    costs = {name: value for name, value in costs.items() if value is not None}
    if not costs:
        return ""

    names = list(costs)
    lines = [
        "",
        f"Projection for the extracted IDAC, factor {EXTRACTED_FACTOR} on setup and analysis, "
        "one core per run, CPU minutes per kit.",
        "",
        "| group | runs | " + " | ".join(f"{name} CPU min" for name in names) + " |",
        "|---|---|" + "---|" * len(names),
    ]
    totals = dict.fromkeys(names, 0.0)
    for group, runs in RUN_GROUPS:
        count = sum(number for _, number in runs)
        cells = []
        for name in names:
            minutes = sum(costs[name][kind] * number for kind, number in runs) / 60
            totals[name] += minutes
            cells.append(f"{minutes:.1f}")
        lines.append(f"| {group} | {count} | " + " | ".join(cells) + " |")
    lines.append("| total | | " + " | ".join(f"{totals[name]:.1f}" for name in names) + " |")

    lines += [
        "",
        "Wall minutes with the kits side by side, each kit on half the cores and ideal packing.",
        "",
        "| cores | " + " | ".join(names) + " | both kits |",
        "|---|" + "---|" * (len(names) + 1),
    ]
    for cores in (2, 8):
        share = max(cores // len(names), 1)
        cells = [totals[name] / share for name in names]
        lines.append(f"| {cores} | " + " | ".join(f"{value:.1f}" for value in cells)
                     + f" | {max(cells):.1f} |")

    lines += [
        "",
        "Cost of one run of each kind, seconds.",
        "",
        "| kind | " + " | ".join(names) + " |",
        "|---|" + "---|" * len(names),
    ]
    for kind in costs[names[0]]:
        lines.append(f"| {kind} | " + " | ".join(f"{costs[name][kind]:.1f}" for name in names) + " |")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="ngspice budget runs")
    parser.add_argument("folder", nargs="?", default="build/budget")
    parser.add_argument("--repeat", type=int, default=1)
    parser.add_argument("--only", default="", help="regular expression on kit/case")
    arguments = parser.parse_args()

    if shutil.which("ngspice") is None:
        print("ngspice not found", file=sys.stderr)
        return 1
    for kit in KITS.values():
        if not kit["spiceinit"].is_file():
            print(f"missing {kit['spiceinit']}", file=sys.stderr)
            return 1

    folder = Path(arguments.folder).resolve()
    prepare(folder)
    selected = [case for case in cases() if re.search(arguments.only, f"{case[0]}/{case[1]}")]
    if not selected:
        print(f"no case matches '{arguments.only}'", file=sys.stderr)
        return 1
    titles = {(case[0], case[1]): case[2] for case in selected}

    host = machine()
    results = []
    for kit_name, label, title, deck_text, solver in selected:
        results.append(run_case(folder, kit_name, label, deck_text, solver, arguments.repeat))
        print(f"{kit_name}/{label}: {results[-1]['figures']['wall']:.2f} s", file=sys.stderr)

    text = report(results, titles, arguments.repeat, host) + projection(results)
    (folder / "budget.md").write_text(text)
    print(text, end="")
    return 1 if any(result["problems"] for result in results) else 0


if __name__ == "__main__":
    sys.exit(main())
