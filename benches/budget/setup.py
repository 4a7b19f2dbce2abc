#!/usr/bin/env python3
# ------------------------------------------------------------------
# setup.py: ngspice set-up of quoted and bare IDAC netlists
# ------------------------------------------------------------------

import argparse
import contextlib
import io
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path
from unittest import mock

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

import hdl21 as h  # noqa: E402
from vlsirtools.netlist.spice import SpiceNetlister  # noqa: E402

from risprim.blocks.idac.decoder import decoder  # noqa: E402
from risprim.blocks.idac.top import idac  # noqa: E402
from risprim.cells import primitive_cells  # noqa: E402
from risprim.kit import KITS, load, pdk_root  # noqa: E402
from risprim.measure import run as bench  # noqa: E402
from risprim.measure import spice as reader  # noqa: E402
from risprim.measure.figures import MeasureError  # noqa: E402
from risprim.measure.loop import loop_figures  # noqa: E402
from risprim.measure.solutions import Point  # noqa: E402
from risprim.netlist import module, spice  # noqa: E402
from risprim.sizing.ngspice import SpiceError, configured, corner_lines, startup  # noqa: E402

FORMS     = ("quoted", "bare")
CODE      = 255         # every unit on
LOOP_CODE = 1
VDD       = 3.3
DIGITS    = 7           # significant digits on which the two supply currents must agree
DIFFUSION = ("ad", "As", "pd", "ps", "nrd", "nrs")
SAME      = 1e-14       # relative, a worked-out value against its kit expression in floats

# ngspice's own account of its time, from rusage all
PHASES = {
    "loading":   r"^Netlist loading time = (\S+)",
    "expansion": r"^Subckt and Param expansion time = (\S+)",
    "analysis":  r"^Total analysis time \(seconds\) = (\S+)",
}


class StudyError(RuntimeError):
    pass


# ------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------

def idac_primitive(kit_name):
    kit = load(kit_name)
    array = next(cell for cell in primitive_cells(kit) if cell.name == "idac_array")
    return idac(kit, array, decoder(kit))


def kit_expressions():
    """The sky130 kit's default expressions of the diffusion parameters."""
    import sky130_hdl21 as sky130

    defaults = sky130.Sky130MosParams()
    return {name: getattr(defaults, name).text for name in DIFFUSION}


def quoted_spice(primitive):
    """The stock Hdl21 text: every value quoted, sky130 diffusion as the kit's expressions."""
    package = h.to_proto(module(primitive))
    if primitive.kit.name == "sky130":
        expressions = kit_expressions()
        for cell in package.modules:
            for instance in cell.instances:
                for parameter in instance.parameters:
                    if parameter.name in expressions:
                        parameter.value.literal = expressions[parameter.name]
    buffer = io.StringIO()
    SpiceNetlister(buffer).write_package(package)
    return buffer.getvalue()


@contextlib.contextmanager
def quotes_let_through():
    """Lift the flattener's refusal of quoted values for the quoted form.

    The quoted form is the one under comparison here, and no bench
    reads it, so the refusal is patched out for its flattening alone.
    """
    with mock.patch.object(reader, "refuse_quotes", lambda name, words: None):
        yield


def texts(kit_name):
    """SPICE text of the IDAC in both forms."""
    primitive = idac_primitive(kit_name)
    return {"quoted": quoted_spice(primitive), "bare": spice(primitive)}


def flats(kit_name, cells):
    with quotes_let_through():
        quoted = reader.flatten(cells["quoted"], bench.TOP, kit_name)
    return {"quoted": quoted, "bare": reader.flatten(cells["bare"], bench.TOP, kit_name)}


def unquote(word):
    key, _, value = word.partition("=")
    return key, value.strip("'")


def worked(expression, values):
    """A kit expression at the device's w and nf."""
    return eval(expression, {"__builtins__": {}}, {"int": int, **values})


def differences(quoted, bare):
    """Where the two flat forms differ in devices, nodes, parameters or values."""
    found = []
    if quoted.ports != bare.ports:
        found.append(f"ports {quoted.ports} against {bare.ports}")
    if len(quoted.elements) != len(bare.elements):
        found.append(f"{len(quoted.elements)} elements against {len(bare.elements)}")
    expressions = kit_expressions()
    for first, second in zip(quoted.elements, bare.elements):
        if (first.name, first.nodes, first.model) != (second.name, second.nodes, second.model):
            found.append(f"{first.name} against {second.name}")
            continue
        if any("'" in word for word in second.rest):
            found.append(f"{second.name} carries a quote in its bare form")
        pairs = [unquote(word) for word in first.rest]
        values = dict(unquote(word) for word in second.rest)
        if [key for key, _ in pairs] != list(values):
            found.append(f"{first.name}: parameters {[key for key, _ in pairs]} against "
                         f"{list(values)}")
            continue
        for key, value in pairs:
            if key in expressions and value == expressions[key]:
                expected = worked(value, {name: float(values[name]) for name in ("w", "nf")})
                if not math.isclose(float(values[key]), expected, rel_tol=SAME):
                    found.append(f"{first.name}: {key}={values[key]} against {expected!r}")
            elif value != values[key]:
                found.append(f"{first.name}: {key}='{value}' against {values[key]}")
    return found


# ------------------------------------------------------------------
# Agreement
# ------------------------------------------------------------------

def agree(first, second, digits=DIGITS):
    """True when two finite values agree to digits significant digits."""
    if not (math.isfinite(first) and math.isfinite(second)):
        return False
    scale = max(abs(first), abs(second))
    if scale == 0:
        return True
    half_step = 0.5 * 10 ** (math.floor(math.log10(scale)) - digits + 1)
    return abs(first - second) <= half_step


# ------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------
# Every run reads the start-up lines that signoff writes for the kit,
# with the configuration's [spice] init, so that both forms run as
# signoff runs them.

def start_up(kit_name, folder):
    try:
        lines = configured(ROOT / "signoff" / f"idac_{kit_name}.toml")
    except SpiceError as error:
        raise StudyError(str(error)) from None
    startup(kit_name, folder, lines)


def environment():
    return dict(os.environ, PDK_ROOT=str(pdk_root()), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")


def setup_deck(kit_name, form, flat):
    return "\n".join([f"* IDAC set-up, {form} form, code {CODE}",
                      corner_lines(kit_name, "tt"),
                      f".param vdd={VDD:g}",
                      f".include {bench.FLAT}.spice",
                      bench.OPTIONS,
                      *bench.drive(flat, CODE, VDD),
                      ".control",
                      "op",
                      "let supply = -i(vdd)",
                      "print supply",
                      "rusage all",
                      ".endc",
                      ".end",
                      ""])


def timed_run(folder):
    """CPU seconds, wall seconds and output of one batch ngspice run of deck.sp."""
    start = time.monotonic()
    with open(folder / "ngspice.log", "w") as log:
        try:
            process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log,
                                       stderr=subprocess.STDOUT, env=environment())
        except FileNotFoundError:
            raise StudyError("ngspice is not installed") from None
        _, status, usage = os.wait4(process.pid, 0)
    wall = time.monotonic() - start
    process.returncode = os.waitstatus_to_exitcode(status)
    output = (folder / "ngspice.log").read_text()
    if process.returncode != 0:
        raise StudyError(f"ngspice failed with code {process.returncode} in {folder}:\n"
                         + output[-2000:])
    for failure in bench.FAILURES:
        if failure in output.lower():
            raise StudyError(f"ngspice reports '{failure}' in {folder}")
    return usage.ru_utime + usage.ru_stime, wall, output


def phases(output):
    """Seconds of each of ngspice's phases in PHASES."""
    found = {}
    for name, pattern in PHASES.items():
        matches = re.findall(pattern, output, re.MULTILINE)
        if len(matches) != 1:
            raise StudyError(f"ngspice printed {len(matches)} lines of its {name} time, not one")
        try:
            found[name] = float(matches[0])
        except ValueError:
            raise StudyError(f"{name} time {matches[0]} is no number") from None
    return found


def setup_run(kit_name, form, flat, folder):
    folder.mkdir(parents=True, exist_ok=True)
    start_up(kit_name, folder)
    (folder / f"{bench.FLAT}.spice").write_text(
        f"* {bench.FLAT}, {form} form, written by benches/budget/setup.py\n" + flat.text(bench.FLAT))
    (folder / "deck.sp").write_text(setup_deck(kit_name, form, flat))
    cpu, wall, output = timed_run(folder)
    try:
        supply = bench.printed(output, ["supply"])["supply"]
    except MeasureError as error:
        raise StudyError(f"{folder}: {error}") from None
    return {"cpu": cpu, "wall": wall, "supply": supply, **phases(output)}


def loop_run(kit_name, form, cells, folder):
    """Loop figures at LOOP_CODE of one form, through the signoff bench's own code."""
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = folder / "header.spice", folder / "idac.spice"
    header.write_text(f"{corner_lines(kit_name, 'tt')}\n.param vdd={VDD:g}\n")
    netlist.write_text(cells[form])
    start_up(kit_name, folder)
    setting = bench.Setting(header.resolve(), netlist.resolve(), folder.resolve(), VDD)
    guard = quotes_let_through() if form == "quoted" else contextlib.nullcontext()
    try:
        with guard:
            return loop_figures(setting, points=(Point(LOOP_CODE),))
    except MeasureError as error:
        raise StudyError(f"{form} loop: {error}") from None


# ------------------------------------------------------------------
# Report
# ------------------------------------------------------------------

def setup_report(kit_name, folder):
    cells = texts(kit_name)
    flat = flats(kit_name, cells)
    found = differences(flat["quoted"], flat["bare"])
    if found:
        raise StudyError("the two forms differ: " + "; ".join(found[:6]))
    devices = len(flat["bare"].devices())
    print(f"{kit_name}: {devices} MOS devices, {len(flat['bare'].elements)} elements, "
          f"one thread, code {CODE}")

    results = {form: setup_run(kit_name, form, flat[form], folder / form) for form in FORMS}
    print(f"{'form':8} {'CPU s':>8} {'wall s':>8} {'load s':>8} {'expand s':>9} "
          f"{'op s':>8} {'supply A':>18}")
    for form in FORMS:
        result = results[form]
        print(f"{form:8} {result['cpu']:8.2f} {result['wall']:8.2f} {result['loading']:8.2f} "
              f"{result['expansion']:9.2f} {result['analysis']:8.2f} {result['supply']:18.10e}")
    print(f"ratio quoted/bare CPU: {results['quoted']['cpu'] / results['bare']['cpu']:.1f}")

    if not agree(results["quoted"]["supply"], results["bare"]["supply"]):
        raise StudyError(f"supply currents {results['quoted']['supply']!r} and "
                         f"{results['bare']['supply']!r} differ within {DIGITS} digits")
    print(f"supply currents agree to {DIGITS} digits")


def loop_report(kit_name, folder):
    cells = texts(kit_name)
    results = {form: loop_run(kit_name, form, cells, folder / f"loop_{form}") for form in FORMS}
    print(f"{kit_name}: loop gain at code {LOOP_CODE}, tt, {VDD:g} V")
    print(f"{'form':8} {'pm_deg':>12} {'dc_gain_db':>12} {'ugb_mhz':>12}")
    for form in FORMS:
        values = results[form]
        print(f"{form:8} {values['pm_deg']:12.6f} {values['dc_gain_db']:12.6f} "
              f"{values['ugb_mhz']:12.6f}")
    for name in ("pm_deg", "dc_gain_db"):
        print(f"{name} bare - quoted: {results['bare'][name] - results['quoted'][name]:.3g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="ngspice set-up of quoted and bare IDAC netlists.")
    parser.add_argument("--kit", required=True, choices=KITS)
    parser.add_argument("--loop", action="store_true",
                        help=f"also compare the loop figures at code {LOOP_CODE}")
    parser.add_argument("folder", type=Path, help="run folder")
    arguments = parser.parse_args(argv)
    folder = arguments.folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        setup_report(arguments.kit, folder)
        if arguments.loop:
            loop_report(arguments.kit, folder)
    except (StudyError, MeasureError, OSError) as error:
        print(f"setup: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
