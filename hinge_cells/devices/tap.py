import klayout.db as db

from hinge_cells.draw import grow, stack

KINDS = ("ptap", "ntap")


def width(kit):
    first = kit.cuts[kit.metal_path[0]]
    side, _ = (kit.rule(rule) for rule in first.lower_enclosure["tap"])
    return kit.up(max(kit.rule(first.size) + 2 * side, kit.rule("diff.width")))


def draw(canvas, kind, box, along, keep_clear=0, pitch=None):
    """A contacted tap strip. keep_clear leaves the strip's ends free of cuts,
    and pitch spaces the cuts wider than their least pitch."""
    kit = canvas.kit
    if kind not in KINDS:
        raise ValueError(f"unknown tap kind {kind!r}: use ptap or ntap")
    canvas.box("tap", box)
    canvas.implant(kind, grow(box, kit.rule("implant.enclosure")))
    first = kit.cuts[kit.metal_path[0]]
    contact = kit.rule(first.size)
    _, end = (kit.rule(rule) for rule in first.lower_enclosure["tap"])
    if along == "x":
        middle = (box.bottom + box.top) // 2
        region = db.Box(box.left + end + keep_clear, kit.down(middle - contact // 2),
                        box.right - end - keep_clear, kit.down(middle - contact // 2) + contact)
    else:
        middle = (box.left + box.right) // 2
        region = db.Box(kit.down(middle - contact // 2), box.bottom + end + keep_clear,
                        kit.down(middle - contact // 2) + contact, box.top - end - keep_clear)
    return stack(canvas, "tap", region, along, pitch=pitch)
