#!/usr/bin/env python3
# ------------------------------------------------------------------
# standin_sweep.py: 256-code DC sweep of the extracted stand-in
# ------------------------------------------------------------------
# Runs the RC netlist that signoff extract wrote for the stand-in array
# through one DC sweep of the code, code k turning on units 0 to k-1
# through their F gates, and prints the wall time of each ngspice run.

import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

from risprim.kit import pdk_root

SIDE = 16
BIAS = {"sky130": 1.0, "sg13g2": 0.9}


def deck(kit_name, netlist, klu):
    root = pdk_root()
    if kit_name == "sky130":
        models = f".lib {root}/sky130A/libs.tech/combined/sky130.lib.spice tt"
    else:
        models = f".lib {root}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt"
    ports = Path(netlist).read_text().split("\n", 2)[1].split()[2:]
    lines = ["* stand-in array, 256-code sweep", models, f".include {netlist}",
             "vcode code 0 0", "vx xnode 0 0.45", f"vbn vbn 0 {BIAS[kit_name]}", "vss vss 0 0"]
    nets = []
    for port in ports:
        name, _, index = port.rpartition("_")
        if port == "VSS":
            nets.append("vss")
        elif name == "X":
            nets.append("xnode")
        elif name == "VBN":
            nets.append("vbn")
        elif name == "F":
            lines.append(f"bf{index} f{index} 0 v = v(code) > {int(index) + 0.5} ? 3.3 : 0")
            nets.append(f"f{index}")
        else:
            nets.append("0")
    lines.append("xdut " + " ".join(nets) + " standin")
    options = "option klu" if klu else ""
    lines += [".control", "set num_threads=1", options, "dc vcode 0 255 1",
              "print i(vx) > sweep.txt", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(kit_name, folder, klu):
    folder = Path(folder)
    netlist = (folder / "standin_rc.spice").resolve()
    work = folder / ("klu" if klu else "sparse")
    work.mkdir(parents=True, exist_ok=True)
    if kit_name == "sg13g2":
        shutil.copy(pdk_root() /
                    "ihp-sg13g2/libs.tech/ngspice/.spiceinit", work / ".spiceinit")
    (work / "deck.sp").write_text(deck(kit_name, netlist, klu))
    environment = dict(os.environ, OMP_NUM_THREADS="1", PDK="ihp-sg13g2")
    start = time.monotonic()
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=work, capture_output=True,
                          text=True, env=environment)
    seconds = time.monotonic() - start
    (work / "ngspice.out").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not (work / "sweep.txt").is_file():
        raise SystemExit(f"{kit_name} sweep failed, see {work / 'ngspice.out'}")
    return seconds


if __name__ == "__main__":
    kit_name, folder = sys.argv[1], sys.argv[2]
    for klu in (False, True):
        print(f"{kit_name} stand-in RC sweep, {'KLU' if klu else 'sparse'}: "
              f"{run(kit_name, folder, klu):.1f} s")
