# ------------------------------------------------------------------
# supply.py: IDAC supply current and bias headroom
# ------------------------------------------------------------------

from risprim.checks.wiring_order import BIAS, SITES, TIED, index_of
from risprim.measure.figures import MeasureError
from risprim.measure.run import (IREF, SEEDED_OPTIONS, counted, deck, drive, prepare, printed,
                                 seeded, simulate, solve_at, voltage)
from risprim.measure.solutions import POINTS
from risprim.measure.spice import net, same
from risprim.measure.units import array_of, tied_end
from risprim.sizing.ngspice import inner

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
    points = POINTS["supply"]
    start_ = seeded(setting, flat, kit_name, points)

    control = []
    for index, point in enumerate(points):
        control += solve_at(start_, index, point, setting.vdd)
        control += ["op", "rusage totiter", f"let supply{point.code} = -i(vdd)",
                    f"print supply{point.code}"]
    for number, device in enumerate(devices):
        tied = tied_end(device)
        drain, source = device.nodes[2 - tied], device.nodes[tied]
        control += [f"let vds{number} = {voltage(flat, drain)} - {voltage(flat, source)}",
                    f"let vdsat{number} = {inner(kit_name, 'nmos', f'dut.{device.name}', 'vdsat')}",
                    f"print vds{number} vdsat{number}"]
    text = deck(setting, flat, "supply current at codes 0 and 255, headroom at 255",
                drive(flat, 0, setting.vdd) + start_.lines, control, options=SEEDED_OPTIONS)
    stdout = simulate(text, setting.folder, kit_name, merged=True)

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
        **counted(stdout, points),
    }
