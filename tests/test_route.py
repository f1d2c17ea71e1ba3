import klayout.db as db
import pytest

from hinge_cells import kits
from hinge_cells.draw import Canvas
from hinge_cells.route import channel
from hinge_cells.route.channel import Pin, RouteError

KITS = [kits.get("sky130"), kits.get("sg13g2")]
BOTTOM = 2000
STUB = 500


def route(kit, pins, bottom=BOTTOM, **options):
    """The channel cell holds the router's shapes only, and the top cell adds met1
    stubs standing in for the rows, so the checks can't lean on the stubs."""
    plan = channel.solve(kit, pins, **options)
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    cell = layout.create_cell("channel")
    routed = plan.draw(Canvas(layout, cell, kit), bottom)
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans()))

    rows = Canvas(layout, top, kit)
    half = kit.rule("met1.width") // 2
    for pin in pins:
        y = pin.y if pin.y is not None else (bottom if pin.side == "bottom" else bottom + plan.height)
        rows.rect("met1", pin.x - half, y, pin.x + half, y - STUB if pin.side == "bottom" else y + STUB)
    return plan, routed, layout, cell


def region(kit, layout, cell, name):
    return db.Region(cell.begin_shapes_rec(layout.layer(*kit.layer(name)))).merged()


def mixed(kit):
    pitch = channel.branch_pitch(kit)
    pins = [
        # a and b cross twice, so a needs a dogleg at its middle pin
        Pin("a", 0, "bottom"), Pin("a", 2 * pitch, "bottom", BOTTOM - pitch), Pin("a", 4 * pitch, "top"),
        Pin("b", 0, "top"), Pin("b", 4 * pitch, "bottom"),
        # shielded pair, symmetric about 8 pitches
        Pin("s", 5 * pitch, "bottom"), Pin("inp", 6 * pitch, "bottom"), Pin("inn", 7 * pitch, "bottom"),
        Pin("inn", 9 * pitch, "bottom"), Pin("inp", 10 * pitch, "bottom"), Pin("s", 11 * pitch, "bottom"),
        # c meets the pair off its columns, within a branch pitch
        Pin("c", 6 * pitch + pitch // 2, "top"), Pin("c", 11 * pitch - pitch // 2, "top"),
        Pin("c", 12 * pitch, "bottom"),
        Pin("port", 8 * pitch, "top"),
        Pin("through", 13 * pitch, "bottom"), Pin("through", 13 * pitch, "top"),
    ]
    return route(kit, pins, matched=[("inp", "inn", "s")], ports=["port"])


@pytest.fixture(scope="module", params=KITS, ids=lambda kit: kit.name)
def routed_mixed(request):
    return request.param, mixed(request.param)


def violations(kit, layout, cell):
    vertical, horizontal = kit.routing
    found = {}
    for name in ("met1", vertical, horizontal):
        metal = region(kit, layout, cell, name)
        area = kit.rules[kit.min_area[name]] * 1e6
        found[f"{name} width"] = metal.width_check(kit.rule(f"{name}.width")).count()
        found[f"{name} space"] = metal.space_check(kit.rule(f"{name}.space")).count()
        found[f"{name} area"] = sum(1 for polygon in metal.each() if polygon.area() < area)

    # cut size, spacing and both enclosures
    for lower, upper in (("met1", vertical), (vertical, horizontal)):
        cut = kit.cut_between(lower, upper)
        cuts = region(kit, layout, cell, cut.layer)
        size = kit.rule(cut.size)
        found[f"{cut.layer} size"] = sum(1 for polygon in cuts.each()
                                         if not polygon.is_box() or polygon.bbox().width() != size
                                         or polygon.bbox().height() != size)
        found[f"{cut.layer} space"] = cuts.space_check(kit.rule(cut.space)).count()
        for metal, rules in ((lower, cut.lower_enclosure[lower]), (upper, cut.upper_enclosure)):
            side, end = (kit.rule(rule) for rule in rules)
            conductor = region(kit, layout, cell, metal)
            found[f"{cut.layer} in {metal}"] = sum(
                1 for polygon in cuts.each()
                if not (db.Region(polygon.bbox().enlarged(side, end)) - conductor).is_empty()
                and not (db.Region(polygon.bbox().enlarged(end, side)) - conductor).is_empty())

    found["off grid"] = sum(1 for index in layout.layer_indexes()
                            for polygon in db.Region(cell.begin_shapes_rec(index)).each()
                            for point in polygon.each_point_hull()
                            if point.x % kit.grid_nm or point.y % kit.grid_nm)
    return {name: count for name, count in found.items() if count}


def test_pitches():
    assert [(channel.branch_pitch(kit), channel.track_pitch(kit), channel.pad_width(kit)) for kit in KITS] == [
        (420, 630, 260), (410, 500, 210)]


def test_every_net_is_one_piece(routed_mixed):
    kit, (plan, routed, layout, cell) = routed_mixed
    vertical, horizontal = kit.routing
    lower, upper = kit.cut_between("met1", vertical), kit.cut_between(vertical, horizontal)
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, layout.top_cell(), []))
    layers = [extractor.make_layer(layout.layer(*kit.layer(name)), name)
              for name in ("met1", lower.layer, vertical, upper.layer, horizontal)]
    for layer in layers:
        extractor.connect(layer)
    for below, above in zip(layers, layers[1:]):
        extractor.connect(below, above)
    extractor.extract_netlist()

    found = {}
    for pin in plan.pins:
        y = pin.y if pin.y is not None else (BOTTOM if pin.side == "bottom" else BOTTOM + plan.height)
        probe = db.Point(pin.x, y - STUB // 2 if pin.side == "bottom" else y + STUB // 2)
        found.setdefault(pin.net, set()).add(extractor.probe_net(layers[0], probe).cluster_id)
    assert all(len(clusters) == 1 for clusters in found.values()), found
    assert len(set.union(*found.values())) == len(found)
    assert len(list(extractor.netlist().top_circuit().each_net())) == len(found)


def test_rules_and_grid(routed_mixed):
    kit, (plan, _, layout, cell) = routed_mixed
    assert violations(kit, layout, cell) == {}
    trunks = region(kit, layout, cell, kit.routing[1]).bbox()
    assert BOTTOM <= trunks.bottom and trunks.top <= BOTTOM + plan.height


def test_dogleg_shield_and_port(routed_mixed):
    kit, (plan, routed, _, _) = routed_mixed
    assert len(plan.tracks_of("a")) == 2
    low, high = plan.tracks_of("a")
    assert low < plan.tracks_of("b")[0] < high
    assert plan.tracks_of("through") == ()
    assert plan.tracks_of("s") == (0, 3)
    assert (plan.tracks_of("inp"), plan.tracks_of("inn")) == ((1,), (2,))
    spans = {(box.left, box.right) for net in ("s", "inp", "inn") for box in routed.trunks[net]}
    assert len(spans) == 1
    assert routed.lengths["inp"] == routed.lengths["inn"]
    assert len(routed.trunks["port"]) == 1


@pytest.mark.parametrize("kit", KITS, ids=lambda kit: kit.name)
@pytest.mark.parametrize("offset", [0, 1, -1])
def test_cycle_without_dogleg_fails(kit, offset):
    pitch = channel.branch_pitch(kit)
    shift = offset * (pitch - kit.grid_nm)
    pins = [Pin("a", 0, "bottom"), Pin("a", 2 * pitch, "top"),
            Pin("b", shift, "top"), Pin("b", 2 * pitch + shift, "bottom")]
    with pytest.raises(RouteError, match="cycle"):
        channel.solve(kit, pins)


@pytest.mark.parametrize("kit", KITS, ids=lambda kit: kit.name)
def test_disjoint_nets_share_a_track(kit):
    pitch = channel.branch_pitch(kit)
    size = channel.sizes(kit)
    start = 2 * pitch + 2 * size.trunk_reach + kit.rule(f"{kit.routing[1]}.space")

    def pins(start):
        return [Pin(net, first + step * 2 * pitch, "bottom")
                for net, first in (("a", 0), ("b", start)) for step in (0, 1)]

    plan, _, layout, cell = route(kit, pins(start))
    assert plan.tracks == 1
    assert plan.tracks_of("a") == plan.tracks_of("b") == (0,)
    assert violations(kit, layout, cell) == {}
    assert channel.solve(kit, pins(start - kit.grid_nm)).tracks == 2


@pytest.mark.parametrize("kit", KITS, ids=lambda kit: kit.name)
def test_track_limit(kit):
    pitch = channel.branch_pitch(kit)
    pins = [Pin(net, (start + step) * pitch, "bottom") for start, net in enumerate("abc") for step in (0, 3)]
    with pytest.raises(RouteError, match="needs 3 tracks"):
        channel.solve(kit, pins, max_tracks=2)
    assert channel.solve(kit, pins, max_tracks=3).tracks == 3


@pytest.mark.parametrize("kit", KITS, ids=lambda kit: kit.name)
def test_branch_pitch_limit(kit):
    pitch = channel.branch_pitch(kit)
    pins = [Pin(net, x, side) for net, x in (("a", 0), ("b", pitch)) for side in ("bottom", "top")]
    _, _, layout, cell = route(kit, pins)
    assert violations(kit, layout, cell) == {}
    closer = [Pin(pin.net, pin.x - kit.grid_nm if pin.net == "b" else pin.x, pin.side) for pin in pins]
    with pytest.raises(RouteError, match="closer than"):
        channel.solve(kit, closer)


@pytest.mark.parametrize("kit", KITS, ids=lambda kit: kit.name)
@pytest.mark.parametrize("x, y", [(1, None), (KITS[0].grid_nm - 1, None), (0, -1)])
def test_off_grid_pin_fails(kit, x, y):
    with pytest.raises(RouteError, match="off the"):
        channel.solve(kit, [Pin("a", x, "bottom", y), Pin("a", x, "top")])


@pytest.mark.parametrize("kit", KITS, ids=lambda kit: kit.name)
@pytest.mark.parametrize("order", [("inp", "inn"), ("inn", "inp")])
def test_matched_pair(kit, order):
    pitch = channel.branch_pitch(kit)
    pins = [Pin("inp", 0, "top"), Pin("inp", 4 * pitch, "top"), Pin("inn", pitch, "top"), Pin("inn", 3 * pitch, "top")]
    plan, routed, layout, cell = route(kit, pins, matched=[(*order, "")])
    first, second = (plan.tracks_of(net)[0] for net in order)
    assert first == second + 1
    boxes = [routed.trunks[net][0] for net in order]
    assert (boxes[0].left, boxes[0].right) == (boxes[1].left, boxes[1].right)
    assert boxes[0].left + boxes[0].right == 4 * pitch
    assert routed.lengths["inp"] == routed.lengths["inn"]
    assert violations(kit, layout, cell) == {}


def test_unequal_pair_is_not_drawn():
    kit = KITS[0]
    pitch = channel.branch_pitch(kit)
    pins = [Pin("inp", 0, "bottom", BOTTOM - pitch), Pin("inp", 3 * pitch, "bottom"),
            Pin("inn", pitch, "bottom"), Pin("inn", 2 * pitch, "bottom")]
    with pytest.raises(RouteError, match="unequal|would be drawn"):
        route(kit, pins, matched=[("inp", "inn", "")])


def test_pin_inside_the_channel_fails():
    with pytest.raises(RouteError, match="inside the channel"):
        route(KITS[0], [Pin("a", 0, "bottom", BOTTOM + 5), Pin("a", 0, "top")])


@pytest.mark.parametrize("pins, options, message", [
    ([], {}, "no pins"),
    ([Pin("a", 0, "left"), Pin("a", 0, "top")], {}, "unknown side"),
    ([Pin("a", 0, "bottom")], {}, "single pin"),
    ([Pin("a", 0, "bottom"), Pin("a", 0, "top")], {"matched": [("a", "z", "")]}, "no pin in the channel"),
    ([Pin("a", 0, "bottom"), Pin("a", 2000, "bottom"), Pin("b", 1000, "bottom"), Pin("b", 3000, "bottom"),
      Pin("c", 4000, "bottom"), Pin("c", 5000, "bottom")],
     {"matched": [("a", "b", ""), ("b", "c", "")]}, "two matched pairs"),
    ([Pin("a", 0, "bottom"), Pin("a", 2000, "bottom")], {"matched": [("a", "a", "")]}, "names a net twice"),
    ([Pin("a", 0, "bottom"), Pin("a", 2000, "top"), Pin("b", 1000, "bottom"), Pin("b", 3000, "top")],
     {"matched": [("a", "b", "")]}, "both edges"),
    ([Pin("a", 0, "bottom"), Pin("a", 2000, "bottom"), Pin("b", 1000, "bottom")],
     {"matched": [("a", "b", "")], "ports": ["b"]}, "can't match"),
    ([Pin("a", 0, "bottom"), Pin("a", 100, "top")], {}, "opposite edges"),
    ([Pin("a", 0, "bottom"), Pin("a", 0, "top")], {"ports": ["z"]}, "no pin in the channel"),
])
def test_garbled_input_fails(pins, options, message):
    with pytest.raises(RouteError, match=message):
        channel.solve(KITS[0], pins, **options)
