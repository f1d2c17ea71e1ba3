from dataclasses import dataclass

import klayout.db as db

from hinge_cells.draw import enlarge_to_area

PIN_LAYER = "met1"
SIDES = ("bottom", "top")


class RouteError(ValueError):
    pass


@dataclass(frozen=True)
class Pin:
    """A point on the caller's met1 of a net. A bottom pin lies at or below the
    channel's bottom edge and a top pin at or above its top edge. Without a y
    the pin sits on its edge."""
    net: str
    x: int
    side: str
    y: int | None = None


@dataclass(frozen=True)
class Sizes:
    """Wire widths in nm, and the reach of each wire past the centre of the via at its end."""
    pad: db.Box
    branch: int
    trunk: int
    pin_reach: int
    track_reach: int
    trunk_reach: int
    branch_pitch: int
    track_pitch: int
    margin: int


@dataclass(frozen=True)
class Trunk:
    """A subnet between two pin columns (first and last), drawn from left to right on its track."""
    net: str
    first: int
    last: int
    left: int
    right: int
    track: int


@dataclass
class Routed:
    trunks: dict
    lengths: dict


@dataclass(eq=False)
class _Node:
    nets: tuple
    first: int
    last: int
    left: int
    right: int
    side: str = ""


def _cuts(kit):
    vertical, horizontal = kit.routing
    return kit.cut_between(PIN_LAYER, vertical), kit.cut_between(vertical, horizontal)


def _pair(kit, rules):
    return tuple(kit.rule(rule) for rule in rules)


def _half(kit, nm):
    return kit.up(nm / 2)


def _least_length(kit, layer, width):
    rule = kit.min_area.get(layer)
    return kit.up(kit.rules[rule] * 1e6 / width) if rule else 0


def sizes(kit):
    vertical, horizontal = kit.routing
    lower, upper = _cuts(kit)
    lower_half = _half(kit, kit.rule(lower.size))
    upper_half = _half(kit, kit.rule(upper.size))
    space = {layer: kit.rule(f"{layer}.space") for layer in (PIN_LAYER, vertical, horizontal)}

    # landing pad on the caller's met1
    side, end = _pair(kit, lower.lower_enclosure[PIN_LAYER])
    least = _half(kit, kit.rule(f"{PIN_LAYER}.width"))
    wide = max(lower_half + side, least)
    tall = max(lower_half + end, least)
    pad = enlarge_to_area(kit, PIN_LAYER, db.Box(-wide, -tall, wide, tall), "y")

    # wires
    pin_side, pin_end = _pair(kit, lower.upper_enclosure)
    track_side, track_end = _pair(kit, upper.lower_enclosure[vertical])
    trunk_side, trunk_end = _pair(kit, upper.upper_enclosure)
    branch = 2 * max(lower_half + pin_side, upper_half + track_side, _half(kit, kit.rule(f"{vertical}.width")))
    trunk = 2 * max(upper_half + trunk_side, _half(kit, kit.rule(f"{horizontal}.width")))
    pin_reach = lower_half + pin_end
    track_reach = upper_half + track_end

    # pitches
    branch_pitch = kit.up(max(pad.width() + space[PIN_LAYER], branch + space[vertical],
                              kit.rule(lower.size) + kit.rule(lower.space),
                              kit.rule(upper.size) + kit.rule(upper.space)))
    track_pitch = kit.up(max(trunk + space[horizontal], 2 * track_reach + space[vertical],
                             kit.rule(upper.size) + kit.rule(upper.space)))

    # the margin also makes the shortest branch, from a pin on the edge to the
    # outer track, meet the min area, so no branch needs enlarging
    margin = kit.up(max(pad.top + space[PIN_LAYER] / 2, track_reach + space[vertical] / 2,
                        trunk / 2 + space[horizontal] / 2,
                        _least_length(kit, vertical, branch) - pin_reach - track_reach))
    return Sizes(pad, branch, trunk, pin_reach, track_reach, upper_half + trunk_end,
                 branch_pitch, track_pitch, margin)


def branch_pitch(kit):
    return sizes(kit).branch_pitch


def track_pitch(kit):
    return sizes(kit).track_pitch


def pad_width(kit):
    return sizes(kit).pad.width()


def height(kit, tracks):
    size = sizes(kit)
    return 2 * size.margin + max(tracks - 1, 0) * size.track_pitch


def _cut(kit, cut, x, y):
    side = kit.rule(cut.size)
    offset = kit.down(side / 2)
    return db.Box(x - offset, y - offset, x - offset + side, y - offset + side)


def _span(kit, size, first, last):
    box = db.Box(first - size.trunk_reach, -size.trunk // 2, last + size.trunk_reach, size.trunk // 2)
    box = enlarge_to_area(kit, kit.routing[1], box, "x")
    return box.left, box.right


def _check_pins(kit, pins, pitch):
    for pin in pins:
        if not isinstance(pin.net, str) or not pin.net:
            raise RouteError(f"pin {pin} has no net name")
        if pin.side not in SIDES:
            raise RouteError(f"pin of net {pin.net} has unknown side {pin.side!r}: use bottom or top")
        for name, value in (("x", pin.x), ("y", pin.y)):
            if value is None and name == "y":
                continue
            if not isinstance(value, int) or value % kit.grid_nm:
                raise RouteError(f"pin of net {pin.net} at {name}={value} is off the {kit.grid_nm} nm grid")

    for side in SIDES:
        row = sorted((pin for pin in pins if pin.side == side), key=lambda pin: pin.x)
        for left, right in zip(row, row[1:]):
            if right.x - left.x < pitch:
                raise RouteError(f"pins of {left.net} at x={left.x} and {right.net} at x={right.x} on the {side} "
                                 f"edge are closer than the {pitch} nm branch pitch")

    bottom = [pin for pin in pins if pin.side == "bottom"]
    for upper in (pin for pin in pins if pin.side == "top"):
        for lower in bottom:
            if lower.net == upper.net and 0 < abs(lower.x - upper.x) < pitch:
                raise RouteError(f"net {lower.net} has pins at x={lower.x} and x={upper.x} on opposite edges: "
                                 f"they must share an x or be {pitch} nm apart")


def _groups(nets, matched):
    groups = []
    seen = set()
    for entry in matched:
        try:
            first, second, shield = entry
        except (TypeError, ValueError):
            raise RouteError(f"matched entry {entry!r} is not (net, net, shield)") from None
        members = (first, second, shield) if shield else (first, second)
        if len(set(members)) < len(members):
            raise RouteError(f"matched entry {entry!r} names a net twice")
        for net in members:
            if net not in nets:
                raise RouteError(f"matched net {net!r} has no pin in the channel")
            if net in seen:
                raise RouteError(f"net {net} is in two matched pairs")
            seen.add(net)
        if len({pin.side for net in members for pin in nets[net]}) > 1:
            raise RouteError(f"matched pair {first}/{second} has pins on both edges: "
                             f"a pair and its shield may use the pins of one edge only")
        if len(nets[first]) != len(nets[second]):
            raise RouteError(f"matched nets {first} and {second} have {len(nets[first])} and "
                             f"{len(nets[second])} pins, so their branch lengths can't match")
        groups.append(((shield, first, second, shield) if shield else (first, second), (first, second, shield)))
    return groups


def _fill(ready, space):
    """One track of single subnets in left edge order. Consecutive subnets of a net
    that meet at a column may overlap, as they merge into one trunk."""
    row = []
    end = None
    for node in ready:
        if len(node.nets) > 1:
            continue
        joins = row and node.nets == row[-1].nets and node.first == row[-1].last
        if row and node.left < end + space and not joins:
            continue
        row.append(node)
        end = node.right if end is None else max(end, node.right)
    return row


def _cycle(waiting, above, placed):
    """Walks up the unplaced constraints of a stuck node until it comes round."""
    node = waiting[0]
    path = []
    while node not in path:
        path.append(node)
        node = next(other for other in above[node] if other not in placed)
    return path[path.index(node):]


def solve(kit, pins, matched=(), max_tracks=None, ports=()):
    """Assigns the nets of a channel to tracks, left edge first with doglegs at pin columns.

    Pins on one edge must be a branch pitch apart, whatever their nets, and pins
    of one net on opposite edges must share an x or be a branch pitch apart.
    Every net needs two pins or more, except a net named in ports, which may have
    a single pin and gets a short trunk on a track of its own for the caller to
    extend (and label). A net whose pins all share one x is drawn as a straight
    wire without a track. matched holds (net, net, shield) entries, shield "" for
    none, and each group takes tracks of its own. Raises RouteError when the
    channel can't be routed as asked."""
    size = sizes(kit)
    pins = tuple(pins)
    if not pins:
        raise RouteError("no pins to route")
    _check_pins(kit, pins, size.branch_pitch)

    nets = {}
    for pin in pins:
        nets.setdefault(pin.net, []).append(pin)
    ports = set(ports)
    strangers = sorted(ports - set(nets))
    if strangers:
        raise RouteError(f"port {strangers[0]!r} has no pin in the channel")
    for net, members in nets.items():
        if len(members) == 1 and net not in ports:
            raise RouteError(f"net {net} has a single pin and nothing to connect: name it in ports to extend it")
    groups = _groups(nets, matched)

    # subnets and matched groups
    owner = {net: [] for net in nets}
    for stack, _ in groups:
        xs = [pin.x for net in stack for pin in nets[net]]
        node = _Node(stack, min(xs), max(xs), *_span(kit, size, min(xs), max(xs)), side=nets[stack[0]][0].side)
        for net in set(stack):
            owner[net].append(node)
    for net, members in nets.items():
        if owner[net]:
            continue
        columns = sorted({pin.x for pin in members})
        if len(columns) == 1 and net not in ports:
            continue
        pairs = zip(columns, columns[1:]) if len(columns) > 1 else [(columns[0], columns[0])]
        owner[net] = [_Node((net,), first, last, *_span(kit, size, first, last)) for first, last in pairs]

    def touching(net, x):
        return [node for node in owner[net] if len(node.nets) > 1 or x in (node.first, node.last)]

    # vertical constraints
    nodes = list({id(node): node for members in owner.values() for node in members}.values())
    above = {node: set() for node in nodes}
    bottom = [pin for pin in pins if pin.side == "bottom"]
    for upper in (pin for pin in pins if pin.side == "top"):
        for lower in bottom:
            if upper.net != lower.net and abs(upper.x - lower.x) < size.branch_pitch:
                for node in touching(lower.net, lower.x):
                    above[node].update(touching(upper.net, upper.x))

    # left edge, from the top track down
    space = kit.rule(f"{kit.routing[1]}.space")
    placed = {}
    level = 0
    waiting = sorted(nodes, key=lambda node: (node.left, node.right, node.nets))
    while waiting:
        ready = [node for node in waiting if all(other in placed for other in above[node])]
        if not ready:
            stuck = sorted({net for node in _cycle(waiting, above, placed) for net in node.nets})
            raise RouteError(f"the vertical constraints among nets {', '.join(stuck)} form a cycle "
                             f"that doglegs can't break")
        row = [ready[0]] if len(ready[0].nets) > 1 else _fill(ready, space)
        for node in row:
            placed[node] = level
        level += len(row[0].nets)
        waiting = [node for node in waiting if node not in placed]

    tracks = level
    if max_tracks is not None and tracks > max_tracks:
        raise RouteError(f"the channel needs {tracks} tracks, more than the {max_tracks} allowed")

    # track numbers from the bottom up
    trunks = []
    reach = {}
    for node, level in placed.items():
        count = len(node.nets)
        lowest = tracks - level - count
        numbers = [lowest + index if node.side != "top" else lowest + count - 1 - index for index in range(count)]
        for net, track in zip(node.nets, numbers):
            trunks.append(Trunk(net, node.first, node.last, node.left, node.right, track))
        if count > 1:
            reach.update(dict.fromkeys(node.nets, numbers[count // 2]))
        if count > 2:
            reach[node.nets[0]] = numbers[-1]
    trunks.sort(key=lambda trunk: (trunk.track, trunk.left))
    return Plan(kit, pins, tracks, height(kit, tracks), tuple(trunks), reach, tuple(entry for _, entry in groups))


@dataclass
class Plan:
    """tracks counts from the bottom, height runs from the bottom edge to the top
    edge, and reach holds the track that the branches of a matched net or shield
    run to."""
    kit: object
    pins: tuple
    tracks: int
    height: int
    trunks: tuple
    reach: dict
    matched: tuple

    def tracks_of(self, net):
        return tuple(sorted({trunk.track for trunk in self.trunks if trunk.net == net}))

    def _column(self, net, x):
        if net in self.reach:
            vias = list(self.tracks_of(net))
            return vias, vias + [self.reach[net]]
        vias = [trunk.track for trunk in self.trunks if trunk.net == net and x in (trunk.first, trunk.last)]
        return vias, vias

    def draw(self, canvas, bottom):
        """Draws the channel with its bottom edge at y=bottom. The met1 pads and the
        pin ends of the branches reach past the pins, and so past the edges.

        Returns the merged trunk boxes of every net and its drawn length on each
        routing layer (area over wire width). Nothing is drawn when a matched
        pair would come out unequal."""
        kit = self.kit
        size = sizes(kit)
        vertical, horizontal = kit.routing
        lower, upper = _cuts(kit)
        if bottom % kit.grid_nm:
            raise RouteError(f"channel bottom y={bottom} is off the {kit.grid_nm} nm grid")
        top = bottom + self.height

        def level(track):
            return bottom + size.margin + track * size.track_pitch

        # pads and branches
        places = {}
        for pin in self.pins:
            y = pin.y if pin.y is not None else (bottom if pin.side == "bottom" else top)
            if (pin.side == "bottom" and y > bottom) or (pin.side == "top" and y < top):
                raise RouteError(f"pin of net {pin.net} at x={pin.x} y={y} lies inside the channel "
                                 f"from y={bottom} to y={top}")
            places[pin] = y
        shapes = []
        vias = set()
        half = size.branch // 2
        for pin in self.pins:
            x, y = pin.x, places[pin]
            shapes.append((PIN_LAYER, pin.net, size.pad.moved(x, y)))
            shapes.append((lower.layer, pin.net, _cut(kit, lower, x, y)))
            drilled, reached = self._column(pin.net, x)
            vias.update((pin.net, x, track) for track in drilled)
            if not reached:
                if pin.side == "bottom":
                    opposite = next(places[other] for other in self.pins
                                    if other.net == pin.net and other.side == "top")
                    shapes.append((vertical, pin.net, db.Box(x - half, y - size.pin_reach,
                                                             x + half, opposite + size.pin_reach)))
            elif pin.side == "bottom":
                far = level(max(reached)) + size.track_reach
                shapes.append((vertical, pin.net, db.Box(x - half, y - size.pin_reach, x + half, far)))
            else:
                far = level(min(reached)) - size.track_reach
                shapes.append((vertical, pin.net, db.Box(x - half, far, x + half, y + size.pin_reach)))

        # vias and trunks
        for net, x, track in sorted(vias):
            shapes.append((upper.layer, net, _cut(kit, upper, x, level(track))))
        for trunk in self.trunks:
            y = level(trunk.track)
            shapes.append((horizontal, trunk.net, db.Box(trunk.left, y - size.trunk // 2,
                                                         trunk.right, y + size.trunk // 2)))

        # lengths, checked before anything is drawn
        regions = {pin.net: {vertical: db.Region(), horizontal: db.Region()} for pin in self.pins}
        for layer, net, box in shapes:
            if layer in (vertical, horizontal):
                regions[net][layer].insert(box)
        widths = {vertical: size.branch, horizontal: size.trunk}
        lengths = {net: {layer: region.merged().area() // widths[layer] for layer, region in layers.items()}
                   for net, layers in regions.items()}
        for first, second, _ in self.matched:
            if lengths[first] != lengths[second]:
                raise RouteError(f"matched nets {first} and {second} would be drawn {lengths[first]} and "
                                 f"{lengths[second]} nm long: give their pins the same heights")

        for layer, _, box in shapes:
            canvas.box(layer, box)
        trunks = {net: sorted((polygon.bbox() for polygon in layers[horizontal].merged().each()),
                              key=lambda box: (box.bottom, box.left))
                  for net, layers in regions.items()}
        return Routed(trunks, lengths)
