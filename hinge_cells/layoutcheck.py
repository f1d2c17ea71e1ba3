"""Centroids, dummies and guard rings of matched groups, from the drawn shapes."""

import argparse
import json
import sys
import traceback
from dataclasses import dataclass, field
from fractions import Fraction
from pathlib import Path

import klayout.db as db

from hinge_cells import kits

KEYS = {"pair": "g", "mirror": "d", "caps": "top"}
DEVICES = {"pair": ("nmos", "pmos"), "mirror": ("nmos", "pmos"), "caps": ("mim",)}
RING_KINDS = ("ptap", "ntap")
GROUP_FIELDS = {"name", "kind", "key", "device", "members", "dummies", "pattern"}
RING_FIELDS = {"net", "kind", "encloses"}
MATCH_FIELDS = {"generated", "cell", "kit", "grid_nm", "groups", "rings"}


class InputError(Exception):
    pass


@dataclass(eq=False)
class Unit:
    """One gate finger (MOS) or one capacitor plate (MIM) as drawn."""
    kind: str
    polygon: db.Polygon
    area: Fraction
    moment: tuple
    nets: dict
    device: str
    row: int = -1

    @property
    def centre(self):
        box = self.polygon.bbox()
        return box.center()


@dataclass
class Report:
    cell: str
    failures: list = field(default_factory=list)
    centroids: dict = field(default_factory=dict)
    notes: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.failures


def contour_moments(points):
    """Twice the signed area and six times the signed first moments of one contour."""
    area2 = 0
    mx6 = 0
    my6 = 0
    count = len(points)
    for index in range(count):
        x0, y0 = points[index].x, points[index].y
        x1, y1 = points[(index + 1) % count].x, points[(index + 1) % count].y
        cross = x0 * y1 - x1 * y0
        area2 += cross
        mx6 += (x0 + x1) * cross
        my6 += (y0 + y1) * cross
    if area2 < 0:
        return -area2, -mx6, -my6
    return area2, mx6, my6


def moments(polygon):
    """Exact area and first moments (x, y) of a polygon with holes, in dbu."""
    area2, mx6, my6 = contour_moments(list(polygon.each_point_hull()))
    for hole in range(polygon.holes()):
        a, x, y = contour_moments(list(polygon.each_point_hole(hole)))
        area2, mx6, my6 = area2 - a, mx6 - x, my6 - y
    return Fraction(area2, 2), (Fraction(mx6, 6), Fraction(my6, 6))


def inner_point(polygon):
    """A point inside the polygon, for probing its net."""
    pieces = db.Region(polygon).decompose_trapezoids_to_region()
    best = max(pieces.each(), key=lambda piece: piece.area())
    return best.bbox().center()


def read_match(path):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"match file {path} does not exist")
    try:
        match = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise InputError(f"match file {path} can't be read: {error}") from None
    if not isinstance(match, dict):
        raise InputError(f"match file {path} holds no object")
    missing = MATCH_FIELDS - {"generated"} - set(match)
    if missing:
        raise InputError(f"match file {path} lacks {', '.join(sorted(missing))}")
    extra = set(match) - MATCH_FIELDS
    if extra:
        raise InputError(f"match file {path} has unknown fields {', '.join(sorted(extra))}")
    if not isinstance(match["cell"], str) or not match["cell"]:
        raise InputError(f"match file {path}: cell must be a name")
    try:
        kit = kits.get(match["kit"])
    except (kits.KitError, TypeError) as error:
        raise InputError(f"match file {path}: {error}") from None
    if match["grid_nm"] != kit.grid_nm:
        raise InputError(f"match file {path}: grid_nm {match['grid_nm']!r} is not the {kit.name} grid of"
                         f" {kit.grid_nm} nm")
    if not isinstance(match["groups"], list) or not match["groups"]:
        raise InputError(f"match file {path} names no group")
    names = set()
    for group in match["groups"]:
        read_group(path, group, names)
    if not isinstance(match["rings"], list):
        raise InputError(f"match file {path}: rings must be a list")
    for ring in match["rings"]:
        read_ring(path, ring, names)
    return match, kit


def read_group(path, group, names):
    if not isinstance(group, dict) or set(group) - {"region"} != GROUP_FIELDS:
        raise InputError(f"match file {path}: a group must have exactly {', '.join(sorted(GROUP_FIELDS))},"
                         f" and may have a region")
    region = group.get("region", [0, 0, 1, 1])
    if (not isinstance(region, list) or len(region) != 4 or not all(type(value) is int for value in region)
            or region[0] >= region[2] or region[1] >= region[3]):
        raise InputError(f"match file {path}: the region of group {group['name']!r} is not [left, bottom, right,"
                         f" top] in nm")
    name = group["name"]
    if not isinstance(name, str) or not name or name in names:
        raise InputError(f"match file {path}: group name {name!r} is empty, not text or used twice")
    names.add(name)
    if not isinstance(group["kind"], str) or group["kind"] not in KEYS:
        raise InputError(f"match file {path}: group {name} has unknown kind {group['kind']!r}")
    if group["key"] != KEYS[group["kind"]]:
        raise InputError(f"match file {path}: a {group['kind']} group is keyed by {KEYS[group['kind']]},"
                         f" not {group['key']!r}")
    if not isinstance(group["device"], str) or group["device"] not in DEVICES[group["kind"]]:
        raise InputError(f"match file {path}: a {group['kind']} group can't be made of {group['device']!r} units")
    members = group["members"]
    if not isinstance(members, dict) or len(members) < 2:
        raise InputError(f"match file {path}: group {name} needs two members or more")
    for net, units in members.items():
        if not net or not isinstance(units, list) or not units or not all(isinstance(unit, str) for unit in units):
            raise InputError(f"match file {path}: member {net!r} of group {name} lists no units")
    if not isinstance(group["dummies"], list) or not isinstance(group["pattern"], list):
        raise InputError(f"match file {path}: dummies and pattern of group {name} must be lists")


def read_ring(path, ring, names):
    if not isinstance(ring, dict) or set(ring) != RING_FIELDS:
        raise InputError(f"match file {path}: a ring must have exactly {', '.join(sorted(RING_FIELDS))}")
    if not isinstance(ring["kind"], str) or ring["kind"] not in RING_KINDS:
        raise InputError(f"match file {path}: ring kind {ring['kind']!r} is neither {' nor '.join(RING_KINDS)}")
    if not isinstance(ring["net"], str) or not ring["net"]:
        raise InputError(f"match file {path}: a ring needs a net")
    enclosed = ring["encloses"]
    if not isinstance(enclosed, list) or not enclosed:
        raise InputError(f"match file {path}: ring {ring['net']} encloses nothing")
    unknown = [name for name in enclosed if not isinstance(name, str) or name not in names]
    if unknown:
        raise InputError(f"match file {path}: ring {ring['net']} encloses unknown groups {', '.join(map(str, unknown))}")


def read_gds(path, cell):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"GDS {path} does not exist")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise InputError(f"GDS {path} can't be read: {error}") from None
    top = layout.cell(cell)
    if top is None:
        raise InputError(f"GDS {path} has no cell {cell}")
    return layout, top


class Drawn:
    """The cell's shapes on the kit's layers, flattened, and its nets."""

    def __init__(self, layout, top, kit):
        self.kit = kit
        self.dbu = layout.dbu

        def region(name):
            layer, datatype = kit.layer(name)
            index = layout.find_layer(layer, datatype)
            if index is None:
                return db.Region()
            return db.Region(top.begin_shapes_rec(index)).merged()

        def implant(kind):
            return region(kit.implants[kind]) if kit.implants[kind] else db.Region()

        diff = region("diff")
        well = region(kit.well)
        taps = region("tap") if kit.layers["tap"] != kit.layers["diff"] else diff
        outside, inside = taps - well, taps & well
        ptap = outside & implant("ptap") if kit.implants["ptap"] else outside - implant("nmos")
        ntap = inside & implant("ntap") if kit.implants["ntap"] else inside - implant("pmos")
        if kit.layers["tap"] == kit.layers["diff"]:
            diff = diff - ptap - ntap
        # taps and rows that meet at a corner point only are apart
        self.taps = {"ptap": ptap.merged(True, 0), "ntap": ntap.merged(True, 0)}
        self.well = well
        self.poly = region("poly")
        self.diff = diff.merged(True, 0)
        self.gates = (self.poly & self.diff).merged()
        self.sd = self.diff - self.poly
        self.dielectric = region(kit.mim["dielectric"])
        self.bottom = kit.mim["bottom"]

        self.l2n = db.LayoutToNetlist(top.name, layout.dbu)
        base = {"diff": self.sd, "tap": (ptap + ntap).merged(), "poly": self.poly,
                kit.mim["dielectric"]: self.dielectric}
        conductors = {}
        for cut in kit.cuts.values():
            for name in [cut.upper, *cut.lower_enclosure]:
                if name not in conductors:
                    conductors[name] = base[name] if name in base else region(name)
                    self.l2n.register(conductors[name], name)
                    self.l2n.connect(conductors[name])
            # a cut on the capacitor dielectric lands on the top plate only
            shapes = region(cut.layer)
            lowers = list(cut.lower_enclosure)
            split = {cut.layer: (shapes, lowers)}
            if kit.mim["dielectric"] in lowers and len(lowers) > 1:
                on_plate = shapes.interacting(self.dielectric)
                split = {cut.layer: (shapes - on_plate, [name for name in lowers if name != kit.mim["dielectric"]]),
                         f"{cut.layer}.plate": (on_plate, [kit.mim["dielectric"]])}
            for name, (part, below) in split.items():
                self.l2n.register(part, name)
                self.l2n.connect(part)
                self.l2n.connect(part, conductors[cut.upper])
                for lower in below:
                    self.l2n.connect(part, conductors[lower])
        for metal, (layer, datatype) in kit.labels.items():
            if metal not in conductors:
                continue
            index = layout.find_layer(layer, datatype)
            texts = db.Texts(top.begin_shapes_rec(index)) if index is not None else db.Texts()
            self.l2n.register(texts, f"{metal}.label")
            self.l2n.connect(conductors[metal], texts)
        self.conductors = conductors
        self.l2n.extract_netlist()
        self.circuit = self.l2n.netlist().circuit_by_name(top.name)

    def net(self, layer, point):
        net = self.l2n.probe_net(self.conductors[layer], point)
        if net is None:
            return None
        return net.cluster_id

    def named(self, name):
        """The net labelled `name`, also where other labels share the net."""
        if self.circuit is None:
            return None
        for net in self.circuit.each_net():
            if name in net.name.split(","):
                return net.cluster_id
        return None

    def um(self, value):
        return float(value) * self.dbu

    def place(self, point):
        x, y = (point.x, point.y) if isinstance(point, db.Point) else point
        return f"({self.um(x):.3f}, {self.um(y):.3f}) um"

    def mos_units(self):
        rows = list(self.diff.each())
        units = []
        for polygon in self.gates.each():
            area, moment = moments(polygon)
            gate = self.net("poly", inner_point(polygon))
            sides = self.sd.interacting(db.Region(polygon).sized(1))
            sd = {self.net("diff", inner_point(side)) for side in sides.each()}
            row = next(index for index, hull in enumerate(rows) if hull.inside(inner_point(polygon)))
            device = "pmos" if self.well.interacting(db.Region(polygon)).count() else "nmos"
            units.append(Unit("mos", polygon, area, moment, {"g": gate, "sd": sd}, device, row))
        return units, rows

    def mim_units(self):
        units = []
        for polygon in self.dielectric.each():
            area, moment = moments(polygon)
            point = inner_point(polygon)
            top = self.net(self.kit.mim["dielectric"], point)
            bottom = self.net(self.bottom, point) if self.bottom in self.conductors else None
            units.append(Unit("mim", polygon, area, moment, {"top": top, "bot": bottom}, "mim"))
        return units


def claims(unit, kind, keys):
    """Members of a group that claim a unit, by the group's key terminal."""
    if kind == "pair":
        return [member for member, net in keys.items() if unit.nets["g"] == net]
    if kind == "mirror":
        return [member for member, net in keys.items() if net in unit.nets["sd"]]
    return [member for member, net in keys.items() if unit.nets["top"] == net]


def is_dummy(unit):
    """An inert unit: a gate tied to its own diffusion, or a plate tied to the other."""
    if unit.kind == "mos":
        return unit.nets["g"] is not None and unit.nets["g"] in unit.nets["sd"]
    return unit.nets["top"] is not None and unit.nets["top"] == unit.nets["bot"]


def centroid(units):
    area = sum(unit.area for unit in units)
    return (sum(unit.moment[0] for unit in units) / area, sum(unit.moment[1] for unit in units) / area)


def check_centroids(drawn, report, group, members):
    step = Fraction(drawn.kit.grid_nm) / Fraction(round(drawn.dbu * 1e6), 1000)
    centres = {member: centroid(units) for member, units in members.items()}
    report.centroids[group["name"]] = {member: (drawn.um(x), drawn.um(y)) for member, (x, y) in centres.items()}
    names = list(centres)
    for first in range(len(names)):
        for second in range(first + 1, len(names)):
            a, b = centres[names[first]], centres[names[second]]
            for axis, label in ((0, "x"), (1, "y")):
                if abs(a[axis] - b[axis]) > step:
                    report.failures.append(
                        f"{group['name']}: centroids of {names[first]} at {drawn.place(a)} and {names[second]}"
                        f" at {drawn.place(b)} differ by {drawn.um(abs(a[axis] - b[axis])):.4f} um in {label},"
                        f" more than the {drawn.kit.grid_nm} nm grid")


def check_row_dummies(drawn, report, group, rows, row_units, member_of):
    for index, units in row_units.items():
        hull = rows[index].bbox()
        along = 0 if hull.width() >= hull.height() else 1
        row = sorted(units, key=lambda unit: (unit.centre.x, unit.centre.y)[along])
        for side, unit in ((("left", "bottom")[along], row[0]), (("right", "top")[along], row[-1])):
            if unit in member_of:
                report.failures.append(f"{group['name']}: the row at {drawn.place(hull.center())} has no dummy at its"
                                       f" {side} end, where a unit of {member_of[unit]} stands at"
                                       f" {drawn.place(unit.centre)}")


def lattice(values, least):
    """Grid index of each value. Values closer than half a unit share a line,
    and a gap of about two pitches or more counts the lines missing from it."""
    lines = []
    for value in sorted(set(values)):
        if lines and value - lines[-1][-1] < least / 2:
            lines[-1].append(value)
        else:
            lines.append([value])
    centres = [sum(line) / len(line) for line in lines]
    gaps = [b - a for a, b in zip(centres, centres[1:])]
    index = {}
    position = 0
    for number, line in enumerate(lines):
        if number:
            position += max(1, round(gaps[number - 1] / min(gaps)))
        for value in line:
            index[value] = position
    return index


SIDES = {(-1, 0): "left of", (1, 0): "right of", (0, -1): "below", (0, 1): "above",
         (-1, -1): "below left of", (1, -1): "below right of", (-1, 1): "above left of", (1, 1): "above right of"}


def check_cap_dummies(drawn, report, group, array, member_of):
    least = min(min(unit.polygon.bbox().width(), unit.polygon.bbox().height()) for unit in array)
    xs = lattice([unit.centre.x for unit in array], least)
    ys = lattice([unit.centre.y for unit in array], least)
    taken = {(xs[unit.centre.x], ys[unit.centre.y]) for unit in array}
    for unit in array:
        if unit not in member_of:
            continue
        i, j = xs[unit.centre.x], ys[unit.centre.y]
        for (di, dj), side in SIDES.items():
            if (i + di, j + dj) not in taken:
                report.failures.append(f"{group['name']}: no dummy {side} the unit of {member_of[unit]} at"
                                       f" {drawn.place(unit.centre)}")


def claim(drawn, report, group, units):
    """Each member's units, found by the group's key terminal among units of its device."""
    keys = {}
    for member in group["members"]:
        net = drawn.named(member)
        if net is None:
            raise InputError(f"group {group['name']}: the GDS has no net {member}")
        keys[member] = net
    members = {member: [] for member in keys}
    inside = db.Box(*group["region"]) if "region" in group else None
    for unit in units:
        if unit.device != group["device"]:
            continue
        if inside is not None and not inside.contains(unit.centre):
            continue
        found = claims(unit, group["kind"], keys)
        if len(found) > 1:
            report.failures.append(f"{group['name']}: the unit at {drawn.place(unit.centre)} belongs to"
                                   f" {' and '.join(found)}")
        if found:
            members[found[0]].append(unit)
    empty = [member for member, found in members.items() if not found]
    if empty:
        raise InputError(f"group {group['name']}: the GDS has no unit of {', '.join(empty)}")
    return members


def check_group(drawn, report, group, members, claimed, units, rows):
    """Centroids and dummies of one group. claimed holds the units of every group."""
    member_of = {unit: member for member, found in members.items() for unit in found}
    inside = db.Box(*group["region"]) if "region" in group else None
    mine = [unit for unit in units if unit.device == group["device"] and (inside is None or inside.contains(unit.centre))]
    if group["kind"] == "caps":
        bottoms = {unit.nets["bot"] for unit in member_of}
        if len(bottoms) != 1 or None in bottoms:
            report.failures.append(f"{group['name']}: the members' units do not share one bottom plate")
        array = [unit for unit in mine if unit.nets["bot"] in bottoms]
    else:
        in_rows = {unit.row for unit in member_of}
        array = [unit for unit in mine if unit.row in in_rows]
    dummies = 0
    for unit in array:
        if unit in claimed:
            continue
        if is_dummy(unit):
            dummies += 1
        else:
            report.failures.append(f"{group['name']}: the unit at {drawn.place(unit.centre)} is claimed by no"
                                   f" member and is not tied off as a dummy")
    check_centroids(drawn, report, group, members)
    counted = ", ".join(f"{member} {len(found)} {units_word(group, len(found))}" for member, found in members.items())
    report.notes.append(f"{group['name']}: {counted}, {dummies} dummies")
    if group["kind"] == "caps":
        check_cap_dummies(drawn, report, group, array, member_of)
    else:
        row_units = {}
        for unit in array:
            row_units.setdefault(unit.row, []).append(unit)
        check_row_dummies(drawn, report, group, rows, row_units, {unit: member_of.get(unit, claimed.get(unit))
                                                                  for unit in array if unit in claimed})
    return array


def units_word(group, count):
    word = "plate" if group["kind"] == "caps" else "gate"
    return word if count == 1 else word + "s"


def check_ring(drawn, report, ring, enclosed, rows):
    net = drawn.named(ring["net"])
    if net is None:
        raise InputError(f"ring {ring['net']}: the GDS has no net {ring['net']}")

    # whole diffusion rows of MOS units, plates of MIM units
    devices = db.Region()
    for unit in enclosed:
        devices.insert(rows[unit.row] if unit.kind == "mos" else unit.polygon)
    names = ", ".join(ring["encloses"])
    loops = []
    for polygon in drawn.taps[ring["kind"]].each():
        if drawn.net("tap", inner_point(polygon)) != net:
            continue
        loops.append(polygon)
        for hole in range(polygon.holes()):
            inside = db.Region(db.Polygon(list(polygon.each_point_hole(hole))))
            if (devices - inside).is_empty():
                report.notes.append(f"ring {ring['net']}: {ring['kind']} loop around {names} is closed")
                return
    box = devices.bbox()
    if not loops:
        report.failures.append(f"ring {ring['net']}: no {ring['kind']} diffusion on {ring['net']} around {names}"
                               f" at {drawn.place(box.center())}")
        return
    spans = db.Region(loops).bbox()
    report.failures.append(f"ring {ring['net']}: the {ring['kind']} ring around {names} at"
                           f" {drawn.place(box.center())} is not closed (its tap spans {drawn.place(spans.p1)}"
                           f" to {drawn.place(spans.p2)})")


def check(gds, match_path):
    match, kit = read_match(match_path)
    layout, top = read_gds(gds, match["cell"])
    drawn = Drawn(layout, top, kit)
    report = Report(match["cell"])
    mos, rows = drawn.mos_units()
    mim = drawn.mim_units()
    units = {group["name"]: mim if group["kind"] == "caps" else mos for group in match["groups"]}
    members = {group["name"]: claim(drawn, report, group, units[group["name"]]) for group in match["groups"]}
    claimed = {}
    for group in match["groups"]:
        for member, found in members[group["name"]].items():
            for unit in found:
                claimed.setdefault(unit, f"{member} of {group['name']}")
    arrays = {}
    for group in match["groups"]:
        arrays[group["name"]] = check_group(drawn, report, group, members[group["name"]], claimed,
                                            units[group["name"]], rows)
    for ring in match["rings"]:
        check_ring(drawn, report, ring, [unit for name in ring["encloses"] for unit in arrays[name]], rows)
    return report


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m hinge_cells.layoutcheck", description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("match")
    args = parser.parse_args(argv)
    try:
        report = check(args.gds, args.match)
    except InputError as error:
        print(f"layoutcheck: error: {error}", file=sys.stderr)
        return 2
    except Exception:
        traceback.print_exc()
        print("layoutcheck: error: the check crashed, so no verdict", file=sys.stderr)
        return 2
    for failure in report.failures:
        print(f"{report.cell} {failure}")
    for note in report.notes:
        print(f"{report.cell} {note}")
    for group, centres in report.centroids.items():
        for member, (x, y) in centres.items():
            print(f"{report.cell} {group}: centroid of {member} ({x:.4f}, {y:.4f}) um")
    count = len(report.failures)
    verdict = "passes" if report.passed else f"fails, {count} failure{'s' if count > 1 else ''}"
    print(f"layoutcheck {report.cell}: {verdict}")
    return 0 if report.passed else 1


if __name__ == "__main__":
    sys.exit(main())
