# ------------------------------------------------------------------
# matching.py: unit current mismatch of the array's MS, and its headroom
# ------------------------------------------------------------------

import argparse
import math
import re
import statistics
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from risprim.kit import Kit, load
from risprim.sizing.gmid import operating_point
from risprim.sizing.ngspice import (SpiceError, corner_lines, device_line, inner, model_lines,
                                    run)

UNIT_CURRENT = 0.5e-6   # A
UNIT_VDS = 0.45         # V, MS's drain in the tt runs
X_VOLTAGE = 0.45        # V, the switched node X of the margin run
SWITCH_GATE = 3.0       # V, VDD on the gates of MWA and MWC
SIGMA_LIMIT = 1.5       # %, unit current mismatch
MARGIN_LIMIT = 0.050    # V, MS's VDS - VDSAT at ss_hot_low
SAMPLES = 200
SEED = 1


class MatchingError(ValueError):
    pass


def kit_of(kit):
    return kit if isinstance(kit, Kit) else load(kit)


def unit_gm_id(kit):
    """MS's gm/ID (1/V) at 0.5 uA, tt, VDS = 0.45 V, from the tables."""
    kit = kit_of(kit)
    point = operating_point(kit.name, "nmos", "tt", UNIT_CURRENT, kit.unit["source_w"],
                            kit.unit["source_l"], UNIT_VDS)
    return point.gm_id


# ------------------------------------------------------------------
# Figures and limits
# ------------------------------------------------------------------

def _number(value, name):
    if not isinstance(value, (int, float)) or math.isnan(value):
        raise MatchingError(f"{name} of {value!r} is not a number")
    return value


def pelgrom_pct(kit, gm_id, device="nmos"):
    """Hand figure of the unit mismatch in % for MS's W and L."""
    kit = kit_of(kit)
    a_vt, a_beta = kit.mismatch[device]
    area = kit.unit["source_w"] * kit.unit["source_l"]
    return math.hypot(gm_id * a_vt * 1e-3, a_beta * 1e-2) / math.sqrt(area) * 100


def spread(currents):
    """Mean and sample standard deviation in % of the mean; at least two currents."""
    currents = list(currents)
    if len(currents) < 2:
        raise MatchingError(f"{len(currents)} samples give no spread: at least 2 are needed")
    for value in currents:
        _number(value, "a current")
    mean = statistics.fmean(currents)
    if mean <= 0:
        raise MatchingError(f"mean current of {mean} A is not positive")
    return mean, statistics.stdev(currents) / mean * 100


def sigma_meets(sigma_pct, limit=SIGMA_LIMIT):
    return _number(sigma_pct, "sigma") <= limit


def margin_meets(margin, limit=MARGIN_LIMIT):
    return _number(margin, "margin") >= limit


# ------------------------------------------------------------------
# Decks and their output
# ------------------------------------------------------------------

def _ms(kit, name, drain, gate):
    return device_line(kit.name, "nmos", name, drain, gate, "0", "0",
                       kit.unit["source_w"], kit.unit["source_l"])


def nominal_deck(kit):
    return f"""* VGS of MS at 0.5 uA, nominal tt
{corner_lines(kit.name, "tt")}
vd d 0 {UNIT_VDS:g}
vg g 0 0.8
{_ms(kit, "ms", "d", "g")}
.control
dc vg 0.2 2.0 1e-3
let id = -i(vd)
meas dc vgs_at find v(g) when id={UNIT_CURRENT:g}
.endc
.end
"""


def margin_deck(kit):
    switch = {"w": kit.unit["switch_w"], "l": kit.unit["switch_l"]}

    def mw(name, drain, source):
        return device_line(kit.name, "nmos", name, drain, "vdd", source, "0",
                           switch["w"], switch["l"])
    vdsat = inner(kit.name, "nmos", "ms", "vdsat")
    return f"""* MS under MWC and MWA from X = {X_VOLTAGE:g} V, ss_hot_low
{corner_lines(kit.name, "ss_hot_low")}
vx x 0 {X_VOLTAGE:g}
vdd vdd 0 {SWITCH_GATE:g}
vg g 0 0.8
{mw("mwa", "x", "m")}
{mw("mwc", "m", "n0")}
{_ms(kit, "ms", "n0", "g")}
.control
dc vg 0.2 2.0 1e-3
let id = -i(vx)
meas dc vgs_at find v(g) when id={UNIT_CURRENT:g}
alter vg dc=$&vgs_at
op
let margin_id = i(vx)
let margin_vds = v(n0)
let margin_vdsat = {vdsat}
print margin_id margin_vds margin_vdsat
.endc
.end
"""


def mismatch_deck(kit, vgs, samples, seed):
    if samples < 2:
        raise MatchingError(f"{samples} samples give no spread: at least 2 are needed")
    copies = "\n".join(f"vd{k} d{k} 0 {UNIT_VDS:g}\n" + _ms(kit, f"ms{k}", f"d{k}", "g")
                       for k in range(1, samples + 1))
    prints = "\n".join(f"print i(vd{k})" for k in range(1, samples + 1))
    return f"""* {samples} copies of MS, each with its own mismatch
{model_lines(kit.name, "mismatch")}
.temp 27
.options seed={seed}
vg g 0 {vgs:.6f}
{copies}
.control
set numdgt=10
op
{prints}
.endc
.end
"""


def _value(text, name):
    found = re.findall(rf"^\s*{name}\s*=\s*(\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise MatchingError(f"ngspice printed {len(found)} values of {name}")
    try:
        value = float(found[0])
    except ValueError:
        raise MatchingError(f"ngspice printed {name} = {found[0]!r}") from None
    if not math.isfinite(value):
        raise MatchingError(f"ngspice printed {name} = {found[0]!r}")
    return value


def parse_currents(text, samples):
    """The drain current (A) of every copy, from lines `i(vdK) = value`."""
    found = {}
    for index, value in re.findall(r"^\s*i\(vd(\d+)\)\s*=\s*(\S+)\s*$", text, re.M):
        try:
            current = -float(value)
        except ValueError:
            raise MatchingError(f"ngspice printed i(vd{index}) = {value!r}") from None
        if not math.isfinite(current) or current <= 0:
            raise MatchingError(f"copy {index} carries {current} A")
        found[int(index)] = current
    if sorted(found) != list(range(1, samples + 1)):
        raise MatchingError(f"ngspice printed {len(found)} of {samples} currents")
    return [found[k] for k in range(1, samples + 1)]


# ------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------

def nominal_vgs(kit, folder):
    return _value(run(nominal_deck(kit), folder, kit.name), "vgs_at")


def headroom(kit, folder):
    """VGS, current, VDS and VDSAT of MS under its switches at ss_hot_low."""
    text = run(margin_deck(kit), folder, kit.name)
    current = -_value(text, "margin_id")
    if abs(current / UNIT_CURRENT - 1) > 0.01:
        raise MatchingError(f"MS carried {current:.4g} A in the margin run, not 0.5 uA")
    return {"vgs": _value(text, "vgs_at"), "current": current,
            "vds": _value(text, "margin_vds"), "vdsat": abs(_value(text, "margin_vdsat"))}


def monte_carlo(kit, vgs, samples, seed, folder):
    text = run(mismatch_deck(kit, vgs, samples, seed), folder, kit.name)
    return parse_currents(text, samples)


def study(kit, samples=SAMPLES, seed=SEED, folder=None):
    """Every figure of the unit: sigma, mean, hand figure and headroom."""
    kit = kit_of(kit)
    with tempfile.TemporaryDirectory(prefix=f"matching_{kit.name}_") as scratch:
        base = Path(folder or scratch)
        with ThreadPoolExecutor(max_workers=2) as pool:
            nominal = pool.submit(nominal_vgs, kit, base / "nominal")
            margin = pool.submit(headroom, kit, base / "margin")
            vgs = nominal.result()
            currents = monte_carlo(kit, vgs, samples, seed, base / "mismatch")
            room = margin.result()
    mean, sigma = spread(currents)
    gm_id = unit_gm_id(kit)
    hand = pelgrom_pct(kit, gm_id)
    return {"kit": kit.name, "samples": samples, "seed": seed, "vgs": vgs, "mean": mean,
            "sigma_pct": sigma, "gm_id": gm_id, "pelgrom_pct": hand, "ratio": sigma / hand,
            "margin": room["vds"] - room["vdsat"], **{f"ss_{k}": v for k, v in room.items()}}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Unit current mismatch of the array's MS.")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--seed", type=int, default=SEED)
    args = parser.parse_args(argv)
    kit = load(args.kit)
    start = time.monotonic()
    try:
        f = study(kit, args.samples, args.seed)
    except (SpiceError, MatchingError) as error:
        print(f"{args.kit}: matching run failed: {error}")
        return 1
    w, l = kit.unit["source_w"], kit.unit["source_l"]
    a_vt, a_beta = kit.mismatch["nmos"]
    sigma_ok, margin_ok = sigma_meets(f["sigma_pct"]), margin_meets(f["margin"])
    print(f"unit_sigma_pct = {f['sigma_pct']:.4f}")
    print(f"{kit.name}: MS {w:g}/{l:g} um at VGS = {f['vgs']:.4f} V, VDS = {UNIT_VDS:g} V, tt, "
          f"{f['samples']} samples, seed {f['seed']}")
    print(f"mean current = {f['mean'] * 1e6:.4f} uA")
    print(f"pelgrom_sigma_pct = {f['pelgrom_pct']:.4f} (gm/ID {f['gm_id']:.3f} /V from the tt "
          f"table, A_VT {a_vt:g} mV um, A_beta {a_beta:g} % um)")
    print(f"ratio = {f['ratio']:.3f} (simulated / hand)")
    print(f"ss_hot_low: VGS = {f['ss_vgs']:.4f} V for {f['ss_current'] * 1e6:.4f} uA, "
          f"VDS = {f['ss_vds']:.4f} V, VDSAT = {f['ss_vdsat']:.4f} V")
    print(f"vds_margin_v = {f['margin']:.4f}")
    print(f"{kit.name}: sigma {f['sigma_pct']:.3f} % "
          f"{'meets' if sigma_ok else 'exceeds'} {SIGMA_LIMIT} %, margin "
          f"{f['margin'] * 1e3:.1f} mV {'meets' if margin_ok else 'is under'} "
          f"{MARGIN_LIMIT * 1e3:.0f} mV ({time.monotonic() - start:.1f} s)")
    return 0 if sigma_ok and margin_ok else 1


if __name__ == "__main__":
    sys.exit(main())
