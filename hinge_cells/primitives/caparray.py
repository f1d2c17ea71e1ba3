import math
from dataclasses import dataclass

import klayout.db as db

from hinge_cells.circuit import Device, MatchGroup
from hinge_cells.devices import mim
from hinge_cells.draw import Canvas, DrawError, cut_array, enlarge_to_area, grow
from hinge_cells.kits import KitError
from hinge_cells.primitives.mosrow import MATCH_PROPERTY, UNIT_PROPERTY, Row

LETTERS = "ABCDEFGH"
DUMMY = "-"
UNIT_SIDE = 10.0

# Magic couples nothing further apart than 8 um on sky130, so the joiners are
# placed that far above the array and only the tracks below them count
QUIET = 8000


def placement(counts):
    """Rows of the array, top row first: each group on pairs of positions
    symmetric about the centre (the one odd group also on the centre), the
    nearest pairs to the smallest groups, and a ring of dummies around."""
    if len(counts) < 2 or len(counts) > len(LETTERS):
        raise DrawError(f"a capacitor array needs two to {len(LETTERS)} groups, not {len(counts)}")
    for count in counts:
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise DrawError(f"unit counts are whole numbers of at least 1, not {count!r}")
    odd = [index for index, count in enumerate(counts) if count % 2]
    if len(odd) > 1:
        raise DrawError("two groups with odd unit counts can't share the centre")
    side = math.ceil(math.sqrt(sum(counts)))
    if odd and side % 2 == 0:
        side += 1
    grid = [[DUMMY] * side for _ in range(side)]
    middle = (side - 1) / 2
    if odd:
        grid[side // 2][side // 2] = LETTERS[odd[0]]
    pairs = sorted({tuple(sorted(((column, row), (side - 1 - column, side - 1 - row))))
                    for row in range(side) for column in range(side)
                    if (column, row) != (side - 1 - column, side - 1 - row)},
                   key=lambda pair: ((pair[0][0] - middle) ** 2 + (pair[0][1] - middle) ** 2, pair))
    order = sorted(range(len(counts)), key=lambda index: (counts[index], index))
    for index in order:
        for _ in range(counts[index] // 2):
            if not pairs:
                raise DrawError("the array has no room left")
            for column, row in pairs.pop(0):
                grid[row][column] = LETTERS[index]
    rows = ["".join(row) for row in grid]
    return [DUMMY * (side + 2)] + [DUMMY + row + DUMMY for row in rows] + [DUMMY * (side + 2)]


def describe(name, side, counts, nets):
    """Units and match group of a unit-capacitor array. nets maps t0 .. tn
    (the top plate of each group) and bot (the common bottom plate)."""
    tops = [f"t{index}" for index in range(len(counts))]
    missing = [port for port in tops + ["bot"] if port not in nets]
    if missing:
        raise DrawError(f"{name}: array nets {' '.join(missing)} are missing")
    rows = placement(list(counts))
    devices = []
    members = {}
    for index, count in enumerate(counts):
        units = [Device(f"{name}{LETTERS[index]}{unit + 1}", "mim", {"top": nets[tops[index]], "bot": nets["bot"]},
                        side, side) for unit in range(count)]
        devices += units
        members[nets[tops[index]]] = [device.name for device in units]
    total = sum(row.count(DUMMY) for row in rows)
    dummies = [Device(f"{name}X{index + 1}", "mim", {"top": nets["bot"], "bot": nets["bot"]}, side, side)
               for index in range(total)]
    devices += dummies
    group = MatchGroup(name, "caps", members, [device.name for device in dummies], rows)
    return devices, group


@dataclass
class Geometry:
    """Pitches and widths in nm. A column holds one unit per row and a channel
    of track slots on its right, and x is taken from the left plate edge."""
    side: int
    plate: db.Box
    via: int
    track: int
    shield: int
    stub: int
    bottom_gap: int
    top_gap: int
    top_enclosure: int
    track_end: int
    left: int
    right: int
    slots: int
    pitch_x: int
    pitch_y: int

    def slot(self, index):
        return self.side + self.right + index * (self.track + 2 * self.bottom_gap + self.shield)

    @property
    def stub_end(self):
        return self.slot(self.slots - 1) + (self.track + self.via) // 2 + self.top_enclosure

    @property
    def rung(self):
        return self.pitch_y - self.plate.height() - 2 * self.top_gap


def _even(kit, nm):
    step = 2 * kit.grid_nm
    return math.ceil(nm / step - 1e-9) * step


def _wide_space(kit, layer):
    """Space beside the plane and the column plates, which are wide metal:
    the kit's wide-metal space, or else twice the least space."""
    role = f"{layer}.wide_space"
    return kit.rule(role) if role in kit.roles else 2 * kit.rule(f"{layer}.space")


def _optional(kit, role):
    try:
        return kit.rule(role)
    except KitError:
        return 0


def geometry(kit, side, plate, tab, slots):
    bottom, top = kit.mim["bottom"], kit.mim["top"]
    cut = kit.cut_between(bottom, top)
    via = kit.rule(cut.size)
    bottom_side, bottom_end = (kit.rule(rule) for rule in cut.lower_enclosure[bottom])
    top_side, _ = (kit.rule(rule) for rule in cut.upper_enclosure)

    bottom_gap = _wide_space(kit, bottom)
    top_gap = _wide_space(kit, top)
    top_width = kit.rule(f"{top}.width")
    track = _even(kit, max(kit.rule(f"{bottom}.width"), via + 2 * bottom_side))
    stub = _even(kit, max(kit.rule(f"{top}.width"), via + 2 * top_side))
    shield = kit.up(kit.rule(f"{bottom}.width"))

    # Magic's sky130 deck keeps unrelated met3 1.34 um from capm, which is
    # capm.11 and capm.2a together rather than capm.11 alone
    clearance = kit.up(_optional(kit, "mim.bottom_metal_space") + kit.rule("mim.space"))
    enclosure = kit.rule("mim.bottom_enclosure")
    # the plane keeps its least width at both edges and beside the stub bands
    left = max(clearance, -tab.left + bottom_gap, top_width + top_gap + bottom_gap - plate.left,
               top_width + 2 * top_gap + top_side - plate.left - (track - via) // 2)
    tie = plate.right - side + top_gap + via + bottom_side
    right = max(clearance, enclosure + bottom_gap, tie + bottom_gap,
                top_width + top_gap + bottom_gap + plate.right - side)
    left, right = kit.up(left), kit.up(right)
    channel = slots * track + (slots - 1) * (2 * bottom_gap + shield)

    # rows far enough apart for a rung of the plane, with its vias clear of the plates
    gap = max(kit.rule("mim.space"), via + 2 * kit.rule("mim.via_enclosure"),
              plate.bottom + side - plate.top + 2 * top_gap + stub)
    pitch_y = side + _even(kit, gap)
    return Geometry(side, plate, via, track, shield, stub, bottom_gap, top_gap, top_side, bottom_end,
                    left, right, slots, side + right + channel + left, pitch_y)


def _sites(group):
    """Pattern positions as (column, row from the bottom, letter)."""
    rows = list(group.pattern)
    if not rows or len({len(row) for row in rows}) != 1:
        raise DrawError(f"{group.name}: a capacitor pattern is a rectangle of rows")
    return [(column, len(rows) - 1 - index, letter)
            for index, row in enumerate(rows) for column, letter in enumerate(row)]


def _assign(group, devices, sites):
    letters = dict(zip(LETTERS, group.members))
    queues = {letter: list(group.members[net]) for letter, net in letters.items()}
    queues[DUMMY] = list(group.dummies)
    placed = []
    for column, row, letter in sites:
        if letter not in queues:
            raise DrawError(f"{group.name}: pattern letter {letter!r} names no member")
        if not queues[letter]:
            raise DrawError(f"{group.name}: pattern has more {letter!r} positions than units")
        unit = queues[letter].pop(0)
        placed.append((column, row, devices[unit], letters.get(letter, "")))
    if any(queues.values()):
        raise DrawError(f"{group.name}: the pattern leaves units unplaced")
    return placed


def draw(layout, kit, circuit, group, ring, name):
    """Unit-capacitor array of a caps group, every unit one cell. Each active
    unit has its own bottom-metal track from its stub to the top edge, between
    bottom-plate shields in the channel right of its column, so a member's mean
    track length follows its centroid row, which all members share. A plane of
    top metal on the bottom-plate net surrounds the plates and covers the
    channels, open only along the stubs. The tracks join above the array, out
    of coupling range of the bottom plate."""
    if ring:
        raise DrawError(f"{group.name}: a capacitor array takes no guard ring")
    if group.kind != "caps":
        raise DrawError(f"{group.name}: {group.kind} groups are not capacitor arrays")
    devices = {unit: circuit.device(unit) for unit in group.units()}
    sizes = {(device.kind, device.w, device.l) for device in devices.values()}
    if len(sizes) != 1:
        raise DrawError(f"{group.name}: every unit of an array must have one kind and size")
    kind, w, l = sizes.pop()
    if kind != "mim" or w != l:
        raise DrawError(f"{group.name}: array units are square MIM capacitors")
    bottoms = {device.nets["bot"] for device in devices.values()}
    if len(bottoms) != 1:
        raise DrawError(f"{group.name}: the units must share one bottom plate net")
    bottom_net = bottoms.pop()
    for unit in group.dummies:
        if devices[unit].nets["top"] != bottom_net:
            raise DrawError(f"{group.name}: dummy {unit} must have its top plate on {bottom_net}")
    sites = _assign(group, devices, _sites(group))
    columns = max(column for column, _, _, _ in sites) + 1
    rows = max(row for _, row, _, _ in sites) + 1
    per_column = [sum(1 for column, _, _, net in sites if column == index and net) for index in range(columns)]
    if per_column[-1]:
        raise DrawError(f"{group.name}: the right column of the pattern must hold dummies only")

    cell = layout.create_cell(name)
    canvas = Canvas(layout, cell, kit)
    unit = mim.draw(layout, kit, w, l, f"{name}_unit")
    _, plate = unit.pins["top"]
    _, tab = unit.pins["bot"]
    geo = geometry(kit, round(w * 1000), plate, tab, max(per_column))
    bottom, top = kit.mim["bottom"], kit.mim["top"]
    cut = kit.cut_between(bottom, top)
    array = Row(cell)

    # extent of the plane and the column plates
    x0 = -(geo.left - geo.bottom_gap)
    x1 = (columns - 1) * geo.pitch_x + geo.side + geo.right - geo.bottom_gap
    y0 = plate.bottom - geo.top_gap - geo.rung
    y1 = (rows - 1) * geo.pitch_y + plate.top + geo.top_gap + geo.rung
    bus_top = y0 - geo.bottom_gap
    bus = db.Box(x0, bus_top - 2 * geo.track, x1, bus_top)

    # units
    slots_used = [0] * columns
    tracks = []
    holes = db.Region()
    for column, row, device, net in sorted(sites, key=lambda site: (site[0], -site[1])):
        x = column * geo.pitch_x
        y = row * geo.pitch_y
        instance = cell.insert(db.CellInstArray(unit.cell.cell_index(), db.Trans(x, y)))
        member = net or "dummy"
        instance.set_property(MATCH_PROPERTY, f"{group.name}:{member}")
        instance.set_property(UNIT_PROPERTY, device.name)

        # every stub band is open across the channel, and a dummy's stub stops
        # short and drops to its column plate
        own = plate.moved(x, y)
        middle = kit.down(own.center().y)
        end = x + geo.stub_end if net else own.right + geo.top_gap + geo.via + geo.top_enclosure
        stub = canvas.rect(top, own.right - geo.stub, middle - geo.stub // 2, end, middle + geo.stub // 2)
        holes.insert(grow(own, geo.top_gap))
        holes.insert(grow(stub, geo.top_gap))
        if column < columns - 1:
            holes.insert(db.Box(own.right, middle - geo.stub // 2 - geo.top_gap,
                                x + geo.stub_end + geo.top_gap, middle + geo.stub // 2 + geo.top_gap))
        if net:
            left = x + geo.slot(slots_used[column])
            slots_used[column] += 1
            tracks.append((net, left, middle))
        else:
            tie = own.right + geo.top_gap
            canvas.rect(cut.layer, tie, middle - geo.via // 2, tie + geo.via, middle + geo.via // 2)

    # bottom plate: one plate per column, shields between the slots, and the bus below
    for column in range(columns):
        x = column * geo.pitch_x
        canvas.rect(bottom, x + x0, bus.bottom, x + geo.side + geo.right - geo.bottom_gap, y1)
        if column == columns - 1:
            continue
        for index in range(geo.slots - 1):
            left = x + geo.slot(index) + geo.track + geo.bottom_gap
            canvas.rect(bottom, left, bus.bottom, left + geo.shield, y1)
    canvas.box(bottom, bus)

    # top-metal plane on the bottom-plate net, tied down at every rung
    plane = db.Region(db.Box(x0, y0, x1, y1)) - holes
    cell.shapes(canvas.index(top)).insert(plane)
    for column in range(columns):
        x = column * geo.pitch_x
        for row in range(rows + 1):
            centre = y0 + kit.down(geo.rung // 2) + row * geo.pitch_y
            region = db.Box(x + plate.left + geo.side // 4, centre - geo.via // 2,
                            x + plate.right - geo.side // 4, centre + geo.via // 2)
            for box in cut_array(kit, cut, region):
                canvas.box(cut.layer, box)

    # tracks up to the joiners, one joiner a member
    members = list(group.members)
    lefts = [left for _, left, _ in tracks]
    span = db.Box(min(lefts) + (geo.track - geo.via) // 2 - geo.top_enclosure, 0,
                  max(lefts) + (geo.track + geo.via) // 2 + geo.top_enclosure, geo.stub)
    span = enlarge_to_area(kit, top, span, "x")
    joiners = {}
    for index, net in enumerate(members):
        bottom_y = y1 + QUIET + index * (geo.stub + geo.top_gap)
        joiners[net] = canvas.rect(top, span.left, bottom_y, span.right, bottom_y + geo.stub)
        array.pins[net] = (top, joiners[net])
    for net, left, middle in tracks:
        centre = left + geo.track // 2
        joiner = joiners[net].center().y
        reach = geo.via // 2 + geo.track_end
        canvas.rect(bottom, left, middle - reach, left + geo.track, joiner + reach)
        for y in (middle, joiner):
            canvas.rect(cut.layer, centre - geo.via // 2, y - geo.via // 2, centre + geo.via // 2, y + geo.via // 2)
    array.pins[bottom_net] = (bottom, bus)
    return array
