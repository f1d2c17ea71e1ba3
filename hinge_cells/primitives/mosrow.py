from dataclasses import dataclass, field

import klayout.db as db

from hinge_cells.devices import mos
from hinge_cells.draw import Canvas, DrawError, bounds, grow, stack
from hinge_cells.primitives import guardring
from hinge_cells.route import channel

DUMMY = "-"

# gds keeps only numbered properties
MATCH_PROPERTY = 1
UNIT_PROPERTY = 2


@dataclass
class Geometry:
    width: int
    length: int
    inner: int
    pitch: int
    outer: int
    contact: int
    end_enclosure: int


@dataclass
class Row:
    """A drawn group of matched units and its port pins, {net: (layer, box)}."""
    cell: db.Cell
    pins: dict = field(default_factory=dict)
    trunks: list = field(default_factory=list)


def geometry(kit, w, l):
    width = round(w * 1000)
    length = round(l * 1000)
    first = kit.cuts[kit.metal_path[0]]
    contact = kit.rule(first.size)
    side, end = (kit.rule(rule) for rule in first.lower_enclosure["diff"])
    inner = mos.column_width(kit, length)
    outer = kit.up(max(contact // 2 + side, kit.rule("gate.sd_extension") - inner // 2))
    return Geometry(width, length, inner, length + inner, outer, contact, end)


def landing(kit):
    """Half sizes (x, y) of the met1 pad under the via to the vertical routing layer, as the router draws it."""
    pad = channel.sizes(kit).pad
    return pad.right, pad.top


def column(canvas, geo, x):
    region = db.Box(x - geo.contact // 2, geo.end_enclosure, x + geo.contact // 2, geo.width - geo.end_enclosure)
    return stack(canvas, "diff", region, "y")


def poly_contact_space(kit):
    """Poly contact to diffusion, or past the diffusion's implant where the kit
    spaces the contact from the implant."""
    space = kit.rule("contact.poly_diff_space")
    if "contact.poly_implant_space" in kit.roles:
        space = max(space, kit.rule("contact.poly_implant_space") + kit.rule("implant.enclosure"))
    return space


def bar_centre(kit, geo, column_bottom):
    half_x, half_y = landing(kit)
    below_diff = -poly_contact_space(kit) - geo.contact // 2
    below_metal = column_bottom - kit.rule("met1.space") - half_y
    return kit.down(min(below_diff, below_metal))


def gate_bar(canvas, geo, left, right, centre_y, neighbour_gap):
    kit = canvas.kit
    first = kit.cuts[kit.metal_path[0]]
    poly_side, poly_end = (kit.rule(rule) for rule in first.lower_enclosure["poly"])
    least = geo.contact + 2 * poly_end
    if right - left < least:
        grown = kit.up((least - (right - left) + 1) // 2)
        if neighbour_gap - 2 * grown < kit.rule("poly.space"):
            raise DrawError(f"gate bars of {(right - left) / 1000} um are too narrow to contact"
                            " beside their neighbours: use two fingers or more")
        left, right = left - grown, right + grown
    return canvas.rect("poly", left, centre_y - geo.contact // 2 - poly_side,
                       right, centre_y + geo.contact // 2 + poly_side)


def contact_bar(canvas, geo, bar, centre_y, path=None, pitch=None):
    kit = canvas.kit
    first = kit.cuts[kit.metal_path[0]]
    _, poly_end = (kit.rule(rule) for rule in first.lower_enclosure["poly"])
    region = db.Box(bar.left + poly_end, centre_y - geo.contact // 2, bar.right - poly_end, centre_y + geo.contact // 2)
    drawn = stack(canvas, "poly", region, "x", path, pitch)
    if kit.poly_marker:
        cuts = [box for box in _shapes(canvas, first.layer) if box.inside(bar)]
        marker = grow(bounds(cuts), kit.rule("contact.poly_marker_enclosure"))
        least = kit.rule("poly_marker.width")
        if marker.height() < least:
            marker = grow(marker, 0, kit.up((least - marker.height() + 1) // 2))
        canvas.box(kit.poly_marker, marker)
    return drawn


def _shapes(canvas, name):
    return [shape.box for shape in canvas.cell.shapes(canvas.index(name)).each() if shape.is_box()]


def unit_cell(layout, kit, geo, fingers, name, pitch=None):
    """Unit of `fingers` gates with a source column at both ends, its origin on
    the left source column, its gate contacts at least `pitch` nm apart where
    given. Neighbouring units share their end columns."""
    if fingers % 2:
        raise DrawError(f"a row unit needs an even finger count, so that both ends are sources, not {fingers}")
    cell = layout.create_cell(name)
    canvas = Canvas(layout, cell, kit)
    canvas.rect("diff", -geo.inner // 2, 0, fingers * geo.pitch + geo.inner // 2, geo.width)
    columns = [column(canvas, geo, i * geo.pitch) for i in range(fingers + 1)]
    centre_y = bar_centre(kit, geo, min(drawn["met1"].bottom for drawn in columns))
    left = geo.inner // 2
    right = (fingers - 1) * geo.pitch + geo.inner // 2 + geo.length
    bar = gate_bar(canvas, geo, left, right, centre_y, geo.inner)
    for i in range(fingers):
        x = i * geo.pitch + geo.inner // 2
        canvas.rect("poly", x, bar.top, x + geo.length, geo.width + kit.rule("gate.endcap"))
    gate = contact_bar(canvas, geo, bar, centre_y, pitch=pitch)
    return cell, columns, gate, centre_y


def dummy_cell(layout, kit, geo, name):
    """One dummy finger right of a shared column at x = 0, its gate tied to the
    outer column on the first conductor. The tie is above the strip, so no
    dummy poly runs beside the unit gate bars below it. Returns the cell and the
    tie's pad, which the row joins to the ring."""
    cell = layout.create_cell(name)
    canvas = Canvas(layout, cell, kit)
    outer_x = geo.pitch
    canvas.rect("diff", -geo.inner // 2, 0, outer_x + geo.outer, geo.width)
    column(canvas, geo, 0)
    outer = column(canvas, geo, outer_x)
    first = kit.cuts[kit.metal_path[0]]
    _, poly_end = (kit.rule(rule) for rule in first.lower_enclosure["poly"])
    left = geo.inner // 2
    centre_y = kit.up(geo.width + poly_contact_space(kit) + geo.contact // 2)
    bar = gate_bar(canvas, geo, left, outer_x + geo.contact // 2 + poly_end, centre_y, geo.inner)
    canvas.rect("poly", left, -kit.rule("gate.endcap"), left + geo.length, bar.bottom)
    conductor = first.upper
    pad = contact_bar(canvas, geo, db.Box(outer_x - geo.contact // 2 - poly_end, bar.bottom, bar.right, bar.top),
                      centre_y, path=kit.metal_path[:1])[conductor]
    strip = outer[conductor]
    canvas.rect(conductor, strip.left, strip.bottom, strip.right, pad.top)
    return cell, db.Box(strip.left, pad.bottom, strip.right, pad.top)


def expand(pattern):
    rows = list(pattern)
    if len(rows) != 1:
        raise DrawError("only one-row patterns are drawn")
    return rows[0]


def draw(layout, kit, circuit, group, ring, name, contact_pitch=None):
    """Shared-diffusion row of a pair or mirror group, its guard ring on `ring`,
    the column nets routed in a channel above and the gates in one below. The
    contacts of the ring and of the gate bars are at least contact_pitch nm
    apart where given."""
    devices = {unit: circuit.device(unit) for unit in group.units()}
    sizes = {(devices[unit].kind, devices[unit].w, devices[unit].l, devices[unit].fingers)
             for units in group.members.values() for unit in units}
    if len(sizes) != 1:
        raise DrawError(f"{group.name}: every unit of a row must have one kind and size")
    kind, w, l, fingers = sizes.pop()
    sources = {devices[unit].nets["s"] for units in group.members.values() for unit in units}
    if len(sources) != 1:
        raise DrawError(f"{group.name}: the units of a row share their source columns, so they need one source net")
    for unit in group.dummies:
        if (devices[unit].kind, devices[unit].w, devices[unit].l, devices[unit].fingers) != (kind, w, l, 1):
            raise DrawError(f"{group.name}: dummy {unit} must be one finger of the units' kind and size")
    mos.check(kit, kind, w, l, fingers)
    geo = geometry(kit, w, l)
    sequence = expand(group.pattern)
    if sequence[0] != DUMMY or sequence[-1] != DUMMY or DUMMY in sequence[1:-1]:
        raise DrawError(f"{group.name}: a row pattern has one dummy at each end and none inside")
    queues = {letter: list(units) for letter, units in zip("ABCDEFGH", group.members.values())}
    dummies = list(group.dummies)
    if len(dummies) != 2:
        raise DrawError(f"{group.name}: a row needs exactly two dummies")

    cell = layout.create_cell(name)
    canvas = Canvas(layout, cell, kit)
    unit, columns, gate, centre_y = unit_cell(layout, kit, geo, fingers, f"{name}_unit", contact_pitch)
    dummy, dummy_pad = dummy_cell(layout, kit, geo, f"{name}_dummy")
    span = fingers * geo.pitch
    active = sequence[1:-1]
    row = Row(cell)

    column_pins = {}
    gate_pins = []
    for index, letter in enumerate(active):
        if letter not in queues or not queues[letter]:
            raise DrawError(f"{group.name}: pattern letter {letter} has no unit left")
        device = devices[queues[letter].pop(0)]
        x = index * span
        instance = cell.insert(db.CellInstArray(unit.cell_index(), db.Trans(x, 0)))
        member = device.nets[group.key]
        instance.set_property(MATCH_PROPERTY, f"{group.name}:{member}")
        instance.set_property(UNIT_PROPERTY, device.name)
        for i in range(len(columns)):
            net = device.nets["s"] if i % 2 == 0 else device.nets["d"]
            _add_pin(column_pins, x + i * geo.pitch, net, group.name)
        gate_pins.append((device.nets["g"], x + gate["met1"].center().x, centre_y))
    if any(queues.values()):
        raise DrawError(f"{group.name}: the pattern leaves units unplaced")

    # dummies at both ends, the left one mirrored, each with its gate and
    # outer column on the ring, so that its drain alone joins the row; a source
    # on the ring net is tied to the ring in every column
    tied = sorted(x for x, net in column_pins.items() if net == ring)
    for x in tied:
        del column_pins[x]
    ties = []
    for device_name, trans in ((dummies[0], db.Trans(db.Trans.M90, 0, 0)), (dummies[1], db.Trans(len(active) * span, 0))):
        device = devices[device_name]
        if device.nets["g"] != ring or device.nets["s"] != ring or {device.nets["d"]} != sources:
            raise DrawError(f"{group.name}: dummy {device_name} needs its gate and source on the ring net {ring}"
                            " and its drain on the units' source")
        instance = cell.insert(db.CellInstArray(dummy.cell_index(), trans))
        instance.set_property(MATCH_PROPERTY, f"{group.name}:dummy")
        instance.set_property(UNIT_PROPERTY, device_name)
        ties.append(dummy_pad.transformed(trans))

    # implant and well over the whole strip
    diff = _region(layout, cell, kit, "diff").bbox()
    canvas.device_implant(kind, diff)
    if kind == "pmos":
        canvas.box(kit.well, grow(diff, kit.rule("well.pdiff_enclosure")))

    # landing pads for the channel vias
    half_x, half_y = landing(kit)
    top_y = columns[0]["met1"].top - half_y
    for x in column_pins:
        canvas.rect("met1", x - half_x, top_y - half_y, x + half_x, top_y + half_y)
    for _, x, y in gate_pins:
        canvas.rect("met1", x - half_x, y - half_y, x + half_x, y + half_y)

    # guard ring
    inside = cell.bbox()
    metal, outer = guardring.draw(canvas, guardring.RING_OF[kind], inside, contact_pitch)
    conductor = kit.cuts[kit.metal_path[0]].upper
    for tie in ties:
        canvas.rect(conductor, tie.left, tie.bottom, tie.right, metal["top"].center().y)
    strip = columns[0][conductor]
    for x in tied:
        canvas.rect(conductor, x + strip.left, strip.bottom, x + strip.right, metal["top"].center().y)
    row.pins[ring] = ("met1", metal["bottom"])

    # channels above and below
    pins = [channel.Pin(net, x, "bottom", top_y) for x, net in sorted(column_pins.items())]
    plan = channel.solve(kit, pins, matched=_matched(group, devices, "d", group.shield), ports={pin.net for pin in pins})
    routed = plan.draw(canvas, outer.top)
    _take_ports(row, kit, routed)
    pins = [channel.Pin(net, x, "top", y) for net, x, y in gate_pins]
    matched = _matched(group, devices, "g", ring)
    if matched:
        # the ring shields the gate pair, with a branch at every unit boundary
        # so that each gate branch has the same neighbours
        bottom = metal["bottom"]
        pins += [channel.Pin(ring, index * span, "top", bottom.center().y) for index in range(len(active) + 1)]
    plan = channel.solve(kit, pins, matched=matched, ports={pin.net for pin in pins})
    routed = plan.draw(canvas, outer.bottom - plan.height)
    _take_ports(row, kit, routed)
    return row


def _add_pin(pins, x, net, name):
    if pins.get(x, net) != net:
        raise DrawError(f"{name}: column at {x / 1000} um joins {pins[x]} and {net}")
    pins[x] = net


def _matched(group, devices, terminal, shield):
    if group.kind != "pair":
        return []
    first, second = (devices[units[0]].nets[terminal] for units in group.members.values())
    return [(first, second, shield)]


def _take_ports(row, kit, routed):
    for net, boxes in routed.trunks.items():
        if boxes and net not in row.pins:
            row.pins[net] = (kit.routing[1], max(boxes, key=lambda box: box.width()))
        if boxes:
            row.trunks.append((net, kit.routing[1], max(boxes, key=lambda box: box.width())))


def _region(layout, cell, kit, name):
    return db.Region(cell.begin_shapes_rec(layout.layer(*kit.layer(name)))).merged()
