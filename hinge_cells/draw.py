from dataclasses import dataclass, field

import klayout.db as db


class DrawError(ValueError):
    pass


@dataclass
class Drawn:
    cell: db.Cell
    pins: dict = field(default_factory=dict)

    @property
    def bbox(self):
        return self.cell.bbox()


class Canvas:
    def __init__(self, layout, cell, kit):
        self.layout = layout
        self.cell = cell
        self.kit = kit

    def index(self, name):
        layer, datatype = self.kit.layer(name)
        return self.layout.layer(layer, datatype)

    def rect(self, name, x0, y0, x1, y1):
        box = db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        if box.empty() or box.width() == 0 or box.height() == 0:
            raise DrawError(f"empty {name} shape at {box}")
        for value in (box.left, box.bottom, box.right, box.top):
            if value % self.kit.grid_nm:
                raise DrawError(f"{name} shape {box} is off the {self.kit.grid_nm} nm grid")
        self.cell.shapes(self.index(name)).insert(box)
        return box

    def box(self, name, box):
        return self.rect(name, box.left, box.bottom, box.right, box.top)

    def implant(self, kind, box):
        """The kind's implant over box, where the kit draws one."""
        name = self.kit.implants[kind]
        return self.box(name, box) if name else None

    def device_implant(self, kind, diff):
        """The implant of a MOS strip whose gates cross the strip's top and bottom edges."""
        side = self.kit.rule("implant.enclosure")
        end = max(side, self.kit.rule("implant.gate_enclosure"))
        return self.implant(kind, grow(diff, side, end))

    def label(self, metal, text, box):
        self.text(metal, text, box)
        layer, datatype = self.kit.pins[metal]
        self.cell.shapes(self.layout.layer(layer, datatype)).insert(box)

    def text(self, metal, text, box):
        """A net's name at the centre of box, with no pin shape."""
        layer, datatype = self.kit.labels[metal]
        centre = box.center()
        x = self.kit.down(centre.x)
        y = self.kit.down(centre.y)
        self.cell.shapes(self.layout.layer(layer, datatype)).insert(db.Text(text, db.Trans(x, y)))


def grow(box, dx, dy=None):
    dy = dx if dy is None else dy
    return db.Box(box.left - dx, box.bottom - dy, box.right + dx, box.top + dy)


def cut_array(kit, cut, region, pitch=None):
    """Cuts in region at their least pitch, or at `pitch` in nm where that is wider."""
    size = kit.rule(cut.size)
    pitch = max(size + kit.rule(cut.space), pitch or 0)
    space = pitch - size
    nx = (region.width() + space) // pitch
    ny = (region.height() + space) // pitch
    if nx < 1 or ny < 1:
        raise DrawError(f"no room for a {cut.layer} cut in {region.width()} x {region.height()} nm")
    x0 = region.left + kit.down((region.width() - (nx * pitch - space)) // 2)
    y0 = region.bottom + kit.down((region.height() - (ny * pitch - space)) // 2)
    return [db.Box(x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + size, y0 + j * pitch + size)
            for i in range(nx) for j in range(ny)]


def bounds(boxes):
    total = db.Box()
    for box in boxes:
        total += box
    return total


def enlarge_to_area(kit, layer, box, along):
    rule = kit.min_area.get(layer)
    if rule is None:
        return box
    area = kit.rules[rule] * 1e6
    if box.width() * box.height() >= area:
        return box
    if along == "x":
        need = kit.up(int(area / box.height()) + 1)
        extra = kit.up((need - box.width() + 1) // 2)
        return db.Box(box.left - extra, box.bottom, box.right + extra, box.top)
    need = kit.up(int(area / box.width()) + 1)
    extra = kit.up((need - box.height() + 1) // 2)
    return db.Box(box.left, box.bottom - extra, box.right, box.top + extra)


def stack(canvas, base, region, along, path=None, pitch=None):
    """Cuts from base up through path (the kit's metal path by default), the
    first cut bodies inside region, the end enclosures taken along `along`,
    at least `pitch` nm apart where given.
    Returns the drawn box of every conductor, keyed by layer."""
    kit = canvas.kit
    drawn = {}
    lower = base
    for name in path or kit.metal_path:
        cut = kit.cuts[name]
        if lower not in cut.lower_enclosure:
            raise DrawError(f"{cut.layer} does not land on {lower}")
        if lower in drawn:
            side, end = (kit.rule(rule) for rule in cut.lower_enclosure[lower])
            below = drawn[lower]
            region = grow(below, -end, -side) if along == "x" else grow(below, -side, -end)
        cuts = cut_array(kit, cut, region, pitch)
        for box in cuts:
            canvas.box(cut.layer, box)
        side, end = (kit.rule(rule) for rule in cut.upper_enclosure)
        span = bounds(cuts)
        upper = grow(span, end, side) if along == "x" else grow(span, side, end)
        upper = enlarge_to_area(kit, cut.upper, upper, along)
        drawn[cut.upper] = canvas.box(cut.upper, upper)
        lower = cut.upper
    return drawn
