from dataclasses import dataclass, field

import klayout.db as db

from hinge_cells.circuit import TERMINALS
from hinge_cells.devices import mim, mos
from hinge_cells.draw import Canvas, DrawError, bounds, enlarge_to_area, grow
from hinge_cells.primitives import guardring, mosrow
from hinge_cells.route import maze


@dataclass
class Tile:
    """A drawn row: its cell and every piece of metal that a net leaves it by,
    as (net, layer, box)."""
    name: str
    cell: db.Cell
    pins: list = field(default_factory=list)


def device_tile(layout, kit, circuit, row, name):
    """Loose MOS devices side by side in one guard ring. Each device gets a
    margin on both sides, into which its source strap reaches on the left and
    its drain strap on the right, so that every terminal has a routing column
    of its own."""
    cell = layout.create_cell(name)
    canvas = Canvas(layout, cell, kit)
    size = maze.sizes(kit)
    margin = kit.up(size.pitch + 2 * _via_reach(kit, "met1"))
    gap = kit.up(max(kit.rule("met1.space"), kit.rule("diff.space"), kit.rule("poly.space"), kit.rule("implant.space")
                     if "implant.space" in kit.roles else 0))
    pins = []
    x = 0
    kinds = set()
    for item in row.items:
        device = circuit.device(item)
        kinds.add(device.kind)
        drawn = mos.draw(layout, kit, device.kind, device.w, device.l, device.fingers * device.multiplier,
                         f"{name}_{device.name}")
        bbox = drawn.cell.bbox()
        left = x + margin
        trans = db.Trans(left - bbox.left, -bbox.bottom)
        cell.insert(db.CellInstArray(drawn.cell.cell_index(), trans))
        placed = bbox.transformed(trans)
        source = drawn.pins["s"][1].transformed(trans)
        drain = drawn.pins["d"][1].transformed(trans)
        gate = drawn.pins["g"][1].transformed(trans)
        gate = canvas.rect("met1", x, gate.bottom, placed.right + margin, gate.top)
        source = canvas.rect("met1", x, source.bottom, source.right, source.top)
        drain = canvas.rect("met1", drain.left, drain.bottom, placed.right + margin, drain.top)
        pins += [(device.nets["s"], "met1", db.Box(x, source.bottom, placed.left, source.top), "up"),
                 (device.nets["d"], "met1", db.Box(placed.right, drain.bottom, drain.right, drain.top), "any"),
                 (device.nets["g"], "met1", gate, "down")]
        x = placed.right + margin + gap
    if len(kinds) != 1:
        raise DrawError(f"{name}: a device row holds one kind of MOS")
    kind = kinds.pop()
    inside = cell.bbox()
    metal, outer = guardring.draw(canvas, guardring.RING_OF[kind], inside, _pitch(kit, circuit))
    pins += [(row.ring, "met1", metal["bottom"], "any"), (row.ring, "met1", metal["top"], "any")]
    return Tile(name, cell, pins)


def group_tile(layout, kit, circuit, row, name):
    group = circuit.group(row.items[0])
    drawn = mosrow.draw(layout, kit, circuit, group, row.ring, name, _pitch(kit, circuit))
    # every trunk, since a diode's net has one in each channel, and the ring
    pins = [(net, layer, box, "any") for net, layer, box in drawn.trunks]
    pins.append((row.ring, *drawn.pins[row.ring], "any"))
    return Tile(name, drawn.cell, pins)


def plate_tile(layout, kit, circuit, row, name):
    """A MIM device with its top plate brought out past the bottom plate to a
    pad on the bottom plate's metal, and a pad on the bottom plate's tab, both
    wide enough for a routing column."""
    device = circuit.device(row.items[0])
    drawn = mim.draw(layout, kit, device.w, device.l, f"{name}_plate", _pitch(kit, circuit))
    cell = layout.create_cell(name)
    canvas = Canvas(layout, cell, kit)
    cell.insert(db.CellInstArray(drawn.cell.cell_index(), db.Trans()))
    stack = kit.mim
    top_layer, top = drawn.pins["top"]
    bottom_layer, tab = drawn.pins["bot"]
    plate = drawn.cell.bbox()
    size = maze.sizes(kit)
    wide = kit.up(size.pitch + size.pad[0] + 2 * kit.rule(f"{bottom_layer}.width"))
    cut = kit.cuts[stack["via"]]
    via = kit.rule(cut.size)
    side, end = (kit.rule(rule) for rule in cut.lower_enclosure[bottom_layer])
    space = max(kit.rule("mim.bottom_metal_space"), kit.rule(f"{bottom_layer}.space"), _plate_space(kit))
    # top plate out to the right
    x = plate.right + space
    centre = kit.down(top.center().y)
    strap = kit.up(max(kit.rule(f"{top_layer}.width"), via + 2 * kit.rule(cut.upper_enclosure[0])))
    canvas.rect(top_layer, top.right - strap, centre - strap // 2, x + via + 2 * end, centre - strap // 2 + strap)
    cut_box = db.Box(x + end, kit.down(centre - via // 2), x + end + via, kit.down(centre - via // 2) + via)
    canvas.box(cut.layer, cut_box)
    pad = canvas.rect(bottom_layer, x, cut_box.bottom - side, x + max(wide, via + 2 * end), cut_box.top + side)
    pad = canvas.box(bottom_layer, enlarge_to_area(kit, bottom_layer, pad, "x"))
    # bottom plate tab out to the left
    low = canvas.rect(bottom_layer, tab.left - wide, tab.bottom, tab.right, tab.bottom + pad.height())
    pins = [(device.nets["top"], bottom_layer, pad, "any"), (device.nets["bot"], bottom_layer, low, "any")]
    return Tile(name, cell, pins)


def _pitch(kit, circuit):
    return kit.up(circuit.floorplan.contact_pitch * 1000) or None


def _plate_space(kit):
    """Space from a bottom plate to metal of its layer on another net."""
    return kit.rule("mim.unrelated_metal_space") if "mim.unrelated_metal_space" in kit.roles else 0


def _via_reach(kit, layer):
    """Half the pad that a via from layer up to the vertical routing layer takes on layer."""
    vertical = kit.routing[0]
    if layer == vertical:
        return 0
    cut = kit.cut_between(layer, vertical) if layer != kit.routing[1] else kit.cut_between(vertical, layer)
    enclosure = cut.lower_enclosure.get(layer) or cut.upper_enclosure
    return kit.rule(cut.size) // 2 + max(kit.rule(rule) for rule in enclosure)


def tile(layout, kit, circuit, row, name):
    if circuit.group(row.items[0]) is not None:
        return group_tile(layout, kit, circuit, row, name)
    if circuit.device(row.items[0]).kind == "mim":
        return plate_tile(layout, kit, circuit, row, name)
    return device_tile(layout, kit, circuit, row, name)


def row_name(row):
    return row.name or row.items[0]


def build(circuit, kit):
    """Tiers of rows from the bottom up as the circuit's floorplan lists them,
    the block in a ring of the substrate's tap, and every net routed over the
    rows on the kit's two routing layers."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(circuit.name)
    canvas = Canvas(layout, top, kit)
    rows = {row_name(row): row for row in circuit.rows}
    gap = kit.up(kit.rule("well.space"))
    spacing = kit.up(circuit.floorplan.spacing * 1000)

    pins = []
    placed = {}
    y = 0
    for tier in circuit.floorplan.tiers:
        x = 0
        height = 0
        for name in tier:
            drawn = tile(layout, kit, circuit, rows[name], f"{circuit.name}_{name}")
            bbox = drawn.cell.bbox()
            trans = db.Trans(x - bbox.left, y - bbox.bottom)
            top.insert(db.CellInstArray(drawn.cell.cell_index(), trans))
            placed[name] = bbox.transformed(trans)
            pins += [(net, layer, box.transformed(trans), way) for net, layer, box, way in drawn.pins]
            x += bbox.width() + gap
            height = max(height, bbox.height())
        y += height + spacing
    missing = sorted(set(rows) - set(placed))
    if missing:
        raise DrawError(f"{circuit.name}: rows {' '.join(missing)} are not in the floorplan")

    # outer ring on the substrate's net
    inside = grow(bounds(placed.values()), spacing)
    metal, outer = guardring.draw(canvas, "ptap", inside, _pitch(kit, circuit))
    pins += [(circuit.floorplan.substrate, "met1", metal["bottom"], "up"),
             (circuit.floorplan.substrate, "met1", metal["top"], "down")]

    grid = maze.Grid(kit, outer)
    vertical, horizontal = kit.routing
    for index, layer in enumerate((vertical, horizontal)):
        for shape in top.begin_shapes_rec(layout.layer(*kit.layer(layer))):
            grid.block(index, shape.shape().bbox().transformed(shape.trans()))
    # bottom plates keep unrelated metal of their layer further off
    bottom = kit.mim["bottom"]
    if bottom in (vertical, horizontal) and _plate_space(kit):
        index = (vertical, horizontal).index(bottom)
        plates = db.Region(top.begin_shapes_rec(layout.layer(*kit.layer(kit.mim["dielectric"])))).merged()
        extra = _plate_space(kit) - kit.rule(f"{bottom}.space") + kit.rule("mim.bottom_enclosure")
        for polygon in plates.each():
            grid.block(index, polygon.bbox().enlarged(extra, extra))
    nets = {}
    stubs = db.Region()
    met1 = db.Region(top.begin_shapes_rec(layout.layer(*kit.layer("met1")))).merged()
    accesses = {}
    def region(name):
        return db.Region(top.begin_shapes_rec(layout.layer(*kit.layer(name)))).merged()

    fixed = (region(vertical), {cut.layer: region(cut.layer) for cut in kit.cuts.values()})
    for net, layer, box, way in sorted(pins, key=lambda pin: (pin[2].width(), pin[0])):
        node, stub = _access(canvas, grid, kit, net, layer, box, way, stubs, met1, fixed)
        if node is None:
            raise DrawError(f"{circuit.name}: no routing column reaches the {layer} pin of {net} at {box}")
        nets.setdefault(net, []).append(node)
        accesses.setdefault(net, []).append(stub)
    trees, failed = grid.route({net: nodes for net, nodes in nets.items() if len(nodes) > 1},
                               order=sorted((net for net in nets if len(nets[net]) > 1), key=lambda net: (
                                   net in (circuit.floorplan.substrate, circuit.floorplan.supply), len(nets[net]))),
                               isolated=circuit.floorplan.isolated)
    if failed:
        raise DrawError(f"{circuit.name}: nets {' '.join(failed)} could not be routed")
    grid.draw(canvas, trees)
    for port in circuit.ports:
        if port not in accesses:
            raise ValueError(f"{circuit.name}: port {port} has no pin in the layout")
        canvas.label(vertical, port, accesses[port][0])
    # the probes, and the nets that tell the members of a group apart, for the layout check
    named = list(circuit.floorplan.probes) + [net for group in circuit.groups for net in group.members]
    for net in dict.fromkeys(named):
        if net not in circuit.ports:
            if net not in accesses:
                raise ValueError(f"{circuit.name}: net {net} has no pin in the layout to name")
            canvas.text(vertical, net, accesses[net][0])
    return layout


def _access(canvas, grid, kit, net, layer, box, way, stubs, met1, fixed):
    """A via from the pin's layer to the vertical routing layer, a stub on that
    layer to the nearest free node and, where the pin is narrower than a
    routing column's reach, a short jog along the node's row to the column."""
    vertical, horizontal = kit.routing
    size = grid.size
    reach = _via_reach(kit, layer)
    half = max(size.wire[0], size.pad[0]) // 2
    space = kit.rule(f"{vertical}.space")
    own = met1.interacting(db.Region(box)) if layer == "met1" else None
    others = (met1 - own) if layer == "met1" else None
    # the pin's own branches on the vertical layer, joined to it by a via
    wire, cuts = fixed
    cut = kit.cut_between(layer, vertical) if layer != horizontal else kit.cut_between(vertical, horizontal)
    branches = wire.interacting(cuts[cut.layer].interacting(db.Region(box)))
    strangers = wire - branches
    low_x, high_x = kit.up(box.left + reach), kit.down(box.right - reach)
    if low_x > high_x:
        return None, None
    choices = []
    first = max((low_x - grid.x0) // size.pitch, 0)
    last = min(-(-(high_x - grid.x0) // size.pitch), grid.nx - 1)
    places = [(ix, min(max(grid.x(ix), low_x), high_x)) for ix in range(first, last + 1)]
    for branch in branches.each():
        centre_x = kit.down(branch.bbox().center().x)
        if low_x <= centre_x <= high_x:
            column = (centre_x - grid.x0) // size.pitch
            places += [(column, centre_x), (column + 1, centre_x)]
    centres = [kit.down(box.center().y)]
    if layer == "met1":
        # a patch taller than the pin lies flush with one of its edges
        lift = _patch(kit, "met1", 0, 0).top
        centres += [kit.down(box.top - lift), kit.up(box.bottom + lift)]
    for centre in centres:
        for ix, via_x in places:
            x = grid.x(ix)
            if abs(via_x - x) > size.pitch // 2 or not 0 <= ix < grid.nx:
                continue
            for direction in ((1, -1) if way == "any" else (1,) if way == "up" else (-1,)):
                iy = (centre - grid.y0) // size.pitch + (1 if direction > 0 else 0)
                while 0 <= iy < grid.ny and (grid.owner[0, iy, ix] not in (maze.FREE, grid.net_id(net))
                                             or not grid.escapes((0, ix, iy), net)):
                    iy += direction
                if not 0 <= iy < grid.ny:
                    continue
                node_y = grid.y(iy)
                low, high = sorted((centre, node_y))
                shapes = [db.Box(via_x - half, low - half, via_x + half, high + half)]
                if via_x != x:
                    shapes.append(db.Box(min(x, via_x) - half, node_y - half, max(x, via_x) + half, node_y + half))
                if not all(grid.claimable(0, shape, net) for shape in shapes):
                    continue
                # a stub runs on along one of the pin's own branches, or keeps its space from them
                apart = strangers + branches.not_interacting(db.Region(db.Box(via_x, centre - 1, via_x + 1, centre)))
                if any(not (apart & db.Region(shape.enlarged(space, space))).is_empty()
                       or not (stubs & db.Region(shape.enlarged(space, space))).is_empty() for shape in shapes):
                    continue
                near = cuts[cut.layer].interacting(db.Region(_square(kit.rule(cut.size), via_x, centre).enlarged(
                    kit.rule(cut.space) - 1, kit.rule(cut.space) - 1)))
                if not near.is_empty() and not near.inside(db.Region(_square(kit.rule(cut.size), via_x, centre))).count() \
                        == near.count():
                    continue
                if layer == "met1":
                    patch = _patch(kit, "met1", via_x, centre)
                    if patch.height() > box.height():
                        patch = db.Box(min(box.left, patch.left), patch.bottom, max(box.right, patch.right), patch.top)
                    if not (others & db.Region(patch.enlarged(kit.rule("met1.space"), kit.rule("met1.space")))).is_empty():
                        continue
                choices.append((high - low + abs(via_x - x), ix, iy, via_x, shapes, centre))
    if not choices:
        return None, None
    _, ix, iy, via_x, shapes, centre = min(choices, key=lambda choice: choice[:2])
    if layer == "met1":
        patch = _patch(kit, "met1", via_x, centre)
        if patch.height() > box.height():
            # along the whole pin, so that the patch makes no notch with it
            patch = db.Box(min(box.left, patch.left), patch.bottom, max(box.right, patch.right), patch.top)
        canvas.box("met1", patch)
        cut = kit.cut_between("met1", vertical)
        canvas.box(cut.layer, _square(kit.rule(cut.size), via_x, centre))
    elif layer == horizontal:
        cut = kit.cut_between(vertical, horizontal)
        if cuts[cut.layer].interacting(db.Region(_square(kit.rule(cut.size), via_x, centre))).is_empty():
            canvas.box(cut.layer, _square(kit.rule(cut.size), via_x, centre))
        canvas.box(horizontal, _square(size.pad[1], via_x, centre))
    for shape in shapes:
        canvas.box(vertical, enlarge_to_area(kit, vertical, shape, "y"))
        stubs.insert(shape)
        grid.block(0, shape, net if via_x == grid.x(ix) else None)
    grid.owner[0, iy, ix] = grid.net_id(net)
    return (0, ix, iy), shapes[0]


def _square(side, x, y):
    return db.Box(x - side // 2, y - side // 2, x - side // 2 + side, y - side // 2 + side)


def _patch(kit, layer, x, y):
    cut = kit.cut_between(layer, kit.routing[0])
    via = kit.rule(cut.size)
    side, end = (kit.rule(rule) for rule in cut.lower_enclosure[layer])
    left = x - via // 2
    bottom = y - via // 2
    return db.Box(left - end, bottom - side, left + via + end, bottom + via + side)
