from dataclasses import dataclass, field

TERMINALS = {"nmos": ("d", "g", "s", "b"), "pmos": ("d", "g", "s", "b"), "mim": ("top", "bot")}


class CircuitError(ValueError):
    pass


@dataclass
class Device:
    name: str
    kind: str
    nets: dict
    w: float
    l: float
    fingers: int = 1
    multiplier: int = 1

    def __post_init__(self):
        if self.kind not in TERMINALS:
            raise CircuitError(f"{self.name}: unknown device kind {self.kind!r}")
        if set(self.nets) != set(TERMINALS[self.kind]):
            raise CircuitError(f"{self.name}: a {self.kind} needs the terminals {' '.join(TERMINALS[self.kind])}")
        for value, what in ((self.w, "width"), (self.l, "length")):
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
                raise CircuitError(f"{self.name}: {what} must be a positive number, not {value!r}")
        for value, what in ((self.fingers, "fingers"), (self.multiplier, "multiplier")):
            if isinstance(value, bool) or not isinstance(value, int) or value < 1:
                raise CircuitError(f"{self.name}: {what} must be a whole number of at least 1, not {value!r}")
        if self.kind == "mim" and self.fingers != 1:
            raise CircuitError(f"{self.name}: a MIM unit has no fingers")


KEYS = {"pair": "g", "mirror": "d", "caps": "top"}


@dataclass
class MatchGroup:
    """Matched units drawn together. members maps the net that tells a member
    apart (the key terminal of the kind) to its unit devices, in order; pattern
    holds the rows of the placement, a letter a member and '-' a dummy."""
    name: str
    kind: str
    members: dict
    dummies: list
    pattern: list
    shield: str = ""

    def __post_init__(self):
        if self.kind not in KEYS:
            raise CircuitError(f"{self.name}: unknown match group kind {self.kind!r}")
        if len(self.members) < 2:
            raise CircuitError(f"{self.name}: a match group needs two members or more")

    @property
    def key(self):
        return KEYS[self.kind]

    def units(self):
        return [unit for units in self.members.values() for unit in units] + list(self.dummies)


@dataclass
class Row:
    items: list
    ring: str = ""
    name: str = ""


@dataclass
class Floorplan:
    """Tiers of rows by name from the bottom up (a group row is named after
    its group, a row of one device after the device), the space between tiers
    in um, the nets of the substrate's tap and of the supply, the inner nets
    that get a name in the top cell for probing, the pitch in um of the
    contacts in the guard rings, gate bars and plates, where it is wider than
    their least pitch, and the nets routed first with the tracks beside them
    left empty."""
    tiers: list
    spacing: float
    substrate: str
    supply: str
    probes: list = field(default_factory=list)
    contact_pitch: float = 0.0
    isolated: list = field(default_factory=list)


@dataclass
class Circuit:
    name: str
    ports: list
    devices: list
    rows: list
    groups: list = field(default_factory=list)
    floorplan: Floorplan | None = None

    def __post_init__(self):
        names = [device.name for device in self.devices]
        if len(set(names)) != len(names):
            raise CircuitError(f"{self.name}: device names repeat")
        if len(set(self.ports)) != len(self.ports):
            raise CircuitError(f"{self.name}: port names repeat")
        nets = self.nets()
        missing = [port for port in self.ports if port not in nets]
        if missing:
            raise CircuitError(f"{self.name}: ports {' '.join(missing)} reach no device")
        groups = {group.name: group for group in self.groups}
        if len(groups) != len(self.groups) or set(groups) & set(names):
            raise CircuitError(f"{self.name}: group names repeat or clash with device names")
        for group in self.groups:
            for unit in group.units():
                self.device(unit)
            for net, units in group.members.items():
                for unit in units:
                    if self.device(unit).nets[group.key] != net:
                        raise CircuitError(f"{self.name}: unit {unit} of {group.name} is not on {group.key} net {net}")
        placed = []
        for row in self.rows:
            for item in row.items:
                placed += groups[item].units() if item in groups else [item]
        if sorted(placed) != sorted(names):
            raise CircuitError(f"{self.name}: every device must be placed in exactly one row")
        for row in self.rows:
            if any(item in groups for item in row.items) and len(row.items) != 1:
                raise CircuitError(f"{self.name}: a row with a match group holds that group alone")
            if row.ring and row.ring not in nets:
                raise CircuitError(f"{self.name}: ring net {row.ring} reaches no device")
            devices = [self.device(unit) for item in row.items
                       for unit in (groups[item].units() if item in groups else [item])]
            kinds = {device.kind for device in devices}
            if row.ring and (len(kinds) != 1 or kinds & {"mim"}):
                raise CircuitError(f"{self.name}: a ringed row holds MOS devices of one kind")
            for device in devices:
                if device.kind != "mim" and device.nets["b"] != row.ring:
                    raise CircuitError(f"{self.name}: the body of {device.name} must be its row's ring net")

    def device(self, name):
        for device in self.devices:
            if device.name == name:
                return device
        raise CircuitError(f"{self.name}: no device {name}")

    def group(self, name):
        for group in self.groups:
            if group.name == name:
                return group
        return None

    def nets(self):
        return {net for device in self.devices for net in device.nets.values()}
