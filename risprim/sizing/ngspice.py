# ------------------------------------------------------------------
# ngspice.py: model sections, device lines and batch runs of ngspice
# ------------------------------------------------------------------

import os
import subprocess
import tomllib
from pathlib import Path

from risprim.kit import KitError, load, pdk_root


class SpiceError(RuntimeError):
    pass


# ------------------------------------------------------------------
# Corners and model sections
# ------------------------------------------------------------------
# The three corners of the IDAC: process and temperature in C.

CORNERS = {
    "tt":           ("tt", 27.0),
    "ss_hot_low":   ("ss", 125.0),
    "ff_cold_high": ("ff", -40.0),
}

# Per kit: the model library under PDK_ROOT, its section of each process
# and of the mismatch run, the unit suffix of w and l, and how an inner
# device and its drain saturation voltage are named (BSIM4 on sky130,
# PSP on sg13g2).

SIMULATORS = {
    "sky130": {
        "library":   "sky130A/libs.tech/combined/sky130.lib.spice",
        "sections":  {"tt": "tt", "ss": "ss", "ff": "ff", "mismatch": "tt_mm"},
        "unit":      "",
        "inner":     "@m.{instance}.m{model}[{quantity}]",
        "vdsat":     "vdsat",
    },
    "sg13g2": {
        "library":   "ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib",
        "sections":  {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff",
                      "mismatch": "mos_tt_mismatch"},
        "unit":      "u",
        "inner":     "@n.{instance}.n{model}[{quantity}]",
        "vdsat":     "vdss",
    },
}


def simulator(kit_name):
    load(kit_name)
    try:
        return SIMULATORS[kit_name]
    except KeyError:
        raise KitError(f"kit {kit_name!r} has no ngspice models in risprim.sizing") from None


def corner(name):
    try:
        return CORNERS[name]
    except KeyError:
        raise ValueError(f"unknown corner {name!r}: the corners are {', '.join(CORNERS)}") \
            from None


def model_lines(kit_name, section):
    """The .lib line of a process ("tt", "ss", "ff") or of "mismatch"."""
    spice = simulator(kit_name)
    return f".lib {pdk_root() / spice['library']} {spice['sections'][section]}"


def corner_lines(kit_name, corner_name):
    process, temperature = corner(corner_name)
    return f"{model_lines(kit_name, process)}\n.temp {temperature:g}"


# ------------------------------------------------------------------
# Device lines
# ------------------------------------------------------------------

def size_text(kit_name, value):
    """w or l in the kit's netlist unit: bare um on sky130, micro on sg13g2.

    A text value is an expression in um, written in braces and scaled.
    """
    if isinstance(value, str):
        scale = "*1u" if simulator(kit_name)["unit"] else ""
        return f"{{{value}{scale}}}"
    return f"{value:.6g}{simulator(kit_name)['unit']}"


def device_line(kit_name, device, name, drain, gate, source, body, w, l, m=1.0):
    """A subcircuit instance of the kit's 5 V device, m parallel fingers of width w.

    sky130 gets mult equal to m as the netlists write it, since its
    model's mismatch reads mult; sg13g2's reads m.
    """
    kit = load(kit_name)
    model = kit.devices[device].model
    line = (f"x{name} {drain} {gate} {source} {body} {model} "
            f"w={size_text(kit_name, w)} l={size_text(kit_name, l)}")
    if m != 1.0:
        line += f" m={m:.6g}"
        if kit_name == "sky130":
            line += f" mult={m:.6g}"
    return line


def inner(kit_name, device, instance, quantity):
    """Name of an operating-point quantity (gm, gds, vth, vdsat) of an instance."""
    spice = simulator(kit_name)
    if quantity == "vdsat":
        quantity = spice["vdsat"]
    model = load(kit_name).devices[device].model
    return spice["inner"].format(instance=f"x{instance}", model=model, quantity=quantity)


# ------------------------------------------------------------------
# Start-up
# ------------------------------------------------------------------
# A run outside signoff writes the same start-up lines as signoff, with
# the [spice] init of the kit's IDAC configuration, so that tests,
# studies and benches all run in one compatibility mode.

CONFIGURATIONS = Path(__file__).resolve().parents[2] / "signoff"


def configured(path):
    """The [spice] init lines of a sign-off configuration."""
    try:
        config = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SpiceError(f"cannot read {path}: {error}") from None
    lines = config.get("spice", {}).get("init", [])
    if not isinstance(lines, list) or not all(isinstance(line, str) for line in lines):
        raise SpiceError(f"[spice] init of {path} is no list of lines")
    return lines


def startup(kit_name, folder, lines):
    """Write the start-up file into folder with the lines that signoff writes for the kit."""
    text = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    if kit_name == "sky130":
        text.append("set ngbehavior=hsa")
    else:
        osdi = pdk_root() / "ihp-sg13g2/libs.tech/ngspice/osdi"
        text += [f"osdi {osdi / name}.osdi"
                 for name in ("mosvar", "psp103", "psp103_nqs", "r3_cmc")]
    (Path(folder) / ".spiceinit").write_text("\n".join(text + list(lines)) + "\n")


# ------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------

def run(deck, folder, kit_name, timeout=900, merged=False):
    """Run a deck in batch mode on one thread in folder; its standard output.

    With merged, standard error joins standard output line by line in the
    order ngspice wrote them, so that notes such as a fallback to gmin
    stepping can be placed between the printed results.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck)
    simulator(kit_name)

    # Under signoff, SPICE_USERINIT_DIR names its start-up file, which a
    # local .spiceinit would override, so command benches and decks run alike.
    if not os.environ.get("SPICE_USERINIT_DIR"):
        startup(kit_name, folder, configured(CONFIGURATIONS / f"idac_{kit_name}.toml"))
    environment = dict(os.environ, PDK_ROOT=str(pdk_root()), PDK="ihp-sg13g2",
                       OMP_NUM_THREADS="1")
    command = ["ngspice", "-b", "deck.sp"]
    streams = {"capture_output": True}
    if merged:
        command = ["stdbuf", "-oL", "-eL", *command]
        streams = {"stdout": subprocess.PIPE, "stderr": subprocess.STDOUT}
    try:
        done = subprocess.run(command, cwd=folder, text=True, timeout=timeout,
                              env=environment, **streams)
    except FileNotFoundError:
        raise SpiceError(f"{command[0]} is not installed") from None
    except subprocess.TimeoutExpired:
        raise SpiceError(f"ngspice ran longer than {timeout} s in {folder}") from None
    if done.returncode != 0:
        raise SpiceError(f"ngspice failed with code {done.returncode} in {folder}:\n"
                         + done.stdout[-2000:] + (done.stderr or "")[-2000:])
    return done.stdout
