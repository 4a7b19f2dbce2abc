# ------------------------------------------------------------------
# test_decoder.py: logic, devices and DC levels of the IDAC decoder
# ------------------------------------------------------------------

import re
import time
from collections import Counter
from dataclasses import replace

import pytest
from conftest import model_line, run_ngspice

from risprim.blocks.idac.decoder import (INPUTS, OUTPUTS, PORTS, GateSize, decoder, inverter,
                                         truth)
from risprim.kit import load
from risprim.netlist import spice
from risprim.primitives import DeviceLine, Primitive

KITS = ("sky130", "sg13g2")
SUPPLY = 3.3


# ------------------------------------------------------------------
# SPICE text to a flat device list
# ------------------------------------------------------------------
# The logic is read back from the SPICE text, so that the generator and
# the netlister are both in the path.

def subcircuits(text):
    """Subcircuits of a netlist as {name: (ports, [(instance, nodes, target, params)])}."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        elif raw.strip() and not raw.startswith("*"):
            lines.append(raw)
    cells, current = {}, None
    for line in lines:
        words = line.split()
        head = words[0].upper()
        if head == ".SUBCKT":
            current = cells[words[1]] = (tuple(words[2:]), [])
        elif head == ".ENDS":
            current = None
        elif current is not None and head.startswith("X"):
            params = dict(re.findall(r"(\w+)=(\S+)", line))
            nodes = re.sub(r"\w+=\S+", " ", line).split()[1:]
            if any("=" in node or "'" in node for node in nodes):
                raise AssertionError(f"unparsed parameters in: {line}")
            current[1].append((words[0], nodes[:-1], nodes[-1], params))
        else:
            raise AssertionError(f"unexpected netlist line: {line}")
    return cells


def flatten(text, kit_name, top="idac_decoder"):
    """Flat devices (name, kind, (drain, gate, source, bulk), params) of a netlist."""
    kit = load(kit_name)
    models = {kit.devices[kind].model: kind for kind in ("nmos", "pmos")}
    cells = subcircuits(text)
    devices = []

    def walk(cell, connect, prefix):
        for name, nodes, target, params in cells[cell][1]:
            nets = tuple(connect.get(node, prefix + node) for node in nodes)
            if target in models:
                devices.append((prefix + name, models[target], nets, params))
            elif target in cells:
                ports = cells[target][0]
                assert len(ports) == len(nets), f"{name} has {len(nets)} of {len(ports)} nodes"
                walk(target, dict(zip(ports, nets)), f"{prefix}{name}.")
            else:
                raise AssertionError(f"{name} instantiates an unknown cell {target}")

    walk(top, {port: port for port in cells[top][0]}, "")
    return devices


# ------------------------------------------------------------------
# Switch-level evaluation
# ------------------------------------------------------------------
# Nets joined through channels, apart from the rails, make one stage.
# A stage is evaluated once every gate it holds is known. Its output
# nets, those that touch both a PMOS and an NMOS channel, are 1 when the
# conducting PMOS devices reach VDD and 0 when the conducting NMOS
# devices reach VSS. Both or neither is an error.

class LogicError(AssertionError):
    pass


def stages(devices):
    owner = {}

    def find(net):
        while owner.setdefault(net, net) != net:
            net = owner[net]
        return net

    for _, _, (drain, _, source, _), _ in devices:
        if "VDD" not in (drain, source) and "VSS" not in (drain, source):
            owner[find(drain)] = find(source)
    groups = {}
    for device in devices:
        drain, _, source, _ = device[2]
        net = drain if drain not in ("VDD", "VSS") else source
        groups.setdefault(find(net), []).append(device)
    return list(groups.values())


def reached(stage, rail, kind, on_level, value):
    found, changed = {rail}, True
    while changed:
        changed = False
        for _, device_kind, (drain, gate, source, _), _ in stage:
            if device_kind != kind or value[gate] != on_level:
                continue
            for start, end in ((drain, source), (source, drain)):
                if start in found and end not in found:
                    found.add(end)
                    changed = True
    return found


def evaluate(devices, inputs):
    """Levels of every stage output with the inputs set."""
    value = {"VDD": 1, "VSS": 0, **inputs}
    pending = stages(devices)
    for stage in pending:
        for name, _, (drain, _, source, _), _ in stage:
            if drain in inputs or source in inputs:
                raise LogicError(f"{name} passes an input through its channel")
    while pending:
        waiting = []
        for stage in pending:
            if any(device[2][1] not in value for device in stage):
                waiting.append(stage)
                continue
            kinds = {}
            for _, kind, (drain, _, source, _), _ in stage:
                for net in (drain, source):
                    kinds.setdefault(net, set()).add(kind)
            up = reached(stage, "VDD", "pmos", 0, value)
            down = reached(stage, "VSS", "nmos", 1, value)
            for net, touching in kinds.items():
                if touching != {"nmos", "pmos"} or net in ("VDD", "VSS"):
                    continue
                if (net in up) == (net in down):
                    state = "fights" if net in up else "floats"
                    raise LogicError(f"{net} {state} at inputs {inputs}")
                value[net] = int(net in up)
        if len(waiting) == len(pending):
            stuck = sorted({device[2][1] for stage in waiting for device in stage} - set(value))
            raise LogicError(f"gates on undriven nets: {', '.join(stuck)}")
        pending = waiting
    return value


def code_inputs(code):
    return {f"D{n}": (code >> n) & 1 for n in range(8)}


def misses(primitive, kit_name="sky130"):
    """(code, output, level) of every output that differs from the truth table."""
    devices = flatten(spice(primitive), kit_name)
    found = []
    for code in range(256):
        value = evaluate(devices, code_inputs(code))
        for port, level in truth(code).items():
            if value.get(port) != level:
                found.append((code, port, value.get(port)))
    return found


# ------------------------------------------------------------------
# Truth table
# ------------------------------------------------------------------

def test_truth_by_hand():
    levels = truth(0x5A)
    assert [levels[f"F_{i}"] for i in range(15)] == [1] * 5 + [0] * 10
    assert [port for port in OUTPUTS if port.startswith("A_") and levels[port]] == ["A_5"]
    assert [levels[f"C_{j}"] for j in range(15)] == [1] * 10 + [0] * 5
    assert levels["ZERO"] == 0 and levels["ZERO_B"] == 1
    assert truth(0)["ZERO"] == 1 and truth(0)["A_0"] == 1 and truth(0)["C_0"] == 0
    top = truth(255)
    assert top["F_14"] == 1 and top["A_15"] == 1 and top["C_14"] == 1 and top["A_14"] == 0
    assert truth(16)["F_0"] == 1 and truth(15)["F_0"] == 0 and truth(15)["C_14"] == 1


@pytest.mark.parametrize("code", [-1, 256, 1.0, "3", None, True])
def test_truth_rejects_bad_code(code):
    with pytest.raises(ValueError):
        truth(code)


def test_ports_in_order():
    primitive = decoder(load("sky130"))
    assert primitive.name == "idac_decoder"
    assert primitive.ports == PORTS
    assert PORTS[:8] == tuple(f"D{n}" for n in range(8))
    assert PORTS[8:11] == ("F_0", "F_1", "F_2") and PORTS[-4:] == ("ZERO", "ZERO_B", "VDD", "VSS")
    assert len(OUTPUTS) == 48 and tuple(truth(0)) == OUTPUTS
    header = re.search(r"\.SUBCKT idac_decoder\s*\n\+ ([^\n]*)", spice(primitive))
    assert tuple(header.group(1).split()) == PORTS


# ------------------------------------------------------------------
# Switch-level logic
# ------------------------------------------------------------------

@pytest.mark.parametrize("kit_name", KITS)
def test_logic_matches_truth_table(kit_name):
    assert misses(decoder(load(kit_name)), kit_name) == []


def test_every_output_and_pin_load():
    devices = flatten(spice(decoder(load("sky130"))), "sky130")
    channels = Counter(net for _, _, (drain, _, source, _), _ in devices for net in (drain, source))
    gates = Counter(device[2][1] for device in devices)
    for port in OUTPUTS:
        assert channels[port] >= 2, f"{port} is no gate output"
    for port in INPUTS:
        assert channels[port] == 0 and gates[port] == 2, f"{port} loads"


def test_swapped_outputs_are_caught():
    primitive = decoder(load("sky130"))
    renamed = {"A_0": "A_1", "A_1": "A_0"}
    primitive.instances = [(name, gate, {port: renamed.get(net, net) for port, net in pins.items()})
                           for name, gate, pins in primitive.instances]
    found = misses(primitive)
    assert {port for _, port, _ in found} == {"A_0", "A_1"}
    assert len(found) == 2 * 32


def broken_inverter(pull_up_gate, pull_down_gate):
    kit = load("sky130")
    devices = [DeviceLine("MP0", "pmos", 2.0, 0.5, 1, ("Y", pull_up_gate, "VDD", "VDD")),
               DeviceLine("MN0", "nmos", 1.0, 0.5, 1, ("Y", pull_down_gate, "VSS", "VSS"))]
    gate = Primitive("inv_test", kit, None, ("A", "Y", "VDD", "VSS"), devices)
    return flatten(spice(gate), "sky130", top="inv_test")


def test_fight_floating_and_undriven_are_errors():
    assert evaluate(broken_inverter("A", "A"), {"A": 0})["Y"] == 1
    with pytest.raises(LogicError, match="fights"):
        evaluate(broken_inverter("A", "VDD"), {"A": 0})
    with pytest.raises(LogicError, match="floats"):
        evaluate(broken_inverter("VDD", "A"), {"A": 0})
    with pytest.raises(LogicError, match="undriven"):
        evaluate(broken_inverter("X", "X"), {"A": 0})


def test_pass_gate_is_an_error():
    devices = broken_inverter("A", "A") + [("MT", "nmos", ("Y", "VDD", "A", "VSS"), {})]
    with pytest.raises(LogicError, match="passes"):
        evaluate(devices, {"A": 1})


# ------------------------------------------------------------------
# Devices and sizes
# ------------------------------------------------------------------

SIZE_SCALE = {"sky130": 1.0, "sg13g2": 1e-6}


def number(text, kit_name):
    scaled = re.fullmatch(r"([-+0-9.eE]+)(u?)", text)
    assert scaled, f"unparsed size {text!r}"
    value = float(scaled.group(1)) * (1e-6 if scaled.group(2) else 1.0)
    return round(value / SIZE_SCALE[kit_name], 6)


@pytest.mark.parametrize("kit_name", KITS)
def test_device_count_and_sizes(kit_name):
    primitive = decoder(load(kit_name))
    devices = flatten(spice(primitive), kit_name)
    assert len(primitive.instances) == 84
    assert len(devices) == len(primitive.all_devices()) == 326
    netlisted = Counter()
    for name, kind, (_, _, _, bulk), params in devices:
        assert params.get("m", "1") == "1" and params.get("mult", "1") == "1", name
        assert bulk == ("VDD" if kind == "pmos" else "VSS"), name
        netlisted[kind, number(params["w"], kit_name), number(params["l"], kit_name)] += 1
    expected = Counter((line.kind, line.w, line.l) for line in primitive.all_devices())
    assert netlisted == expected == Counter({("nmos", 1.0, 0.5): 163, ("pmos", 2.0, 0.5): 163})


def test_gate_sizes_reach_the_netlist():
    size = GateSize(nmos_w=0.84, pmos_w=1.68, l=0.6)
    devices = flatten(spice(inverter(load("sg13g2"), size)), "sg13g2", top="inv_840_1680_600")
    sizes = {kind: (number(params["w"], "sg13g2"), number(params["l"], "sg13g2"))
             for _, kind, _, params in devices}
    assert sizes == {"nmos": (0.84, 0.6), "pmos": (1.68, 0.6)}


@pytest.mark.parametrize("field", ["nmos_w", "pmos_w", "l"])
@pytest.mark.parametrize("value", [0.0, -1.0, float("nan")])
def test_non_positive_size_is_refused(field, value):
    with pytest.raises(ValueError):
        replace(GateSize(), **{field: value})


def test_size_below_kit_minimum_is_refused():
    kit = load("sky130")
    assert inverter(kit, GateSize(nmos_w=0.42)).devices
    with pytest.raises(ValueError, match="minimum"):
        inverter(kit, GateSize(nmos_w=0.41))
    with pytest.raises(ValueError, match="minimum"):
        decoder(kit, GateSize(l=0.49))


# ------------------------------------------------------------------
# DC levels on the models
# ------------------------------------------------------------------
# One sweep of the code 0..255. Each bit source takes bit n of
# round(v(code)), so every step of the sweep is one code.

def sweep_deck(kit_name):
    bits = "\n".join(
        f"b{port} {port} 0 v={SUPPLY}*(floor((v(code)+0.5)/{2 ** n})"
        f"-2*floor((v(code)+0.5)/{2 ** (n + 1)}))" for n, port in enumerate(INPUTS))
    probes = " ".join(f"v({port})" for port in OUTPUTS)
    return f"""* idac decoder levels over every code
{model_line(kit_name)}
.temp 27
{spice(decoder(load(kit_name)))}
vsupply VDD 0 {SUPPLY}
vcode code 0 0
{bits}
xdut {' '.join(PORTS[:-1])} 0 idac_decoder
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vcode 0 255 1
wrdata levels.txt {probes}
.endc
.end
"""


def read_levels(path):
    """{output: [volts per code]} from a wrdata file of the sweep."""
    if not path.is_file():
        raise AssertionError(f"{path.name} was not written")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not rows:
        raise AssertionError(f"{path.name} is empty")
    names = [name.lower() for name in rows[0]]
    wanted = [f"v({port.lower()})" for port in OUTPUTS]
    missing = [name for name in wanted if name not in names]
    if missing:
        raise AssertionError(f"{path.name} lacks {', '.join(missing)}")
    if len(rows) != 257:
        raise AssertionError(f"{path.name} holds {len(rows) - 1} codes, not 256")
    table = []
    for row in rows[1:]:
        if len(row) != len(names):
            raise AssertionError(f"{path.name}: short row {' '.join(row)}")
        try:
            table.append([float(word) for word in row])
        except ValueError:
            raise AssertionError(f"{path.name}: unparsed row {' '.join(row)}") from None
    codes = [row[0] for row in table]
    if any(abs(code - expected) > 1e-6 for code, expected in zip(codes, range(256))):
        raise AssertionError(f"{path.name}: the sweep does not step one code at a time")
    return {port: [row[names.index(name)] for row in table] for port, name in zip(OUTPUTS, wanted)}


def level_misses(levels):
    found = []
    for code in range(256):
        for port, level in truth(code).items():
            volts = levels[port][code]
            if not (volts > 0.9 * SUPPLY if level else volts < 0.1 * SUPPLY):
                found.append((code, port, volts))
    return found


@pytest.mark.parametrize("kit_name", KITS)
def test_levels_on_models(tmp_path, kit_name):
    start = time.monotonic()
    run_ngspice(sweep_deck(kit_name), tmp_path, kit_name)
    seconds = time.monotonic() - start
    print(f"{kit_name}: 256-code sweep in {seconds:.1f} s")
    found = level_misses(read_levels(tmp_path / "levels.txt"))
    assert found == [], f"{len(found)} misses, first {found[:5]}"


# ------------------------------------------------------------------
# Level reading and limits
# ------------------------------------------------------------------

def ideal_levels():
    return {port: [SUPPLY * truth(code)[port] for code in range(256)] for port in OUTPUTS}


def write_levels(path, levels, codes=256):
    names = ["v-sweep"] + [f"v({port.lower()})" for port in levels]
    lines = [" ".join(names)]
    for code in range(codes):
        lines.append(" ".join([f"{code:g}"] + [f"{levels[port][code]:g}" for port in levels]))
    path.write_text("\n".join(lines) + "\n")


def test_level_reading_round_trip(tmp_path):
    write_levels(tmp_path / "levels.txt", ideal_levels())
    assert level_misses(read_levels(tmp_path / "levels.txt")) == []


@pytest.mark.parametrize("defect", ["missing", "empty", "column", "short", "garbled", "codes"])
def test_bad_level_file_fails(tmp_path, defect):
    path = tmp_path / "levels.txt"
    levels = ideal_levels()
    if defect == "column":
        del levels["ZERO_B"]
    if defect != "missing":
        write_levels(path, levels, codes=255 if defect == "codes" else 256)
    text = path.read_text() if path.exists() else ""
    if defect == "empty":
        path.write_text("")
    if defect == "short":
        lines = text.splitlines()
        lines[5] = lines[5].rsplit(" ", 1)[0]
        path.write_text("\n".join(lines) + "\n")
    if defect == "garbled":
        path.write_text(text.replace(" 3.3", " nan?", 1))
    with pytest.raises(AssertionError):
        read_levels(path)


@pytest.mark.parametrize("level, volts, missed", [
    (1, 0.9 * SUPPLY + 0.01, False), (1, 0.9 * SUPPLY - 0.01, True),
    (0, 0.1 * SUPPLY - 0.01, False), (0, 0.1 * SUPPLY + 0.01, True)])
def test_level_limits(level, volts, missed):
    levels = ideal_levels()
    port = "ZERO" if level else "ZERO_B"
    levels[port][0] = volts
    assert bool(level_misses(levels)) == missed
