from hinge_cells.circuit import Device, MatchGroup
from hinge_cells.draw import DrawError

PORTS = ("da", "db", "ga", "gb", "s", "b")


def pattern(units):
    if units < 2 or units % 2:
        raise DrawError(f"a common-centroid row needs an even number of units a side, not {units}")
    return "-" + "ABBA" * (units // 2) + "-"


def describe(name, kind, w, l, fingers, nets, units=2, shield=None):
    """Units and match group of a common-centroid pair. nets maps the ports
    da db ga gb s b to the circuit's nets. The sources are common."""
    missing = [port for port in PORTS if port not in nets]
    if missing:
        raise DrawError(f"{name}: pair nets {' '.join(missing)} are missing")
    devices = []
    members = {}
    for side in ("a", "b"):
        terminals = {"d": nets[f"d{side}"], "g": nets[f"g{side}"], "s": nets["s"], "b": nets["b"]}
        units_of_side = [Device(f"{name}{side.upper()}{index + 1}", kind, dict(terminals), w, l, fingers)
                         for index in range(units)]
        devices += units_of_side
        members[nets[f"g{side}"]] = [device.name for device in units_of_side]
    tie = {"d": nets["s"], "g": nets["s"], "s": nets["s"], "b": nets["b"]}
    dummies = [Device(f"{name}X{index + 1}", kind, dict(tie), w, l, 1) for index in range(2)]
    devices += dummies
    group = MatchGroup(name, "pair", members, [device.name for device in dummies], [pattern(units)],
                       shield=nets["s"] if shield is None else shield)
    return devices, group
