import json
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from hinge_cells import kits, layout, layoutcheck
from hinge_cells.blocks import testcells
from hinge_cells.devices import mim
from hinge_cells.draw import Canvas
from hinge_cells.primitives import guardring, mosrow
from hinge_cells.primitives.mosrow import MATCH_PROPERTY, UNIT_PROPERTY

ROOT = Path(__file__).resolve().parent.parent

CELLS = {
    "pair": lambda: testcells.pair_cell("nmos"),
    "mirror": lambda: testcells.mirror_cell("nmos"),
    "caps": lambda: testcells.caps_cell("caps_124", (1, 2, 4)),
}
GROUPS = {"pair": "P", "mirror": "M", "caps": "C"}

DIRECTIONS = {"+x": (1, 0), "-x": (-1, 0), "+y": (0, 1), "-y": (0, -1)}

# unit moved, its member, and the member's count of equal units
MOVES = [
    ("pair", "PA2", "ga", 4),
    ("mirror", "MA1", "d0", 1),
    ("mirror", "MB2", "d1", 4),
    ("caps", "CA1", "t0", 1),
    ("caps", "CB1", "t1", 2),
    ("caps", "CC1", "t2", 4),
]


def build(kit_name, cell):
    kit = kits.get(kit_name)
    circuit = CELLS[cell]()
    return kit, circuit, layout.build(circuit, kit), json.loads(layout.match_text(circuit, kit))


def write(folder, built, match, name="cell"):
    gds = folder / f"{name}.gds"
    built.write(str(gds))
    path = folder / f"{name}.match.json"
    path.write_text(json.dumps(match, indent=1))
    return gds, path


def unit_instance(built, name):
    found = [instance for cell in built.each_cell() for instance in cell.each_inst()
             if instance.property(UNIT_PROPERTY) == name]
    assert len(found) == 1, name
    return found[0]


def move_unit(built, kit, name, dx, dy, mos):
    """Move one unit by (dx, dy) nm. A MOS unit moved in x leaves its
    diffusion in place, as its neighbours share it."""
    instance = unit_instance(built, name)
    if mos and dx:
        copy = instance.cell.dup()
        diff = built.layer(*kit.layer("diff"))
        for index in built.layer_indexes():
            if index != diff:
                copy.shapes(index).transform(db.Trans(dx, 0))
        instance.cell_index = copy.cell_index()
        dx = 0
    instance.trans = db.Trans(dx, dy) * instance.trans


def um(nm):
    return nm / 1000


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    reports = {}

    def report(kit_name, cell):
        if (kit_name, cell) not in reports:
            _, _, built, match = build(kit_name, cell)
            folder = tmp_path_factory.mktemp(f"clean_{kit_name}_{cell}")
            reports[kit_name, cell] = layoutcheck.check(*write(folder, built, match))
        return reports[kit_name, cell]

    return report


# clean cells

@pytest.mark.parametrize("kit_name", kits.KNOWN)
@pytest.mark.parametrize("cell", CELLS)
def test_clean_cell_passes(tmp_path, kit_name, cell):
    _, circuit, built, match = build(kit_name, cell)
    gds, path = write(tmp_path, built, match)
    report = layoutcheck.check(gds, path)
    assert report.passed, report.failures
    centres = report.centroids[GROUPS[cell]]
    assert sorted(centres) == sorted(circuit.group(GROUPS[cell]).members)
    assert len(set(centres.values())) == 1, centres
    if cell != "caps":
        assert any("loop" in note and "is closed" in note for note in report.notes), report.notes
    assert layoutcheck.main([str(gds), str(path)]) == 0


# one unit moved

def moved_report(tmp_path, kit_name, cell, unit, direction, steps):
    kit, _, built, match = build(kit_name, cell)
    dx, dy = (steps * kit.grid_nm * sign for sign in DIRECTIONS[direction])
    move_unit(built, kit, unit, dx, dy, cell != "caps")
    gds, path = write(tmp_path, built, match)
    return kit, layoutcheck.check(gds, path), (gds, path)


def expected_centre(clean_report, kit, cell, member, count, direction, steps):
    x, y = clean_report.centroids[GROUPS[cell]][member]
    shift = um(steps * kit.grid_nm / count)
    sign_x, sign_y = DIRECTIONS[direction]
    return x + sign_x * shift, y + sign_y * shift


@pytest.mark.parametrize("kit_name", kits.KNOWN)
@pytest.mark.parametrize("direction", DIRECTIONS)
@pytest.mark.parametrize("cell, unit, member, count", MOVES)
def test_unit_moved_to_the_limit_passes(tmp_path, clean, kit_name, direction, cell, unit, member, count):
    kit, report, _ = moved_report(tmp_path, kit_name, cell, unit, direction, count)
    before = clean(kit_name, cell)
    assert report.notes == before.notes
    centre = report.centroids[GROUPS[cell]][member]
    assert centre == pytest.approx(expected_centre(before, kit, cell, member, count, direction, count), abs=1e-9)
    assert report.passed, report.failures


@pytest.mark.parametrize("kit_name", kits.KNOWN)
@pytest.mark.parametrize("direction", DIRECTIONS)
@pytest.mark.parametrize("cell, unit, member, count", MOVES)
def test_unit_moved_past_the_limit_fails(tmp_path, clean, kit_name, direction, cell, unit, member, count):
    kit, report, files = moved_report(tmp_path, kit_name, cell, unit, direction, count + 1)
    before = clean(kit_name, cell)
    assert report.notes == before.notes
    centres = report.centroids[GROUPS[cell]]
    assert centres[member] == pytest.approx(
        expected_centre(before, kit, cell, member, count, direction, count + 1), abs=1e-9)
    assert not report.passed
    others = [other for other in centres if other != member]
    axis = "x" if DIRECTIONS[direction][0] else "y"
    for other in others:
        text = [failure for failure in report.failures
                if f" {member} at " in failure and f" {other} at " in failure]
        assert len(text) == 1, report.failures
        for name in (member, other):
            x, y = centres[name]
            assert f"({x:.3f}, {y:.3f}) um" in text[0]
        assert f" in {axis}," in text[0]
    assert len(report.failures) == len(others), report.failures
    assert layoutcheck.main([str(name) for name in files]) == 1


# a quarter and a half step of centroid stay inside the grid
@pytest.mark.parametrize("kit_name", kits.KNOWN)
@pytest.mark.parametrize("direction", DIRECTIONS)
@pytest.mark.parametrize("steps", [1, 2])
def test_pair_unit_moved_inside_the_grid_passes(tmp_path, clean, kit_name, direction, steps):
    kit, report, _ = moved_report(tmp_path, kit_name, "pair", "PA2", direction, steps)
    assert report.notes == clean(kit_name, "pair").notes
    assert report.centroids["P"]["ga"] == pytest.approx(
        expected_centre(clean(kit_name, "pair"), kit, "pair", "ga", 4, direction, steps), abs=1e-9)
    assert report.passed, report.failures


# members of unequal unit size

PITCH = 8000
COLUMNS = 8
SMALL = 2.0
LARGE = 4.0

# sites (column, side in um) in the middle row of a 3 x 8 grid of plates,
# the rest dummies: in the first the area-weighted centroids meet and the
# plain means of the unit centres don't, in the second the reverse
WEIGHTED_MEET = ([(1, LARGE), (6, SMALL)], [(2, SMALL)])
PLAIN_MEET = ([(2, LARGE), (5, SMALL)], [(3, SMALL), (4, SMALL)])


def plates(kit, members):
    """A grid of MIM plates on one bottom plate, each member's top plates
    joined and labelled, each dummy's top plate tied to the bottom plate."""
    built = db.Layout()
    built.dbu = 0.001
    top = built.create_cell("plates")
    canvas = Canvas(built, top, kit)
    bottom, metal = kit.mim["bottom"], kit.mim["top"]
    cut = kit.cut_between(bottom, metal)
    size = kit.rule(cut.size)
    drawn = {}
    sites = {column: (net, side) for net, places in members.items() for column, side in places}
    places = {net: [] for net in members}
    names = {net: [] for net in members}
    dummies = []
    for row in range(3):
        for column in range(COLUMNS):
            net, side = sites[column] if row == 1 and column in sites else ("", SMALL)
            if side not in drawn:
                drawn[side] = mim.draw(built, kit, side, side, f"plate_{round(side * 1000)}")
            half = round(side * 1000) // 2
            x, y = column * PITCH, row * PITCH
            instance = top.insert(db.CellInstArray(drawn[side].cell.cell_index(), db.Trans(x - half, y - half)))
            _, plate_top = drawn[side].pins["top"]
            plate_top = plate_top.moved(x - half, y - half)
            if net:
                names[net].append(f"{net}_{len(names[net]) + 1}")
                places[net].append(plate_top)
                instance.set_property(UNIT_PROPERTY, names[net][-1])
                continue
            dummies.append(f"dummy_{len(dummies) + 1}")
            instance.set_property(UNIT_PROPERTY, dummies[-1])

            # dummy tie beside the plate
            tie = x + half + 1000
            canvas.rect(cut.layer, tie, y - size // 2, tie + size, y + size // 2)
            canvas.rect(metal, plate_top.left, y - size // 2 - 200, tie + size + 300, y + size // 2 + 200)

    # one member's wire above the middle row, the other's below
    for index, (net, boxes) in enumerate(places.items()):
        level = PITCH + (3000 if index == 0 else -3500)
        if len(boxes) == 1:
            canvas.label(metal, net, boxes[0])
            continue
        for box in boxes:
            centre = box.center()
            canvas.rect(metal, centre.x - 250, centre.y, centre.x + 250, level + 250)
        wire = canvas.rect(metal, min(box.left for box in boxes), level, max(box.right for box in boxes), level + 500)
        canvas.label(metal, net, wire)
    canvas.rect(bottom, -PITCH, -PITCH, COLUMNS * PITCH, 3 * PITCH)

    match = {"cell": "plates", "kit": kit.name, "grid_nm": kit.grid_nm,
             "groups": [{"name": "C", "kind": "caps", "key": "top", "device": "mim", "members": names,
                         "dummies": dummies, "pattern": []}],
             "rings": []}
    return built, match


@pytest.mark.parametrize("kit_name", kits.KNOWN)
@pytest.mark.parametrize("case, passes", [(WEIGHTED_MEET, True), (PLAIN_MEET, False)],
                         ids=["weighted_meet", "plain_meet"])
@pytest.mark.parametrize("larger", ["ta", "tb"])
@pytest.mark.parametrize("first", ["ta", "tb"])
def test_unequal_members_weighted_by_area(tmp_path, kit_name, case, passes, larger, first):
    kit = kits.get(kit_name)
    smaller = "tb" if larger == "ta" else "ta"
    built, match = plates(kit, {larger: case[0], smaller: case[1]})
    members = match["groups"][0]["members"]
    match["groups"][0]["members"] = {net: members[net] for net in [first, *(net for net in members if net != first)]}
    report = layoutcheck.check(*write(tmp_path, built, match))
    assert report.notes[0].startswith(f"C: {first} ")
    assert report.passed == passes, report.failures
    if not passes:
        assert len(report.failures) == 1 and " in x," in report.failures[0], report.failures

    # the plain means meet where the weighted centroids don't, and the reverse
    centres = report.centroids["C"]
    plain = {net: sum(column for column, _ in places) * um(PITCH) / len(places)
             for net, places in ((larger, case[0]), (smaller, case[1]))}
    x = {net: centre[0] for net, centre in centres.items()}
    assert (x[larger] - x[smaller] == pytest.approx(0, abs=1e-9)) == passes
    assert (plain[larger] - plain[smaller] == pytest.approx(0, abs=1e-9)) != passes


# missing dummies

@pytest.mark.parametrize("kit_name", kits.KNOWN)
def test_array_without_its_top_dummy_row_fails(tmp_path, kit_name):
    _, _, built, match = build(kit_name, "caps")
    array = next(built.top_cell().each_inst()).cell
    top = max(instance.trans.disp.y for instance in array.each_inst())
    removed = [instance for instance in array.each_inst() if instance.trans.disp.y == top]
    names = {instance.property(UNIT_PROPERTY) for instance in removed}
    assert len(removed) == 5 and {instance.property(MATCH_PROPERTY) for instance in removed} == {"C:dummy"}
    for instance in removed:
        instance.delete()

    # gone from the description too, so that only the drawn shapes tell
    group = match["groups"][0]
    group["dummies"] = [name for name in group["dummies"] if name not in names]
    group["pattern"] = group["pattern"][1:]
    gds, path = write(tmp_path, built, match)
    report = layoutcheck.check(gds, path)
    assert not report.passed
    assert all(" above " in failure for failure in report.failures), report.failures
    assert any(failure.startswith("C: no dummy above the unit of t2") for failure in report.failures)
    assert layoutcheck.main([str(gds), str(path)]) == 1


@pytest.mark.parametrize("kit_name", kits.KNOWN)
@pytest.mark.parametrize("side, dummy", [("left", "PX1"), ("right", "PX2")])
def test_pair_row_without_an_end_dummy_fails(tmp_path, kit_name, side, dummy):
    _, _, built, match = build(kit_name, "pair")
    unit_instance(built, dummy).delete()
    gds, path = write(tmp_path, built, match)
    report = layoutcheck.check(gds, path)
    assert not report.passed
    assert len(report.failures) == 1, report.failures
    assert f"no dummy at its {side} end" in report.failures[0]
    assert layoutcheck.main([str(gds), str(path)]) == 1


# guard ring

def ring_frame(built, kit):
    """Outer and inner box of the pair's ring, in the top cell, from the row cell's own tap shapes."""
    row = next(built.top_cell().each_inst())
    boxes = [shape.box.transformed(row.trans) for shape in row.cell.shapes(built.layer(*kit.layer("tap"))).each()]
    assert len(boxes) == 4
    outer = db.Box()
    for box in boxes:
        outer += box
    left = next(box for box in boxes if box.left == outer.left and box.height() == outer.height())
    right = next(box for box in boxes if box.right == outer.right and box.height() == outer.height())
    bottom = next(box for box in boxes if box.bottom == outer.bottom and box.width() == outer.width())
    top = next(box for box in boxes if box.top == outer.top and box.width() == outer.width())
    return outer, db.Box(left.right, bottom.top, right.left, top.bottom)


def cut_tap(built, kit, box):
    """Flatten the tap layer into the top cell and take box out of it."""
    index = built.layer(*kit.layer("tap"))
    top = built.top_cell()
    kept = list((db.Region(top.begin_shapes_rec(index)) - db.Region(box)).each())
    built.clear_layer(index)
    for polygon in kept:
        top.shapes(index).insert(polygon)


RING_CUTS = ("left side removed", "right side removed", "bottom side removed", "top side removed",
             "gap at bottom left corner", "gap at bottom right corner", "gap at top left corner",
             "gap at top right corner", "gap in left side", "gap in right side", "gap in bottom side",
             "gap in top side")


def ring_cuts(kit, outer, inner):
    grid = kit.grid_nm
    x = kit.down(inner.center().x)
    y = kit.down(inner.center().y)
    return {
        "left side removed": db.Box(outer.left, inner.bottom, inner.left, inner.top),
        "right side removed": db.Box(inner.right, inner.bottom, outer.right, inner.top),
        "bottom side removed": db.Box(inner.left, outer.bottom, inner.right, inner.bottom),
        "top side removed": db.Box(inner.left, inner.top, inner.right, outer.top),
        "gap at bottom left corner": db.Box(inner.left, outer.bottom, inner.left + grid, inner.bottom),
        "gap at bottom right corner": db.Box(inner.right - grid, outer.bottom, inner.right, inner.bottom),
        "gap at top left corner": db.Box(outer.left, inner.top - grid, inner.left, inner.top),
        "gap at top right corner": db.Box(inner.right, inner.top - grid, outer.right, inner.top),
        "gap in left side": db.Box(outer.left, y, inner.left, y + grid),
        "gap in right side": db.Box(inner.right, y, outer.right, y + grid),
        "gap in bottom side": db.Box(x, outer.bottom, x + grid, inner.bottom),
        "gap in top side": db.Box(x, inner.top, x + grid, outer.top),
    }


@pytest.mark.parametrize("kit_name", kits.KNOWN)
@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_flattened_ring_passes(tmp_path, kit_name, kind):
    kit = kits.get(kit_name)
    circuit = testcells.pair_cell(kind)
    built = layout.build(circuit, kit)
    cut_tap(built, kit, db.Box())
    report = layoutcheck.check(*write(tmp_path, built, json.loads(layout.match_text(circuit, kit))))
    assert report.passed, report.failures


@pytest.mark.parametrize("kit_name", kits.KNOWN)
@pytest.mark.parametrize("kind", ["nmos", "pmos"])
@pytest.mark.parametrize("cut", RING_CUTS)
def test_open_ring_fails(tmp_path, kit_name, kind, cut):
    kit = kits.get(kit_name)
    circuit = testcells.pair_cell(kind)
    built = layout.build(circuit, kit)
    outer, inner = ring_frame(built, kit)
    cut_tap(built, kit, ring_cuts(kit, outer, inner)[cut])
    gds, path = write(tmp_path, built, json.loads(layout.match_text(circuit, kit)))
    report = layoutcheck.check(gds, path)
    assert not report.passed
    assert len(report.failures) == 1, report.failures
    assert report.failures[0].startswith(f"ring b: the {guardring.RING_OF[kind]} ring around P")
    assert "not closed" in report.failures[0]
    assert layoutcheck.main([str(gds), str(path)]) == 1


# a one-grid cut along the inner edge of the corner square leaves the left
# and bottom sides touching at a single point, with no tap between them
@pytest.mark.parametrize("kit_name", kits.KNOWN)
def test_ring_meeting_at_a_corner_point_fails(tmp_path, kit_name):
    kit = kits.get(kit_name)
    circuit = testcells.pair_cell("nmos")
    built = layout.build(circuit, kit)
    outer, inner = ring_frame(built, kit)
    cut_tap(built, kit, db.Box(inner.left - kit.grid_nm, outer.bottom, inner.left, inner.bottom))
    report = layoutcheck.check(*write(tmp_path, built, json.loads(layout.match_text(circuit, kit))))
    assert not report.passed, report.notes
    assert "not closed" in report.failures[0]


# bad input

def drop(table, key):
    del table[key]


def rename(table, old, new):
    table[new] = table.pop(old)


BAD_MATCHES = {
    "no cell": lambda match: drop(match, "cell"),
    "no kit": lambda match: drop(match, "kit"),
    "no grid": lambda match: drop(match, "grid_nm"),
    "no groups": lambda match: drop(match, "groups"),
    "no rings": lambda match: drop(match, "rings"),
    "net the GDS lacks": lambda match: rename(match["groups"][0]["members"], "gb", "nonet"),
    "cell the GDS lacks": lambda match: match.update(cell="nocell"),
    "group of one member": lambda match: drop(match["groups"][0]["members"], "gb"),
    "group of no members": lambda match: match["groups"][0].update(members={}),
    "member of no units": lambda match: match["groups"][0]["members"].update(gb=[]),
    "kind not text": lambda match: match["groups"][0].update(kind=["pair"]),
    "device unfit for the kind": lambda match: match["groups"][0].update(device="mim"),
    "unknown kit": lambda match: match.update(kit="nokit"),
    "grid not the kit's": lambda match: match.update(grid_nm=10),
    "ring of an unknown group": lambda match: match["rings"][0].update(encloses=["Q"]),
    "ring of a list": lambda match: match["rings"][0].update(encloses=[["P"]]),
    "region of three numbers": lambda match: match["groups"][0].update(region=[0, 0, 1000]),
    "region inside out": lambda match: match["groups"][0].update(region=[1000, 0, 0, 1000]),
    "region of text": lambda match: match["groups"][0].update(region=["0", "0", "1000", "1000"]),
    "region round no unit": lambda match: match["groups"][0].update(region=[-9000, -9000, -8000, -8000]),
}


def expect_bad_input(gds, path, capsys):
    with pytest.raises(layoutcheck.InputError):
        layoutcheck.check(gds, path)
    capsys.readouterr()
    assert layoutcheck.main([str(gds), str(path)]) == 2
    printed = capsys.readouterr()
    assert printed.err.startswith("layoutcheck: error: ")
    assert "passes" not in printed.out


@pytest.fixture
def good(tmp_path):
    _, _, built, match = build("sky130", "pair")
    return (*write(tmp_path, built, match), match)


@pytest.mark.parametrize("fault", BAD_MATCHES)
def test_bad_match_is_bad_input(tmp_path, good, fault, capsys):
    gds, _, match = good
    BAD_MATCHES[fault](match)
    path = tmp_path / "bad.match.json"
    path.write_text(json.dumps(match))
    expect_bad_input(gds, path, capsys)


def test_missing_gds_is_bad_input(tmp_path, good, capsys):
    _, path, _ = good
    expect_bad_input(tmp_path / "absent.gds", path, capsys)


def test_unreadable_gds_is_bad_input(tmp_path, good, capsys):
    _, path, _ = good
    gds = tmp_path / "garbage.gds"
    gds.write_bytes(bytes(range(256)) * 8)
    expect_bad_input(gds, path, capsys)


def test_missing_match_is_bad_input(tmp_path, good, capsys):
    gds, _, _ = good
    expect_bad_input(gds, tmp_path / "absent.match.json", capsys)


def test_match_not_json_is_bad_input(tmp_path, good, capsys):
    gds, _, _ = good
    path = tmp_path / "broken.match.json"
    path.write_text('{"cell": "pair_nmos", "kit": ')
    expect_bad_input(gds, path, capsys)


def test_a_region_round_the_whole_group_passes(tmp_path, good):
    gds, _, match = good
    match["groups"][0]["region"] = [-100000, -100000, 100000, 100000]
    path = tmp_path / "region.match.json"
    path.write_text(json.dumps(match))
    assert layoutcheck.check(gds, path).passed


def test_unit_claimed_by_no_member_fails(tmp_path):
    _, _, built, match = build("sky130", "caps")
    drop(match["groups"][0]["members"], "t0")
    gds, path = write(tmp_path, built, match)
    report = layoutcheck.check(gds, path)
    assert not report.passed
    assert sorted(report.centroids["C"]) == ["t1", "t2"]
    assert len(report.failures) == 1, report.failures
    assert "claimed by no member" in report.failures[0]
    assert layoutcheck.main([str(gds), str(path)]) == 1


# command line

def test_exit_status_of_the_command(tmp_path):
    _, _, built, match = build("sky130", "mirror")
    gds, path = write(tmp_path, built, match)
    move_unit(built, kits.get("sky130"), "MA1", 10, 0, True)
    moved = write(tmp_path, built, match, "moved")
    runs = {
        0: (gds, path),
        1: moved,
        2: (gds, tmp_path / "absent.match.json"),
    }
    for status, files in runs.items():
        done = subprocess.run([sys.executable, "-m", "hinge_cells.layoutcheck", *map(str, files)],
                              cwd=ROOT, capture_output=True, text=True, timeout=60)
        assert done.returncode == status, done.stdout + done.stderr


# hand cross-check of the mirror

@pytest.mark.parametrize("kit_name", kits.KNOWN)
def test_mirror_centroids_by_hand(tmp_path, kit_name):
    kit, circuit, built, match = build(kit_name, "mirror")
    report = layoutcheck.check(*write(tmp_path, built, match))
    row = next(built.top_cell().each_inst())
    sums = {}
    for unit in row.cell.each_inst():
        group, member = unit.property(MATCH_PROPERTY).split(":")
        assert group == "M"
        if member == "dummy":
            continue
        device = circuit.device(unit.property(UNIT_PROPERTY))
        geometry = mosrow.geometry(kit, device.w, device.l)
        place = db.DTrans(row.trans) * db.DTrans(unit.trans)
        for finger in range(device.fingers):
            left = finger * geometry.pitch + geometry.inner // 2
            centre = place * db.DPoint(left + geometry.length / 2, geometry.width / 2)
            area = geometry.length * geometry.width
            total = sums.setdefault(member, [0, 0, 0])
            total[0] += area
            total[1] += area * centre.x
            total[2] += area * centre.y
    assert sorted(sums) == ["d0", "d1"]
    for member, (area, x, y) in sums.items():
        hand = (x / area * built.dbu, y / area * built.dbu)
        found = report.centroids["M"][member]
        assert abs(found[0] - hand[0]) <= um(kit.grid_nm), (member, found, hand)
        assert abs(found[1] - hand[1]) <= um(kit.grid_nm), (member, found, hand)


# a pair and its mirror load share the drain nets

def test_mirror_claims_units_of_its_own_device():
    class Nets:
        def named(self, name):
            return {"da": 1, "db": 2}[name]

    def finger(device, drain):
        return layoutcheck.Unit("mos", db.Polygon(db.Box(0, 0, 10, 10)), 100, (500, 500),
                                {"g": 9, "sd": {drain, 7}}, device)

    units = [finger("nmos", 1), finger("nmos", 2), finger("pmos", 1), finger("pmos", 2)]
    group = {"name": "M", "kind": "mirror", "key": "d", "device": "pmos", "members": {"da": ["MA1"], "db": ["MB1"]}}
    members = layoutcheck.claim(Nets(), layoutcheck.Report("load"), group, units)
    assert members == {"da": [units[2]], "db": [units[3]]}
