import klayout.db as db

from hinge_cells.circuit import TERMINALS
from hinge_cells.devices import mim, mos
from hinge_cells.draw import Canvas, bounds
from hinge_cells.primitives import guardring


def draw_device(layout, kit, device, name):
    if device.kind == "mim":
        return mim.draw(layout, kit, device.w, device.l, name)
    return mos.draw(layout, kit, device.kind, device.w, device.l, device.fingers, name)


def build(circuit, kit):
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
        for item in row.items:
            device = circuit.device(item)
            unit = draw_device(layout, kit, device, f"{circuit.name}_{device.name}")
            bbox = unit.cell.bbox()
            trans = db.Trans(x - bbox.left, y - bbox.bottom)
            top.insert(db.CellInstArray(unit.cell.cell_index(), trans))
            boxes.append(bbox.transformed(trans))
            for terminal in TERMINALS[device.kind]:
                if terminal in unit.pins:
                    layer, box = unit.pins[terminal]
                    pins.append((device.nets[terminal], layer, box.transformed(trans)))
            x += bbox.width() + gap
        extent = bounds(boxes)
        if row.ring:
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


def write(circuit, kit, path):
    layout = build(circuit, kit)
    layout.write(str(path))
    return layout
