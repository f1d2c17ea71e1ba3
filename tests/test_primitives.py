import json

import klayout.db as db
import pytest

from hinge_cells import kits, layout
from hinge_cells.blocks import testcells
from hinge_cells.circuit import Circuit, CircuitError, Device, MatchGroup, Row
from hinge_cells.draw import DrawError
from hinge_cells.primitives import mirror, mosrow, pair

KIT = kits.get("sky130")


def centroids(sequence):
    found = {}
    for index, letter in enumerate(sequence):
        found.setdefault(letter, []).append(index)
    return {letter: sum(places) / len(places) for letter, places in found.items()}


@pytest.mark.parametrize("units, expected", [(2, "-ABBA-"), (4, "-ABBABAAB-"), (6, "-ABBAABBABAAB-"),
                                             (8, "-ABBABAABABBABAAB-")])
def test_pair_pattern(units, expected):
    assert pair.pattern(units) == expected
    found = centroids(expected[1:-1])
    assert found["A"] == found["B"]


@pytest.mark.parametrize("units", [4, 6, 8, 10, 12])
def test_pair_pattern_puts_each_side_at_one_end(units):
    row = pair.pattern(units)
    assert {row[1], row[-2]} == {"A", "B"}
    found = centroids(row[1:-1])
    assert found["A"] == found["B"]
    assert row.count("A") == row.count("B") == units


@pytest.mark.parametrize("units", [0, 1, 3, 5, 7, 2.0, True])
def test_pair_pattern_refuses_other_counts(units):
    with pytest.raises(DrawError, match="even number"):
        pair.pattern(units)


@pytest.mark.parametrize("ratios", [[1, 4], [4, 1], [2, 4], [4, 2], [1, 2, 4], [4, 2, 1], [1, 8], [2, 2]])
def test_mirror_sequence_shares_the_centroid(ratios):
    order = mirror.sequence(ratios)
    assert [order.count(letter) for letter in "ABCDEFGH"[:len(ratios)]] == ratios
    assert order == order[::-1]
    assert len(set(centroids(order).values())) == 1


@pytest.mark.parametrize("ratios, words", [
    ([1, 3], "odd unit counts"),
    ([4], "two to"),
    ([1, 0], "at least 1"),
    ([1, 2.5], "whole numbers"),
    ([True, 4], "whole numbers"),
])
def test_mirror_refuses_garbled_ratios(ratios, words):
    with pytest.raises(DrawError, match=words):
        mirror.sequence(ratios)


def test_pair_describe_needs_every_net():
    with pytest.raises(DrawError, match="gb"):
        pair.describe("P", "nmos", 2.0, 0.5, 2, {"da": "x", "db": "y", "ga": "p", "s": "s", "b": "b"})


def test_group_members_must_sit_on_their_key_net():
    nets = {port: port for port in pair.PORTS}
    devices, group = pair.describe("P", "nmos", 2.0, 0.5, 2, nets)
    devices[0].nets["g"] = "gb"
    with pytest.raises(CircuitError, match="not on g net ga"):
        Circuit("bad", list(pair.PORTS), devices, [Row(["P"], ring="b")], [group])


def test_group_needs_two_members_and_a_known_kind():
    with pytest.raises(CircuitError, match="two members"):
        MatchGroup("G", "pair", {"ga": ["A1"]}, [], ["-A-"])
    with pytest.raises(CircuitError, match="unknown match group kind"):
        MatchGroup("G", "ladder", {"a": ["A1"], "b": ["B1"]}, [], ["-AB-"])


def test_group_row_holds_the_group_alone():
    nets = {port: port for port in pair.PORTS}
    devices, group = pair.describe("P", "nmos", 2.0, 0.5, 2, nets)
    extra = Device("M9", "nmos", {"d": "da", "g": "ga", "s": "s", "b": "b"}, 1.0, 0.5)
    with pytest.raises(CircuitError, match="group alone"):
        Circuit("bad", list(pair.PORTS), devices + [extra], [Row(["P", "M9"], ring="b")], [group])


def test_group_units_are_placed_once():
    nets = {port: port for port in pair.PORTS}
    devices, group = pair.describe("P", "nmos", 2.0, 0.5, 2, nets)
    with pytest.raises(CircuitError, match="exactly one row"):
        Circuit("bad", list(pair.PORTS), devices, [Row(["P", "PA1"], ring="b")], [group])


def test_row_refuses_an_odd_finger_count():
    nets = {port: port for port in pair.PORTS}
    devices, group = pair.describe("P", "nmos", 2.0, 0.5, 3, nets)
    circuit = Circuit("odd", list(pair.PORTS), devices, [Row(["P"], ring="b")], [group])
    with pytest.raises(DrawError, match="even finger count"):
        layout.build(circuit, KIT)


@pytest.fixture(scope="module", params=kits.KNOWN)
def drawn(request):
    kit = kits.get(request.param)
    cells = [testcells.pair_cell("nmos"), testcells.pair_cell("pmos"), testcells.mirror_cell("nmos")]
    return kit, {circuit.name: (circuit, layout.build(circuit, kit)) for circuit in cells}


def unit_places(built):
    places = {}
    top = built.top_cell()
    for instance in top.each_inst():
        for path in [instance]:
            child = built.cell(path.cell_index)
            for unit in child.each_inst():
                match = unit.property(mosrow.MATCH_PROPERTY)
                if match:
                    box = unit.bbox().transformed(path.trans)
                    places.setdefault(match, []).append(box)
    return places


@pytest.mark.parametrize("name", ["pair_nmos", "pair_pmos", "mirror_nmos_14"])
def test_drawn_members_share_the_centroid(drawn, name):
    _, cells = drawn
    circuit, built = cells[name]
    places = unit_places(built)
    group = circuit.groups[0]
    members = [f"{group.name}:{net}" for net in group.members]
    assert sorted(places) == sorted(members + [f"{group.name}:dummy"])
    for member, units in zip(members, group.members.values()):
        assert len(places[member]) == len(units)
    centres = {member: (sum(box.center().x for box in places[member]) / len(places[member]),
                        sum(box.center().y for box in places[member]) / len(places[member]))
               for member in members}
    assert len(set(centres.values())) == 1
    dummies = sorted(box.center().x for box in places[f"{group.name}:dummy"])
    units = sorted(box.center().x for member in members for box in places[member])
    assert dummies[0] < units[0] and dummies[-1] > units[-1]


@pytest.mark.parametrize("name", ["pair_nmos", "mirror_nmos_14"])
def test_one_diffusion_strip_in_a_closed_ring(drawn, name):
    kit, cells = drawn
    _, built = cells[name]
    top = built.top_cell()
    diff = db.Region(top.begin_shapes_rec(built.layer(*kit.layer("diff")))).merged()
    tap = db.Region(top.begin_shapes_rec(built.layer(*kit.layer("tap")))).merged()
    if kit.layer("tap") == kit.layer("diff"):
        # one layer for both, so the ring is the piece with a hole
        tap = db.Region([polygon for polygon in diff.each() if polygon.holes()])
        diff = diff - tap
    assert diff.count() == 1
    assert tap.count() == 1
    ring = next(tap.each())
    assert ring.holes() == 1
    assert (diff - db.Region(db.Polygon(list(ring.each_point_hole(0))))).is_empty()


def test_match_file(drawn):
    _, cells = drawn
    circuit, _ = cells["mirror_nmos_14"]
    text = layout.match_text(circuit, KIT)
    first = text.splitlines()[0]
    assert "generated" in first and "hinge_cells.layout" in first
    intent = json.loads(text)
    [group] = intent["groups"]
    assert group["key"] == "d"
    assert group["device"] == "nmos"
    assert group["members"] == {"d0": ["MA1"], "d1": ["MB1", "MB2", "MB3", "MB4"]}
    assert group["dummies"] == ["MX1", "MX2"]
    assert intent["rings"] == [{"net": "b", "kind": "ptap", "encloses": ["M"]}]


def test_row_refuses_a_dummy_off_the_ring():
    nets = {port: port for port in pair.PORTS}
    devices, group = pair.describe("P", "nmos", 1.0, 0.5, 2, nets)
    devices[-1].nets["g"] = "s"
    circuit = Circuit("bad", list(pair.PORTS), devices, [Row(["P"], ring="b")], [group])
    with pytest.raises(DrawError, match="gate and source on the ring net"):
        layout.build(circuit, KIT)


def test_row_refuses_units_of_two_sizes():
    nets = {port: port for port in pair.PORTS}
    devices, group = pair.describe("P", "nmos", 1.0, 0.5, 2, nets)
    devices[0].w = 1.5
    circuit = Circuit("bad", list(pair.PORTS), devices, [Row(["P"], ring="b")], [group])
    with pytest.raises(DrawError, match="one kind and size"):
        layout.build(circuit, KIT)


@pytest.mark.parametrize("row, words", [
    ("ABBABAAB", "one dummy at each end"),
    ("-ABB-ABAAB-", "one dummy at each end"),
    ("-ABBABAABA-", "no unit left"),
    ("-ABBABAA-", "leaves units unplaced"),
])
def test_row_refuses_a_garbled_pattern(row, words):
    nets = {port: port for port in pair.PORTS}
    devices, group = pair.describe("P", "nmos", 1.0, 0.5, 2, nets)
    group.pattern = [row]
    circuit = Circuit("bad", list(pair.PORTS), devices, [Row(["P"], ring="b")], [group])
    with pytest.raises(DrawError, match=words):
        layout.build(circuit, KIT)


def test_row_refuses_two_rows():
    nets = {port: port for port in pair.PORTS}
    devices, group = pair.describe("P", "nmos", 1.0, 0.5, 2, nets)
    group.pattern = ["-ABBA-", "-BAAB-"]
    circuit = Circuit("bad", list(pair.PORTS), devices, [Row(["P"], ring="b")], [group])
    with pytest.raises(DrawError, match="one-row"):
        layout.build(circuit, KIT)


def test_row_ties_a_source_on_the_ring_to_the_ring():
    nets = {"d0": "d0", "d1": "d1", "g": "g", "s": "b", "b": "b"}
    devices, group = mirror.describe("M", "nmos", 2.0, 1.0, 2, [1, 4], nets)
    circuit = Circuit("tied", ["d0", "d1", "g", "b"], devices, [Row(["M"], ring="b")], [group])
    built = layout.build(circuit, KIT)
    li = db.Region(built.top_cell().begin_shapes_rec(built.layer(*KIT.layer("li1")))).merged()
    diff = db.Region(built.top_cell().begin_shapes_rec(built.layer(*KIT.layer("diff")))).merged()
    ring = max(li.each(), key=lambda polygon: polygon.bbox().area())
    # six source columns on the ring; five drain columns and five gate contacts apart
    assert len(db.Region(ring).interacting(diff)) and li.count() == 1 + 5 + 5


def test_row_refuses_members_on_two_sources():
    nets = {"d0": "d0", "d1": "d1", "g": "g", "s": "s", "b": "b"}
    devices, group = mirror.describe("M", "nmos", 2.0, 1.0, 2, [1, 4], nets)
    devices[0].nets["s"] = "x"
    circuit = Circuit("bad", ["d0", "d1", "g", "s", "b", "x"], devices, [Row(["M"], ring="b")], [group])
    with pytest.raises(DrawError, match="one source net"):
        layout.build(circuit, KIT)
