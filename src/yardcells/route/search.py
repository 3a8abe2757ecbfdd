"""Negotiated routing (PathFinder) of every net of a graph, as trees grown from the nearest terminal."""

import heapq
from dataclasses import dataclass, field

ITERATIONS = 60          # rip-up rounds before a cell fails
# rounds that the full search of one cell may spend over every stick and pin trial; yardcells.budget allows
# a flip-flop all of them and a gate a share of the library's rounds
ROUND_CAP = 1000
WINDOW_SLOTS = 4         # a net's window: its terminals' slots plus two columns either side
PRESENT_START = 0.5
PRESENT_GROWTH = 1.3
HISTORY_STEP = 1.0
OPEN_PRICE = 40          # in the settling pass, a step along a free slot that no other net runs along yet


class SearchError(RuntimeError):
    def __init__(self, message, rounds=0):
        super().__init__(message)
        self.rounds = rounds        # PathFinder rounds run before the failure


@dataclass
class Route:
    nets: dict                                   # net -> set of nodes
    edges: dict                                  # net -> set of (node, node), smaller first
    pins: dict = field(default_factory=dict)     # port net -> (first slot, last slot, track)
    iterations: int = 0
    expansions: int = 0


class _State:
    def __init__(self, graph, reserved=None):
        self.graph = graph
        self.fixed = dict(graph.fixed)
        self.fixed.update(reserved or {})
        self.users = [dict() for _ in graph.layer]   # node -> {net: count}
        self.history = [0.0] * len(graph.layer)
        self.present = PRESENT_START
        self.expansions = 0
        self.closed = frozenset()     # free slots that a step along costs OPEN_PRICE more in

    def occupy(self, net, nodes, sign):
        for node in nodes:
            for other in self.graph.conflicts[node]:
                users = self.users[other]
                users[net] = users.get(net, 0) + sign
                if not users[net]:
                    del users[net]

    def shared(self, node, net):
        users = self.users[node]
        return len(users) - (net in users)

    def cost(self, node, net, base):
        users = self.users[node]
        shared = len(users) - (net in users)
        return base * (1.0 + self.history[node]) * (1.0 + self.present * shared)


def _window(graph, terminals, wide):
    if wide:
        return None
    slots = [graph.place[t][0] for t in terminals if graph.place[t] is not None]
    if not slots:
        return None
    return min(slots) - WINDOW_SLOTS, max(slots) + WINDOW_SLOTS


def _allowed(state, node, net, window):
    graph = state.graph
    owner = state.fixed.get(node)
    if owner is not None and owner != net:
        return False
    if window is None or graph.place[node] is None:
        return True
    return window[0] <= graph.place[node][0] <= window[1]


def _grow(graph, state, net, tree, targets, window, avoid_shared=False):
    """Cheapest path from any tree node to any target; (cost, path) or None. A step along a slot in
    state.closed costs OPEN_PRICE more."""
    steps = graph.steps
    closed = state.closed
    slots = graph.slot
    fixed = state.fixed
    users, history, present = state.users, state.history, state.present
    low, high = window if window is not None else (None, None)
    best = {}
    heap = []
    for node in sorted(tree):
        best[node] = (0.0, 0)
        heap.append((0.0, 0, node, -1, -1))
    heapq.heapify(heap)
    came = {}
    while heap:
        cost, bends, node, direction, parent = heapq.heappop(heap)
        if node in came:
            continue
        came[node] = parent
        state.expansions += 1
        if node in targets:
            path = [node]
            while came[path[-1]] >= 0:
                path.append(came[path[-1]])
            return cost, path[::-1]
        for neighbour, base, step in steps[node]:
            if neighbour in came:
                continue
            owner = fixed.get(neighbour)
            if owner is not None and owner != net:
                continue
            slot = slots[neighbour]
            if low is not None and slot is not None and not low <= slot <= high:
                continue
            here = users[neighbour]
            shared = len(here) - (net in here)
            if avoid_shared and shared:
                continue
            turn = 1 if direction >= 0 and step != direction and step < 2 else 0
            total = cost + base * (1.0 + history[neighbour]) * (1.0 + present * shared)
            if step == 1 and slot in closed:
                total += OPEN_PRICE
            label = (total, bends + turn)
            previous = best.get(neighbour)
            if previous is None or label < previous:
                best[neighbour] = label
                heapq.heappush(heap, (total, bends + turn, neighbour, step, node))
    return None


def _route_net(graph, state, net, avoid_shared=False, run=None, free_pins=False):
    terminals = graph.terminals[net]
    for wide in (False, True):
        window = _window(graph, terminals, wide)
        if run is None:
            tree = {terminals[0]}
            edges = set()
            unreached = set(terminals[1:])
        else:
            tree, edges = _run_nodes(graph, run)
            unreached = set(terminals)
            if window is not None:
                window = (min(window[0], run[0]), max(window[1], run[1]))
        failed = False
        while unreached:
            found = _grow(graph, state, net, tree, unreached, window, avoid_shared)
            if found is None:
                failed = True
                break
            _, path = found
            for a, b in zip(path, path[1:]):
                edges.add((min(a, b), max(a, b)))
            tree.update(path)
            unreached -= tree
        if failed:
            continue
        if net in graph.ports and not any(graph.layer[node] == "M1" for node in tree):
            # a port reached only on poly or diffusion keeps a Metal1 node for its pin
            found = _grow(graph, state, net, tree, graph.metal1, window, avoid_shared)
            if found is None:
                continue
            _, path = found
            for a, b in zip(path, path[1:]):
                edges.add((min(a, b), max(a, b)))
            tree.update(path)
        if net in graph.ports and run is None and not free_pins:
            pin = _pin(graph, state, net, tree, edges, window, avoid_shared)
            if pin is None:
                continue
        return tree, edges
    return None


def _run_nodes(graph, run):
    first, last, track = run
    nodes = [graph.index[("M1", slot, track)] for slot in range(first, last + 1)]
    return set(nodes), {(min(a, b), max(a, b)) for a, b in zip(nodes, nodes[1:])}


def _metal1(graph, node):
    return graph.layer[node] == "M1"


def _pin(graph, state, net, tree, edges, window, avoid_shared):
    """Extend the tree so that it holds a run of Metal1 on one track across two slots."""
    if _runs(graph, tree):
        return True
    # cheapest Metal1 node reachable from the tree, plus one step along its track
    best = None
    heap = [(0.0, node, -1) for node in sorted(tree)]
    heapq.heapify(heap)
    came, done = {}, set()
    while heap:
        cost, node, parent = heapq.heappop(heap)
        if node in done:
            continue
        if best is not None and cost >= best[0]:
            break
        done.add(node)
        came[node] = parent
        state.expansions += 1
        if _metal1(graph, node):
            slot, track = graph.place[node]
            for beside in (slot - 1, slot + 1):
                key = ("M1", beside, track)
                if key not in graph.index:
                    continue
                other = graph.index[key]
                if not _allowed(state, other, net, window) or (avoid_shared and state.shared(other, net)):
                    continue
                extra = 0.0 if other in tree else state.cost(other, net, 10)
                if best is None or (cost + extra, other) < best[:2]:
                    best = (cost + extra, other, node)
        for neighbour, base in graph.edges[node]:
            if neighbour in done or not _allowed(state, neighbour, net, window):
                continue
            if avoid_shared and state.shared(neighbour, net):
                continue
            heapq.heappush(heap, (cost + state.cost(neighbour, net, base), neighbour, node))
    if best is None:
        return None
    _, other, node = best
    path = [node]
    while came[path[-1]] >= 0:
        path.append(came[path[-1]])
    path = path[::-1] + [other]
    for a, b in zip(path, path[1:]):
        edges.add((min(a, b), max(a, b)))
    tree.update(path)
    return True


def _runs(graph, nodes):
    """Runs of Metal1 on one track, as (first slot, last slot, track), longest first."""
    by_track = {}
    for node in nodes:
        if _metal1(graph, node):
            slot, track = graph.place[node]
            by_track.setdefault(track, set()).add(slot)
    runs = []
    for track, slots in by_track.items():
        ordered = sorted(slots)
        start = ordered[0]
        for previous, slot in zip(ordered, ordered[1:] + [None]):
            if slot is not None and slot == previous + 1:
                continue
            if previous > start:
                runs.append((start, previous, track))
            if slot is not None:
                start = slot
    return sorted(runs, key=lambda run: (-(run[1] - run[0]), run[2], run[0]))


def _horizontal(graph, edges, run):
    first, last, track = run
    wanted = {(graph.index[("M1", s, track)], graph.index[("M1", s + 1, track)]) for s in range(first, last)}
    return wanted <= edges


def order(graph):
    """Fixed net order: supplies first, then nets by their span of slots, widest first, then name."""
    def span(net):
        slots = [graph.place[t][0] for t in graph.terminals[net] if graph.place[t] is not None]
        return max(slots) - min(slots) if slots else 0
    supplies = sorted(net for net in graph.terminals if net in graph.supplies)
    signals = sorted((net for net in graph.terminals if net not in graph.supplies),
                     key=lambda net: (-span(net), net))
    return supplies + signals


def alone(graph, pins=None):
    """Nets that cannot route even with every other net absent."""
    state = _State(graph, _reserved(graph, pins))
    return [net for net in order(graph)
            if _route_net(graph, state, net, run=(pins or {}).get(net), free_pins=pins is None) is None]


def clashes(graph):
    """Terminal nodes that two nets claim."""
    seen = {}
    found = []
    for net in order(graph):
        for node in graph.terminals[net]:
            if node in seen and seen[node] != net:
                found.append((node, seen[node], net))
            seen[node] = net
    return found


BLOCKED = "#access"   # owner of the Metal2 and vias kept free over a pin for the block's via


def _reserved(graph, pins):
    """Nodes that pin runs keep: their Metal1 for their nets, and for no net the Metal2 and the vias on
    their track and the tracks beside, from the free slot before the run to the one after it, where the
    block's via lands."""
    reserved = {}
    for net, run in (pins or {}).items():
        for node in _run_nodes(graph, run)[0]:
            reserved[node] = net
        for node in access_nodes(graph, run):
            reserved[node] = BLOCKED
    return reserved


def access_nodes(graph, run):
    first, last, track = run
    found = set()
    if first == last:
        # a single point's pin is a bar across the tracks beside it
        found.update(graph.index[("M1", first, near)] for near in (track - 1, track + 1)
                     if ("M1", first, near) in graph.index)
    for slot in range(first - 1, last + 2):
        for near in (track - 1, track, track + 1):
            for layer in ("M2", "via"):
                node = graph.index.get((layer, slot, near))
                if node is not None:
                    found.add(node)
    return found


def route(graph, iterations=ITERATIONS, pins=None, free_pins=False):
    """Route every net; pins maps a port to the run (first slot, last slot, track) that it must hold,
    and free_pins leaves the ports without runs."""
    nets = order(graph)
    state = _State(graph, _reserved(graph, pins))
    trees, edges = {}, {}
    for iteration in range(1, iterations + 1):
        for net in nets:
            if net in trees:
                state.occupy(net, trees[net], -1)
            found = _route_net(graph, state, net, run=(pins or {}).get(net), free_pins=free_pins)
            if found is None:
                raise SearchError(f"{graph.cell}: net {net} finds no path in iteration {iteration}", iteration)
            trees[net], edges[net] = found
            state.occupy(net, trees[net], 1)
        shared = _shared(graph, state, trees)
        if not shared:
            result = Route(trees, edges, iterations=iteration, expansions=state.expansions)
            for net in graph.ports:
                if net in (pins or {}):
                    result.pins[net] = pins[net]
                elif not free_pins:
                    result.pins[net] = _pin_run(graph, trees[net], edges[net])
                    # a run grown from the tree got no reservation, so its access must be checked here
                    covered = [node for node in access_nodes(graph, result.pins[net])
                               if any(node in nodes for nodes in trees.values())]
                    if covered:
                        raise SearchError(f"{graph.cell}: the pin of {net} lies under "
                                          f"{graph.describe(covered[0])}", iteration)
            return result
        for node in shared:
            state.history[node] += HISTORY_STEP
        state.present *= PRESENT_GROWTH
    shared = _shared(graph, state, trees)
    names = sorted({net for node in shared for net in state.users[node]})
    places = ", ".join(graph.describe(node) for node in sorted(shared)[:6])
    raise SearchError(f"{graph.cell}: after {iterations} iterations nets {', '.join(names)} still share "
                      f"{len(shared)} nodes ({places})", iterations)


def reroute(graph, routed, net, run, priced=False):
    """The routing with one net routed again, every other net kept where it is; a port holds the given
    run, or with run None no run at all. priced puts OPEN_PRICE on each step along a free slot that no
    other net runs along. None when the run or the net's path would touch another net."""
    pins = dict(routed.pins)
    if run is not None:
        pins[net] = run
    state = _State(graph, _reserved(graph, pins))
    run_nodes = _run_nodes(graph, run)[0] if run is not None else set()
    kept = access_nodes(graph, run) if run is not None else set()
    for other, nodes in routed.nets.items():
        used = set(nodes)
        if other != net:
            if (kept | run_nodes) & used:
                return None
            state.occupy(other, nodes, 1)
    if priced:
        state.closed = frozenset(slot for slot, kind in enumerate(graph.kinds) if kind == "free") - \
            _open_slots(graph, {other: edges for other, edges in routed.edges.items() if other != net})
    found = _route_net(graph, state, net, avoid_shared=True, run=run, free_pins=run is None)
    if found is None:
        return None
    nets, edges = dict(routed.nets), dict(routed.edges)
    nets[net], edges[net] = found
    return Route(nets, edges, pins=pins, iterations=routed.iterations, expansions=state.expansions)


def _open_slots(graph, edges):
    """Slots that some net runs along on Metal1."""
    found = set()
    for pairs in edges.values():
        for a, b in pairs:
            if graph.layer[a] == graph.layer[b] == "M1" and graph.place[a][0] == graph.place[b][0]:
                found.add(graph.place[a][0])
    return found


def settle(graph, routed, measure, nets=None):
    """The counted pass, once no node is shared: each net in turn (the fixed order, or nets) is routed
    again against the final routes of all the others, with OPEN_PRICE on opening a free slot, and the
    new route is kept only when measure, the placed width, falls. Returns the routing and the number
    of routes kept. A port keeps the run it holds."""
    best = measure(routed)
    kept = 0
    for net in nets or order(graph):
        if net in graph.supplies:
            continue
        trial = reroute(graph, routed, net, routed.pins.get(net), priced=True)
        if trial is None or trial.nets[net] == routed.nets[net]:
            continue
        value = measure(trial)
        if value is not None and (best is None or value < best):
            routed, best = trial, value
            kept += 1
    return routed, kept


def _shared(graph, state, trees):
    """Nodes that a net uses while another net uses them or a node in their conflict set."""
    found = set()
    for net, nodes in trees.items():
        for node in nodes:
            if any(user != net for user in state.users[node]):
                found.add(node)
    return sorted(found)


def _pin_run(graph, nodes, edges):
    for run in _runs(graph, nodes):
        if _horizontal(graph, edges, run):
            return run
    raise SearchError(f"{graph.cell}: a port net has no Metal1 run along one track")
