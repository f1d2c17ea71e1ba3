import json
from importlib import import_module

import klayout.db as db

from hinge_cells import floorplan
from hinge_cells.circuit import TERMINALS
from hinge_cells.devices import mim, mos
from hinge_cells.draw import Canvas, bounds
from hinge_cells.primitives import guardring

GROUP_DRAWERS = {"pair": "hinge_cells.primitives.mosrow", "mirror": "hinge_cells.primitives.mosrow",
                 "caps": "hinge_cells.primitives.caparray"}


def draw_device(layout, kit, device, name):
    if device.kind == "mim":
        return mim.draw(layout, kit, device.w, device.l, name)
    return mos.draw(layout, kit, device.kind, device.w, device.l, device.fingers, name)


def draw_group(layout, kit, circuit, group, ring, name):
    drawer = import_module(GROUP_DRAWERS[group.kind])
    return drawer.draw(layout, kit, circuit, group, ring, name)


def build(circuit, kit):
    if circuit.floorplan is not None:
        return floorplan.build(circuit, kit)
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(circuit.name)
    canvas = Canvas(layout, top, kit)
    gap = kit.up(kit.rule("well.space"))
    pins = []
    y = 0
    for row in circuit.rows:
        x = 0
        boxes = []
        grouped = False
        for item in row.items:
            group = circuit.group(item)
            if group is not None:
                drawn = draw_group(layout, kit, circuit, group, row.ring, f"{circuit.name}_{group.name}")
                grouped = True
                named = drawn.pins.items()
            else:
                device = circuit.device(item)
                drawn = draw_device(layout, kit, device, f"{circuit.name}_{device.name}")
                named = [(device.nets[terminal], drawn.pins[terminal])
                         for terminal in TERMINALS[device.kind] if terminal in drawn.pins]
            bbox = drawn.cell.bbox()
            trans = db.Trans(x - bbox.left, y - bbox.bottom)
            top.insert(db.CellInstArray(drawn.cell.cell_index(), trans))
            boxes.append(bbox.transformed(trans))
            for net, (layer, box) in named:
                pins.append((net, layer, box.transformed(trans)))
            x += bbox.width() + gap
        extent = bounds(boxes)
        if row.ring and not grouped:
            kind = guardring.RING_OF[circuit.device(row.items[0]).kind]
            metal, extent = guardring.draw(canvas, kind, extent)
            pins.append((row.ring, "met1", metal["bottom"]))
        y = extent.top + gap

    for port in circuit.ports:
        found = [(layer, box) for net, layer, box in pins if net == port]
        if not found:
            raise ValueError(f"{circuit.name}: port {port} has no pin in the layout")
        layer, box = found[0]
        canvas.label(layer, port, box)
    return layout


def match(circuit, kit):
    """Intent for the layout check: each group's members keyed by the terminal
    that tells them apart, the dummies and the guard rings expected."""
    groups = []
    rings = []
    for row in circuit.rows:
        names = [item for item in row.items if circuit.group(item) is not None]
        for name in names:
            group = circuit.group(name)
            device = circuit.device(group.units()[0]).kind
            groups.append({"name": group.name, "kind": group.kind, "key": group.key, "device": device,
                           "members": {net: list(units) for net, units in group.members.items()},
                           "dummies": list(group.dummies), "pattern": list(group.pattern)})
        if row.ring and names:
            kind = guardring.RING_OF[circuit.device(circuit.group(names[0]).units()[0]).kind]
            rings.append({"net": row.ring, "kind": kind, "encloses": names})
    return {"cell": circuit.name, "kit": kit.name, "grid_nm": kit.grid_nm, "groups": groups, "rings": rings}


def match_text(circuit, kit, built=None):
    intent = match(circuit, kit)
    if built is not None and circuit.floorplan is not None:
        # in a block, each group's units are told from loose devices on its nets by where they lie
        cells = {built.cell(instance.cell_index).name: instance.bbox() for instance in built.top_cell().each_inst()}
        for group in intent["groups"]:
            box = cells[f"{circuit.name}_{group['name']}"]
            group["region"] = [box.left, box.bottom, box.right, box.top]
    body = json.dumps(intent, indent=1)
    first = json.dumps({"generated": f"written by hinge_cells.layout from the description of {circuit.name}"})
    return first[:-1] + ",\n" + body[1:].lstrip("\n") + "\n"


def write(circuit, kit, path):
    layout = build(circuit, kit)
    layout.write(str(path))
    if circuit.groups:
        with open(str(path).removesuffix(".gds") + ".match.json", "w") as handle:
            handle.write(match_text(circuit, kit, layout))
    return layout
