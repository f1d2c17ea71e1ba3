import klayout.db as db

from hinge_cells.draw import Canvas, Drawn, DrawError, bounds, grow, stack

KINDS = ("nmos", "pmos")


def check(kit, kind, w, l, fingers):
    if kind not in KINDS:
        raise DrawError(f"unknown MOS kind {kind!r}: use nmos or pmos")
    if not isinstance(fingers, int) or isinstance(fingers, bool) or fingers < 1:
        raise DrawError(f"fingers must be a whole number of at least 1, not {fingers!r}")
    if not w > 0 or not l > 0:
        raise DrawError(f"width and length must be positive, not w={w} l={l}")
    kit.check_mos(kind, w, l)


def draw(layout, kit, kind, w, l, fingers, name):
    check(kit, kind, w, l, fingers)
    cell = layout.create_cell(name)
    canvas = Canvas(layout, cell, kit)
    width = round(w * 1000)
    length = round(l * 1000)

    first = kit.cuts[kit.metal_path[0]]
    contact = kit.rule(first.size)
    gate_space = kit.rule("contact.gate_space")
    side_enclosure, end_enclosure = (kit.rule(rule) for rule in first.lower_enclosure["diff"])

    # source and drain columns
    inner = column_width(kit, length)
    outer = kit.up(max(kit.rule("gate.sd_extension"), gate_space + contact + side_enclosure))
    pitch = length + inner
    gates = [outer + i * pitch for i in range(fingers)]
    diff = db.Box(0, 0, 2 * outer + fingers * length + (fingers - 1) * inner, width)
    canvas.box("diff", diff)

    centres = [outer - gate_space - contact // 2]
    centres += [gate + length + inner // 2 for gate in gates[:-1]]
    centres += [gates[-1] + length + gate_space + contact // 2]
    columns = []
    for centre in centres:
        region = db.Box(centre - contact // 2, end_enclosure, centre + contact // 2, width - end_enclosure)
        columns.append(stack(canvas, "diff", region, "y"))
    metal = [column["met1"] for column in columns]

    # straps, sources above and drains below
    strap = 2 * kit.rule("met1.width")
    space = kit.rule("met1.wide_space")
    top = max(box.top for box in metal) + space
    bottom = min(box.bottom for box in metal) - space
    left = min(box.left for box in metal)
    right = max(box.right for box in metal)
    source = canvas.rect("met1", left, top, right, top + strap)
    drain = canvas.rect("met1", left, bottom - strap, right, bottom)
    for index, box in enumerate(metal):
        if index % 2 == 0:
            canvas.rect("met1", box.left, box.bottom, box.right, source.top)
        else:
            canvas.rect("met1", box.left, drain.bottom, box.right, box.top)

    # gates joined by a contacted bar below the drain strap
    poly_cut = first.lower_enclosure["poly"]
    poly_side, poly_end = (kit.rule(rule) for rule in poly_cut)
    gate_strip = _strip_width(kit, None)
    centre_y = drain.bottom - space - gate_strip // 2
    centre_y = min(centre_y, -kit.rule("contact.poly_diff_space") - contact // 2)
    centre_y = kit.down(centre_y)
    bar_left = gates[0]
    bar_right = gates[-1] + length
    least = contact + 2 * poly_end
    if bar_right - bar_left < least:
        middle = (bar_left + bar_right) // 2
        bar_left = kit.down(middle - least // 2)
        bar_right = bar_left + kit.up(least)
    bar = canvas.rect("poly", bar_left, centre_y - contact // 2 - poly_side,
                      bar_right, centre_y + contact // 2 + poly_side)
    endcap = kit.rule("gate.endcap")
    for gate in gates:
        canvas.rect("poly", gate, bar.top, gate + length, width + endcap)
    region = db.Box(bar.left + poly_end, centre_y - contact // 2, bar.right - poly_end, centre_y + contact // 2)
    gate_stack = stack(canvas, "poly", region, "x")
    if kit.poly_marker:
        cuts = _cuts(layout, cell, kit, first.layer, bar)
        marker = grow(bounds(cuts), kit.rule("contact.poly_marker_enclosure"))
        least = kit.rule("poly_marker.width")
        if marker.height() < least:
            marker = grow(marker, 0, kit.up((least - marker.height() + 1) // 2))
        canvas.box(kit.poly_marker, marker)

    # implant and well
    canvas.device_implant(kind, diff)
    if kind == "pmos":
        canvas.box(kit.well, grow(diff, kit.rule("well.pdiff_enclosure")))

    return Drawn(cell, {
        "d": ("met1", drain),
        "s": ("met1", source),
        "g": ("met1", gate_stack["met1"]),
    })


def column_width(kit, length):
    """Width of a contacted column between two gates of the given length."""
    contact = kit.rule(kit.cuts[kit.metal_path[0]].size)
    strip = max(_strip_width(kit, name) + kit.rule(f"{kit.cuts[name].upper}.space")
                for name in kit.metal_path) - length
    inner = max(2 * kit.rule("contact.gate_space") + contact, strip)
    return 2 * kit.up((inner + 1) // 2)


def _strip_width(kit, name):
    """Width of the widest conductor that a one-cut-wide column draws."""
    widest = 0
    for cut_name in kit.metal_path:
        cut = kit.cuts[cut_name]
        side = kit.rule(cut.upper_enclosure[0])
        width = kit.rule(cut.size) + 2 * side
        if name == cut_name:
            return width
        widest = max(widest, width)
    return widest


def _cuts(layout, cell, kit, layer, box):
    index = layout.layer(*kit.layer(layer))
    return [shape.box for shape in cell.shapes(index).each_overlapping(box)]
