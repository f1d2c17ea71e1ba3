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


@dataclass
class MatchGroup:
    name: str
    members: list
    pattern: str = ""
    dummies: int = 0


@dataclass
class Row:
    items: list
    ring: str = ""


@dataclass
class Circuit:
    name: str
    ports: list
    devices: list
    rows: list
    groups: list = field(default_factory=list)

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
        placed = [item for row in self.rows for item in row.items]
        if sorted(placed) != sorted(names):
            raise CircuitError(f"{self.name}: every device must be placed in exactly one row")
        for row in self.rows:
            if row.ring and row.ring not in nets:
                raise CircuitError(f"{self.name}: ring net {row.ring} reaches no device")
            kinds = {self.device(item).kind for item in row.items}
            if row.ring and (len(kinds) != 1 or kinds & {"mim"}):
                raise CircuitError(f"{self.name}: a ringed row holds MOS devices of one kind")
            for item in row.items:
                device = self.device(item)
                if device.kind != "mim" and device.nets["b"] != row.ring:
                    raise CircuitError(f"{self.name}: the body of {item} must be its row's ring net")

    def device(self, name):
        for device in self.devices:
            if device.name == name:
                return device
        raise CircuitError(f"{self.name}: no device {name}")

    def nets(self):
        return {net for device in self.devices for net in device.nets.values()}
