#!/usr/bin/env python3
# ------------------------------------------------------------------
# array_op.py: extracted idac_array at code 255, timed
# ------------------------------------------------------------------

import argparse
import collections
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from risprim.kit import load  # noqa: E402

VREF = 0.45
UNIT_CURRENT = 0.5e-6
UNITS = 255


class StudyError(RuntimeError):
    pass


# ------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------

def resistors_per_net(text):
    """Resistor count of every net whose pieces (NET__...) a resistor joins; others under '*'."""
    counts = collections.Counter()
    for line in text.splitlines():
        words = line.split()
        if not words or words[0][0] not in "Rr":
            continue
        if len(words) < 4:
            raise StudyError(f"resistor line without two nodes and a value: {line.strip()}")
        first, second = (word.split("__")[0] for word in words[1:3])
        counts[first if first == second else "*"] += 1
    return counts


def subcircuit_ports(text, name):
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            return words[2:]
    raise StudyError(f"no subcircuit {name} in the netlist")


def code_255(port):
    """Level of each decoder line at code 255: rows 0 to 14 full, row 15 active, columns 0 to 14 on."""
    kind, _, index = port.partition("_")
    if kind == "F" or kind == "C":
        return True
    if kind == "A":
        return int(index) == 15
    raise StudyError(f"port {port} is no decoder line")


def deck(kit, header, ports, supply):
    unit = kit.unit
    scale = "u" if kit.size_scale != 1.0 else ""
    model = kit.devices["nmos"].model
    lines = ["* idac_array operating point at code 255"] + header + [
        ".include idac_array.spice",
        ".options klu",
        f"vx x 0 {VREF}",
        f"vdd vdd 0 {supply}",
        f"iref vdd vbn {UNIT_CURRENT}",
        f"xref vbn vbn 0 0 {model} w={unit['source_w']}{scale} l={unit['source_l']}{scale}",
    ]
    nets = []
    for port in ports:
        if port in ("X", "VBN", "VSS"):
            nets.append({"X": "x", "VBN": "vbn", "VSS": "0"}[port])
            continue
        net = port.lower()
        lines.append(f"v{net} {net} 0 {supply if code_255(port) else 0}")
        nets.append(net)
    lines += ["xdut " + " ".join(nets) + " idac_array",
              ".control", "op", "print -i(vx)", "print all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def header_of(run_deck):
    """Model lines of a deck that signoff wrote, up to its cells."""
    lines = []
    for line in Path(run_deck).read_text().splitlines()[1:]:
        if line.startswith(".include cells.spice"):
            return lines
        lines.append(line)
    raise StudyError(f"{run_deck} has no '.include cells.spice' line")


# ------------------------------------------------------------------
# Results
# ------------------------------------------------------------------

def read_op(output):
    """Full-scale current and the largest rise of any VSS piece above the port, in V."""
    current = re.search(r"^-i\(vx\)\s*=\s*(\S+)", output, re.M)
    if not current:
        raise StudyError("ngspice printed no current of the X source")
    rises = [float(value) for value in
             re.findall(r"^xdut\.vss__\S*\s*=\s*(\S+)", output, re.M | re.I)]
    if not rises:
        raise StudyError("ngspice printed no VSS piece")
    if any(math.isnan(value) for value in rises + [float(current.group(1))]):
        raise StudyError("ngspice printed a value that is not a number")
    return float(current.group(1)), max(rises)


def run(kit_name, folder, supply=3.3):
    kit = load(kit_name)
    folder = Path(folder) / kit_name
    folder.mkdir(parents=True, exist_ok=True)
    signoff = ROOT / "build" / "signoff" / f"primitives_{kit_name}"
    start_up = signoff / "spice" / ".spiceinit"
    run_deck = signoff / "spec" / "mirror" / "tt" / "run.sp"
    for needed in (start_up, run_deck):
        if not needed.is_file():
            raise StudyError(f"{needed} is missing: run `make signoff-primitives_{kit_name}` first")

    extract = subprocess.run(["signoff", "extract", f"signoff/primitives_{kit_name}.toml",
                              "idac_array"], cwd=ROOT, capture_output=True, text=True)
    if extract.returncode != 0:
        raise StudyError(f"signoff extract failed:\n{extract.stdout}{extract.stderr}")
    netlist = (ROOT / "build" / "extracted" / "idac_array.spice").read_text()
    (folder / "idac_array.spice").write_text(netlist)
    shutil.copy(start_up, folder / ".spiceinit")
    ports = subcircuit_ports(netlist, "idac_array")
    (folder / "op.sp").write_text(deck(kit, header_of(run_deck), ports, supply))

    began = time.monotonic()
    done = subprocess.run(["ngspice", "-b", "op.sp"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, OMP_NUM_THREADS="1"))
    seconds = time.monotonic() - began
    (folder / "op.out").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise StudyError(f"ngspice failed, see {folder / 'op.out'}")
    current, rise = read_op(done.stdout)
    return resistors_per_net(netlist), seconds, current, rise


def main(argv=None):
    parser = argparse.ArgumentParser(description="Time the extracted idac_array at code 255.")
    parser.add_argument("folder", help="run folder outside the repository")
    parser.add_argument("--kit", action="append", choices=("sky130", "sg13g2"))
    args = parser.parse_args(argv)
    for kit_name in args.kit or ("sky130", "sg13g2"):
        counts, seconds, current, rise = run(kit_name, args.folder)
        nets = ", ".join(f"{net} {count}" for net, count in counts.most_common(4))
        print(f"{kit_name}: {sum(counts.values())} resistors ({nets}); op {seconds:.1f} s; "
              f"full scale {current * 1e6:.3f} uA against {UNITS * UNIT_CURRENT * 1e6:.1f} uA; "
              f"largest VSS rise {rise * 1e3:.4f} mV")
    return 0


if __name__ == "__main__":
    sys.exit(main())
