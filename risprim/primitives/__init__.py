# ------------------------------------------------------------------
# __init__.py: layout primitives with their netlists
# ------------------------------------------------------------------

from dataclasses import dataclass, field


@dataclass(frozen=True)
class DeviceLine:
    """One device as the netlist writes it."""
    name: str
    kind: str           # "nmos" or "pmos"
    w: float            # total width, um
    l: float
    fingers: int
    nets: tuple         # drain, gate, source, bulk
    multiplier: int = 1


@dataclass
class Primitive:
    name: str
    kit: object
    canvas: object
    ports: tuple        # port order of the subcircuit
    devices: list = field(default_factory=list)
    instances: list = field(default_factory=list)   # (name, Primitive, {port: net})

    @property
    def cell(self):
        return self.canvas.cell

    def all_devices(self):
        """Device lines of the primitive and of every subcell instance, flattened."""
        lines = list(self.devices)
        for _, sub, _ in self.instances:
            lines += sub.all_devices()
        return lines
