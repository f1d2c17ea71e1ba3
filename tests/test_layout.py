import klayout.db as db
import pytest

from hinge_cells import kits, layout
from hinge_cells.blocks import testcells
from hinge_cells.circuit import Circuit, Device, Row
from hinge_cells.devices import mim, mos
from hinge_cells.draw import DrawError

KIT = kits.get("sky130")


def region(built, name, kit=KIT):
    top = built.top_cell()
    return db.Region(top.begin_shapes_rec(built.layer(*kit.layer(name)))).merged()


@pytest.fixture(scope="module", params=kits.KNOWN)
def drawn(request):
    kit = kits.get(request.param)
    circuits = testcells.all_cells() + testcells.matched_cells()
    return kit, {circuit.name: (circuit, layout.build(circuit, kit)) for circuit in circuits}


@pytest.mark.parametrize("name", ["nmos_ring", "pmos_ring", "mim_unit", "pair_nmos", "pair_pmos", "mirror_nmos_14",
                                  "caps_11", "caps_124"])
def test_ports_labelled_on_metal(drawn, name):
    kit, cells = drawn
    circuit, built = cells[name]
    top = built.top_cell()
    found = {}
    for metal, (layer, datatype) in kit.labels.items():
        for shape in top.shapes(built.layer(layer, datatype)).each():
            if shape.is_text():
                found[shape.text.string] = (metal, shape.text.trans.disp)
    assert sorted(found) == sorted(circuit.ports)
    for text, (metal, point) in found.items():
        assert region(built, metal, kit).interacting(db.Region(db.Box(point, point).enlarged(1))).count() == 1, text


@pytest.mark.parametrize("name", ["nmos_ring", "pmos_ring", "mim_unit"])
def test_on_grid(drawn, name):
    kit, cells = drawn
    _, built = cells[name]
    for index in built.layer_indexes():
        flat = db.Region(built.top_cell().begin_shapes_rec(index))
        for polygon in flat.each():
            for point in polygon.each_point_hull():
                assert point.x % kit.grid_nm == 0 and point.y % kit.grid_nm == 0


@pytest.mark.parametrize("name", ["nmos_ring", "pmos_ring"])
def test_gates(drawn, name):
    kit, cells = drawn
    circuit, built = cells[name]
    device = circuit.devices[0]
    gates = (region(built, "poly", kit) & region(built, "diff", kit)).merged()
    assert gates.count() == device.fingers
    for gate in gates.each():
        box = gate.bbox()
        assert (box.width(), box.height()) == (round(device.l * 1000), round(device.w * 1000))


@pytest.mark.parametrize("name", ["nmos_ring", "pmos_ring"])
def test_ring_is_closed_around_the_device(drawn, name):
    kit, cells = drawn
    _, built = cells[name]
    tap = region(built, "tap", kit)
    rings = [polygon for polygon in tap.each() if polygon.holes()]
    assert len(rings) == 1
    ring = rings[0]
    assert ring.holes() == 1
    hole = db.Region(db.Polygon(list(ring.each_point_hole(0))))
    assert (region(built, "diff", kit) - db.Region(ring) - hole).is_empty()
    assert (region(built, "poly", kit) - hole).is_empty()


def test_pmos_in_its_well(drawn):
    kit, cells = drawn
    _, built = cells["pmos_ring"]
    well = region(built, "nwell", kit)
    assert well.count() == 1
    assert (region(built, "diff", kit) - well).is_empty()
    assert (region(built, "tap", kit) - well).is_empty()
    _, plain = cells["nmos_ring"]
    assert region(plain, "nwell", kit).is_empty()


def test_mim_plates(drawn):
    kit, cells = drawn
    circuit, built = cells["mim_unit"]
    device = circuit.devices[0]
    stack = kit.mim
    plate = region(built, stack["dielectric"], kit)
    assert plate.area() == round(device.w * 1000) * round(device.l * 1000)
    assert (plate - region(built, stack["bottom"], kit)).is_empty()
    assert (region(built, stack["via"], kit) - plate).is_empty()
    assert (region(built, stack["via"], kit) - region(built, stack["top"], kit)).is_empty()


@pytest.mark.parametrize("w, l, fingers, error", [
    (-1.0, 0.5, 1, DrawError),
    (2.0, 0.5, 0, DrawError),
    (2.0, 0.5, 2.0, DrawError),
    (0.3, 0.5, 1, kits.KitError),
    (2.0, 0.1, 1, kits.KitError),
    (2.0013, 0.5, 1, kits.KitError),
])
def test_garbled_mos(w, l, fingers, error):
    with pytest.raises(error):
        mos.draw(db.Layout(), KIT, "nmos", w, l, fingers, "bad")


def test_garbled_mim():
    with pytest.raises(DrawError):
        mim.draw(db.Layout(), KIT, 0.0, 10.0, "bad")
    with pytest.raises(kits.KitError):
        mim.draw(db.Layout(), KIT, 0.5, 10.0, "bad")


def test_layout_refuses_small_device():
    device = Device("M1", "nmos", {"d": "d", "g": "g", "s": "s", "b": "b"}, w=0.3, l=0.5)
    circuit = Circuit("small", ["d", "g", "s", "b"], [device], [Row(["M1"], ring="b")])
    with pytest.raises(kits.KitError, match="under the sky130 minimum"):
        layout.build(circuit, KIT)


@pytest.mark.parametrize("kit", kits.KNOWN)
@pytest.mark.parametrize("fingers", [1, 2, 5])
@pytest.mark.parametrize("w, l", [(0.42, 0.15), (1.0, 1.0), (3.0, 0.25)])
def test_mos_sizes_draw(kit, w, l, fingers):
    unit = mos.draw(db.Layout(), kits.get(kit), "pmos", w, l, fingers, "unit")
    assert set(unit.pins) == {"d", "g", "s"}


@pytest.mark.parametrize("w, l, words", [
    (0.1, 0.5, "width 0.1 um is under the sg13g2 minimum"),
    (1.0, 0.12, "length 0.12 um is under the sg13g2 minimum"),
    (1.0025, 0.5, "off the 5 nm grid"),
])
def test_sg13g2_refuses_what_its_rules_refuse(w, l, words):
    with pytest.raises(kits.KitError, match=words):
        mos.draw(db.Layout(), kits.get("sg13g2"), "nmos", w, l, 1, "bad")


def test_sg13g2_mim_least_side():
    kit = kits.get("sg13g2")
    with pytest.raises(kits.KitError, match="under the sg13g2 minimum of 1.145"):
        mim.draw(db.Layout(), kit, 1.14, 5.0, "bad")
    drawn = mim.draw(db.Layout(), kit, 1.145, 1.145, "least")
    _, top = drawn.pins["top"]
    assert min(top.width(), top.height()) >= kit.rule("topmetal1.width")
