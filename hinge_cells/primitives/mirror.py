from hinge_cells.circuit import Device, MatchGroup
from hinge_cells.draw import DrawError

LETTERS = "ABCDEFGH"


def sequence(ratios):
    """One row with every member's centroid in the middle: half of each
    member's units spread evenly over each half, mirrored, and the one member
    with an odd count in the centre."""
    if len(ratios) < 2 or len(ratios) > len(LETTERS):
        raise DrawError(f"a mirror needs two to {len(LETTERS)} members, not {len(ratios)}")
    for ratio in ratios:
        if isinstance(ratio, bool) or not isinstance(ratio, int) or ratio < 1:
            raise DrawError(f"mirror ratios are whole numbers of at least 1, not {ratio!r}")
    odd = [LETTERS[index] for index, ratio in enumerate(ratios) if ratio % 2]
    if len(odd) > 1:
        raise DrawError(f"members {' and '.join(odd)} have odd unit counts, so one row can't share a centroid:"
                        " double every count")
    halves = {LETTERS[index]: ratio // 2 for index, ratio in enumerate(ratios)}
    total = sum(halves.values())
    half = []
    placed = dict.fromkeys(halves, 0)
    for step in range(total):
        # the member furthest behind its even share goes next
        letter = max(halves, key=lambda key: (halves[key] * (step + 1) / total - placed[key], halves[key], -ord(key)))
        half.append(letter)
        placed[letter] += 1
    return "".join(half) + "".join(odd) + "".join(reversed(half))


def describe(name, kind, w, l, fingers, ratios, nets):
    """Units and match group of a ratioed mirror. nets maps d0 (reference),
    d1 .. dn, g, s and b to the circuit's nets."""
    drains = [f"d{index}" for index in range(len(ratios))]
    missing = [port for port in drains + ["g", "s", "b"] if port not in nets]
    if missing:
        raise DrawError(f"{name}: mirror nets {' '.join(missing)} are missing")
    order = sequence(ratios)
    devices = []
    members = {}
    for index, ratio in enumerate(ratios):
        terminals = {"d": nets[drains[index]], "g": nets["g"], "s": nets["s"], "b": nets["b"]}
        units = [Device(f"{name}{LETTERS[index]}{unit + 1}", kind, dict(terminals), w, l, fingers)
                 for unit in range(ratio)]
        devices += units
        members[nets[drains[index]]] = [device.name for device in units]
    tie = {"d": nets["s"], "g": nets["b"], "s": nets["b"], "b": nets["b"]}
    dummies = [Device(f"{name}X{index + 1}", kind, dict(tie), w, l, 1) for index in range(2)]
    devices += dummies
    group = MatchGroup(name, "mirror", members, [device.name for device in dummies], ["-" + order + "-"])
    return devices, group
