"""Column-order search for the compact engine (gilt_ramp/compact.py): which left-to-right drawings of
a CRL cell's two networks fit the row template as it is?

A drawing is a list of elements: blocks (a diffusion run: gate columns, the TOP network's net a
position on the inner strips, the BOT network's on the outer strips) and the clamps. Every column
carries one switch of each network with the same gate signal; the BOT network's positions need not
be the TOP network's renamed ("twins"): only the rails must share positions (compact.Block).

The search is exact over a model whose every rule is implied by the engine (so "no drawing in the
model" proves "no drawing on the engine"), then each drawing the model admits is built by the
engine itself (all choices of each block's TOP stack) and the first that builds is returned:

  bars   a net needs a Metal2 bar when it is seen at two positions or more (or is a pin: the
         outputs, which also reach the clamps). Its bar spans its first to its last position.
         Bars on one track may follow each other from one position to the next. Inner (TOP
         network) nets reach only the tracks inside their straps' Via1 reach (4 of
         template.BAR_TRACKS_Y); every bar one track: at every position at most `max_inner`
         inner bars and at most `max_bars` bars in all (5 middle tracks + template.OUTER_BAR_Y).
  joins  a gate signal on two runs of columns with other columns between is joined on one of the
         two Metal3 join tracks of its gate row; every column under a join is itself so joined
         (no single-run gate under a join), two joins on one track never overlap, each join has a
         column outside every join of the other track (its access), so overlapping joins cross
         (never nest), and at most two joins cover any column.

`search()` is a depth-first walk a position at a time over every block split, column order, block
reversal, placement of the clamps and BOT-network order, with every rule above a function of its
state: a state from which no drawing can be reached is remembered, so the walk is exhaustive and
short (seconds). `engine_try()` builds a drawing on the engine (every TOP stack choice, the clamps
both ways, the mirror image). `python -m gilt_ramp.colsearch` runs the XOR2 study's cases
(NETWORKS, CASES) and prints their table (reports/crl_xor2.md).
"""
import itertools
from collections import Counter
from dataclasses import dataclass, field

TOP, BOT = "TOP", "BOT"


@dataclass
class Problem:
    inner: list                 # [(gate, a, b)] TOP-network switches (rail TOP)
    outer: list                 # [(gate, a, b)] BOT-network switches (rail BOT)
    outputs_inner: tuple = ("Y_N", "YB_N")
    outputs_outer: tuple = ("Y_P", "YB_P")
    twin: dict = None           # inner net -> outer net: BOT positions forced to the TOP ones renamed
    max_inner: int = 4
    max_bars: int = 6
    stack_max_inner: int = 3    # at a block's TOP stack the lowest two tracks are taken by its pad
    stack_max_bars: int = 4
    split_clamps: bool = False  # the n clamps ("Cn") and the p clamps ("Cp") as two elements
    joins: bool = True          # False: drop the gate-join rules (to see which rule binds)
    join_tracks: int = 2        # Metal3 join tracks a gate row (template.GATE_JOIN_Y)


@dataclass
class Stats:
    nodes: int = 0
    admitted: int = 0
    by_blocks: dict = field(default_factory=dict)


def _gates(p):
    cols = Counter(g for g, _, _ in p.inner)
    if cols != Counter(g for g, _, _ in p.outer):
        raise ValueError("both networks need the same gate columns")
    return cols


def positions(elems, p):
    """[(inner net, outer net, stack-able)] a position, the clamps as one position holding the outputs."""
    out = []
    for e in elems:
        if isinstance(e, str):
            out.append(("C" if e in ("C", "Cn") else None, "C" if e in ("C", "Cp") else None, False))
        else:
            gates, inn, outr = e
            out += [(a, b, a == TOP) for a, b in zip(inn, outr)]
    return out


def bar_counts(elems, p):
    """Per position: (inner bars, all bars); and per block the best stack position's counts."""
    pos = positions(elems, p)
    spans = {}
    for side, k in (("i", 0), ("o", 1)):
        outs = p.outputs_inner if side == "i" else p.outputs_outer
        seen = {}
        for i, t in enumerate(pos):
            nets = outs if t[k] == "C" else (t[k],)
            for n in nets:
                if n in (TOP, BOT, None):
                    continue
                seen.setdefault(n, []).append(i)
        for n, ix in seen.items():
            if len(ix) > 1 or n in outs:
                spans[(side, n)] = (min(ix), max(ix))
    cnt = []
    for i in range(len(pos)):
        ci = sum(1 for (s, _), (a, b) in spans.items() if s == "i" and a <= i <= b)
        co = sum(1 for (s, _), (a, b) in spans.items() if s == "o" and a <= i <= b)
        cnt.append((ci, ci + co))
    return pos, cnt, spans


def joins_ok(elems, gatecount, n_tracks=2):
    """The engine's gate-join rules on column indices (module text; compact._gate_joins and
    _join_tracks): a second, independent test of the complete drawing. {gate: track} or None."""
    cols = []               # (global column index, gate); a block break adds a gap of one index
    k = 0
    for e in elems:
        if isinstance(e, str):
            k += 2
            continue
        for g in e[0]:
            cols.append((k, g))
            k += 1
        k += 1
    where = {}
    for x, g in cols:
        where.setdefault(g, []).append(x)
    order = [x for x, _ in cols]
    runs = {}
    for g, xs in where.items():
        r = 1
        for a, b in zip(xs, xs[1:]):
            if b - a != 1:
                r += 1
        runs[g] = r
    span = {g: (xs[0], xs[-1]) for g, xs in where.items()}
    inside = {g: {h for x, h in cols if h != g and span[g][0] < x < span[g][1]} for g in where}
    jn = set()
    for g in where:
        if runs[g] > 1 and inside[g]:
            jn |= {g} | inside[g]
    if any(runs[g] == 1 for g in jn):
        return None
    jn = sorted(jn)
    for tracks in itertools.product(range(n_tracks), repeat=len(jn)):
        t = dict(zip(jn, tracks))
        if any(t[a] == t[b] and not (span[a][1] < span[b][0] or span[b][1] < span[a][0])
               for a, b in itertools.combinations(jn, 2)):
            continue
        if all(any(all(x < span[e][0] or x > span[e][1] for e in jn if t[e] != t[g]) for x in where[g])
               for g in jn):
            return t
    return None


def search(p: Problem, max_blocks=None, limit=None, stats=None):
    """Yield (blocks, drawing) for every drawing (list of elements: (gates, inner, outer) blocks and "C"
    for the clamps) that the model admits, with at most max_blocks blocks (None: any number, up to
    one a column). Depth-first, a position at a time; a state that can reach no drawing is
    remembered (the prunes are all functions of the state, the join rules' exact test runs on the
    complete drawing), so the search is exhaustive and finishes."""
    stats = stats if stats is not None else Stats()
    gc = _gates(p)
    n_cols = sum(gc.values())
    max_blocks = n_cols if max_blocks is None else max_blocks
    nets_in = sorted({n for _, a, b in p.inner for n in (a, b)})
    nets_out = sorted({n for _, a, b in p.outer for n in (a, b)})
    by_gate_in = {g: [i for i, s in enumerate(p.inner) if s[0] == g] for g in gc}
    by_gate_out = {g: [i for i, s in enumerate(p.outer) if s[0] == g] for g in gc}
    rem0_in = Counter(n for _, a, b in p.inner for n in (a, b))
    rem0_out = Counter(n for _, a, b in p.outer for n in (a, b))
    dead = set()
    out = []

    def other(sw, n):
        return sw[2] if sw[1] == n else sw[1]

    def placed(used, g):
        return sum(1 for i in by_gate_in[g] if used[0] >> i & 1)

    def join_step(js, g, before, total):
        """The join state after a column of gate g (`before` of its `total` columns placed already):
        js = (the gate whose columns must follow one another now, or None; open track joins as
        (gate, track, every column so far under a join of the other track)). [] if a rule breaks."""
        if not p.joins:
            return [js]
        run, joins = js
        if run is not None and g != run:
            return []
        if total == 1:
            return [] if joins else [js]
        others = {t for h, t, _ in joins if h != g}
        if before == 0:
            out = [] if joins else [(g, joins)]               # a run of neighbouring columns / one Metal2 run
            for t in range(p.join_tracks):
                if t not in others:                            # two joins on one track never overlap
                    out.append((None, joins | {(g, t, bool(others - {t}))}))
            return out
        if run == g:
            return [(g if before + 1 < total else None, joins)]
        ent = [e for e in joins if e[0] == g]
        if not ent:
            return []
        _, t, cov = ent[0]
        cov = cov and bool(others - {t})
        rest = joins - {ent[0]}
        if before + 1 == total:
            return [] if cov else [(None, rest)]               # no column of it clear for its access
        return [(None, rest | {(g, t, cov)})]

    def live(app, rem, outs, placed_):
        return frozenset(n for n in app if rem[n] > 0 or (n in outs and not placed_))

    def pos_ok(L, R):
        ci = len(L[0] | R[0])
        ct = ci + len(L[1] | R[1])
        ok = ci <= p.max_inner and ct <= p.max_bars
        return ok, ok and ci <= p.stack_max_inner and ct <= p.stack_max_bars

    def dfs(path, blocks, used, cur, L, app, rem, clamps, half, btop, nblocks):
        """cur: the current position's nets (in, out) or None between blocks; L: nets open at the gap
        before it (in, out); app: nets seen so far with a future; btop: (block has a TOP, one fits a stack)."""
        stats.nodes += 1
        key = (used, cur, L, app, clamps, half, btop, nblocks)
        if key in dead:
            return False
        if limit is not None and len(out) >= limit:
            return True
        found = False
        ncol = bin(used[0]).count("1")
        rem_in, rem_out = rem
        if cur is not None:
            ci, co = cur
            # (a) a column continuing the block
            for g in gc:
                if placed(used, g) >= gc[g]:
                    continue
                jnext = join_step(half, g, placed(used, g), gc[g])
                if not jnext:
                    continue
                for si in by_gate_in[g]:
                    if used[0] >> si & 1 or ci not in p.inner[si][1:]:
                        continue
                    ni = other(p.inner[si], ci)
                    for so in by_gate_out[g]:
                        if used[1] >> so & 1 or co not in p.outer[so][1:]:
                            continue
                        no = other(p.outer[so], co)
                        if (ni == TOP) != (no == BOT):
                            continue
                        if p.twin is not None and p.twin.get(ni, ni) != no:
                            continue
                        r_in = Counter(rem_in); r_in[ci] -= 1; r_in[ni] -= 1
                        r_out = Counter(rem_out); r_out[co] -= 1; r_out[no] -= 1
                        a_in = set(app[0]) | ({ci} if ci != TOP else set())
                        a_out = set(app[1]) | ({co} if co != BOT else set())
                        R = (frozenset(n for n in a_in if n == ni or r_in[n] > 0 or (n in p.outputs_inner and not clamps[0])),
                             frozenset(n for n in a_out if n == no or r_out[n] > 0 or (n in p.outputs_outer and not clamps[1])))
                        ok, stack_ok = pos_ok(L, R)
                        if not ok:
                            continue
                        bt = (btop[0] or ci == TOP, btop[1] or (ci == TOP and stack_ok))
                        blk = (path[-1][0] + [g], path[-1][1] + [ni], path[-1][2] + [no])
                        n_app = (live(a_in | ({ni} if ni != TOP else set()), r_in, p.outputs_inner, clamps[0]),
                                 live(a_out | ({no} if no != BOT else set()), r_out, p.outputs_outer, clamps[1]))
                        for js in jnext:
                            if dfs(path[:-1] + [blk], blocks, (used[0] | 1 << si, used[1] | 1 << so), (ni, no), R,
                                   n_app, (r_in, r_out), clamps, js, bt, nblocks):
                                found = True
            # (b) close the block
            if path[-1][0]:
                a_in = set(app[0]) | ({ci} if ci != TOP else set())
                a_out = set(app[1]) | ({co} if co != BOT else set())
                R = (live(a_in, rem_in, p.outputs_inner, clamps[0]), live(a_out, rem_out, p.outputs_outer, clamps[1]))
                ok, stack_ok = pos_ok(L, R)
                bt = (btop[0] or ci == TOP, btop[1] or (ci == TOP and stack_ok))
                if ok and (not bt[0] or bt[1]):
                    if dfs(path, blocks + [path[-1]], used, None, R, R, rem, clamps, half, (False, False), nblocks):
                        found = True
        else:
            if ncol == len(p.inner):
                # the clamps not placed yet at the right end
                rest = [] if clamps == (True, True) else ["C"] if clamps == (False, False) else \
                    ["Cp"] if clamps[0] else ["Cn"]
                Lx, cl = L, clamps
                for k in rest:
                    ok, Lx, _, cl = _put_clamps(k, Lx, (frozenset(), frozenset()), rem, cl, p)
                    if not ok:
                        dead.add(key)
                        return False
                final = blocks + rest
                stats.admitted += 1          # admitted by the state prunes; the joins' exact test:
                if _admit(final, p, gc):
                    out.append(final)
                return True
            if nblocks >= max_blocks:
                dead.add(key)
                return False
            # (c) the clamps here or not (one kind of clamps at a time; a second may follow), then a block
            opts = [((), L, app, clamps)]
            frontier = list(opts)
            while frontier:
                seq, L1, a1, c1 = frontier.pop()
                for k in [k for k in (("C",) if not p.split_clamps else ("Cn", "Cp")) if _clamp_free(k, c1)]:
                    ok, L2, a2, c2 = _put_clamps(k, L1, a1, rem, c1, p)
                    if ok:
                        opts.append((seq + (k,), L2, a2, c2))
                        frontier.append((seq + (k,), L2, a2, c2))
            for seq, L2, app2, cl2 in opts:
                bl2 = blocks + list(seq)
                for s_in in nets_in:
                    if rem_in[s_in] <= 0:
                        continue
                    for s_out in nets_out:
                        if rem_out[s_out] <= 0 or (s_in == TOP) != (s_out == BOT):
                            continue
                        if p.twin is not None and p.twin.get(s_in, s_in) != s_out:
                            continue
                        if dfs(bl2 + [([], [s_in], [s_out])], bl2, used, (s_in, s_out), L2, app2, rem, cl2, half,
                               (False, False), nblocks + 1):
                            found = True
        if not found:
            dead.add(key)
        return found

    dfs([], [], (0, 0), None, (frozenset(), frozenset()), (frozenset(), frozenset()),
        (rem0_in, rem0_out), (False, False), (None, frozenset()), (False, False), 0)
    out.sort(key=lambda d: (sum(1 for e in d if not isinstance(e, str)), str(d)))
    for d in out:
        yield sum(1 for e in d if not isinstance(e, str)), d


def _clamp_free(kind, clamps):
    return {"C": clamps == (False, False), "Cn": not clamps[0], "Cp": not clamps[1]}[kind]


def _put_clamps(kind, L, app, rem, clamps, p):
    """The clamps (both, or the n or p pair) as a position after the gap L: (fits, gap after, live nets, placed)."""
    n_, p_ = kind in ("C", "Cn"), kind in ("C", "Cp")
    Ri = L[0] | (frozenset(p.outputs_inner) if n_ else frozenset())
    Ro = L[1] | (frozenset(p.outputs_outer) if p_ else frozenset())
    cl = (clamps[0] or n_, clamps[1] or p_)
    a_in = set(app[0]) | (set(p.outputs_inner) if n_ else set())
    a_out = set(app[1]) | (set(p.outputs_outer) if p_ else set())
    R2 = (frozenset(n for n in a_in if rem[0][n] > 0 or (n in p.outputs_inner and not cl[0])),
          frozenset(n for n in a_out if rem[1][n] > 0 or (n in p.outputs_outer and not cl[1])))
    ok = len(Ri | R2[0]) <= p.max_inner and len(Ri | R2[0]) + len(Ro | R2[1]) <= p.max_bars
    return ok, R2, R2, cl


def _admit(elems, p, gc):
    pos, cnt, spans = bar_counts(elems, p)
    if any(ci > p.max_inner or ct > p.max_bars for ci, ct in cnt):
        return False
    # each block with a rail needs a TOP position whose counts leave room for the stack's pad
    i = 0
    for e in elems:
        if isinstance(e, str):
            i += 1
            continue
        n = len(e[1])
        tops = [i + j for j in range(n) if e[1][j] == TOP]
        if tops and not any(cnt[t][0] <= p.stack_max_inner and cnt[t][1] <= p.stack_max_bars for t in tops):
            return False
        i += n
    return not p.joins or joins_ok(elems, gc, p.join_tracks) is not None


def mirror(elems):
    return [e if isinstance(e, str) else (e[0][::-1], e[1][::-1], e[2][::-1]) for e in elems[::-1]]


def engine_try(name, elems, variant, pins, clamp_firsts=("Y", "YB")):
    """Build `elems` on the compact engine, every choice of each block's TOP stack and of the clamps'
    order (and the mirror image). Returns (cell, compact elements) of the narrowest that builds, or
    (None, last error)."""
    from .cells.crl_buf import clamps
    from .compact import Block, LayoutError, build
    best, err = None, None
    for es in (elems, mirror(elems)):
        choices = []
        for e in es:
            if isinstance(e, str):
                choices.append([clamps(f) for f in clamp_firsts])
                continue
            g, inn, outr = e
            k = len(g)
            tops = [j for j in range(k + 1) if inn[j] == TOP]
            if not tops:
                choices.append([Block(g, inn, outr, None)])
                continue
            opts = []
            for s in tops:
                n = 1 if s == 0 else k - 1 if s == k else s + 1 if outr[s + 1] != BOT else s - 1
                if 0 <= n <= k and outr[n] != BOT and k >= 1:
                    opts.append(Block(g, inn, outr, s))
            choices.append(opts)
        for combo in itertools.product(*choices):
            try:
                cell = build(name, list(combo), variant, pins)
            except LayoutError as ex:
                err = str(ex)
                continue
            if best is None or cell.W < best[0].W:
                best = (cell, list(combo))
    return best if best else (None, err)


# ------------------------------------------------------------------------------ the XOR2 study
def _xor(rail, m1, m3, y, yb, pre=""):
    """The XOR2 network from `rail`: rail -[A]- m1 -[/B]- y, m1 -[B]- yb, rail -[/A]- m3 -[B]- y, m3 -[/B]- yb."""
    return [(pre + "A", rail, m1), (pre + "AB", rail, m3), (pre + "BB", m1, y), (pre + "B", m1, yb),
            (pre + "B", m3, y), (pre + "BB", m3, yb)]


def _both(fn):
    """(inner, outer, twin) from a network function of (rail, inner nodes, y, yb)."""
    n_nodes = ["M1", "M3", "M5", "M7"]
    p_nodes = ["M2", "M4", "M6", "M8"]
    inner = fn("TOP", n_nodes, "Y_N", "YB_N")
    outer = fn("BOT", p_nodes, "Y_P", "YB_P")
    twin = {"TOP": "BOT", "Y_N": "Y_P", "YB_N": "YB_P", **dict(zip(n_nodes, p_nodes))}
    return inner, outer, twin


# name -> (description, network function of (rail, [4 inner nodes], y, yb)); every one computes
# Y = A xor B, YB = A xnor B from its SET inputs and from its RESET inputs
NETWORKS = {
    "shared": ("the paper's form: each RESET pass gate beside its SET twin on the same nodes (12 columns; "
               "charge-recovering)", lambda r, m, y, yb: _xor(r, m[0], m[1], y, yb) + _xor(r, m[0], m[1], y, yb, "R")),
    "unshared": ("RESET network with inner nodes of its own (12 columns; SET nodes stranded, RESET nodes "
                 "charged abruptly)", lambda r, m, y, yb: _xor(r, m[0], m[1], y, yb) + _xor(r, m[2], m[3], y, yb, "R")),
    "half": ("the A branch shared, the /A branch not (12 columns; the /A branch as `unshared`)",
             lambda r, m, y, yb: _xor(r, m[0], m[1], y, yb)
             + [(g, a, b) for g, a, b in _xor(r, m[0], m[3], y, yb, "R")]),
    "semi": ("`unshared` + RA, /RA also from the rail to the SET nodes (14 columns; RESET nodes still "
             "charged abruptly)", lambda r, m, y, yb: _xor(r, m[0], m[1], y, yb) + _xor(r, m[2], m[3], y, yb, "R")
             + [("RA", r, m[0]), ("RAB", r, m[1])]),
    "dual": ("`unshared` + A, /A to the RESET nodes and RA, /RA to the SET nodes (16 columns; "
             "charge-recovering)", lambda r, m, y, yb: _xor(r, m[0], m[1], y, yb) + _xor(r, m[2], m[3], y, yb, "R")
             + [("A", r, m[2]), ("AB", r, m[3]), ("RA", r, m[0]), ("RAB", r, m[1])]),
    "bridge": ("`unshared` + SET and RESET nodes bridged by A, RA (M1-M5) and /A, /RA (M3-M7) (16 columns; "
               "charge-recovering)", lambda r, m, y, yb: _xor(r, m[0], m[1], y, yb) + _xor(r, m[2], m[3], y, yb, "R")
               + [("A", m[0], m[2]), ("RA", m[0], m[2]), ("AB", m[1], m[3]), ("RAB", m[1], m[3])]),
    "half-fixed": ("`half` + /A to the RESET node and /RA to the SET node of the /A branch (14 columns; "
                   "charge-recovering)", lambda r, m, y, yb: _xor(r, m[0], m[1], y, yb)
                   + _xor(r, m[0], m[3], y, yb, "R") + [("AB", r, m[3]), ("RAB", r, m[1])]),
    "half-bridge": ("`half` + the /A branch's nodes bridged by /A and /RA (14 columns; charge-recovering)",
                    lambda r, m, y, yb: _xor(r, m[0], m[1], y, yb) + _xor(r, m[0], m[3], y, yb, "R")
                    + [("AB", m[1], m[3]), ("RAB", m[1], m[3])]),
    "split": ("XOR and XNOR trees with nodes of their own, SET and RESET twins shared (16 columns; "
              "charge-recovering)", lambda r, m, y, yb: sum(([(p + "A", r, m[0]), (p + "BB", m[0], y),
                                                              (p + "AB", r, m[1]), (p + "B", m[1], y),
                                                              (p + "A", r, m[2]), (p + "B", m[2], yb),
                                                              (p + "AB", r, m[3]), (p + "BB", m[3], yb)]
                                                             for p in ("", "R")), [])),
}

# (network, options, what it shows): the study's cases, the template as it is first
CASES = [
    ("shared", {}, "template as it is"),
    ("shared", {"indep": True}, "BOT network's order free"),
    ("shared", {"indep": True, "split_clamps": True}, "and the clamps split (n pair, p pair)"),
    ("shared", {"indep": True, "max_bars": 7}, "a seventh bar (outer nets)"),
    ("shared", {"indep": True, "max_inner": 5, "max_bars": 7}, "a seventh bar usable by inner nets"),
    ("shared", {"max_bars": 8}, "two more bars (row +0.84 um)"),
    ("shared", {"joins": False}, "join rules dropped (which rule binds)"),
    ("split", {"indep": True}, "template as it is"),
    ("dual", {"indep": True}, "template as it is"),
    ("bridge", {"indep": True}, "template as it is"),
    ("half-fixed", {"indep": True}, "template as it is"),
    ("half-bridge", {"indep": True}, "template as it is"),
    ("semi", {"indep": True}, "template as it is"),
    ("half", {}, "template as it is"),
    ("unshared", {}, "template as it is"),
]


def problem(network, indep=False, **kw):
    inner, outer, twin = _both(NETWORKS[network][1])
    return Problem(inner, outer, twin=None if indep else twin, **kw)


def run_case(network, opts):
    """(fewest blocks of a drawing or None, states visited, seconds): one exhaustive search, then (if it
    found a drawing) searches with at most 1, 2, .. blocks for the fewest."""
    import time
    st = Stats()
    t0 = time.time()
    p = problem(network, **opts)
    found = list(search(p, stats=st, limit=1))
    best = None
    if found:
        for nb in range(1, len(p.inner) + 1):
            d = list(search(p, max_blocks=nb, stats=st, limit=1))
            if d:
                best = d[0]
                break
    return best, st, time.time() - t0


def main(argv=None):
    import argparse
    ap = argparse.ArgumentParser(prog="python -m gilt_ramp.colsearch",
                                 description="the XOR2 study's column-order searches (gilt_ramp/colsearch.py)")
    ap.add_argument("--case", type=int, action="append", help="index into CASES (default: all)")
    a = ap.parse_args(argv)
    rows = [CASES[i] for i in (a.case or range(len(CASES)))]
    print("| network | case | drawings | fewest blocks | states | s |")
    print("|---|---|---|---|---|---|")
    for net, opts, what in rows:
        best, st, secs = run_case(net, opts)
        print(f"| {net} | {what} | {'yes' if best else 'none'} | {best[0] if best else '-'} | {st.nodes} | "
              f"{secs:.1f} |", flush=True)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
