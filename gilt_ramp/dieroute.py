"""A small two-layer grid router for the die's top-level wiring (gilt_ramp/die.py).

Metal3 runs horizontally, Metal4 vertically, on a square grid of PITCH um; Via3 joins them.
Every shape that is not the router's own (block keep-outs, the pins' escape wiring drawn by
die.py) is rasterised onto the grid first, so the router only has to keep its own wires apart:

  owner[layer, ix, iy]   0 free, -1 blocked, k > 0 the net whose metal is there (or near)
  reserve[layer, ix, iy] 0 free, -1 blocked, k > 0 clearance kept around a wide net's wire
  wres[layer, ix, iy]    the same for this grid's wide wires when they are wider than WIDTH_WIDE (only
                         wide wires read it; at WIDTH_WIDE it equals reserve)

A narrow wire (WIDTH_NARROW) may use a node whose owner and reserve are free or its own. A wide
wire (WIDTH_WIDE: phases, supplies) also needs the eight neighbours free of other nets' metal and
reserves them, so two wide wires stay two pitches apart and a narrow one one pitch from a wide one.
Spacings that follow (pitch 2.0 um): narrow-narrow 1.5 um, wide-narrow >= 2.35 um, wide-wide 1.2 um,
all above the kit's Metal3/Metal4 spacing (0.21 um; 0.24 um above 0.39 um width). A grid may take
wider wide wires (Grid(wide_w=..), at most MAX_WIDE: two of them two pitches apart keep 0.24 um).

Nets are routed one after another (wide first); a multi-terminal net grows a tree, each new
terminal joined to it by A* (Manhattan heuristic; Dijkstra when a terminal set is large).
"""
import heapq
import math

import numpy as np

PITCH = 2.0
WIDTH_NARROW = 0.5
WIDTH_WIDE = 2.8
MAX_WIDE = 2 * PITCH - 0.24
SPACE = 0.30                      # kept to foreign shapes, above the kit's 0.24 um
VIA_COST = 6.0
M3, M4 = 0, 1


class RouteError(RuntimeError):
    pass


class Grid:
    def __init__(self, x0, y0, nx, ny, wide_w=WIDTH_WIDE):
        if not WIDTH_NARROW < wide_w <= MAX_WIDE:
            raise RouteError(f"wide wires of {wide_w} um: the grid takes {WIDTH_NARROW} .. {MAX_WIDE:.2f} um")
        self.x0, self.y0, self.nx, self.ny = x0, y0, nx, ny
        self.wide_w = wide_w
        self.owner = np.zeros((2, nx, ny), dtype=np.int32)
        self.reserve = np.zeros((2, nx, ny), dtype=np.int32)
        self.wres = np.zeros((2, nx, ny), dtype=np.int32)
        self.nets = {}            # name -> id
        self.names = {}           # id -> name
        self.wide = {}            # id -> bool

    # ------------------------------------------------------------------ coordinates
    def xy(self, ix, iy):
        return self.x0 + ix * PITCH, self.y0 + iy * PITCH

    def node(self, x, y):
        ix, iy = (x - self.x0) / PITCH, (y - self.y0) / PITCH
        if abs(ix - round(ix)) > 1e-6 or abs(iy - round(iy)) > 1e-6:
            raise RouteError(f"point ({x:.3f}, {y:.3f}) is off the routing grid")
        ix, iy = int(round(ix)), int(round(iy))
        if not (0 <= ix < self.nx and 0 <= iy < self.ny):
            raise RouteError(f"point ({x:.3f}, {y:.3f}) is outside the routing area")
        return ix, iy

    def net_id(self, name, wide=False):
        if name not in self.nets:
            k = len(self.nets) + 1
            self.nets[name], self.names[k] = k, name
            self.wide[k] = wide
        self.wide[self.nets[name]] |= wide
        return self.nets[name]

    # ------------------------------------------------------------------ rasterising
    def _range(self, lo, hi, origin, n):
        a = max(0, int(math.ceil((lo - origin) / PITCH - 1e-9)))
        b = min(n - 1, int(math.floor((hi - origin) / PITCH + 1e-9)))
        return a, b

    def mark_box(self, layer, box, net, what="owner", grow=0.0):
        """Mark every node within `grow` of box (x1, y1, x2, y2) um on layer (M3/M4) for net
        (name, or -1 for blocked). Two different nets on one node is an error (owner only)."""
        x1, y1, x2, y2 = box
        arr = {"owner": self.owner, "reserve": self.reserve, "wres": self.wres}[what]
        k = -1 if net == -1 else self.net_id(net)
        ax, bx = self._range(x1 - grow, x2 + grow, self.x0, self.nx)
        ay, by = self._range(y1 - grow, y2 + grow, self.y0, self.ny)
        if ax > bx or ay > by:
            return
        sub = arr[layer, ax:bx + 1, ay:by + 1]
        if k == -1:
            sub[...] = -1
            return
        if what == "owner":
            clash = (sub != 0) & (sub != k)       # near two nets' metal: nobody routes there
            sub[clash] = -1
            sub[sub == 0] = k
        else:
            sub[sub == 0] = k

    def mark_shape(self, layer, box, net):
        """A drawn shape of net on a routing layer: owner within SPACE + narrow half width,
        reserve within SPACE + wide half width."""
        self.mark_box(layer, box, net, "owner", SPACE + WIDTH_NARROW / 2)
        self.mark_box(layer, box, net, "reserve", SPACE + WIDTH_WIDE / 2)
        self.mark_box(layer, box, net, "wres", SPACE + max(WIDTH_WIDE, self.wide_w) / 2)

    def block(self, box, grow):
        for layer in (M3, M4):
            self.mark_box(layer, box, -1, "owner", grow)
            self.mark_box(layer, box, -1, "reserve", grow + (WIDTH_WIDE - WIDTH_NARROW) / 2)
            self.mark_box(layer, box, -1, "wres", grow + (max(WIDTH_WIDE, self.wide_w) - WIDTH_NARROW) / 2)

    # ------------------------------------------------------------------ search
    def _ok(self, k, wide, layer, ix, iy):
        o, r = self.owner[layer, ix, iy], self.reserve[layer, ix, iy]
        if o not in (0, k) or r not in (0, k):
            return False
        if wide:
            if self.wres[layer, ix, iy] not in (0, k):
                return False
            ow = self.owner[layer, max(0, ix - 1):ix + 2, max(0, iy - 1):iy + 2]
            if ((ow != 0) & (ow != k)).any():
                return False
        return True

    def astar(self, k, wide, sources, targets):
        """sources, targets: sets of (layer, ix, iy). Returns the node path source .. target."""
        tl = list(targets)
        if len(tl) <= 6:
            def h(ix, iy):
                return min(abs(ix - t[1]) + abs(iy - t[2]) for t in tl)
        else:
            def h(ix, iy):
                return 0
        dist, prev, heap = {}, {}, []
        for s in sources:
            dist[s] = 0.0
            heapq.heappush(heap, (h(s[1], s[2]), 0.0, s))
        while heap:
            f, g, s = heapq.heappop(heap)
            if g > dist.get(s, 1e18):
                continue
            if s in targets:
                path = [s]
                while path[-1] in prev:
                    path.append(prev[path[-1]])
                return path[::-1]
            layer, ix, iy = s
            steps = ([(layer, ix - 1, iy), (layer, ix + 1, iy)] if layer == M3 else
                     [(layer, ix, iy - 1), (layer, ix, iy + 1)])
            nbrs = [(n, 1.0) for n in steps] + [((1 - layer, ix, iy), VIA_COST)]
            for n, c in nbrs:
                nl, nx_, ny_ = n
                if not (0 <= nx_ < self.nx and 0 <= ny_ < self.ny):
                    continue
                if not self._ok(k, wide, nl, nx_, ny_):
                    continue
                if nl != layer and not self._ok(k, wide, layer, ix, iy):
                    continue
                ng = g + c
                if ng < dist.get(n, 1e18):
                    dist[n], prev[n] = ng, s
                    heapq.heappush(heap, (ng + h(nx_, ny_), ng, n))
        return None

    def commit(self, k, wide, path):
        for layer, ix, iy in path:
            self.owner[layer, ix, iy] = k
            if self.reserve[layer, ix, iy] == 0:
                self.reserve[layer, ix, iy] = k
            if wide:
                r = self.reserve[layer, max(0, ix - 1):ix + 2, max(0, iy - 1):iy + 2]
                r[r == 0] = k
                w = self.wres[layer, max(0, ix - 1):ix + 2, max(0, iy - 1):iy + 2]
                w[w == 0] = k


def route_net(grid: Grid, name, terminals, wide=False, any_of=None):
    """terminals: list of (layer, x, y) that must all be joined. any_of: optional list of
    (layer, x, y) of which at least one joins the tree (e.g. the supply-ring taps); each
    terminal is then joined either to the tree or to the nearest candidate.
    Returns (paths, used candidates)."""
    k = grid.net_id(name, wide)
    nodes = [(l, *grid.node(x, y)) for l, x, y in terminals]
    cands = {(l, *grid.node(x, y)) for l, x, y in (any_of or [])}
    cands = {c for c in cands if grid._ok(k, wide, *c)}
    paths, used = [], set()
    # the terminals first, as one tree (a core-level net must be one piece of metal for LVS) ...
    tree = {nodes[0]}
    todo = nodes[1:]
    while todo:
        todo.sort(key=lambda n: min(abs(n[1] - t[1]) + abs(n[2] - t[2]) for t in tree))
        t = todo.pop(0)
        if t in tree:
            continue
        p = grid.astar(k, wide, {t}, set(tree))
        if p is None:
            x, y = grid.xy(t[1], t[2])
            raise RouteError(f"{name}: no route from ({x:.1f}, {y:.1f}) {'Metal3' if t[0] == M3 else 'Metal4'}")
        grid.commit(k, wide, p)
        paths.append(p)
        tree |= set(p)
    # ... then the tree to the nearest candidate (one tap into the pad ring)
    if cands:
        p = grid.astar(k, wide, set(tree), cands)
        if p is None:
            raise RouteError(f"{name}: no route from its tree to any of {len(cands)} taps")
        grid.commit(k, wide, p)
        paths.append(p)
        used.add(p[-1])
    elif any_of is not None:
        raise RouteError(f"{name}: no free tap")
    return paths, used


def path_shapes(grid: Grid, path, wide):
    """Rectangles (layer, x1, y1, x2, y2) in um of one routed path, and via sites (x, y)."""
    w = grid.wide_w if wide else WIDTH_NARROW
    shapes, vias = [], []
    i = 0
    while i < len(path):
        j = i
        while j + 1 < len(path) and path[j + 1][0] == path[i][0]:
            j += 1
        layer = path[i][0]
        (xa, ya), (xb, yb) = grid.xy(*path[i][1:]), grid.xy(*path[j][1:])
        shapes.append((layer, min(xa, xb) - w / 2, min(ya, yb) - w / 2, max(xa, xb) + w / 2, max(ya, yb) + w / 2))
        if j + 1 < len(path):
            vias.append(grid.xy(*path[j][1:]))
        i = j + 1
    return shapes, vias
