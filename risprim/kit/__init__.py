# ------------------------------------------------------------------
# __init__.py: process kit records and loader
# ------------------------------------------------------------------

import importlib
import os
from dataclasses import dataclass, field
from pathlib import Path

KITS = ("sky130", "sg13g2")


class KitError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    model: str              # name in the kit's SPICE models
    well: str               # "" for the substrate, else the well layer
    diffusion: str          # diffusion layer of the channel
    implants: tuple         # (layer, x enclosure, y enclosure) over the diffusion
    tap: str                # diffusion layer of the body tap
    tap_implants: tuple     # (layer, x enclosure, y enclosure) over the tap
    min_l: float
    min_w: float


@dataclass(frozen=True)
class Cut:
    cut: str          # cut layer
    metal: str        # metal above it
    size: float
    space: float
    side: float       # metal enclosure of the cut, long sides of a column
    end: float        # metal enclosure of the cut, ends of a column
    width: float      # narrowest wire on that metal
    area: float       # smallest area on that metal, um2
    below_side: float = 0.0   # enclosure in the metal below (vias only)
    below_end: float = 0.0


@dataclass(frozen=True)
class Kit:
    name: str
    signoff_kit: str          # kit name that signoff and the limits files use
    dbu: float
    grid: float
    layers: dict              # logical name -> (layer, datatype)
    pins: dict                # metal -> (pin layer, label layer)
    stack: tuple              # Cut records from diffusion or poly up to m1
    vias: tuple               # Cut records above m1, m1 to m2 first
    rules: dict               # rule values in um, named as the kit's decks name them
    geometry: dict            # drawing values in um, each taken from the rules
    devices: dict             # "nmos" / "pmos" -> Device
    thick_oxide: str          # marker layer of the 5 V devices
    size_scale: float         # um per unit of w and l in the kit's netlists
    unit: dict = field(default_factory=dict)   # first sizes of the array unit, um
    mismatch: dict = field(default_factory=dict)  # device -> (A_VT mV um, A_beta % um)
    supply: float = 3.3

    def layer(self, name):
        try:
            return self.layers[name]
        except KeyError:
            raise KitError(f"kit {self.name} has no layer {name!r}") from None

    def rule(self, name):
        try:
            return self.rules[name]
        except KeyError:
            raise KitError(f"kit {self.name} has no rule {name!r}") from None

    def size(self, name):
        try:
            return self.geometry[name]
        except KeyError:
            raise KitError(f"kit {self.name} has no drawing value {name!r}") from None

    def snap(self, value):
        steps = round(value / self.grid)
        return steps * self.grid


def load(name):
    if name not in KITS:
        raise KitError(f"unknown kit {name!r}: risprim knows {', '.join(KITS)}")
    module = importlib.import_module(f"risprim.kit.{name}")
    return module.KIT


def pdk_root():
    """The folder of the process kits, as the machine's PDK_ROOT names it."""
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise KitError("PDK_ROOT is not set: point it at the folder that holds sky130A and "
                       "ihp-sg13g2")
    return Path(root)
