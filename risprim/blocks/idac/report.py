# ------------------------------------------------------------------
# report.py: IDAC operating points per device and corner
# ------------------------------------------------------------------

import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from risprim.blocks.idac.decoder import decoder
from risprim.blocks.idac.params import BIASES, CHOSEN_BIAS, design
from risprim.blocks.idac.top import idac
from risprim.kit import load
from risprim.netlist import spice
from risprim.primitives.placer import unit_array
from risprim.sizing.ngspice import CORNERS, SpiceError, corner_lines, inner, run

VDD = {"tt": 3.3, "ss_hot_low": 3.0, "ff_cold_high": 3.6}
OUTPUTS = (0.5, 1.65)
CODE = 255
QUANTITIES = {"sky130": ("id", "gm", "vds", "vdsat"), "sg13g2": ("ids", "gm", "vds", "vdsat")}


class ReportError(RuntimeError):
    pass


def devices(primitive, path=""):
    """(instance path as ngspice names it, DeviceLine) of every device below a primitive."""
    found = [(f"{path}x{line.name}".lower(), line) for line in primitive.devices]
    for name, sub, _ in primitive.instances:
        found += devices(sub, f"{path}x{name}.".lower())
    return found


def deck(kit, netlist, corner, vout, listed):
    vdd = VDD[corner]
    bits = "\n".join(f"vd{bit} d{bit} 0 {vdd if CODE >> bit & 1 else 0}" for bit in range(8))
    lines = []
    for number, (path, line) in enumerate(listed):
        for quantity in QUANTITIES[kit.name]:
            name = inner(kit.name, line.kind, f"dut.{path}", quantity)
            lines.append(f"let q{number}_{quantity} = {name}")
            lines.append(f'echo "q{number} {quantity} = $&q{number}_{quantity}"')
    controls = "\n".join(lines)
    return f"""* IDAC operating points, code {CODE}, output at {vout} V
{corner_lines(kit.name, corner)}
.include {netlist}
vdd vdd 0 {vdd}
iref 0 iref dc 2u
vout out 0 {vout}
{bits}
xdut vdd 0 iref out d0 d1 d2 d3 d4 d5 d6 d7 idac
.options klu
.control
set num_threads=1
op
{controls}
.endc
.end
"""


def parse(text, count, quantities):
    values = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 4 and words[0].startswith("q") and words[2] == "=":
            try:
                values[(int(words[0][1:]), words[1])] = float(words[3])
            except ValueError:
                raise ReportError(f"unparsed value in {line!r}") from None
    missing = [(n, q) for n in range(count) for q in quantities if (n, q) not in values]
    if missing:
        raise ReportError(f"{len(missing)} device quantities were not printed, "
                          f"the first {missing[0]}")
    return values


def rows(listed, values, quantities):
    current, gm, vds, vdsat = quantities
    table = []
    for number, (path, line) in enumerate(listed):
        drain = abs(values[(number, current)])
        gm_id = values[(number, gm)] / drain if drain > 0 else math.nan
        margin = abs(values[(number, vds)]) - abs(values[(number, vdsat)])
        table.append((path, line.kind, line.w, line.l, line.fingers * line.multiplier,
                      drain, gm_id, margin))
    return table


def measure(kit_name, folder, bias=CHOSEN_BIAS):
    kit = load(kit_name)
    top = idac(kit, unit_array(kit).primitive, decoder(kit), design(kit, bias))
    listed = devices(top)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "idac.spice"
    netlist.write_text(spice(top))
    quantities = QUANTITIES[kit_name]

    def one(case):
        corner, vout = case
        text = run(deck(kit, netlist.resolve(), corner, vout, listed),
                   folder / f"{corner}_{vout:g}", kit_name)
        return case, rows(listed, parse(text, len(listed), quantities), quantities)

    cases = [(corner, vout) for corner in CORNERS for vout in OUTPUTS]
    with ThreadPoolExecutor(max_workers=2) as pool:
        return dict(pool.map(one, cases))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Operating point of every IDAC device.")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--out", default="build/report", help="run folder")
    parser.add_argument("--bias", default=CHOSEN_BIAS, choices=list(BIASES))
    args = parser.parse_args(argv)
    try:
        results = measure(args.kit, Path(args.out) / args.kit, args.bias)
    except (SpiceError, ReportError) as error:
        print(f"report: {error}", file=sys.stderr)
        return 1
    print(f"# {args.kit}, code {CODE}; ID in uA, gm/ID in 1/V, VDS - VDSAT in mV")
    print(f"{'corner':13s} {'vout':>5s} {'device':32s} {'kind':4s} {'W':>7s} {'L':>6s} {'m':>4s} "
          f"{'ID':>9s} {'gm/ID':>6s} {'margin':>7s}")
    for (corner, vout), table in results.items():
        for path, kind, w, l, count, drain, gm_id, margin in table:
            print(f"{corner:13s} {vout:5.2f} {path:32s} {kind:4s} {w:7.3f} {l:6.2f} {count:4d} "
                  f"{drain * 1e6:9.4f} {gm_id:6.2f} {margin * 1e3:7.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
