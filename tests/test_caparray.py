from fractions import Fraction

import klayout.db as db
import pytest

from hinge_cells import kits, layout
from hinge_cells.blocks import testcells
from hinge_cells.circuit import Circuit, Row
from hinge_cells.draw import DrawError
from hinge_cells.primitives import caparray

KIT = kits.get("sky130")
CELLS = {"caps_11": (2, 2), "caps_124": (1, 2, 4)}

# hand estimate of a unit in fF per um2 and fF per um of edge, from each kit's
# typical MIM model (sky130 camimc and cpmimc, sg13g2 cap_carea and the CJSW of cmim_core)
UNIT_MODEL = {"sky130": (2.0, 0.19), "sg13g2": (1.5, 0.04)}

# group capacitance in fF at tt on Magic's extraction, wiring included, read from
# `signoff extract signoff/hinge_KIT.toml caps_11 caps_124` and then
# `signoff sim signoff/hinge_KIT.toml caps --corner tt`
# caps bench at tt on the extracted arrays, runs/2026-12-20-hinge-sky130 and runs/2026-12-20-hinge-sg13g2
EXTRACTED = {
    "sky130": {
        "caps_11": {"t0": 448.023, "t1": 448.023},
        "caps_124": {"t0": 225.595, "t1": 451.213, "t2": 902.439},
    },
    "sg13g2": {
        "caps_11": {"t0": 328.325, "t1": 328.325},
        "caps_124": {"t0": 166.142, "t1": 332.36, "t2": 664.679},
    },
}


def centroids(rows):
    found = {}
    for row_index, row in enumerate(rows):
        for column, letter in enumerate(row):
            found.setdefault(letter, []).append((column, row_index))
    return {letter: (Fraction(sum(x for x, _ in places), len(places)), Fraction(sum(y for _, y in places), len(places)))
            for letter, places in found.items()}


@pytest.mark.parametrize("counts", [(2, 2), (1, 2, 4), (4, 2, 1), (1, 2), (2, 1), (2, 4), (4, 2), (3, 4), (4, 3),
                                    (1, 2, 4, 8), (8, 4, 2, 1), (2, 2, 2), (5, 2, 2)])
def test_placement_shares_the_centroid(counts):
    rows = caparray.placement(list(counts))
    size = len(rows)
    assert all(len(row) == size for row in rows)
    found = centroids(rows)
    middle = Fraction(size - 1, 2)
    for index, count in enumerate(counts):
        letter = caparray.LETTERS[index]
        assert sum(row.count(letter) for row in rows) == count
        assert found[letter] == (middle, middle), letter


@pytest.mark.parametrize("counts", [(2, 2), (1, 2, 4), (4, 2, 1), (1, 2, 4, 8)])
def test_placement_has_a_full_dummy_ring(counts):
    rows = caparray.placement(list(counts))
    assert set(rows[0]) == set(rows[-1]) == {caparray.DUMMY}
    assert all(row[0] == row[-1] == caparray.DUMMY for row in rows)
    letters = set("".join(rows)) - {caparray.DUMMY}
    assert letters == set(caparray.LETTERS[:len(counts)])


@pytest.mark.parametrize("counts, words", [
    ([0, 1], "at least 1"),
    ([1.5, 2], "whole numbers"),
    ([True, 2], "whole numbers"),
    ([4], "two to"),
    ([1, 3], "odd unit counts"),
    ([3, 2, 5], "odd unit counts"),
])
def test_garbled_counts(counts, words):
    with pytest.raises(DrawError, match=words):
        caparray.placement(counts)
    nets = {f"t{index}": f"t{index}" for index in range(len(counts))} | {"bot": "bot"}
    with pytest.raises(DrawError):
        caparray.describe("C", caparray.UNIT_SIDE, counts, nets)


@pytest.fixture(scope="module", params=kits.KNOWN)
def built(request):
    kit = kits.get(request.param)
    found = {}
    for name, counts in CELLS.items():
        circuit = testcells.caps_cell(name, counts)
        found[name] = (circuit, layout.build(circuit, kit), kit)
    return found


def region(built_layout, name, kit=KIT):
    index = built_layout.layer(*kit.layer(name))
    return db.Region(built_layout.top_cell().begin_shapes_rec(index)).merged()


def unit_instances(built_layout):
    """(match, unit, box in top-cell coordinates) of every unit instance."""
    top = built_layout.top_cell()
    found = []
    for outer in top.each_inst():
        for inner in outer.cell.each_inst():
            box = inner.bbox().transformed(outer.cplx_trans)
            found.append((inner.property(caparray.MATCH_PROPERTY), inner.property(caparray.UNIT_PROPERTY), box))
    return found


def plates_by_unit(built_layout, kit):
    """Each unit's dielectric polygons, by the unit instance whose box holds them."""
    plates = region(built_layout, kit.mim["dielectric"], kit)
    found = {}
    for _, unit, box in unit_instances(built_layout):
        found[unit] = plates & db.Region(box)
    return found


@pytest.mark.parametrize("name", CELLS)
def test_one_plate_per_unit_on_the_grid(built, name):
    circuit, built_layout, kit = built[name]
    group = circuit.groups[0]
    plates = [polygon.bbox() for polygon in region(built_layout, kit.mim["dielectric"], kit).each()]
    assert len(plates) == len(group.units())
    side = round(caparray.UNIT_SIDE * 1000)
    assert all(box.width() == box.height() == side for box in plates)

    xs = sorted({box.left for box in plates})
    ys = sorted({box.bottom for box in plates}, reverse=True)
    assert len(xs) == len(group.pattern[0]) and len(ys) == len(group.pattern)
    assert len({b - a for a, b in zip(xs, xs[1:])}) == 1
    assert len({a - b for a, b in zip(ys, ys[1:])}) == 1

    # each plate's place in the grid holds the member that the pattern names
    members = dict(zip(caparray.LETTERS, group.members))
    for match, unit, box in unit_instances(built_layout):
        plate = [plate for plate in plates if plate.inside(box)]
        assert len(plate) == 1, unit
        letter = group.pattern[ys.index(plate[0].bottom)][xs.index(plate[0].left)]
        expected = members.get(letter, "dummy")
        assert match == f"{group.name}:{expected}"
        device = circuit.device(unit)
        assert device.nets["top"] == (expected if letter in members else "bot")


@pytest.mark.parametrize("name", CELLS)
def test_every_unit_instance_has_its_properties(built, name):
    circuit, built_layout, _ = built[name]
    group = circuit.groups[0]
    found = unit_instances(built_layout)
    assert sorted(unit for _, unit, _ in found) == sorted(group.units())
    for match, unit, _ in found:
        net = next((net for net, units in group.members.items() if unit in units), "dummy")
        assert match == f"{group.name}:{net}"
    cells = {inner.cell_index for outer in built_layout.top_cell().each_inst() for inner in outer.cell.each_inst()}
    assert len(cells) == 1


@pytest.mark.parametrize("name", CELLS)
def test_on_grid(built, name):
    _, built_layout, kit = built[name]
    top = built_layout.top_cell()
    for index in built_layout.layer_indexes():
        shapes = top.begin_shapes_rec(index)
        for polygon in db.Region(shapes).each():
            for point in polygon.each_point_hull():
                assert point.x % kit.grid_nm == 0 and point.y % kit.grid_nm == 0
        for text in db.Texts(top.begin_shapes_rec(index)).each():
            assert text.trans.disp.x % kit.grid_nm == 0 and text.trans.disp.y % kit.grid_nm == 0


@pytest.mark.parametrize("name", CELLS)
def test_plate_area_ratio_is_nominal(built, name):
    circuit, built_layout, kit = built[name]
    intent = layout.match(circuit, kit)["groups"][0]
    plates = plates_by_unit(built_layout, kit)
    area = {net: sum(plates[unit].area() for unit in units) for net, units in intent["members"].items()}
    counts = {net: len(units) for net, units in intent["members"].items()}
    reference = min(counts, key=counts.get)
    for net in area:
        assert area[net] * counts[reference] == area[reference] * counts[net], net


@pytest.mark.parametrize("name", CELLS)
def test_extracted_ratio_against_hand_estimate(built, name):
    circuit, built_layout, kit = built[name]
    intent = layout.match(circuit, kit)["groups"][0]
    plates = plates_by_unit(built_layout, kit)
    per_area, per_edge = UNIT_MODEL[kit.name]
    hand = {}
    for net, units in intent["members"].items():
        area = sum(plates[unit].area() for unit in units) / 1e6
        perimeter = sum(plates[unit].edges().length() for unit in units) / 1e3
        hand[net] = area * per_area + perimeter * per_edge
    measured = EXTRACTED[kit.name][name]
    reference = min(hand, key=hand.get)
    for net in hand:
        # the wiring adds about a tenth to every unit, so a factor of 2 stands far outside either bound
        assert 0.95 < measured[net] / hand[net] < 1.2, net
        ratio = (measured[net] / measured[reference]) / (hand[net] / hand[reference])
        assert abs(ratio - 1) < 0.005, net


def test_array_refuses_a_ring_and_a_crowded_edge():
    circuit = testcells.caps_cell("caps_ring", (2, 2))
    group = circuit.groups[0]
    with pytest.raises(DrawError, match="guard ring"):
        caparray.draw(db.Layout(), KIT, circuit, group, "bot", "caps_ring_C")
    group.pattern = [row[-1] + row[:-1] for row in group.pattern]
    with pytest.raises(DrawError, match="right column"):
        caparray.draw(db.Layout(), KIT, circuit, group, "", "caps_ring_C")


@pytest.mark.parametrize("name", kits.KNOWN)
def test_draws_on_every_kit(name):
    kit = kits.get(name)
    circuit = testcells.caps_cell("caps_124", (1, 2, 4))
    built_layout = layout.build(circuit, kit)
    plates = region(built_layout, kit.mim["dielectric"], kit)
    assert plates.count() == len(circuit.groups[0].units())
