import klayout.db as db

from hinge_cells.draw import Canvas, Drawn, DrawError, cut_array, bounds, grow


def check(kit, w, l):
    if not w > 0 or not l > 0:
        raise DrawError(f"MIM width and length must be positive, not w={w} l={l}")
    kit.check_mim(w, l)


def draw(layout, kit, w, l, name, via_pitch=None):
    check(kit, w, l)
    cell = layout.create_cell(name)
    canvas = Canvas(layout, cell, kit)
    stack = kit.mim
    plate = canvas.rect(stack["dielectric"], 0, 0, round(w * 1000), round(l * 1000))

    # bottom plate, with a tab on the left for its connection
    bottom = grow(plate, kit.rule("mim.bottom_enclosure"))
    tab_width = kit.up(2 * kit.rule(f"{stack['bottom']}.width"))
    tab = db.Box(bottom.left - tab_width, bottom.bottom, bottom.left, bottom.top)
    canvas.box(stack["bottom"], bottom + tab)

    # top plate through the via array
    cut = kit.cuts[stack["via"]]
    side, _ = (kit.rule(rule) for rule in cut.lower_enclosure[stack["dielectric"]])
    cuts = cut_array(kit, cut, grow(plate, -side), via_pitch)
    for box in cuts:
        canvas.box(cut.layer, box)
    top = grow(bounds(cuts), kit.rule(cut.upper_enclosure[0]))
    least = kit.rule(f"{stack['top']}.width")
    if top.width() < least:
        top = grow(top, kit.up((least - top.width() + 1) // 2), 0)
    if top.height() < least:
        top = grow(top, 0, kit.up((least - top.height() + 1) // 2))
    canvas.box(stack["top"], top)
    return Drawn(cell, {"top": (stack["top"], top), "bot": (stack["bottom"], tab)})
