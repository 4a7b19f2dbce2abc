# ------------------------------------------------------------------
# blocks.py: benches of the IDAC's bias, amplifier and cascode
# ------------------------------------------------------------------

import argparse
import json
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from risprim.blocks.idac.blocks import AMPLIFIER_PORTS, BIAS_PORTS
from risprim.blocks.idac.params import FULL_SCALE
from risprim.kit import KitError
from risprim.measure import figures
from risprim.measure.bias_study import BODY_GM
from risprim.measure.figures import MeasureError
from risprim.measure.run import (IREF, OPTIONS, OUTPUT_VOLTAGE, control_lines, printed, simulate,
                                 table)
from risprim.measure.spice import flatten, kit_of, net, read
from risprim.measure.trust import CORNER_SUPPLIES
from risprim.sizing.ngspice import (CONFIGURATIONS, SpiceError, configured, corner_lines, inner,
                                    simulator, startup)

BIAS = "idac_bias"
AMPLIFIER = "idac_amplifier"
CASCODE = "idac_cascode"
PORTS = {BIAS: BIAS_PORTS, AMPLIFIER: AMPLIFIER_PORTS, CASCODE: ("IOUT", "VG", "X", "VSS")}

# bench node of every port, as the IDAC joins the blocks
NODES = {
    BIAS:      {"VDD": "vdd", "VSS": "0", "IREF": "iref", "VBN": "vbn", "VREF": "vref",
                "VBP": "vbp", "VCN": "vcn", "VCP": "vcp"},
    AMPLIFIER: {"VDD": "vdd", "VSS": "0", "INP": "vref", "INN": "inn", "OUT": "vg",
                "VBP": "vbp", "VBS": "iref", "VCN": "vcn", "VCP": "vcp"},
    CASCODE:   {"IOUT": "out", "VG": "vg", "X": "x", "VSS": "0"},
}
INSTANCES = {BIAS: "xbias", AMPLIFIER: "xamplifier", CASCODE: "xcascode"}
NEEDS = {"amplifier": (BIAS, AMPLIFIER, CASCODE), "bias": (BIAS,), "follower": (BIAS,),
         "cascode": (CASCODE,)}
BENCHES = tuple(NEEDS)
TIMEOUT = 600           # s of one bench run


# ------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------

def blocks_of(paths, kit_name, names):
    """{block: (flat subcircuit, file)} of the named blocks.

    A block defined in a later file replaces the one of an earlier file,
    so that an extracted block can stand in for its part of idac.spice.
    """
    found = {}
    for path in map(Path, paths):
        try:
            text = path.read_text()
        except OSError as error:
            raise MeasureError(f"cannot read {path}: {error.strerror}") from None
        defined = [name for name in read(text) if name in PORTS]
        if not defined:
            raise MeasureError(f"{path} defines none of {', '.join(PORTS)}")
        used = kit_of(text)
        if used != kit_name:
            raise MeasureError(f"{path} uses the models of {used}, not of {kit_name}")
        found.update({name: (path, text) for name in defined})
    blocks = {}
    for name in names:
        if name not in found:
            raise MeasureError(f"no netlist defines {name}")
        path, text = found[name]
        flat = flatten(text, name, kit_name)
        if sorted(port.upper() for port in flat.ports) != sorted(PORTS[name]):
            raise MeasureError(f"{name} of {path} has ports {' '.join(flat.ports)}, not "
                               f"{' '.join(PORTS[name])}")
        blocks[name] = (flat, path)
    return blocks


def instance(setting, name):
    flat = setting.blocks[name][0]
    nodes = " ".join(NODES[name][port.upper()] for port in flat.ports)
    return f"{INSTANCES[name]} {nodes} {name}"


# ------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------

@dataclass
class Setting:
    kit: str
    corner: str
    vdd: float
    folder: Path
    blocks: dict
    config: Path


def prepare(kit_name, corner_name, paths, folder, benches=BENCHES, config=None):
    """Header, flat blocks and supply of a run in folder."""
    simulator(kit_name)
    if corner_name not in CORNER_SUPPLIES:
        raise MeasureError(f"no supply is known for corner {corner_name}")
    unknown = sorted(set(benches) - set(BENCHES))
    if unknown:
        raise MeasureError(f"no bench {', '.join(unknown)}: the benches are {', '.join(BENCHES)}")
    names = [name for name in PORTS if any(name in NEEDS[bench] for bench in benches)]
    blocks = blocks_of(paths, kit_name, names)
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    vdd = CORNER_SUPPLIES[corner_name]
    (folder / "header.spice").write_text(f"* {corner_name}\n{corner_lines(kit_name, corner_name)}"
                                         f"\n.param vdd={vdd:g}\n")
    (folder / "blocks.spice").write_text("".join(
        f"* {name}, flattened from {path} by risprim.measure.blocks\n{flat.text(name)}"
        for name, (flat, path) in blocks.items()))
    config = Path(config) if config else CONFIGURATIONS / f"idac_{kit_name}.toml"
    return Setting(kit_name, corner_name, vdd, folder, blocks, config)


def deck(setting, title, body, control):
    return "\n".join([f"* {title}",
                      f".include {setting.folder / 'header.spice'}",
                      f".include {setting.folder / 'blocks.spice'}",
                      OPTIONS,
                      f"vdd vdd 0 dc {setting.vdd:g}",
                      f"iref 0 iref dc {IREF:g}",
                      *body,
                      *control_lines(control)])


def spice_run(setting, bench, text, outputs=()):
    """Standard output of a deck run in the bench's folder, and its CPU seconds.

    The start-up file is written into that folder and named by
    SPICE_USERINIT_DIR for the run alone: a study earlier in the same
    process may have left the variable on another kit's file.
    """
    folder = setting.folder / bench
    folder.mkdir(exist_ok=True)
    startup(setting.kit, folder, configured(setting.config))
    before_dir = os.environ.get("SPICE_USERINIT_DIR")
    os.environ["SPICE_USERINIT_DIR"] = str(folder)
    before = os.times()
    try:
        stdout = simulate(text, folder, setting.kit, outputs, timeout=TIMEOUT)
    finally:
        if before_dir is None:
            os.environ.pop("SPICE_USERINIT_DIR", None)
        else:
            os.environ["SPICE_USERINIT_DIR"] = before_dir
    after = os.times()
    cpu = (after.children_user + after.children_system
           - before.children_user - before.children_system)
    return stdout, cpu


# ------------------------------------------------------------------
# Amplifier
# ------------------------------------------------------------------
# The loop is opened at INN: a 1 GH inductor from X holds INN at X's DC
# level, and a 1 GF capacitor from an AC source drives it, so the
# operating point is the closed loop's and no AC returns from X. The
# gain is VG over the measured INP - INN, so neither the AC that VREF
# picks up through the pair nor any left through the inductor skews it.
# X hangs on an ideal 127.5 uA sink as it hangs on the array in the
# IDAC, so X follows VG through MC and VG sees MC's gate capacitance as
# in the closed loop; the IDAC's CX acts only near its second pole, far
# above the unity-gain frequency.

HOLD = 1e9              # H from X to INN
DRIVE = 1e9             # F from the AC source to INN
SWEEP_START = 1e-3      # Hz, some decades below the dominant pole
SWEEP = f"ac dec 20 {SWEEP_START:g} 10g"
OFFSET_LIMIT = 10e-3    # V between X and VREF at the operating point
FLAT_DB = 0.1           # dB the gain may fall over the sweep's first decade


def amplifier_deck(setting):
    body = [f"vout out 0 dc {OUTPUT_VOLTAGE:g}",
            f"isink x 0 dc {FULL_SCALE:g}",
            f"lhold x inn {HOLD:g}",
            f"cdrive inn drive {DRIVE:g}",
            "vdrive drive 0 dc 0 ac 1",
            *(instance(setting, name) for name in (BIAS, AMPLIFIER, CASCODE))]
    control = ["op", "let offset = v(x) - v(vref)", "let gate = v(vg)", "print offset gate",
               SWEEP, "wrdata amplifier.txt v(vg) v(vref) v(inn)"]
    return deck(setting, "idac_amplifier open loop into idac_cascode at full scale", body,
                control)


def held(values):
    """VG at the operating point, where the loop must hold X at VREF.

    The offset is no figure: its relative change between two netlists
    says nothing.
    """
    offset = values["offset"]
    if not abs(offset) <= OFFSET_LIMIT:
        raise MeasureError(f"X sits {offset * 1e3:.4g} mV from VREF, more than "
                           f"{OFFSET_LIMIT * 1e3:g} mV: the amplifier does not hold the loop")
    return {"vg_v": values["gate"]}


def amplifier_figures(frequencies, gate, positive, negative):
    """DC gain in dB, unity-gain frequency in MHz and phase margin of VG over INP - INN.

    The phase margin is the amplifier's in unity feedback: 180 deg plus
    the gain's phase where it falls through 1. In the IDAC, MC's gain
    from VG to X lowers the loop's crossing a little.
    """
    frequencies = figures.series(frequencies, "frequency")
    signals = [np.asarray(value, dtype=complex) for value in (gate, positive, negative)]
    if any(signal.shape != frequencies.shape for signal in signals):
        raise MeasureError("the AC record's columns differ in length")
    if not all(np.all(np.isfinite(signal)) for signal in signals):
        raise MeasureError("the AC record holds NaN or inf")
    gate, positive, negative = signals
    difference = positive - negative
    if np.any(difference == 0):
        raise MeasureError("the amplifier's inputs carry no differential signal")
    gain = gate / difference
    figures.rising(frequencies, "frequency")

    # the first decade must be flat, or the lowest point is no DC gain
    first = np.flatnonzero(frequencies <= 10 * frequencies[0] * (1 + figures.EDGE_SLACK))
    if first.size < 2:
        raise MeasureError("the sweep has fewer than two points in its first decade")
    magnitude = np.abs(gain)
    if not magnitude[first].min() > 0:
        raise MeasureError("VG carries no signal at the lowest frequencies")
    droop = 20 * math.log10(magnitude[first].max() / magnitude[first].min())
    if not droop <= FLAT_DB:
        raise MeasureError(f"the gain falls by {droop:.3g} dB over the sweep's first decade, "
                           f"more than {FLAT_DB:g} dB: the sweep starts above the dominant pole")
    if not gain[0].real > 0:
        raise MeasureError("VG falls as INP rises at the lowest frequency: the inputs are "
                           "the other way round")
    if not magnitude.max() >= 1:
        raise MeasureError(f"the gain stays below 1 (largest {magnitude.max():.3g})")
    values = figures.loop(frequencies, gain)
    return {"dc_gain_db": values["dc_gain_db"], "ugf_mhz": values["ugb_mhz"],
            "pm_deg": values["pm_deg"]}


def amplifier_bench(setting):
    stdout, cpu = spice_run(setting, "amplifier", amplifier_deck(setting), ["amplifier.txt"])
    values = held(printed(stdout, ["offset", "gate"]))
    record = table(setting.folder / "amplifier" / "amplifier.txt", 7)
    values.update(amplifier_figures(record[0], record[1] + 1j * record[2],
                                    record[3] + 1j * record[4], record[5] + 1j * record[6]))
    return values, cpu


# ------------------------------------------------------------------
# Bias
# ------------------------------------------------------------------
# The outputs drive gates alone, so they stay open.

OUTPUTS = ("VBN", "VREF", "VBP", "VCN", "VCP")
RAIL_MARGIN = 0.1       # V an output must lie inside the supplies; a dead branch sits on one


def bias_deck(setting):
    names = [f"{output.lower()}_v" for output in OUTPUTS]
    control = ["op", *(f"let {name} = v({output.lower()})" for name, output in zip(names, OUTPUTS)),
               f"print {' '.join(names)}"]
    return deck(setting, "idac_bias outputs at full scale", [instance(setting, BIAS)], control)


def bias_figures(values, vdd):
    result = {}
    for output in OUTPUTS:
        name = f"{output.lower()}_v"
        value = values[name]
        if not RAIL_MARGIN <= value <= vdd - RAIL_MARGIN:
            raise MeasureError(f"{output} sits at {value:.4g} V, within {RAIL_MARGIN:g} V of a "
                               f"supply (0 and {vdd:g} V)")
        result[name] = value
    return result


def bias_bench(setting):
    stdout, cpu = spice_run(setting, "bias", bias_deck(setting))
    names = [f"{output.lower()}_v" for output in OUTPUTS]
    return bias_figures(printed(stdout, names), setting.vdd), cpu


# ------------------------------------------------------------------
# Follower
# ------------------------------------------------------------------
# The conductance at VBN is the real part of the admittance that a
# 1 A AC current into VBN sees at 1 Hz. By hand it is gm + gmb summed
# over M1's units at the same operating point.

PROBE_FREQUENCY = 1.0   # Hz


def follower_devices(flat):
    """Every NMOS of the bias with one channel end on VDD and the other on VBN."""
    found = [device for device in flat.devices() if device.device == "nmos"
             and sorted([net(device.drain).upper(), net(device.source).upper()]) == ["VBN", "VDD"]]
    if not found:
        raise MeasureError(f"no NMOS of {flat.name} runs from VDD to VBN")
    named = [device.name for device in found if not device.name.lower().startswith("x")]
    if named:
        raise MeasureError(f"{', '.join(named[:4])} is no subcircuit instance, so its gm "
                           f"cannot be named")
    return found


def follower_deck(setting, devices):
    control = ["op"]
    for number, device in enumerate(devices):
        terms = [inner(setting.kit, "nmos", f"bias.{device.name}", quantity)
                 for quantity in ("gm", BODY_GM[setting.kit])]
        control.append(f"let hand{number} = {' + '.join(terms)}")
    control += [f"print {' '.join(f'hand{number}' for number in range(len(devices)))}",
                f"ac lin 1 {PROBE_FREQUENCY:g} {PROBE_FREQUENCY:g}",
                "let conductance = real(1 / v(vbn))",
                "print conductance"]
    body = ["iprobe 0 vbn dc 0 ac 1", instance(setting, BIAS)]
    return deck(setting, "conductance of the follower at VBN", body, control)


def follower_figures(values, count):
    """Conductance at VBN, its hand figure gm + gmb of M1 in uS, and their ratio."""
    hand = sum(values[f"hand{number}"] for number in range(count))
    conductance = values["conductance"]
    if not hand > 0 or not conductance > 0:
        raise MeasureError(f"VBN sees {conductance:.4g} S against {hand:.4g} S by hand")
    return {"follower_us": conductance * 1e6, "follower_hand_us": hand * 1e6,
            "follower_ratio": conductance / hand}


def follower_bench(setting):
    devices = follower_devices(setting.blocks[BIAS][0])
    stdout, cpu = spice_run(setting, "follower", follower_deck(setting, devices))
    names = [f"hand{number}" for number in range(len(devices))] + ["conductance"]
    return follower_figures(printed(stdout, names), len(devices)), cpu


# ------------------------------------------------------------------
# Cascode
# ------------------------------------------------------------------
# MC's gate on VDD puts it deep in triode, where its drop at full scale
# is channel and wiring alone. The extracted cell less the schematic is
# then the wiring's IR drop from IOUT to X.

def cascode_deck(setting):
    body = [f"iload 0 out dc {FULL_SCALE:g}", "vx x 0 dc 0.45", f"vgate vg 0 dc {setting.vdd:g}",
            instance(setting, CASCODE)]
    control = ["op", "let mc_triode_mv = (v(out) - v(x)) * 1000", "print mc_triode_mv"]
    return deck(setting, "idac_cascode in triode at full scale", body, control)


def cascode_figures(values):
    drop = values["mc_triode_mv"]
    if not drop > 0:
        raise MeasureError(f"MC drops {drop:.4g} mV at full scale, where it must sink the current")
    return {"mc_triode_mv": drop}


def cascode_bench(setting):
    stdout, cpu = spice_run(setting, "cascode", cascode_deck(setting))
    return cascode_figures(printed(stdout, ["mc_triode_mv"])), cpu


BENCH_RUNS = {"amplifier": amplifier_bench, "bias": bias_bench, "follower": follower_bench,
              "cascode": cascode_bench}


def measure(setting, benches=BENCHES):
    """Figures of the benches and the CPU seconds of each run."""
    values, cpu = {}, {}
    for bench in benches:
        values_of, cpu[bench] = BENCH_RUNS[bench](setting)
        values.update(values_of)
    return values, cpu


# ------------------------------------------------------------------
# Schematic against extracted
# ------------------------------------------------------------------

def record_of(path):
    """A run's figures.json, given as the file or its folder."""
    path = Path(path)
    if path.is_dir():
        path = path / "figures.json"
    try:
        record = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    if not isinstance(record, dict) or not isinstance(record.get("figures"), dict):
        raise MeasureError(f"{path} holds no figures")
    return record


def compare(schematic, extracted):
    """Rows (figure, schematic, extracted, difference, relative change) and the largest change."""
    for key in ("kit", "corner"):
        if schematic.get(key) != extracted.get(key):
            raise MeasureError(f"the runs differ in {key}: {schematic.get(key)} and "
                               f"{extracted.get(key)}")
    first, second = schematic["figures"], extracted["figures"]
    if set(first) != set(second):
        odd = sorted(set(first) ^ set(second))
        raise MeasureError(f"the runs differ in figures: {', '.join(odd[:6])}")
    rows = []
    for name, value in first.items():
        other = second[name]
        if not all(isinstance(v, (int, float)) and math.isfinite(v) for v in (value, other)):
            raise MeasureError(f"{name} is no finite number in both runs")
        if value == 0:
            raise MeasureError(f"{name} is 0 on the schematic, so it has no relative change")
        rows.append((name, value, other, other - value, (other - value) / abs(value)))
    if not rows:
        raise MeasureError("the runs hold no figures")
    return rows, max(rows, key=lambda row: abs(row[4]))


def comparison(schematic, extracted):
    """Markdown table of two runs' figures with the relative change."""
    rows, largest = compare(schematic, extracted)
    lines = [f"{schematic['kit']} at {schematic['corner']}", "",
             "| figure | schematic | extracted | difference | change |", "|---|---|---|---|---|"]
    lines += [f"| {name} | {value:.5g} | {other:.5g} | {difference:.3g} | {change:+.2%} |"
              for name, value, other, difference, change in rows]
    lines += ["", f"largest change: {largest[0]} {largest[4]:+.2%}"]
    return "\n".join(lines)


# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Benches of the IDAC's bias, amplifier and "
                                                 "cascode on their netlists.")
    parser.add_argument("--kit")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--netlist", action="append", default=[],
                        help="file of idac_bias, idac_amplifier or idac_cascode; a block in a "
                             "later file replaces one of an earlier file")
    parser.add_argument("--bench", action="append", choices=BENCHES,
                        help="bench to run, all by default")
    parser.add_argument("--out", help="run folder, which receives figures.json")
    parser.add_argument("--config", help="sign-off configuration whose [spice] init is used")
    parser.add_argument("--compare", nargs=2, metavar=("SCHEMATIC", "EXTRACTED"),
                        help="figures.json of two runs, or their folders")
    args = parser.parse_args(argv)
    try:
        if args.compare:
            print(comparison(*map(record_of, args.compare)))
            return 0
        if not (args.kit and args.netlist and args.out):
            parser.error("a run needs --kit, --netlist and --out")
        benches = tuple(args.bench or BENCHES)
        setting = prepare(args.kit, args.corner, args.netlist, args.out, benches, args.config)
        for name, (_, path) in setting.blocks.items():
            print(f"{name} from {path}", file=sys.stderr)
        values, cpu = measure(setting, benches)
    except (MeasureError, SpiceError, KitError, OSError) as error:
        print(f"blocks: {error}", file=sys.stderr)
        return 1
    record = {"kit": setting.kit, "corner": setting.corner,
              "netlists": {name: str(path) for name, (_, path) in setting.blocks.items()},
              "figures": values, "cpu_s": cpu}
    (setting.folder / "figures.json").write_text(json.dumps(record, indent=1) + "\n")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    for bench, seconds in cpu.items():
        print(f"{bench}_cpu_s = {seconds:.3g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
