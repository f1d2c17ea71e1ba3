import math
from dataclasses import dataclass
from importlib import import_module

KNOWN = ("sky130", "sg13g2")


class KitError(ValueError):
    pass


@dataclass(frozen=True)
class Cut:
    layer: str
    upper: str
    size: str
    space: str
    lower_enclosure: dict
    upper_enclosure: tuple


@dataclass(frozen=True)
class Kit:
    name: str
    signoff_kit: str
    vdd: float
    grid_nm: int
    layers: dict
    rules: dict
    roles: dict
    models: dict
    parameters: dict
    size_unit: str
    min_sizes: dict
    cuts: dict
    metal_path: tuple
    min_area: dict
    labels: dict
    pins: dict
    implants: dict
    well: str
    mim: dict
    poly_marker: str = ""
    routing: tuple = ("met2", "met3")
    sizing: dict = None

    def rule(self, role):
        """Rule value in nm for a drawer role, through the rule named in the kit's manual."""
        name = self.roles.get(role, role)
        if name not in self.rules:
            raise KitError(f"{self.name} has no rule for {role!r}")
        return round(self.rules[name] * 1000)

    def cut_between(self, lower, upper):
        for cut in self.cuts.values():
            if cut.upper == upper and lower in cut.lower_enclosure:
                return cut
        raise KitError(f"{self.name} has no cut from {lower} to {upper}")

    def layer(self, name):
        if name not in self.layers:
            raise KitError(f"{self.name} has no layer {name!r}")
        return self.layers[name]

    def up(self, nm):
        return math.ceil(nm / self.grid_nm - 1e-9) * self.grid_nm

    def down(self, nm):
        return math.floor(nm / self.grid_nm + 1e-9) * self.grid_nm

    def size(self, value):
        text = f"{value:.4f}".rstrip("0").rstrip(".")
        return text + self.size_unit

    def on_grid(self, value):
        nm = value * 1000
        return abs(nm - round(nm)) < 1e-6 and round(nm) % self.grid_nm == 0

    def check_mos(self, kind, w, l):
        lo = self.min_sizes[kind]
        if w < lo["w"] - 1e-9:
            raise KitError(f"{kind} finger width {w} um is under the {self.name} minimum of {lo['w']} um")
        if l < lo["l"] - 1e-9:
            raise KitError(f"{kind} length {l} um is under the {self.name} minimum of {lo['l']} um")
        for value, what in ((w, "width"), (l, "length")):
            if not self.on_grid(value):
                raise KitError(f"{kind} {what} {value} um is off the {self.grid_nm} nm grid")

    def check_mim(self, w, l):
        lo = self.min_sizes["mim"]
        for value, what in ((w, "width"), (l, "length")):
            if value < lo - 1e-9:
                raise KitError(f"MIM {what} {value} um is under the {self.name} minimum of {lo} um")
            if not self.on_grid(value):
                raise KitError(f"MIM {what} {value} um is off the {self.grid_nm} nm grid")


def get(name):
    if name not in KNOWN:
        raise KitError(f"unknown kit {name!r}: the known kits are {' and '.join(KNOWN)}")
    return import_module(f"hinge_cells.kits.{name}").KIT
