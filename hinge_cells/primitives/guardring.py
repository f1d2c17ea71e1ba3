import klayout.db as db

from hinge_cells.devices import tap
from hinge_cells.draw import grow

RING_OF = {"nmos": "ptap", "pmos": "ntap"}


def clearance(kit):
    """Space from the enclosed devices to the ring's tap; on a kit whose n+ takes no implant, the
    ring's p+ implant keeps its own space to the n-channel gates."""
    implant = 0
    if "implant.device_space" in kit.roles:
        implant = kit.rule("implant.enclosure") + kit.rule("implant.device_space")
    return kit.up(max(kit.rule("diff.space"), kit.rule("li1.space") if "li1.space" in kit.roles else 0,
                      kit.rule("met1.space"), kit.rule("poly.tap_space"), implant))


def draw(canvas, kind, enclosed, pitch=None):
    """Closed ring of tap around `enclosed`, its four sides overlapping at the
    corners, its contacts at least `pitch` nm apart where given.

    Returns the metal 1 boxes of the sides and the outer box of the ring."""
    kit = canvas.kit
    ring = tap.width(kit)
    inner = grow(enclosed, clearance(kit))
    inner = db.Box(kit.down(inner.left), kit.down(inner.bottom), kit.up(inner.right), kit.up(inner.top))
    outer = grow(inner, ring)
    corner = ring + max(kit.rule(c.space) for c in kit.cuts.values() if c.layer in kit.metal_path)
    sides = {
        "bottom": (db.Box(outer.left, outer.bottom, outer.right, inner.bottom), "x", 0),
        "top": (db.Box(outer.left, inner.top, outer.right, outer.top), "x", 0),
        "left": (db.Box(outer.left, outer.bottom, inner.left, outer.top), "y", corner),
        "right": (db.Box(inner.right, outer.bottom, outer.right, outer.top), "y", corner),
    }
    drawn = {name: tap.draw(canvas, kind, box, along, keep_clear, pitch)
             for name, (box, along, keep_clear) in sides.items()}

    # close the conductors over the corners
    for layer in list(drawn["left"]):
        low = drawn["bottom"][layer].bottom
        high = drawn["top"][layer].top
        first = drawn["left"][layer].left
        last = drawn["right"][layer].right
        for name in ("left", "right"):
            box = drawn[name][layer]
            drawn[name][layer] = canvas.rect(layer, box.left, low, box.right, high)
        for name in ("bottom", "top"):
            box = drawn[name][layer]
            drawn[name][layer] = canvas.rect(layer, first, box.bottom, last, box.top)
    metal = {name: conductors["met1"] for name, conductors in drawn.items()}
    if kind == "ntap":
        canvas.box(kit.well, grow(outer, kit.rule("well.ntap_enclosure")))
    return metal, outer
