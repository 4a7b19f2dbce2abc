# ------------------------------------------------------------------
# bias_study.py: VBN drivers compared on the code step
# ------------------------------------------------------------------

import argparse
import json
import os
import sys
import tomllib
from pathlib import Path

from risprim.blocks.idac.decoder import decoder
from risprim.blocks.idac.params import BIASES, design
from risprim.blocks.idac.top import idac
from risprim.checks.wiring_order import BIAS
from risprim.kit import load
from risprim.measure import figures
from risprim.measure.codes import codes_figures
from risprim.measure.figures import MeasureError
from risprim.measure.run import Setting, alter, deck, drive, prepare, printed, simulate
from risprim.measure.spice import same
from risprim.measure.step import STEP_EDGE, step_figures, step_record, step_run
from risprim.measure.supply import supply_figures
from risprim.measure.trust import CORNER_SUPPLIES, with_array
from risprim.netlist import spice
from risprim.primitives.placer import unit_array
from risprim.sizing.ngspice import (CONFIGURATIONS, SpiceError, configured, corner_lines, inner,
                                    startup)

STEP_TIMEOUT = 3000     # s of one step run on the RC array


def row_limit(name, kit_name="sky130"):
    """The max of a row of the IDAC's locked limits."""
    path = CONFIGURATIONS / f"idac_{kit_name}.limits.toml"
    rows = [row for row in tomllib.loads(path.read_text()).get("spec", []) if row["name"] == name]
    if len(rows) != 1 or "max" not in rows[0]:
        raise MeasureError(f"{path} holds no single row {name} with a max")
    return float(rows[0]["max"])


SETTLING_LIMIT = row_limit("settling")      # us
OVERHEAD_LIMIT = row_limit("overhead")      # uA


# ------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------

def netlist(kit_name, bias, folder, array=None):
    """The IDAC with the given bias, its idac_array taken from array when given."""
    kit = load(kit_name)
    top = idac(kit, unit_array(kit).primitive, decoder(kit), design(kit, bias))
    path = Path(folder) / f"idac_{bias}.spice"
    path.write_text(spice(top))
    if array:
        path.write_text(with_array(path, array))
    return path


# ------------------------------------------------------------------
# Step
# ------------------------------------------------------------------

def step_study(setting, kit_name):
    """The step bench's figures, with full scale and VBN's fitted time constant."""
    step_run(setting, timeout=STEP_TIMEOUT)
    record = step_record(setting.folder)
    values = step_figures(setting.folder, record)
    (times, _, _, bias), (current, _, final_bias) = record
    values["vbn_tau_us"] = figures.recovery(times, bias, final_bias, STEP_EDGE)
    values["full_scale_ua"] = current * 1e6
    return values


# ------------------------------------------------------------------
# Hand figure of VBN's recovery
# ------------------------------------------------------------------
# At code 255 the gates on VBN are charged through the conductance of
# what drives it: the reference's MS devices, or the follower's M1.

BODY_GM = {"sky130": "gmbs", "sg13g2": "gmb"}

def drivers(flat):
    """(device, quantities) of what holds VBN: the reference, or the follower."""
    bias = [device for device in flat.devices() if device.name.lower().startswith("xbias.")]
    follower = [device for device in bias if same(device.source, BIAS)]
    if follower:
        return [(device, ("gm", "body")) for device in follower]
    reference = [device for device in bias if same(device.gate, BIAS)
                 and device.name.lower().endswith(".xmsr")]
    if not reference:
        raise MeasureError(f"no device of the bias drives {BIAS}")
    return [(device, ("gm",)) for device in reference]


def hand_recovery(setting):
    """Gate capacitance on VBN over the conductance that drives it, at code 255."""
    flat, kit_name = prepare(setting)
    gates = [device for device in flat.devices() if same(device.gate, BIAS)]
    driving = drivers(flat)
    control = list(alter(255, setting.vdd)) + ["op"]
    names = []
    for number, device in enumerate(gates):
        control.append(f"let c{number} = {inner(kit_name, 'nmos', f'dut.{device.name}', 'cgg')}")
        names.append(f"c{number}")
    for number, (device, quantities) in enumerate(driving):
        terms = [inner(kit_name, "nmos", f"dut.{device.name}",
                       BODY_GM[kit_name] if quantity == "body" else quantity)
                 for quantity in quantities]
        control.append(f"let g{number} = {' + '.join(terms)}")
        names.append(f"g{number}")
    control += [f"print {name}" for name in names]
    text = deck(setting, flat, "gate capacitance and conductance on VBN at code 255",
                drive(flat, 0, setting.vdd), control)
    values = printed(simulate(text, setting.folder, kit_name), names)
    capacitance = sum(values[f"c{number}"] for number in range(len(gates)))
    conductance = sum(values[f"g{number}"] for number in range(len(driving)))
    if not capacitance > 0 or not conductance > 0:
        raise MeasureError(f"VBN holds {capacitance:.3g} F over {conductance:.3g} S")
    return {"vbn_capacitance_pf": capacitance * 1e12, "vbn_conductance_us": conductance * 1e6,
            "vbn_tau_hand_us": capacitance / conductance * 1e6}


# ------------------------------------------------------------------
# Study
# ------------------------------------------------------------------

def margins(values):
    """Room left on the settling and overhead rows, as shares of their limits."""
    return {"settling_margin": 1 - values["settle_us"] / SETTLING_LIMIT,
            "overhead_margin": 1 - values["overhead_ua"] / OVERHEAD_LIMIT}


def choose(results):
    """The bias whose smaller margin, over every corner and kit, is the larger."""
    if not results:
        raise MeasureError("no bias was measured")
    least = {}
    for bias, rows in results.items():
        if not rows:
            raise MeasureError(f"bias {bias} has no figures")
        least[bias] = min(min(margins(values).values()) for values in rows)
    return max(least, key=least.get), least


def study(kit_name, bias, corner, folder, array=None, config=None, kinds=("step", "supply")):
    """Figures of the given kinds of run (step, supply, hand, codes) for one bias and corner."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vdd = CORNER_SUPPLIES[corner]
    header = folder / "header.spice"
    header.write_text(f"* {corner}\n{corner_lines(kit_name, corner)}\n.param vdd={vdd:g}\n")
    path = netlist(kit_name, bias, folder, array)
    measures = {"step": lambda setting: step_study(setting, kit_name), "supply": supply_figures,
                "hand": hand_recovery, "codes": codes_figures}
    values = {}
    for kind in kinds:
        run_folder = folder / kind
        run_folder.mkdir(exist_ok=True)
        startup(kit_name, run_folder,
                configured(config or CONFIGURATIONS / f"idac_{kit_name}.toml"))
        os.environ["SPICE_USERINIT_DIR"] = str(run_folder.resolve())
        before = os.times()
        values.update(measures[kind](Setting(header.resolve(), path.resolve(), run_folder, vdd)))
        after = os.times()
        values[f"{kind}_cpu_s"] = (after.children_user + after.children_system
                                   - before.children_user - before.children_system)
    return values


COLUMNS = ("settle_us", "vbn_jump_mv", "vbn_tau_us", "overhead_ua", "full_scale_ua", "inl_lsb")
CORNERS = ("tt", "ss_hot_low", "ff_cold_high")


def summary(folder):
    """Markdown table of every figures.json below folder, and the bias it chooses."""
    records = [json.loads(path.read_text()) for path in sorted(Path(folder).glob("*/figures.json"))]
    if not records:
        raise MeasureError(f"no figures.json below {folder}")
    codes = {}
    for path in sorted(Path(folder).glob("*/codes.json")):
        record = json.loads(path.read_text())
        codes[record["kit"], record["bias"], record["corner"]] = record
    for record in records:
        bench = codes.get((record["kit"], record["bias"], record["corner"]))
        if bench:
            record.update({name: value for name, value in bench.items()
                           if name.endswith("_lsb") or name.endswith("_cpu_s")})
            record["codes_array"] = bench["array"]
    order = {name: number for number, name in enumerate(BIASES)}
    records.sort(key=lambda record: (record["kit"], order[record["bias"]],
                                     CORNERS.index(record["corner"])))
    lines = ["| kit | bias | corner | " + " | ".join(COLUMNS) + " |",
             "|---" * (len(COLUMNS) + 3) + "|"]
    results = {}
    for record in records:
        cells = [f"{record[name]:.4g}" if name in record else "" for name in COLUMNS]
        if record.get("codes_array", record["array"]) != record["array"]:
            cells[COLUMNS.index("inl_lsb")] += f" ({record['codes_array']})"
        lines.append(f"| {record['kit']} | {record['bias']} | {record['corner']} | "
                     + " | ".join(cells) + " |")
        results.setdefault(record["bias"], []).append(record)
    kits = {record["kit"] for record in records}
    for bias, rows in results.items():
        held = sorted((row["kit"], row["corner"]) for row in rows)
        if held != sorted((kit, corner) for kit in kits for corner in CORNERS):
            raise MeasureError(f"bias {bias} is not measured at every corner of "
                               f"{', '.join(sorted(kits))} once")
    chosen, least = choose(results)
    lines.append("")
    lines += [f"{bias}: smaller margin {value:.1%}" for bias, value in least.items()]
    lines.append(f"chosen: {chosen}")
    return "\n".join(lines)


def main(argv=None):
    if argv is None:
        argv = sys.argv[1:]
    if argv[:1] == ["--table"]:
        try:
            print(summary(argv[1] if len(argv) > 1 else "."))
        except (MeasureError, KeyError, ValueError, OSError) as error:
            print(f"bias study: {error}", file=sys.stderr)
            return 1
        return 0
    parser = argparse.ArgumentParser(description="VBN drivers compared on the code step.")
    parser.add_argument("folder", help="run folder")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--bias", required=True, choices=list(BIASES))
    parser.add_argument("--corner", default="tt", choices=list(CORNER_SUPPLIES))
    parser.add_argument("--array", help="netlist of an extracted idac_array to use instead")
    parser.add_argument("--config", help="sign-off configuration whose [spice] init is added")
    parser.add_argument("--codes", action="store_true",
                        help="the codes bench alone, into codes.json")
    parser.add_argument("--hand", action="store_true", help="the hand figure of VBN's recovery")
    args = parser.parse_args(argv)
    kinds = ("codes",) if args.codes else ("step", "supply") + (("hand",) if args.hand else ())
    try:
        values = study(args.kit, args.bias, args.corner, args.folder, args.array, args.config,
                       kinds)
    except (MeasureError, SpiceError, OSError) as error:
        print(f"{args.kit} {args.bias} {args.corner}: {error}", file=sys.stderr)
        return 1
    record = {"kit": args.kit, "bias": args.bias, "corner": args.corner,
              "array": "rc" if args.array else "schematic", **values}
    name = "codes.json" if args.codes else "figures.json"
    (Path(args.folder) / name).write_text(json.dumps(record, indent=1) + "\n")
    print(f"{args.kit} {args.bias} {args.corner}: "
          + ", ".join(f"{name} = {value:.6g}" for name, value in values.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
