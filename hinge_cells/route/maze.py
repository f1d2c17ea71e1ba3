import heapq
import math
from dataclasses import dataclass

import numpy as np
import klayout.db as db

from hinge_cells.draw import enlarge_to_area

FREE = -1
BLOCKED = -2


class RouteError(ValueError):
    pass


@dataclass(frozen=True)
class Sizes:
    """Wire widths, via pads and clearances in nm of the two routing layers,
    the vertical one first."""
    pitch: int
    wire: tuple
    pad: tuple
    clearance: tuple


def sizes(kit):
    vertical, horizontal = kit.routing
    cut = kit.cut_between(vertical, horizontal)
    via = kit.rule(cut.size)
    below = max(kit.rule(rule) for rule in cut.lower_enclosure[vertical])
    above = max(kit.rule(rule) for rule in cut.upper_enclosure)
    wire = (kit.up(max(kit.rule(f"{vertical}.width"), via + 2 * min(kit.rule(rule) for rule in cut.lower_enclosure[vertical]))),
            kit.up(max(kit.rule(f"{horizontal}.width"), via + 2 * kit.rule(cut.upper_enclosure[0]))))
    pad = (kit.up(via + 2 * below), kit.up(via + 2 * above))
    # a lone pad on the vertical layer, at a pin, meets the least area as a square
    rule = kit.min_area.get(vertical)
    if rule:
        pad = (max(pad[0], kit.up(math.sqrt(kit.rules[rule]) * 1000)), pad[1])
    # wires as wide as the pads, so that a wire and a pad of a net leave no notch
    wire = tuple(max(w, p) for w, p in zip(wire, pad))
    space = (kit.rule(f"{vertical}.space"), kit.rule(f"{horizontal}.space"))
    clearance = tuple(max(p, w) // 2 + s for p, w, s in zip(pad, wire, space))
    pitch = kit.up(max(max(p, w) + s for p, w, s in zip(pad, wire, space)))
    return Sizes(pitch, wire, pad, clearance)


class Grid:
    """A routing grid over `area`: tracks on the kit's vertical routing layer
    run up and down, those on its horizontal layer left and right, and a via
    joins the two at a node. A node is owned by one net, free, or blocked."""

    def __init__(self, kit, area, step=50):
        self.kit = kit
        self.size = sizes(kit)
        pitch = self.size.pitch
        self.x0 = kit.up(area.left)
        self.y0 = kit.up(area.bottom)
        self.nx = (area.right - self.x0) // pitch + 1
        self.ny = (area.top - self.y0) // pitch + 1
        self.owner = np.full((2, self.ny, self.nx), FREE, dtype=np.int32)
        self.step = step
        self.area = area
        # fine rasters of everything drawn on each layer, grown by its clearance
        width = (area.width() + step - 1) // step + 1
        height = (area.height() + step - 1) // step + 1
        self.raster = [np.zeros((height, width), dtype=bool) for _ in range(2)]
        self.nets = []
        self.wires = {}

    def x(self, ix):
        return self.x0 + ix * self.size.pitch

    def y(self, iy):
        return self.y0 + iy * self.size.pitch

    def net_id(self, net):
        if net not in self.nets:
            self.nets.append(net)
        return self.nets.index(net)

    def _cells(self, box):
        left = max((box.left - self.area.left) // self.step, 0)
        bottom = max((box.bottom - self.area.bottom) // self.step, 0)
        right = min(-(-(box.right - self.area.left) // self.step), self.raster[0].shape[1] - 1)
        top = min(-(-(box.top - self.area.bottom) // self.step), self.raster[0].shape[0] - 1)
        return left, bottom, right, top

    def _nodes(self, box):
        pitch = self.size.pitch
        first_x = max(-(-(box.left - self.x0) // pitch), 0)
        last_x = min((box.right - self.x0) // pitch, self.nx - 1)
        first_y = max(-(-(box.bottom - self.y0) // pitch), 0)
        last_y = min((box.top - self.y0) // pitch, self.ny - 1)
        return first_x, first_y, last_x, last_y

    def block(self, layer, box, net=None):
        """Marks what `box` on routing layer index `layer` takes: nodes whose
        pads or wires would come too close go to `net`, or are blocked when
        net is None or another net holds them."""
        grown = box.enlarged(self.size.clearance[layer], self.size.clearance[layer])
        left, bottom, right, top = self._cells(grown)
        if net is None:
            self.raster[layer][bottom:top + 1, left:right + 1] = True
        first_x, first_y, last_x, last_y = self._nodes(grown)
        if first_x > last_x or first_y > last_y:
            return
        view = self.owner[layer, first_y:last_y + 1, first_x:last_x + 1]
        if net is None:
            view[...] = BLOCKED
        else:
            ident = self.net_id(net)
            view[(view != FREE) & (view != ident)] = BLOCKED
            view[view == FREE] = ident

    def claimable(self, layer, box, net):
        """Whether no other net holds a node that `box` would come too close to."""
        grown = box.enlarged(self.size.clearance[layer], self.size.clearance[layer])
        first_x, first_y, last_x, last_y = self._nodes(grown)
        if first_x > last_x or first_y > last_y:
            return True
        view = self.owner[layer, first_y:last_y + 1, first_x:last_x + 1]
        return not ((view >= 0) & (view != self.net_id(net))).any()

    def edges(self):
        if not hasattr(self, "_edges"):
            self._edges = self._edge_free()
        return self._edges

    def escapes(self, node, net, room=24):
        """Whether a wire of `net` can leave `node` for open ground: a flood
        over free nodes from it reaches `room` nodes."""
        ident = self.net_id(net)
        edges = self.edges()
        seen = {node}
        todo = [node]
        while todo and len(seen) < room:
            layer, ix, iy = todo.pop()
            steps = [(1 - layer, ix, iy)]
            if layer == 0:
                steps += [(0, ix, iy + 1)] if iy + 1 < self.ny and edges[0][iy, ix] else []
                steps += [(0, ix, iy - 1)] if iy > 0 and edges[0][iy - 1, ix] else []
            else:
                steps += [(1, ix + 1, iy)] if ix + 1 < self.nx and edges[1][iy, ix] else []
                steps += [(1, ix - 1, iy)] if ix > 0 and edges[1][iy, ix - 1] else []
            for step in steps:
                if step not in seen and self.owner[step[0], step[2], step[1]] in (FREE, ident):
                    seen.add(step)
                    todo.append(step)
        return len(seen) >= room

    def _edge_free(self):
        """Whether the wire between each node and the next along its layer
        misses every fixed shape."""
        free = []
        for layer in range(2):
            raster = self.raster[layer]
            hit = np.zeros((self.ny, self.nx), dtype=bool)
            for iy in range(self.ny):
                for ix in range(self.nx):
                    if layer == 0 and iy + 1 < self.ny:
                        segment = db.Box(self.x(ix), self.y(iy), self.x(ix), self.y(iy + 1))
                    elif layer == 1 and ix + 1 < self.nx:
                        segment = db.Box(self.x(ix), self.y(iy), self.x(ix + 1), self.y(iy))
                    else:
                        continue
                    left, bottom, right, top = self._cells(segment)
                    hit[iy, ix] = raster[bottom:top + 1, left:right + 1].any()
            free.append(~hit)
        return free

    def route(self, pins, order=None, rounds=8, isolated=()):
        """Joins the nodes of each net: pins maps a net to its pin nodes
        (layer, ix, iy), each already owned by the net. The node above each pin
        on the other layer is kept for its net. The isolated nets go first,
        and the tracks beside their wires are left empty. Nets that fail go
        first in the next round, for at most `rounds` rounds. Returns the
        nodes of every net's tree and the nets that could not be joined in the
        last round."""
        edges = self.edges()
        for net, nodes in pins.items():
            for layer, ix, iy in nodes:
                if self.owner[1 - layer, iy, ix] == FREE:
                    self.owner[1 - layer, iy, ix] = self.net_id(net)
        start = self.owner.copy()
        isolated = [net for net in isolated if net in pins]
        order = [net for net in (order or sorted(pins)) if net not in isolated]
        for _ in range(rounds):
            self.owner = start.copy()
            trees, failed = self._route_all(pins, isolated + order, edges, set(isolated))
            if not failed:
                break
            order = [net for net in failed if net not in isolated] + [net for net in order if net not in failed]
        return trees, failed

    def _route_all(self, pins, order, edges, isolated=()):
        trees = {}
        failed = []
        for net in order:
            nodes = pins[net]
            ident = self.net_id(net)
            tree = {nodes[0]}
            links = []
            while any(node not in tree for node in nodes):
                path = self._search(tree, {node for node in nodes if node not in tree}, ident, edges)
                if path is None:
                    failed.append(net)
                    break
                for node in path:
                    tree.add(node)
                    self.owner[node[0], node[2], node[1]] = ident
                links.append(path)
            trees[net] = (tree, links)
            if net in isolated:
                self._clear_beside(tree, pins)
        return trees, failed

    def _clear_beside(self, tree, pins):
        """Blocks the free nodes beside a tree's wires, the next column of a
        vertical wire and the next row of a horizontal one, but for the ways
        out of other nets' pins."""
        near = set()
        for nodes in pins.values():
            for _, ix, iy in nodes:
                near |= {(layer, ix + dx, iy + dy) for layer in range(2) for dx in (-1, 0, 1) for dy in (-1, 0, 1)}
        for layer, ix, iy in tree:
            beside = [(layer, ix + step, iy) for step in (-1, 1)] if layer == 0 else \
                [(layer, ix, iy + step) for step in (-1, 1)]
            for node in beside:
                other, jx, jy = node
                if 0 <= jx < self.nx and 0 <= jy < self.ny and self.owner[other, jy, jx] == FREE and node not in near:
                    self.owner[other, jy, jx] = BLOCKED

    def _search(self, sources, targets, ident, edges):
        owner = self.owner
        via_cost = 4
        best = {}
        queue = []
        for node in sources:
            best[node] = 0
            heapq.heappush(queue, (0, node))
        came = {}
        while queue:
            cost, node = heapq.heappop(queue)
            if cost > best.get(node, 1 << 60):
                continue
            if node in targets:
                path = [node]
                while path[-1] in came:
                    path.append(came[path[-1]])
                return path[::-1]
            layer, ix, iy = node
            steps = []
            if layer == 0:
                if iy + 1 < self.ny and edges[0][iy, ix]:
                    steps.append((0, ix, iy + 1))
                if iy > 0 and edges[0][iy - 1, ix]:
                    steps.append((0, ix, iy - 1))
            else:
                if ix + 1 < self.nx and edges[1][iy, ix]:
                    steps.append((1, ix + 1, iy))
                if ix > 0 and edges[1][iy, ix - 1]:
                    steps.append((1, ix - 1, iy))
            for step in steps:
                if owner[step[0], step[2], step[1]] not in (FREE, ident):
                    continue
                total = cost + 1
                if total < best.get(step, 1 << 60):
                    best[step] = total
                    came[step] = node
                    heapq.heappush(queue, (total, step))
            other = (1 - layer, ix, iy)
            if owner[1 - layer, iy, ix] in (FREE, ident):
                total = cost + via_cost
                if total < best.get(other, 1 << 60):
                    best[other] = total
                    came[other] = node
                    heapq.heappush(queue, (total, other))
        return None

    def draw(self, canvas, trees):
        """Wires, vias and their pads of every routed tree."""
        kit = self.kit
        vertical, horizontal = kit.routing
        layers = (vertical, horizontal)
        cut = kit.cut_between(vertical, horizontal)
        via = kit.rule(cut.size)
        for net, (tree, links) in trees.items():
            regions = [db.Region(), db.Region()]
            for path in links:
                for first, second in zip(path, path[1:]):
                    if first[0] != second[0]:
                        x, y = self.x(first[1]), self.y(first[2])
                        canvas.box(cut.layer, db.Box(x - via // 2, y - via // 2, x - via // 2 + via, y - via // 2 + via))
                        for layer in range(2):
                            half = self.size.pad[layer] // 2
                            regions[layer].insert(db.Box(x - half, y - half, x + half, y + half))
                        continue
                    layer = first[0]
                    half = self.size.wire[layer] // 2
                    reach = self.size.pad[layer] // 2
                    x1, y1 = self.x(first[1]), self.y(first[2])
                    x2, y2 = self.x(second[1]), self.y(second[2])
                    if layer == 0:
                        regions[0].insert(db.Box(x1 - half, min(y1, y2) - reach, x1 + half, max(y1, y2) + reach))
                    else:
                        regions[1].insert(db.Box(min(x1, x2) - reach, y1 - half, max(x1, x2) + reach, y1 + half))
            for layer in range(2):
                for polygon in regions[layer].merged().each():
                    box = polygon.bbox()
                    if polygon.is_box():
                        canvas.box(layers[layer], enlarge_to_area(kit, layers[layer], box, "y" if layer == 0 else "x"))
                    else:
                        for part in db.Region(polygon).decompose_trapezoids_to_region().each():
                            canvas.box(layers[layer], part.bbox())
