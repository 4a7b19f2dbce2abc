# ------------------------------------------------------------------
# device_match.py: extracted devices against the parameter record
# ------------------------------------------------------------------

import re
from pathlib import Path

TOLERANCE = 0.01

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
          "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class MatchError(ValueError):
    pass


def spice_number(text):
    match = re.fullmatch(r"([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not match:
        raise MatchError(f"not a number: {text!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2) or "", 1.0)


def read_devices(path, kit):
    """Device lines of an extracted netlist as (model, w um, l um), one per finger."""
    path = Path(path)
    if not path.is_file():
        raise MatchError(f"no extracted netlist at {path}")
    models = {device.model: kind for kind, device in kit.devices.items()}
    lines = []
    for raw in path.read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)

    devices = []
    for line in lines:
        words = line.split()
        if not words or words[0][0].upper() not in "XM":
            continue
        model = next((w for w in words if w in models), None)
        if model is None:
            raise MatchError(f"device of no known model: {line.strip()}")
        values = dict(w.split("=", 1) for w in words if "=" in w)
        try:
            w = round(spice_number(values["w"]) * kit.size_scale, 6)
            l = round(spice_number(values["l"]) * kit.size_scale, 6)
            count = int(spice_number(values.get("m", "1")))
        except KeyError as missing:
            raise MatchError(f"device without {missing}: {line.strip()}") from None
        devices += [(model, w, l)] * count
    return devices


def expected_devices(kit, lines):
    devices = []
    for line in lines:
        model = kit.devices[line.kind].model
        each = (model, line.w / line.fingers, line.l)
        devices += [each] * (line.fingers * line.multiplier)
    return devices


def compare(expected, extracted, tolerance=TOLERANCE):
    """Problems found, empty when count, W and L agree device by device."""
    problems = []
    if len(expected) != len(extracted):
        problems.append(f"{len(extracted)} devices extracted, {len(expected)} in the netlist")
    for want, got in zip(sorted(expected), sorted(extracted)):
        if want[0] != got[0]:
            problems.append(f"model {got[0]} where {want[0]} was drawn")
            continue
        for label, a, b in (("W", want[1], got[1]), ("L", want[2], got[2])):
            if abs(b - a) > tolerance * a:
                problems.append(f"{want[0]} {label} {b:.4g} um extracted, {a:.4g} um in the netlist")
    return problems
