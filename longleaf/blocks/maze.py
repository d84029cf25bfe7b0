import dataclasses
import heapq

import klayout.db as db
import numpy

from longleaf import draw, tech
from longleaf.cells import common
from longleaf.tech import rule

PITCH = 700
LAYERS = ("met2", "met3")
# each wire as wide as the via landing that it carries, so that every node may take a via
WIDTH = {"met2": rule("via2.1a") + 2 * rule("via2.4a"), "met3": 400}
SPACE = {"met2": rule("met2.2"), "met3": rule("met3.2")}
METALS = ("met1", "met2", "met3")
CUTS = {"via1": rule("via.2"), "via2": rule("via2.2")}
CHAIN = ("met1", "via1", "met2", "via2", "met3", "via3", "met4", "via4", "met5")
SPACE_ALL = {"met1": rule("met1.2"), **SPACE}
# the least met3 run of a wire's width that meets met3.6
MET3_LENGTH = -(-rule("met3.6") // (WIDTH["met3"] * tech.GRID)) * tech.GRID
WIDE = {"met1": "met1.3ab", "met3": "met3.3cd"}
WIDE_FROM = 3000
WIDTH_LEAST = {"met1": rule("met1.1"), "met2": rule("met2.1"), "met3": rule("met3.1")}
# a met2 run out of a cell, thin enough to pass the via landing of a pin 460 nm away
RUN = 200
LANDING = rule("via.1a") + 2 * rule("via.5a")
# a jog's node must reach this many nodes, and so must the nodes of jogs this near it
EXIT_NODES = 30
EXIT_REACH = 12
# how many nodes a jog may run to leave its cell
JOG_ROWS = 40
PREFERRED = {"met2": "horizontal", "met3": "vertical"}
STEP_COST = 2
WRONG_WAY_COST = 6
VIA_COST = 8
# added to a node's price each time a net finds another net's wire on it
HISTORY_COST = 10
# the price of crossing another net's wire while looking for the nets in a path's way
CROSS_COST = 40
FREE = 0
BLOCKED = -1


class Unroutable(ValueError):
    pass


class Grid:
    """Nodes every PITCH on met2 and met3, each free, blocked, or kept for one net."""

    def __init__(self, box):
        left, bottom, right, top = box
        self.x0 = -(-left // PITCH) * PITCH
        self.y0 = -(-bottom // PITCH) * PITCH
        self.nx = (right - self.x0) // PITCH + 1
        self.ny = (top - self.y0) // PITCH + 1
        self.nodes = {layer: numpy.zeros((self.ny, self.nx), numpy.int32) for layer in LAYERS}
        self.across = {layer: numpy.zeros((self.ny, self.nx - 1), numpy.int32) for layer in LAYERS}
        self.along = {layer: numpy.zeros((self.ny - 1, self.nx), numpy.int32) for layer in LAYERS}
        self.nets = {}
        # nodes where a via2 would come too near a jog's own via2
        self.no_via = set()
        # a price on nodes that nets have fought over, so that the next paths go round them
        self.history = {layer: numpy.zeros((self.ny, self.nx), numpy.int32) for layer in LAYERS}

    def x(self, column):
        return self.x0 + column * PITCH

    def y(self, row):
        return self.y0 + row * PITCH

    def column(self, x):
        return (x - self.x0) // PITCH

    def row(self, y):
        return (y - self.y0) // PITCH

    def net_id(self, net):
        return self.nets.setdefault(net, len(self.nets) + 1)

    def _mark(self, array, rows, columns, owner):
        rows = slice(max(rows.start, 0), min(rows.stop, array.shape[0]))
        columns = slice(max(columns.start, 0), min(columns.stop, array.shape[1]))
        if rows.start >= rows.stop or columns.start >= columns.stop:
            return
        view = array[rows, columns]
        if owner == BLOCKED:
            view[:] = BLOCKED
        else:
            view[(view != FREE) & (view != owner)] = BLOCKED
            view[view == FREE] = owner

    def _span(self, low, high, origin, reach):
        """Indices of nodes whose reach strictly overlaps [low, high]."""
        first = (low - reach - origin) // PITCH + 1
        last = -(-(high + reach - origin) // PITCH) - 1
        return slice(first, last + 1)

    def block(self, layer, box, net=None, space=None):
        """Keep nodes and segments near box for net, or from every net where net is None."""
        owner = BLOCKED if net is None else self.net_id(net)
        left, bottom, right, top = box
        reach = WIDTH[layer] // 2 + (SPACE[layer] if space is None else space)
        rows = self._span(bottom, top, self.y0, reach)
        columns = self._span(left, right, self.x0, reach)
        across = self._span(left - PITCH, right, self.x0, reach)
        along = self._span(bottom - PITCH, top, self.y0, reach)
        self._mark(self.nodes[layer], rows, columns, owner)
        # a segment between two nodes reaches a further PITCH along its direction
        self._mark(self.across[layer], rows, across, owner)
        self._mark(self.along[layer], along, columns, owner)

    def block_shape(self, layer, region, net):
        """Keep for net the nodes and segments whose wire overlaps an off-grid shape of net, and from every net
        those that come near it without overlapping, because a gap under the spacing fails within one net too."""
        owner = self.net_id(net)
        half = WIDTH[layer] // 2
        reach = half + SPACE[layer]
        bounds = region.bbox()
        rows = self._span(bounds.bottom, bounds.top, self.y0, reach)
        columns = self._span(bounds.left, bounds.right, self.x0, reach)
        for row in range(max(rows.start, 0), min(rows.stop, self.ny)):
            for column in range(max(columns.start, 0), min(columns.stop, self.nx)):
                x, y = self.x(column), self.y(row)
                wires = [(self.nodes[layer], row, column, db.Box(x - half, y - half, x + half, y + half))]
                if column + 1 < self.nx:
                    wires.append((self.across[layer], row, column, db.Box(x - half, y - half, x + PITCH + half, y + half)))
                if row + 1 < self.ny:
                    wires.append((self.along[layer], row, column, db.Box(x - half, y - half, x + half, y + PITCH + half)))
                for array, i, j, wire in wires:
                    if region.interacting(db.Region(wire.enlarged(SPACE[layer] - 1))).is_empty():
                        continue
                    value = array[i, j]
                    overlaps = not (region & db.Region(wire)).is_empty()
                    array[i, j] = owner if overlaps and value in (FREE, owner) else BLOCKED

    def save(self):
        """A copy of what the grid keeps: its arrays and the nodes that take no via."""
        arrays = {name: {layer: array.copy() for layer, array in getattr(self, name).items()}
                  for name in ("nodes", "across", "along")}
        return arrays, set(self.no_via)

    def restore(self, saved):
        arrays, no_via = saved
        for name, layers in arrays.items():
            setattr(self, name, {layer: array.copy() for layer, array in layers.items()})
        self.no_via = set(no_via)

    def free(self, layer, row, column, owner):
        value = self.nodes[layer][row, column]
        return value == FREE or value == owner

    def route(self, net, sources, targets, window=None, fixed=None):
        """The cheapest path from any source node to any target node; nodes are (layer, row, column).

        With fixed, the grid as it stood before any net was routed, the path may cross other nets' wires at
        CROSS_COST a node, to find the nets in its way.
        """
        owner = self.net_id(net)
        goal = set(targets)
        rows = [node[1] for node in goal]
        columns = [node[2] for node in goal]
        low_row, high_row, low_column, high_column = min(rows), max(rows), min(columns), max(columns)

        def estimate(node):
            _, row, column = node
            return STEP_COST * (max(low_row - row, 0, row - high_row) + max(low_column - column, 0, column - high_column))

        limits = window or (0, self.ny - 1, 0, self.nx - 1)
        cost = {}
        before = {}
        queue = []
        for node in sorted(set(sources)):
            cost[node] = 0
            before[node] = None
            heapq.heappush(queue, (estimate(node), 0, node))
        while queue:
            _, spent, node = heapq.heappop(queue)
            if spent > cost[node]:
                continue
            if node in goal:
                path = []
                while node is not None:
                    path.append(node)
                    node = before[node]
                return path[::-1]
            for step, price in self._steps(node, owner, limits, fixed):
                total = spent + price
                if total < cost.get(step, total + 1):
                    cost[step] = total
                    before[step] = node
                    heapq.heappush(queue, (total + estimate(step), total, step))
        raise Unroutable(f"no path for {net}")

    def _steps(self, node, owner, limits, fixed=None):
        """Each step from node that net owner may take, with its price."""
        layer, row, column = node
        low_row, high_row, low_column, high_column = limits
        state = fixed or (self.nodes, self.across, self.along, self.no_via)
        nodes, across, along, no_via = state[0][layer], state[1][layer], state[2][layer], state[3]
        history = self.history[layer]
        if PREFERRED[layer] == "horizontal":
            sideways, lengthways = STEP_COST, WRONG_WAY_COST
        else:
            sideways, lengthways = WRONG_WAY_COST, STEP_COST
        steps = []
        for next_column, edge in ((column - 1, column - 1), (column + 1, column)):
            if low_column <= next_column <= high_column:
                value, gap = nodes[row, next_column], across[row, edge]
                if (value == FREE or value == owner) and (gap == FREE or gap == owner):
                    price = sideways + history[row, next_column]
                    if fixed is not None:
                        price += self._toll(self.across[layer][row, edge], owner)
                        price += self._toll(self.nodes[layer][row, next_column], owner)
                    steps.append(((layer, row, next_column), price))
        for next_row, edge in ((row - 1, row - 1), (row + 1, row)):
            if low_row <= next_row <= high_row:
                value, gap = nodes[next_row, column], along[edge, column]
                if (value == FREE or value == owner) and (gap == FREE or gap == owner):
                    price = lengthways + history[next_row, column]
                    if fixed is not None:
                        price += self._toll(self.along[layer][edge, column], owner)
                        price += self._toll(self.nodes[layer][next_row, column], owner)
                    steps.append(((layer, next_row, column), price))
        if (row, column) not in no_via:
            for other in LAYERS:
                if other != layer:
                    value = state[0][other][row, column]
                    if value == FREE or value == owner:
                        price = VIA_COST + self.history[other][row, column]
                        if fixed is not None:
                            price += self._toll(self.nodes[other][row, column], owner)
                        steps.append(((other, row, column), price))
        return steps

    @staticmethod
    def _toll(value, owner):
        return 0 if value == FREE or value == owner else CROSS_COST

    def claim(self, net, path):
        """Keep the path's nodes and segments, with their spacing, for net."""
        for layer, box in self.shapes(path):
            self.block(layer, box, net)

    def shapes(self, path):
        """Wire rectangles of a path, (layer, box), one for each straight run on one layer."""
        runs = [[path[0]]]
        for node in path[1:]:
            run = runs[-1]
            if node[0] != run[-1][0]:
                runs.append([node])
            elif len(run) == 1 or _straight(run[0], node) and _straight(run[-2], node):
                run.append(node)
            else:
                runs.append([run[-1], node])
        return [(run[0][0], self._square(run[0], run[-1])) for run in runs]

    def _square(self, first, second):
        half = WIDTH[first[0]] // 2
        xs = (self.x(first[2]), self.x(second[2]))
        ys = (self.y(first[1]), self.y(second[1]))
        return (min(xs) - half, min(ys) - half, max(xs) + half, max(ys) + half)

    def draw(self, shapes, path):
        """Wires of a path and a via2 wherever it changes layer."""
        for layer, box in self.shapes(path):
            shapes.rect(layer, *box)
        for first, second in zip(path, path[1:]):
            if first[0] != second[0]:
                common.via2(shapes, self.x(first[2]), self.y(first[1]))


@dataclasses.dataclass(frozen=True)
class Pin:
    """A port of a placed cell, in the top cell's nm: its net, metal and pin box, and the cell's box."""

    net: str
    layer: str
    box: tuple
    cell: tuple


class Router:
    """Pin access and routing over a placed top cell: cells are kept out, each pin leaves its cell by a jog."""

    def __init__(self, top, box, pins, cells):
        self.grid = Grid(box)
        self.box = box
        self.regions = {layer: draw.region(top, layer) for layer in METALS}
        self.cuts = {cut: draw.region(top, cut) for cut in CUTS}
        self.capm = draw.region(top, "capm")
        self.own = self._own(top, pins)
        self.placed = {layer: {} for layer in METALS}
        self.shapes = common.Sketch()
        for cell in cells:
            for layer in LAYERS:
                self.grid.block(layer, cell)
        for polygon in self.capm.each():
            box = polygon.bbox()
            self.grid.block("met3", (box.left, box.bottom, box.right, box.top), space=rule("capm.11"))
        self.targets = {}
        self.routes = {}

    def _own(self, top, pins):
        """Metal of each pin's net, followed through the vias of the placed cells."""
        # on a flat copy, so that each probe finds a net of the top cell and not of the cell under it
        layout = db.Layout()
        layout.dbu = top.layout().dbu
        flat = layout.create_cell(top.name)
        flat.copy_tree(top)
        flat.flatten(True)
        extractor, layers = common.connected(layout, flat, CHAIN)
        own = {}
        clusters = {}
        for pin in pins:
            box = db.Box(*pin.box)
            found = extractor.probe_net(layers[pin.layer], box.center())
            if found is None:
                raise Unroutable(f"no {pin.layer} under the pin of {pin.net} at {pin.box}")
            other = clusters.setdefault(found.cluster_id, pin.net)
            if other != pin.net:
                raise Unroutable(f"the pins of {other} and {pin.net} touch one piece of metal at {pin.box}")
            for layer in METALS:
                own[(layer, pin.net)] = own.get((layer, pin.net), db.Region()) + extractor.shapes_of_net(
                    found, layers[layer], True)
        return {key: region.merged() for key, region in own.items()}

    def fits(self, net, metals):
        """Whether the shapes of net keep clear of every other net's metal and leave no gap or sliver within net,
        and its cuts keep their spacing from every other cut, or lie exactly on one."""
        for cut, space in CUTS.items():
            for layer, edges in metals:
                if layer != cut:
                    continue
                box = db.Region(db.Box(*edges))
                near = self.cuts[cut].interacting(db.Region(db.Box(*edges).enlarged(space - 1)))
                if not (near - box).is_empty():
                    return False
        by_layer = {}
        for layer, edges in metals:
            if layer in METALS:
                by_layer.setdefault(layer, db.Region()).insert(db.Box(*edges))
        for layer, shapes in by_layer.items():
            shapes.merge()
            space = SPACE_ALL[layer]
            window = db.Region(shapes.bbox().enlarged(2 * space))
            cells = self.regions[layer].interacting(window)
            own = self.own.get((layer, net), db.Region())
            mine = cells & own
            others = cells - own
            for other, region in self.placed[layer].items():
                nearby = region.interacting(window)
                if other == net:
                    mine += nearby
                else:
                    others += nearby
            if not others.interacting(shapes).is_empty() or not shapes.separation_check(others, space).is_empty():
                return False
            # metal 3 um wide or more keeps a wider spacing
            if layer in WIDE:
                wide = others.sized(-WIDE_FROM // 2).sized(WIDE_FROM // 2)
                if not shapes.separation_check(wide, rule(WIDE[layer])).is_empty():
                    return False
            merged = (mine + shapes).merged()
            if not (merged.space_check(space).is_empty() and merged.notch_check(space).is_empty()
                    and merged.width_check(WIDTH_LEAST[layer]).is_empty()):
                return False
            # a plate on this net's own met3 is its bottom plate, which capm.11 leaves alone
            if layer == "met3":
                plates = self.capm.interacting(db.Region(shapes.bbox().enlarged(rule("capm.11"))))
                if not (plates - own).separation_check(shapes, rule("capm.11")).is_empty():
                    return False
                if not (plates - own).interacting(shapes).is_empty():
                    return False
        return True

    def access(self, pin):
        """A jog from the pin to a free met3 node outside its cell, drawn and kept for the pin's net."""
        for shapes, node in self._candidates(pin):
            metals = [(layer, tuple(edges)) for layer, *edges in shapes.rects if layer in METALS + tuple(CUTS)]
            if self.fits(pin.net, metals) and self._keeps_exits(pin.net, node, metals):
                for layer, edges in metals:
                    if layer in METALS:
                        self.placed[layer].setdefault(pin.net, db.Region()).insert(db.Box(*edges))
                    if layer in CUTS:
                        self.cuts[layer].insert(db.Box(*edges))
                self._claim_jog(pin.net, metals)
                self.shapes.rects += shapes.rects
                self.targets.setdefault(pin.net, []).append([node])
                return node
        raise Unroutable(f"no jog leaves the {pin.layer} pin of {pin.net} at {pin.box}")

    def _keeps_exits(self, net, node, metals):
        """Whether the jog's node, and the nodes of jogs placed near it, still lead somewhere once it is placed."""
        saved = self.grid.save()
        self._claim_jog(net, metals)
        near = [(other, group[0]) for other, groups in self.targets.items() for group in groups
                if _distance(group[0], node) <= EXIT_REACH]
        fine = all(self._escapes(other, start) for other, start in near + [(net, node)])
        self.grid.restore(saved)
        return fine

    def _escapes(self, net, start):
        grid = self.grid
        owner = grid.net_id(net)
        seen = {start}
        queue = [start]
        limits = (0, grid.ny - 1, 0, grid.nx - 1)
        while queue and len(seen) < EXIT_NODES:
            node = queue.pop()
            for step, _ in grid._steps(node, owner, limits):
                if step not in seen:
                    seen.add(step)
                    queue.append(step)
        return len(seen) >= EXIT_NODES

    def _claim_jog(self, net, metals):
        """Keep a jog's metal in the grid for net, exactly, and the nodes near its via2 free of vias."""
        for layer in LAYERS:
            region = db.Region()
            for other, edges in metals:
                if other == layer:
                    region.insert(db.Box(*edges))
            if not region.is_empty():
                self.grid.block_shape(layer, region.merged(), net)
        for layer, edges in metals:
            if layer == "via2":
                self._keep_vias(edges)

    def _keep_vias(self, cut):
        """Nodes whose via2 would sit under via2.2 of a jog's via2, other than one on the very same spot."""
        grid = self.grid
        x, y = (cut[0] + cut[2]) // 2, (cut[1] + cut[3]) // 2
        reach = rule("via2.1a") + rule("via2.2")
        for row in range(grid.row(y - reach), grid.row(y + reach) + 2):
            for column in range(grid.column(x - reach), grid.column(x + reach) + 2):
                dx, dy = abs(grid.x(column) - x), abs(grid.y(row) - y)
                if dx < reach and dy < reach and (dx, dy) != (0, 0):
                    grid.no_via.add((row, column))

    def _candidates(self, pin):
        """Every jog from the middle of the pin or further along a tall pin, the shortest first."""
        middle = (pin.box[1] + pin.box[3]) // 2
        reach = max(0, (pin.box[3] - pin.box[1] - LANDING) // 2)
        found = []
        for offset in sorted(range(-reach, reach + 1, PITCH // 2), key=lambda offset: (abs(offset), offset)):
            found += self._candidates_at(pin, middle - middle % tech.GRID + offset - offset % tech.GRID)
        length = lambda shapes: sum(max(right - left, top - bottom) for layer, left, bottom, right, top in shapes.rects
                                    if layer in METALS)
        return [candidate for _, _, candidate in sorted((length(shapes), index, (shapes, node))
                                                          for index, (shapes, node) in enumerate(found))]

    def _candidates_at(self, pin, centre_y):
        grid = self.grid
        owner = grid.net_id(pin.net)
        centre_x = (pin.box[0] + pin.box[2]) // 2
        left, bottom, right, top = pin.cell

        # up or down over the cell from the nearest columns, toward the nearer edge of the cell first
        directions = [range(grid.row(bottom), -1, -1), range(grid.row(top) + 1, grid.ny)]
        if top - centre_y < centre_y - bottom:
            directions.reverse()
        landing = WIDTH["met2"] // 2 if pin.layer == "met2" else LANDING // 2
        nearest = grid.column(centre_x)
        for column in sorted(range(nearest - 2, nearest + 4), key=lambda column: (abs(grid.x(column) - centre_x), column)):
            if not 0 <= column < grid.nx:
                continue
            x = grid.x(column)
            # vias on the column where their landing fits the pin, else at the pin's middle with a run to the column
            runs = [None] if pin.box[0] + landing <= x <= pin.box[2] - landing else ["met3", "met2"]
            for rows in directions:
                free = [row for row in list(rows)[:JOG_ROWS] if grid.free("met3", row, column, owner)]
                for row in free[:3]:
                    for run in runs:
                        start = x if run is None else centre_x
                        yield self._jog(pin, start, centre_y, x, grid.y(row), run), ("met3", row, column)

        # straight out of the cell's top or bottom on the pin's own metal, then a short met3 run to a column
        if pin.layer in ("met1", "met2"):
            for rows in directions:
                free = [row for row in list(rows)[:JOG_ROWS] if any(
                    grid.free("met3", row, column, owner) for column in (nearest, nearest + 1))]
                for row in free[:3]:
                    for column in sorted((nearest, nearest + 1), key=lambda column: abs(grid.x(column) - centre_x)):
                        if 0 <= column < grid.nx and grid.free("met3", row, column, owner):
                            yield self._out(pin, centre_x, centre_y, grid.y(row), grid.x(column)), ("met3", row, column)

        # sideways out of the cell, then a short met3 jog to the nearest free row
        run = "met1" if pin.layer == "met1" else "met2"
        for columns in (range(grid.column(left), grid.column(left) - JOG_ROWS, -1),
                        range(grid.column(right) + 1, grid.column(right) + 1 + JOG_ROWS)):
            for column in columns:
                if not 0 <= column < grid.nx:
                    continue
                base = grid.row(centre_y)
                for row in sorted(range(base - 3, base + 5), key=lambda row: (abs(grid.y(row) - centre_y), row)):
                    if 0 <= row < grid.ny and grid.free("met3", row, column, owner):
                        yield self._jog(pin, centre_x, centre_y, grid.x(column), grid.y(row), run), ("met3", row, column)

    def _out(self, pin, x, y, row_y, column_x):
        """A run on the pin's metal from (x, y) to row_y, the vias up there, and a met3 run to column_x."""
        shapes = common.Sketch()
        half = RUN // 2
        shapes.rect(pin.layer, x - half, min(y, row_y) - half, x + half, max(y, row_y) + half)
        if pin.layer == "met1":
            common.via1(shapes, x, row_y)
        common.via2(shapes, x, row_y)
        half = WIDTH["met3"] // 2
        low, high = _least(min(x, column_x) - half, max(x, column_x) + half, column_x < x)
        shapes.rect("met3", low, row_y - half, high, row_y + half)
        return shapes

    def _jog(self, pin, x, y, across, row_y, run):
        """From the pin at (x, y), a run on met1, met2 or met3 to across, the vias up, and a met3 jog to row_y."""
        shapes = common.Sketch()
        layers = METALS.index(pin.layer)
        if run is not None:
            start = METALS.index(run)
            # vias from the pin up to the run, then the run
            for level in range(layers, start):
                (common.via1 if level == 0 else common.via2)(shapes, x, y)
            for level in range(start, layers):
                (common.via1 if level == 0 else common.via2)(shapes, x, y)
            half = RUN // 2 if run != "met3" else WIDTH["met3"] // 2
            shapes.rect(run, min(x, across) - half, y - half, max(x, across) + half, y + half)
            layers = start
        for level in range(layers, 2):
            (common.via1 if level == 0 else common.via2)(shapes, across, y)
        half = WIDTH["met3"] // 2
        low, high = _least(min(y, row_y) - half, max(y, row_y) + half, row_y < y)
        shapes.rect("met3", across - half, low, across + half, high)
        return shapes

    def route(self, net, pins, window_margin=40):
        """Join every target of net, nearest first, each to the tree of those already joined; returns the paths.

        Where a target finds no path, the net's own paths are taken up again and Blocked names the routed nets
        in the way of the cheapest path that crosses them.
        """
        groups = self.targets.get(net, []) + pins
        if len(groups) < 2:
            raise Unroutable(f"{net} has {len(groups)} pins")
        tree = list(groups[0])
        waiting = [list(group) for group in groups[1:]]
        paths = []
        while waiting:
            tree_rows = numpy.array([node[1] for node in tree])
            tree_columns = numpy.array([node[2] for node in tree])
            waiting.sort(key=lambda group: _nearest(group, tree_rows, tree_columns))
            group = waiting.pop(0)
            rows = [node[1] for node in tree + group]
            columns = [node[2] for node in tree + group]
            reach = window_margin * 1000 // PITCH
            window = (max(min(rows) - reach, 0), min(max(rows) + reach, self.grid.ny - 1),
                      max(min(columns) - reach, 0), min(max(columns) + reach, self.grid.nx - 1))
            try:
                try:
                    path = self.grid.route(net, tree, group, window)
                except Unroutable:
                    path = self.grid.route(net, tree, group)
            except Unroutable:
                self.routes[net] = paths
                self.rip([net])
                raise Blocked(net, self._blockers(net, tree, group)) from None
            self.grid.claim(net, path)
            paths.append(path)
            tree += [node for node in path if node not in tree]
        self.routes[net] = paths
        return paths

    def _blockers(self, net, tree, group):
        """The routed nets whose wires lie on the cheapest path that may cross them."""
        fixed = (self.base[0]["nodes"], self.base[0]["across"], self.base[0]["along"], self.base[1])
        try:
            path = self.grid.route(net, tree, group, fixed=fixed)
        except Unroutable:
            raise Unroutable(f"{net} finds no path from {tree[0]} to {group[0]} even across the other nets") from None
        owner = self.grid.net_id(net)
        owners = set()
        for layer, row, column in path:
            value = int(self.grid.nodes[layer][row, column])
            if value not in (FREE, owner):
                owners.add(value)
                self.grid.history[layer][row, column] += HISTORY_COST
        names = {number: name for name, number in self.grid.nets.items()}
        return sorted(names[owner] for owner in owners if owner > 0 and names[owner] != net and names[owner] in self.routes)

    def fix(self):
        """Keep the grid as it stands, with every pin's jog and the ports, as the state that routing starts from."""
        self.base = self.grid.save()
        self.routes = {}

    def rip(self, nets):
        """Take up the paths of nets: the grid starts again from the fixed state with every other net's paths."""
        for net in nets:
            self.routes.pop(net, None)
        self.grid.restore(self.base)
        for net, paths in self.routes.items():
            for path in paths:
                self.grid.claim(net, path)

    def draw_routes(self):
        for net in sorted(self.routes):
            for path in self.routes[net]:
                self.grid.draw(self.shapes, path)


class Blocked(Unroutable):
    def __init__(self, net, blockers):
        super().__init__(f"{net} is walled in by {', '.join(blockers) or 'nothing that can move'}")
        self.net = net
        self.blockers = blockers


def route_all(router, nets, extra, limit):
    """Route every net in order; a net that finds no path takes up the nets in its way and they are routed again
    after it, up to limit times in all."""
    router.fix()
    queue = list(nets)
    ripped = 0
    while queue:
        net = queue.pop(0)
        try:
            router.route(net, extra.get(net, []))
        except Blocked as blocked:
            if not blocked.blockers or ripped + len(blocked.blockers) > limit:
                raise Unroutable(f"{blocked} after {ripped} nets were taken up") from None
            ripped += len(blocked.blockers)
            router.rip(blocked.blockers)
            queue = [net] + [other for other in queue if other not in blocked.blockers] + blocked.blockers
    router.draw_routes()
    return ripped


def _least(low, high, downward):
    """A met3 run too short for met3.6, stretched a whole pitch at its far end, so that it covers the next node
    rather than stopping short of it."""
    if high - low >= MET3_LENGTH:
        return low, high
    return (low - PITCH, high) if downward else (low, high + PITCH)


def _straight(first, second):
    return first[1] == second[1] or first[2] == second[2]


def _nearest(group, rows, columns):
    """The least distance in nodes from any node of group to a tree whose nodes lie at rows and columns."""
    group_rows = numpy.array([node[1] for node in group])[:, None]
    group_columns = numpy.array([node[2] for node in group])[:, None]
    return int(numpy.min(numpy.abs(group_rows - rows) + numpy.abs(group_columns - columns)))


def _distance(node, other):
    return abs(node[1] - other[1]) + abs(node[2] - other[2])


def _near(one, other, space):
    return (one[0] - space < other[2] and other[0] - space < one[2]
            and one[1] - space < other[3] and other[1] - space < one[3])
