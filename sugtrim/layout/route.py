"""Grid router on met2 and met3"""

from __future__ import annotations

import bisect
import heapq
from collections import defaultdict

import klayout.db as db

from .layers import DBU, GRID, RULES, index
from .place import Pin
from .metal import pin as label_pin
from .primitives import Terminal

UM = DBU * GRID  # the drawing grid in um

# Size the wires, pads and cuts, in um
SPACE = {"met2": RULES["met2_space"] * DBU, "met3": RULES["met3_space"] * DBU}
PAD = {"met2": 0.37, "met3": 0.33}
WIRE = {"met2": 0.3, "met3": 0.33}
VIA1 = RULES["via"] * DBU
VIA1_ENDS = ((0.085, 0.055), (0.055, 0.085))
VIA2 = RULES["via2"] * DBU
MET3_AREA = RULES["met3_area"] * DBU * DBU
PITCH = 0.7
VIA_COST = 0.8
# Keep vias of any net this far apart, centre to centre, past both the kit's and Magic's via spacing
VIA_REACH = {"via": 0.45, "via2": 0.5}

LAYERS = ("met2", "met3")
HORIZONTAL = "met2"


class RoutingError(RuntimeError):
    """A net that could not be routed, with the boxes of the pins it could not reach."""

    def __init__(self, message: str, net: str = "", boxes: list[db.DBox] | None = None):
        super().__init__(message)
        self.net, self.boxes = net, boxes or []


def snap(value: float) -> float:
    return round(value / UM) * UM


def _near_lines(lines: list[float], low: float, high: float) -> range:
    """Indices of lines strictly between low and high."""
    return range(bisect.bisect_right(lines, low + 1e-9), bisect.bisect_left(lines, high - 1e-9))


class Router:
    """Routes nets between pins on a grid: met2 runs only horizontally and met3 only vertically, with via2
    between them. Pins may be met1 (reached by a via1 from met2), met2 or met3. Every shape already drawn on
    met2 or met3 is an obstacle to other nets; a step is allowed only if its pad or wire keeps the spacing."""

    def __init__(self, area: db.DBox):
        self.area = area
        self.pins: dict[str, list[Pin]] = defaultdict(list)
        self.obstacles: list[tuple[str, db.DBox, str]] = []
        self.drawn: dict[str, list[tuple[str, db.DBox]]] = defaultdict(list)
        self.order: list[str] = []
        self.fixed_vias: dict[str, list[tuple[float, float]]] = defaultdict(list)

    # Set-up

    def add_pin(self, pin: Pin):
        self.pins[pin.net].append(pin)
        for shape in pin.shapes:
            if shape.layer in LAYERS:
                self.obstacles.append((shape.layer, shape.box, pin.net))

    def add_obstacle(self, layer: str, box: db.DBox, net: str = "?"):
        if layer in VIA_REACH:
            self.fixed_vias[layer].append((snap(box.center().x), snap(box.center().y)))
        else:
            self.obstacles.append((layer, box, net))

    def _via_free(self, kind: str, i: int, j: int) -> bool:
        x, y, reach = self.xs[i], self.ys[j], VIA_REACH[kind] - 1e-6
        column, row = int(x // VIA_REACH[kind]), int(y // VIA_REACH[kind])
        buckets = self.vias[kind]
        for near in ((column + a, row + b) for a in (-1, 0, 1) for b in (-1, 0, 1)):
            for other in buckets.get(near, ()):
                if (x, y) != other and abs(x - other[0]) < reach and abs(y - other[1]) < reach:
                    return False
        return True

    def _add_via(self, kind: str, x: float, y: float):
        self.vias[kind][int(x // VIA_REACH[kind]), int(y // VIA_REACH[kind])].append((x, y))

    def _lines(self):
        """Regular lines at PITCH, plus the middle lines of narrow pin shapes, with regular lines that crowd them left out."""
        extra_x, extra_y = set(), set()
        for pins in self.pins.values():
            for pin in pins:
                for shape in pin.shapes:
                    if shape.box.width() < 1.0 or shape.layer == "met3":
                        extra_x.add(snap(shape.box.center().x))
                    if shape.box.height() < 1.0 or shape.layer == "met3":
                        extra_y.add(snap(shape.box.center().y))

        def merge(low, high, extra):
            count = int((high - low) / PITCH)
            regular = [snap(low + step * PITCH) for step in range(count + 1)]
            extra = sorted(value for value in extra if low <= value <= high)
            kept = []
            for value in regular:
                place = bisect.bisect_left(extra, value)
                if all(abs(value - other) > 0.35 for other in extra[max(0, place - 1):place + 1]):
                    kept.append(value)
            return sorted(set(kept) | set(extra))

        self.xs = merge(self.area.left, self.area.right, extra_x)
        self.ys = merge(self.area.bottom, self.area.top, extra_y)

    def _block(self, layer: str, box: db.DBox, net: str):
        """Mark the nodes and steps of layer whose pads or wires would come within spacing of box."""
        half, wire, space = PAD[layer] / 2, WIRE[layer] / 2, SPACE[layer]
        nodes, steps = self.nodes[layer], self.steps[layer]
        reach = half + space
        for i in _near_lines(self.xs, box.left - reach, box.right + reach):
            for j in _near_lines(self.ys, box.bottom - reach, box.top + reach):
                nodes[i, j].add(net)
        reach = wire + space
        if layer == HORIZONTAL:
            for j in _near_lines(self.ys, box.bottom - reach, box.top + reach):
                start = max(0, bisect.bisect_right(self.xs, box.left - reach) - 1)
                for i in range(start, len(self.xs) - 1):
                    if self.xs[i] >= box.right + reach:
                        break
                    if self.xs[i + 1] > box.left - reach:
                        steps[i, j].add(net)
        else:
            for i in _near_lines(self.xs, box.left - reach, box.right + reach):
                start = max(0, bisect.bisect_right(self.ys, box.bottom - reach) - 1)
                for j in range(start, len(self.ys) - 1):
                    if self.ys[j] >= box.top + reach:
                        break
                    if self.ys[j + 1] > box.bottom - reach:
                        steps[i, j].add(net)

    def _access(self, pin: Pin) -> dict[tuple, str]:
        """The nodes where a route may end on a pin, with the layer of the pin shape it lands on."""
        found = {}
        for shape in pin.shapes:
            box = shape.box
            if shape.layer in ("met2", "met3"):
                layer = 2 if shape.layer == "met2" else 3
                for i in _near_lines(self.xs, box.left - 1e-6, box.right + 1e-6):
                    for j in _near_lines(self.ys, box.bottom - 1e-6, box.top + 1e-6):
                        found[layer, i, j] = shape.layer
            elif shape.layer == "met1":
                for ends_x, ends_y in VIA1_ENDS:
                    reach_x, reach_y = VIA1 / 2 + ends_x, VIA1 / 2 + ends_y
                    for i in _near_lines(self.xs, box.left + reach_x - 1e-6, box.right - reach_x + 1e-6):
                        for j in _near_lines(self.ys, box.bottom + reach_y - 1e-6, box.top - reach_y + 1e-6):
                            found[2, i, j] = "met1"
        return found

    def _free(self, node, net) -> bool:
        layer, i, j = node
        return self.nodes[LAYERS[layer - 2]].get((i, j), set()) <= {net}

    def prepare(self):
        self._lines()
        self.access = {net: [self._access(pin) for pin in pins] for net, pins in self.pins.items()}
        for net, pins in self.access.items():
            for number, found in enumerate(pins):
                if not found:
                    shapes = ", ".join(f"{one.layer} {one.box}" for one in self.pins[net][number].shapes)
                    raise RoutingError(f"net {net}: no grid node reaches the pin at {shapes}", net)
        self.reserved, self.drawn, self.order = [], defaultdict(list), []
        self._rebuild()

        # Keep the way up free above pins that can be reached at few nodes
        for net, pins in self.access.items():
            for found in pins:
                usable = [node for node in found if self._free(node, net)]
                if 0 < len(usable) <= 3 and found[usable[0]] != "met3":
                    _, i, j = usable[0]
                    above = "met2" if found[usable[0]] == "met1" else "met3"
                    self.reserved.append((above, self._pad(above, i, j), net))
                    self._block(above, self._pad(above, i, j), net)

    def _rebuild(self):
        """Mark every node and step near the obstacles, the reserved pads and the routes drawn so far."""
        self.vias = {kind: defaultdict(list) for kind in VIA_REACH}
        for kind, places in self.fixed_vias.items():
            for x, y in places:
                self._add_via(kind, x, y)
        self.nodes = {layer: defaultdict(set) for layer in LAYERS}
        self.steps = {layer: defaultdict(set) for layer in LAYERS}
        for layer, box, net in self.obstacles + self.reserved:
            self._block(layer, box, net)
        for net, shapes in self.drawn.items():
            for layer, box in shapes:
                if layer in LAYERS:
                    self._block(layer, box, net)
                elif layer in VIA_REACH:
                    self._add_via(layer, box.center().x, box.center().y)

    # Search

    def _pad(self, layer: str, i: int, j: int) -> db.DBox:
        half = PAD[layer] / 2
        return db.DBox(self.xs[i] - half, self.ys[j] - half, self.xs[i] + half, self.ys[j] + half)

    def _neighbours(self, node, net, banned, last):
        """Steps from node. last is where the via that began the run to node stands along the run; another via
        must stand VIA_REACH from it."""
        layer, i, j = node
        name = LAYERS[layer - 2]
        steps = self.steps[name]
        if name == HORIZONTAL:
            if i > 0 and steps.get((i - 1, j), set()) <= {net}:
                yield (layer, i - 1, j), self.xs[i] - self.xs[i - 1]
            if i < len(self.xs) - 1 and steps.get((i, j), set()) <= {net}:
                yield (layer, i + 1, j), self.xs[i + 1] - self.xs[i]
            here = self.xs[i]
        else:
            if j > 0 and steps.get((i, j - 1), set()) <= {net}:
                yield (layer, i, j - 1), self.ys[j] - self.ys[j - 1]
            if j < len(self.ys) - 1 and steps.get((i, j), set()) <= {net}:
                yield (layer, i, j + 1), self.ys[j + 1] - self.ys[j]
            here = self.ys[j]
        if (last is None or abs(here - last) >= VIA_REACH["via2"] - 1e-6) and (i, j) not in banned and self._via_free("via2", i, j):
            yield (5 - layer, i, j), VIA_COST

    def _may_land(self, node, landing) -> bool:
        return landing != "met1" or self._via_free("via", node[1], node[2])

    def _search(self, net: str, sources: dict, targets: dict) -> list | None:
        """A cheapest path from a source to a target. Vias of one path that come nearer each other than
        VIA_REACH on different runs are only seen once the path is found, so both places are banned and the
        search runs again."""
        banned = set()
        for _ in range(40):
            path = self._search_once(net, sources, targets, banned)
            if path is None:
                return None
            vias = [(path[place][1], path[place][2]) for place in range(1, len(path)) if path[place][0] != path[place - 1][0]]
            crowded = next(((i, j) for number, (i, j) in enumerate(vias) for other_i, other_j in vias[:number]
                            if (i, j) != (other_i, other_j) and abs(self.xs[i] - self.xs[other_i]) < VIA_REACH["via2"] - 1e-6
                            and abs(self.ys[j] - self.ys[other_j]) < VIA_REACH["via2"] - 1e-6), None)
            if crowded is None:
                return path
            banned.add(crowded)
            banned.add(next((i, j) for i, j in vias if (i, j) != crowded and abs(self.xs[i] - self.xs[crowded[0]]) < VIA_REACH["via2"]
                            and abs(self.ys[j] - self.ys[crowded[1]]) < VIA_REACH["via2"]))
        return None

    def _search_once(self, net: str, sources: dict, targets: dict, banned: set) -> list | None:
        if not targets:
            return None
        left = min(self.xs[i] for _, i, _ in targets)
        right = max(self.xs[i] for _, i, _ in targets)
        bottom = min(self.ys[j] for _, _, j in targets)
        top = max(self.ys[j] for _, _, j in targets)

        def guess(node):
            x, y = self.xs[node[1]], self.ys[node[2]]
            return max(left - x, 0, x - right) + max(bottom - y, 0, y - top)

        heap, cost, came, last = [], {}, {}, {}
        for node in sources:
            if self._free(node, net) and self._may_land(node, sources[node]):
                cost[node] = 0.0
                last[node] = None
                heapq.heappush(heap, (guess(node), 0.0, node))
        while heap:
            _, spent, node = heapq.heappop(heap)
            if spent > cost.get(node, float("inf")):
                continue
            if node in targets and self._may_land(node, targets[node][1]):
                path = [node]
                while path[-1] in came:
                    path.append(came[path[-1]])
                return path[::-1]
            for after, step in self._neighbours(node, net, banned, last[node]):
                if not self._free(after, net):
                    continue
                total = spent + step
                if total < cost.get(after, float("inf")):
                    cost[after] = total
                    came[after] = node
                    if after[0] == node[0]:
                        last[after] = last[node]
                    else:
                        last[after] = self.xs[after[1]] if after[0] == 2 else self.ys[after[2]]
                    heapq.heappush(heap, (total + guess(after), total, after))
        return None

    # Routing

    def route(self, nets: list[str] | None = None, rips: int = 60):
        """Join the pins of every net, in order; pins of one net join the nearest first. When a net finds no
        way, the nets routed near the pins it could not reach are taken up, and all of them are routed again
        with the blocked net first, at most rips times."""
        self.prepare()
        queue = list(nets or sorted(self.pins, key=lambda net: -len(self.pins[net])))
        failures = defaultdict(int)
        while queue:
            net = queue.pop(0)
            try:
                self._route_net(net)
            except RoutingError as error:
                if rips == 0:
                    raise
                rips -= 1
                failures[net] += 1

                # Take up the nets near the pins that were not reached, farther each time the net fails
                reach = 1.5 * failures[net]
                near = [box.enlarged(reach, reach) for box in error.boxes]
                taken = [other for other in self.order
                         if any(layer in LAYERS and any(box.overlaps(one) for one in near) for layer, box in self.drawn[other])]
                if not taken and failures[net] >= 4:
                    raise
                print(f"route: {net} is blocked; taking up {', '.join(taken) or 'nothing'} within {reach:g} um")
                for other in taken + [net]:
                    self.drawn.pop(other, None)
                    if other in self.order:
                        self.order.remove(other)
                self._rebuild()
                queue = [net] + taken + queue
                continue
            self.order.append(net)

    def _route_net(self, net: str):
        pins = self.access.get(net, [])
        if len(pins) < 2:
            return
        # Start from the pin that is hardest to reach
        start = min(range(len(pins)), key=lambda number: len(pins[number]))
        tree = dict(pins[start])
        used = set()
        waiting = [number for number in range(len(pins)) if number != start]
        while waiting:
            targets = {}
            for number in waiting:
                for node, layer in pins[number].items():
                    targets.setdefault(node, (number, layer))
            path = self._search(net, {node: (None if node in used else layer) for node, layer in tree.items()}, targets)
            if path is None:
                names = ", ".join(f"{self.pins[net][number].shapes[0].layer} {self.pins[net][number].shapes[0].box}" for number in waiting)
                raise RoutingError(f"net {net}: no way found to the pins at {names}", net,
                                   [shape.box for number in waiting for shape in self.pins[net][number].shapes])
            number, _ = targets[path[-1]]
            waiting.remove(number)
            ends = [path[0], path[-1]]
            for node in ends:
                landing = tree.get(node) or pins[number].get(node)
                if landing and node not in used:
                    self._land(net, node, landing)
                    used.add(node)
            self._draw_path(net, path)
            for node in path:
                tree.setdefault(node, None)
            for node, layer in pins[number].items():
                tree.setdefault(node, layer)

    def _add(self, net: str, layer: str, box: db.DBox):
        box = db.DBox(snap(box.left), snap(box.bottom), snap(box.right), snap(box.top))
        self.drawn[net].append((layer, box))
        if layer in LAYERS:
            self._block(layer, box, net)

    def _land(self, net: str, node, landing: str):
        """Join a route's end to the pin below it."""
        layer, i, j = node
        x, y = self.xs[i], self.ys[j]
        if landing == "met1":
            half = VIA1 / 2
            self._add(net, "via", db.DBox(x - half, y - half, x + half, y + half))
            self._add_via("via", x, y)
            self._add(net, "met2", self._pad("met2", i, j))
        elif landing in LAYERS:
            self._add(net, landing, self._pad(landing, i, j))

    def _draw_path(self, net: str, path: list):
        run = [path[0]]
        for node in path[1:] + [None]:
            if node is not None and node[0] == run[-1][0]:
                run.append(node)
                continue
            self._draw_run(net, run)
            if node is not None:
                _, i, j = node
                half = VIA2 / 2
                self._add(net, "via2", db.DBox(self.xs[i] - half, self.ys[j] - half, self.xs[i] + half, self.ys[j] + half))
                self._add_via("via2", self.xs[i], self.ys[j])
                self._add(net, "met2", self._pad("met2", i, j))
                self._add(net, "met3", self._pad("met3", i, j))
            run = [node]

    def _draw_run(self, net: str, run: list):
        if len(run) < 2:
            return
        layer = LAYERS[run[0][0] - 2]
        half = WIRE[layer] / 2
        xs = [self.xs[i] for _, i, _ in run]
        ys = [self.ys[j] for _, _, j in run]
        self._add(net, layer, db.DBox(min(xs) - half, min(ys) - half, max(xs) + half, max(ys) + half))

    # Drawing

    def draw(self, cell: db.Cell, existing: dict[str, dict[str, db.Region]] | None = None):
        """Write the routes into cell. Gaps narrower than the spacing between shapes of one net are filled, and
        small met3 pieces grown to the least area."""
        layout = cell.layout()
        existing = existing or {}
        for net in list(self.drawn):
            self._bridge(net, existing.get(net, {}))
        for net, shapes in self.drawn.items():
            by_layer = defaultdict(db.Region)
            for layer, box in shapes:
                by_layer[layer].insert(box.to_itype(DBU))
            for layer in ("met2", "met3"):
                region = by_layer[layer]
                if region.is_empty():
                    continue
                space = round(SPACE[layer] / DBU)
                below = existing.get(net, {}).get(layer, db.Region())
                whole = (region + below).merged()
                closed = whole.sized(space // 2 + GRID).sized(-(space // 2 + GRID))
                region = (closed - below) + region
                if layer == "met3":
                    region = self._grow(region.merged(), net)
                by_layer[layer] = region.merged()
            for layer, region in by_layer.items():
                cell.shapes(index(layout, layer)).insert(region)

    def _bridge(self, net: str, existing: dict[str, db.Region]):
        """Join shapes of one net that come nearer than the spacing without touching, such as pads that face
        each other across a corner, which the gap filling in draw can't close."""
        for layer in LAYERS:
            space, width = SPACE[layer], max(SPACE[layer], 0.14)
            routed = [box for one, box in self.drawn[net] if one == layer]
            below = [polygon.bbox().to_dtype(DBU) for polygon in existing.get(layer, db.Region()).each()]
            for first, one in enumerate(routed):
                for other in routed[first + 1:] + below:
                    if one.overlaps(other) or one.touches(other):
                        continue
                    ranges = []
                    for low_one, high_one, low_other, high_other in ((one.left, one.right, other.left, other.right),
                                                                    (one.bottom, one.top, other.bottom, other.top)):
                        low, high = max(low_one, low_other), min(high_one, high_other)
                        if low > high:
                            low, high = high - width, low + width
                        if high - low < width:
                            middle = (low + high) / 2
                            low, high = middle - width / 2, middle + width / 2
                        ranges.append((low, high))
                    gap_x = max(other.left - one.right, one.left - other.right, 0)
                    gap_y = max(other.bottom - one.top, one.bottom - other.top, 0)
                    if (gap_x ** 2 + gap_y ** 2) ** 0.5 >= space - 1e-6:
                        continue
                    (left, right), (bottom, top) = ranges
                    bridge = db.DBox(snap(left), snap(bottom), snap(right), snap(top))
                    self._check_clear(layer, bridge, net, "bridged")
                    self._add(net, layer, bridge)

    def _grow(self, region: db.Region, net: str) -> db.Region:
        """Lengthen met3 pieces below the least area along their longer side."""
        grown = db.Region()
        for polygon in region.each():
            box = polygon.bbox()
            area = polygon.area() * DBU * DBU
            if area >= MET3_AREA:
                grown.insert(polygon)
                continue
            width, height = box.width() * DBU, box.height() * DBU
            if height >= width:
                need = MET3_AREA / width - height
                box = box.enlarged(0, round(need / 2 / DBU / GRID + 1) * GRID)
            else:
                need = MET3_AREA / height - width
                box = box.enlarged(round(need / 2 / DBU / GRID + 1) * GRID, 0)
            self._check_clear("met3", box.to_dtype(DBU), net, "grown for its area")
            grown.insert(polygon)
            grown.insert(box)
        return grown

    def _check_clear(self, layer: str, box: db.DBox, net: str, why: str):
        space = SPACE[layer]
        drawn = [(one[0], one[1], name) for name, shapes in self.drawn.items() for one in shapes]
        for other_layer, other, owner in self.obstacles + drawn:
            if other_layer == layer and owner != net and other.enlarged(space, space).overlaps(box):
                raise RoutingError(f"net {net}: {layer} {why} at {box} comes too near {owner} at {other}", net)


def port(cell: db.Cell, router: Router, net: str, x: float, y: float, size: float = 0.6) -> Pin:
    """A met3 pad for a port at (x, y), labelled with the net's name, and given to the router as a pin."""
    half = snap(size / 2)
    box = db.DBox(snap(x) - half, snap(y) - half, snap(x) + half, snap(y) + half)
    cell.shapes(index(cell.layout(), "met3")).insert(box)
    label_pin(cell, "met3", box, net)
    found = Pin(net, [Terminal("met3", box)])
    router.add_pin(found)
    return found

