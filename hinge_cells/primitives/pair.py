from hinge_cells.circuit import Device, MatchGroup
from hinge_cells.draw import DrawError

PORTS = ("da", "db", "ga", "gb", "s", "b")


def pattern(units):
    """ABBA for two units a side, and from four units a side ABBABAAB blocks,
    led by one ABBA when the count is not a multiple of 4. From four units each
    side has one unit at an end of the row and its outer source column, which
    carries one finger's current, not two."""
    if isinstance(units, bool) or not isinstance(units, int) or units < 2 or units % 2:
        raise DrawError(f"a common-centroid row needs an even number of units a side, at least 2, not {units!r}")
    head = "ABBA" if units % 4 else ""
    return "-" + head + "ABBABAAB" * (units // 4) + "-"


def describe(name, kind, w, l, fingers, nets, units=4, shield=None):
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
    tie = {"d": nets["s"], "g": nets["b"], "s": nets["b"], "b": nets["b"]}
    dummies = [Device(f"{name}X{index + 1}", kind, dict(tie), w, l, 1) for index in range(2)]
    devices += dummies
    group = MatchGroup(name, "pair", members, [device.name for device in dummies], [pattern(units)],
                       shield=nets["s"] if shield is None else shield)
    return devices, group
