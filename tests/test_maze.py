import klayout.db as db
import pytest

from hinge_cells import kits
from hinge_cells.draw import Canvas
from hinge_cells.layoutcheck import Drawn
from hinge_cells.route import maze

KITS = [kits.get("sky130"), kits.get("sg13g2")]


def test_pitch_is_the_horizontal_wire_and_its_space_on_sky130():
    size = maze.sizes(kits.get("sky130"))
    # met3 0.3 um wide with via2's 0.065 um enclosure each side is 0.33 um, space 0.3 um
    assert size.wire[1] == 330 and size.pitch == 630
    assert size.wire[0] == size.pad[0]


def grid_of(kit, columns=20, rows=12):
    pitch = maze.sizes(kit).pitch
    return maze.Grid(kit, db.Box(0, 0, columns * pitch, rows * pitch))


def pins(grid, net, *nodes):
    for layer, ix, iy in nodes:
        grid.owner[layer, iy, ix] = grid.net_id(net)
    return list(nodes)


def draw(kit, grid, trees):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    canvas = Canvas(layout, top, kit)
    grid.draw(canvas, trees)
    return layout, top


def spacing_errors(kit, layout, top, name):
    region = db.Region(top.begin_shapes_rec(layout.layer(*kit.layer(name)))).merged()
    return region.space_check(kit.rule(f"{name}.space")).count() + region.width_check(kit.rule(f"{name}.width")).count()


@pytest.mark.parametrize("kit", KITS, ids=lambda kit: kit.name)
def test_two_crossing_nets_are_joined_apart_and_clean(kit):
    grid = grid_of(kit)
    nets = {"a": pins(grid, "a", (0, 2, 2), (0, 15, 9)), "b": pins(grid, "b", (0, 2, 9), (0, 15, 2))}
    trees, failed = grid.route(nets)
    assert not failed
    layout, top = draw(kit, grid, trees)
    drawn = Drawn(layout, top, kit)
    vertical = kit.routing[0]

    def net(node):
        return drawn.net(vertical, db.Point(grid.x(node[1]), grid.y(node[2])))

    assert net(nets["a"][0]) == net(nets["a"][1])
    assert net(nets["b"][0]) == net(nets["b"][1])
    assert net(nets["a"][0]) != net(nets["b"][0])
    for layer in kit.routing:
        assert spacing_errors(kit, layout, top, layer) == 0


def test_a_walled_pin_is_reported_and_not_dropped():
    kit = kits.get("sky130")
    grid = grid_of(kit)
    pitch = grid.size.pitch
    # a ring of blocked nodes on both layers round the node (1, 10, 6)
    for layer in range(2):
        grid.block(layer, db.Box(8 * pitch, 4 * pitch, 12 * pitch, 4 * pitch))
        grid.block(layer, db.Box(8 * pitch, 8 * pitch, 12 * pitch, 8 * pitch))
        grid.block(layer, db.Box(8 * pitch, 4 * pitch, 8 * pitch, 8 * pitch))
        grid.block(layer, db.Box(12 * pitch, 4 * pitch, 12 * pitch, 8 * pitch))
    nets = {"a": pins(grid, "a", (0, 2, 2), (0, 10, 6)), "b": pins(grid, "b", (0, 2, 9), (0, 15, 10))}
    trees, failed = grid.route(nets, rounds=2)
    assert failed == ["a"]
    assert trees["b"][1]


def test_every_pin_of_a_net_is_joined_whatever_the_order():
    kit = kits.get("sky130")
    for order in ([(0, 1, 1), (0, 18, 1), (0, 10, 10), (0, 2, 10)], [(0, 2, 10), (0, 10, 10), (0, 18, 1), (0, 1, 1)]):
        grid = grid_of(kit)
        nodes = pins(grid, "a", *order)
        trees, failed = grid.route({"a": nodes})
        assert not failed
        tree, _ = trees["a"]
        assert all(node in tree for node in nodes)


def test_a_node_kept_by_one_net_is_refused_to_another():
    kit = kits.get("sky130")
    grid = grid_of(kit)
    pitch = grid.size.pitch
    grid.block(0, db.Box(5 * pitch, 5 * pitch, 5 * pitch, 5 * pitch), "a")
    assert grid.owner[0, 5, 5] == grid.net_id("a")
    assert grid.claimable(0, db.Box(5 * pitch, 5 * pitch, 5 * pitch, 5 * pitch), "a")
    assert not grid.claimable(0, db.Box(5 * pitch, 5 * pitch, 5 * pitch, 5 * pitch), "b")
    # b on a node that a holds blocks it for both
    grid.block(0, db.Box(5 * pitch, 5 * pitch, 5 * pitch, 5 * pitch), "b")
    assert grid.owner[0, 5, 5] == maze.BLOCKED


def test_a_node_with_every_way_out_blocked_has_no_escape():
    kit = kits.get("sky130")
    grid = grid_of(kit)
    pitch = grid.size.pitch
    for layer, box in ((0, db.Box(6 * pitch, 7 * pitch, 6 * pitch, 7 * pitch)),
                       (0, db.Box(6 * pitch, 5 * pitch, 6 * pitch, 5 * pitch)),
                       (1, db.Box(6 * pitch, 6 * pitch, 6 * pitch, 6 * pitch))):
        grid.block(layer, box, "b")
    assert not grid.escapes((0, 6, 6), "a")
    assert grid.escapes((0, 9, 6), "a")


def test_an_isolated_net_keeps_the_tracks_beside_it_empty():
    kit = kits.get("sky130")
    grid = grid_of(kit)
    # a runs along row 6 on the horizontal layer; b's pins lie on rows 5 and 7, far off a's pins
    nets = {"a": pins(grid, "a", (1, 1, 6), (1, 18, 6)), "b": pins(grid, "b", (0, 5, 3), (0, 12, 9))}
    trees, failed = grid.route(nets, isolated=["a"])
    assert not failed
    tree_a, _ = trees["a"]
    tree_b, _ = trees["b"]
    beside = {(1, ix, iy + step) for layer, ix, iy in tree_a if layer == 1 for step in (-1, 1)}
    assert not beside & tree_b
    plain = grid_of(kit)
    nets = {"a": pins(plain, "a", (1, 1, 6), (1, 18, 6)), "b": pins(plain, "b", (0, 5, 3), (0, 12, 9))}
    trees, _ = plain.route(nets, order=["a", "b"])
    assert trees["a"][0] and trees["b"][0]


def test_a_one_step_horizontal_wire_meets_the_least_area():
    for kit in KITS:
        size = maze.sizes(kit)
        layer = kit.routing[1]
        area = size.wire[1] * (size.pitch + size.pad[1])
        assert area >= kit.rules[kit.min_area[layer]] * 1e6
