# Grid router on Metal2 and Metal3
#
# Routes the nets of a top level on a square grid of tracks. Metal2 runs
# only vertically and Metal3 only horizontally, and Via2 joins them at a
# grid node. Every node carries at most one net, and a wire is one track
# wide, so two nets on neighbouring tracks keep the track pitch less the
# wire width apart. Fixed shapes (cells, stubs, rails) block the nodes whose
# wire would come too close to them.
import heapq
import itertools

import numpy as np

METAL2, METAL3 = 0, 1
FREE, BLOCKED = -1, -2

# Moves: Metal2 vertical, Metal3 horizontal
STEPS = {METAL2: ((0, 1), (0, -1)), METAL3: ((1, 0), (-1, 0))}


class RouteError(RuntimeError):
    """A net could not be routed."""


class Grid:
    """Nodes on two layers; each is free, blocked, or owned by one net."""

    def __init__(self, origin, pitch, columns, rows, via_cost=4):
        self.origin = origin            # (x, y) of node (0, 0), nm
        self.pitch = pitch
        self.shape = (columns, rows)
        self.owner = np.full((2, columns, rows), FREE, dtype=np.int32)
        self.extra = np.zeros((2, columns, rows), dtype=np.float64)
        self.via_cost = via_cost

    def copy(self):
        # A grid with the same nodes, owners and costs, changed apart from this one.
        other = Grid(self.origin, self.pitch, *self.shape, via_cost=self.via_cost)
        other.owner[...] = self.owner
        other.extra[...] = self.extra
        return other

    def point(self, node):
        # Node to its centre in nm.
        _, column, row = node
        return (self.origin[0] + column * self.pitch, self.origin[1] + row * self.pitch)

    def node(self, layer, x, y):
        # The node at a grid point in nm; refuses a point off the grid.
        column, rest_x = divmod(x - self.origin[0], self.pitch)
        row, rest_y = divmod(y - self.origin[1], self.pitch)
        if rest_x or rest_y:
            raise RouteError("(%d, %d) nm lies off the routing grid" % (x, y))
        if not (0 <= column < self.shape[0] and 0 <= row < self.shape[1]):
            raise RouteError("(%d, %d) nm lies outside the routing area" % (x, y))
        return (layer, int(column), int(row))

    def span(self, low, high, axis):
        # Indices of the nodes whose centres lie in [low, high] along an axis.
        first = -(-(low - self.origin[axis]) // self.pitch)
        last = (high - self.origin[axis]) // self.pitch
        return max(first, 0), min(last, self.shape[axis] - 1)

    def block(self, layer, box, reach, net=BLOCKED):
        """Claim every node whose centre lies within `reach` of the box (nm) for a net, or block it."""
        x0, y0, x1, y1 = box
        first_column, last_column = self.span(x0 - reach, x1 + reach, 0)
        first_row, last_row = self.span(y0 - reach, y1 + reach, 1)
        if first_column > last_column or first_row > last_row:
            return
        window = self.owner[layer, first_column:last_column + 1, first_row:last_row + 1]
        if net == BLOCKED:
            window[...] = BLOCKED
        else:
            # A node near two nets' shapes is blocked for both.
            window[(window != FREE) & (window != net)] = BLOCKED
            window[window == FREE] = net

    def claim(self, node, net):
        # Give a node to a net; refuses one held by another net.
        held = self.owner[node]
        if held not in (FREE, net):
            raise RouteError("node %s is already held (%d) and cannot be given to net %d" % (node, held, net))
        self.owner[node] = net

    def open_to(self, node, net):
        return self.owner[node] in (FREE, net)


def neighbours(grid, node):
    # Nodes one move away: along the layer's direction, or through a via.
    layer, column, row = node
    for dx, dy in STEPS[layer]:
        c, r = column + dx, row + dy
        if 0 <= c < grid.shape[0] and 0 <= r < grid.shape[1]:
            yield (layer, c, r), 1.0
    yield (1 - layer, column, row), float(grid.via_cost)


def connect(grid, net, sources, targets):
    """Shortest path from any source node to any target node, through nodes open to the net."""
    targets = set(targets)
    columns = [node[1] for node in targets]
    rows = [node[2] for node in targets]
    box = (min(columns), max(columns), min(rows), max(rows))

    def estimate(node):
        # Manhattan distance to the targets' bounding box
        _, column, row = node
        dx = max(box[0] - column, 0, column - box[1])
        dy = max(box[2] - row, 0, row - box[3])
        return dx + dy

    order = itertools.count()
    queue = []
    cost = {}
    parent = {}
    for source in sources:
        if not grid.open_to(source, net):
            raise RouteError("net %d's own node %s is held by another net" % (net, source))
        cost[source] = 0.0
        parent[source] = None
        heapq.heappush(queue, (estimate(source), next(order), source))
    while queue:
        _, _, node = heapq.heappop(queue)
        if node in targets:
            path = []
            while node is not None:
                path.append(node)
                node = parent[node]
            return path[::-1]
        here = cost[node]
        for step, weight in neighbours(grid, node):
            if not grid.open_to(step, net):
                continue
            total = here + weight + grid.extra[step]
            if step not in cost or total < cost[step] - 1e-9:
                cost[step] = total
                parent[step] = node
                heapq.heappush(queue, (total + estimate(step), next(order), step))
    return None


def route_net(grid, net, name, terminals):
    """Join a net's terminals (each a list of nodes) into one tree and return its paths."""
    if len(terminals) < 2:
        raise RouteError("net %s has %d terminal; it needs two or more" % (name, len(terminals)))
    tree = set(terminals[0])
    for node in tree:
        grid.claim(node, net)
    paths = []
    remaining = list(terminals[1:])
    while remaining:
        # Join the terminal nearest the tree first
        def distance(terminal):
            return min(abs(a[1] - b[1]) + abs(a[2] - b[2]) for a in terminal for b in tree)
        remaining.sort(key=distance)
        terminal = remaining.pop(0)
        path = connect(grid, net, terminal, tree)
        if path is None:
            raise RouteError("net %s: no free path from its terminal at %s to the rest of the net"
                             % (name, grid.point(terminal[0])))
        for node in path:
            grid.claim(node, net)
        tree.update(path)
        tree.update(terminal)
        paths.append(path)
    return paths


def segments(path):
    """A path as runs on one layer [(layer, first, last)] and via nodes [(column, row)]."""
    runs, vias = [], []
    start = path[0]
    for previous, node in zip(path, path[1:]):
        if node[0] != previous[0]:
            runs.append((previous[0], start, previous))
            vias.append(previous[1:])
            start = node
    runs.append((path[-1][0], start, path[-1]))
    return [run for run in runs if run[1] != run[2]], vias
