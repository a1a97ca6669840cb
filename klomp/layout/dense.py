"""Device rows abutted, with the nets carried over the devices on met3 and met4.

Blocks sit side by side in rows, and short blocks are stacked in groups that
fill a row's height. Each net leaves its block on the block's met2 straps,
climbs to met3 in a lane over the block's own group, and meets a met4 track
that runs along the row. A net with tracks in several rows is joined by a met3
riser placed where no group of those rows has a lane. A route is a net or a
named branch of one (``pz:sense``), so that a current-carrying feed and the
wire that senses it can meet only at the device that defines the node.
"""

import math
from dataclasses import dataclass, field

from ..kit import KlompError
from .blocks import stack
from .draw import box
from .rules import CUTS, WIRES

VIA2 = CUTS["via2"]
VIA3 = CUTS["via3"]
SPACE3 = WIRES["met3"]["space"]
SPACE4 = WIRES["met4"]["space"]
NARROW = 0.36          # met3 lane and met4 track, enclosing a via pad
MARGIN = 0.5           # row edge to its outer tracks
KEEP_OUT_REACH = 1.0   # a row's keep-out holds this far past its edges


@dataclass
class Group:
    """Blocks stacked at one x that share the lanes above them."""
    blocks: list
    row: int = 0

    @property
    def left(self):
        return min(block.bbox.left for block in self.blocks)

    @property
    def right(self):
        return max(block.bbox.right for block in self.blocks)


@dataclass
class Row:
    groups: list
    bottom: float
    top: float


@dataclass
class Lane:
    net: str
    routes: tuple
    x: float
    width: float
    ports: list = field(default_factory=list)
    row: int = 0


@dataclass
class Widths:
    """met3 lane and met4 track widths of each net, and how often a wide net gets a lane.

    quiet gives (width, spacing) for a net's lanes over the blocks named in
    quiet_blocks (by prefix), where it carries no DC current.
    """
    lanes: dict = field(default_factory=dict)
    tracks: dict = field(default_factory=dict)
    every: dict = field(default_factory=dict)
    risers: dict = field(default_factory=dict)
    quiet: dict = field(default_factory=dict)
    quiet_blocks: tuple = ()

    def lane(self, net):
        return self.lanes.get(net, NARROW)

    def group_lane(self, net, group):
        """(width, um between lanes or None) of a net's lanes over one group."""
        return self.block_lane(net, group.blocks[0].name)

    def block_lane(self, net, name):
        """(width, um between lanes or None) of a net's lanes over a group led by the block called name."""
        if net in self.quiet and name.startswith(self.quiet_blocks or ("\0",)):
            return self.quiet[net]
        return self.lane(net), self.every.get(net)

    def riser(self, route):
        return self.risers.get(net_of(route), self.lane(net_of(route)))

    def track(self, route, row=None):
        """Width of a route's track, from (route, row), route or its net, in that order."""
        for key in ((route, row), route, (net_of(route), row), net_of(route)):
            if key in self.tracks:
                return self.tracks[key]
        return NARROW


def net_of(route):
    return route.split(":")[0]


def place_row(canvas, items, x, y, gap=0.6, stack_gap=0.6):
    """Blocks and stacks of blocks placed left to right from (x, y); each a Group."""
    groups = []
    for item in items:
        builders = item if isinstance(item, (list, tuple)) else [item]
        column = stack(canvas, builders, x, y, gap=stack_gap)
        group = Group(column.blocks)
        groups.append(group)
        x = group.right + gap
    return groups


def rows_of(groups_by_row):
    rows = []
    for index, groups in enumerate(groups_by_row):
        for group in groups:
            group.row = index
        bottom = min(block.bbox.bottom for group in groups for block in group.blocks)
        top = max(block.bbox.top for group in groups for block in group.blocks)
        rows.append(Row(groups, bottom, top))
    return rows


def _spread(requests, low, high, name):
    """x centres for (width, wanted x) requests in [low, high], in order, at met3 spacing."""
    placed = []
    edge = low
    for width, wanted in requests:
        centre = _up(max(wanted, edge + width / 2))
        placed.append(centre)
        edge = centre + width / 2 + SPACE3
    # pull back from the right where the wanted places ran over
    limit = high
    for index in range(len(placed) - 1, -1, -1):
        width = requests[index][0]
        placed[index] = min(placed[index], _down(limit - width / 2))
        limit = placed[index] - width / 2 - SPACE3
    if placed and placed[0] - requests[0][0] / 2 < low - 1e-9:
        raise KlompError(f"{name}: {len(requests)} lanes need more than the {high - low:.2f} um over it")
    return placed


def _clusters(found, width, name, net):
    """The (block, port) pairs of one net split, left to right, into sets whose straps share a span for a lane.

    Blocks side by side in one group give a net straps that no single lane
    can reach; each set then gets lanes of its own, joined on the track.
    """
    clusters = []
    for block, port in sorted(found, key=lambda item: (item[1].left, item[1].right)):
        if port.right - port.left < width + 0.2 - 1e-9:
            raise KlompError(f"{name}: the {net} straps share no span for a lane")
        if clusters:
            low, high, members = clusters[-1]
            if min(high, port.right) - max(low, port.left) >= width + 0.2 - 1e-9:
                clusters[-1] = (max(low, port.left), min(high, port.right), members + [(block, port)])
                continue
        clusters.append((port.left, port.right, [(block, port)]))
    return [members for _, _, members in clusters]


def _lanes(group, routes_of, widths):
    """Lanes over one group: per net, one or more, each joined to the ports of that net."""
    by_net = {}
    for block in group.blocks:
        for port in block.ports:
            by_net.setdefault(port.net, []).append((block, port))
    requests = []
    for net, everywhere in by_net.items():
        width, every = widths.group_lane(net, group)
        for found in _clusters(everywhere, width, group.blocks[0].name, net):
            low = max(port.left for _, port in found) + width / 2 + 0.1
            high = min(port.right for _, port in found) - width / 2 - 0.1
            count = 1
            if every:
                count = max(1, int((high - low) // every) + 1)
            routes = set()
            for block, port in found:
                routes.update(routes_of(block.name, port.net))
            for index in range(count):
                wanted = low + (high - low) * (index + 0.5) / count if count > 1 else (low + high) / 2
                share = (low + (high - low) * index / count, low + (high - low) * (index + 1) / count)
                requests.append((wanted, width, net, tuple(sorted(routes)), [port for _, port in found],
                                 low, high, share))
    requests.sort(key=lambda item: item[0])
    left = group.left + 0.1
    right = group.right - 0.1
    xs = _spread([(width, wanted) for wanted, width, *_ in requests], left, right, group.blocks[0].name)

    # spacing can push a lane off its straps, where its vias would land on nothing; then
    # the lanes are packed from the left, those whose straps end first placed first
    off = [(x, net, low, high) for x, (_, _, net, _, _, low, high, _) in zip(xs, requests)
           if not low - 1e-9 <= x <= high + 1e-9]
    if off:
        packed = _pack([(width, *share) for _, width, _, _, _, _, _, share in requests], left)
        if packed is None:
            packed = _pack([(width, low, high) for _, width, _, _, _, low, high, _ in requests], left)
        if packed is None:
            x, net, low, high = off[0]
            raise KlompError(f"{group.blocks[0].name}: a {net} lane was pushed to x = {x:.3f}, "
                             f"off its straps ({low:.3f} to {high:.3f})")
        order = sorted(range(len(requests)), key=lambda index: packed[index])
        requests = [requests[index] for index in order]
        xs = [packed[index] for index in order]
    return [Lane(net, routes, x, width, ports, group.row)
            for x, (_, width, net, routes, ports, _, _, _) in zip(xs, requests)]


PACK_TRIES = 20000     # placements tried by the search before it gives up


def _pack(windows, left):
    """x centres for (width, low, high) lanes, each inside its window at met3 spacing, or None.

    Each step places, at the leftmost spot it can take, one of the lanes still
    open, earliest window end first; the search backs up when a lane left open
    can no longer fit, and gives up after PACK_TRIES placements.
    """
    order = sorted(range(len(windows)), key=lambda index: (windows[index][2], windows[index][1]))
    placed = [None] * len(windows)
    tries = [0]

    def place(open_lanes, edge):
        if not open_lanes:
            return True
        for index in open_lanes:
            width, _, high = windows[index]
            if edge + SPACE3 + width / 2 > high + 1e-9:
                return False
        for index in open_lanes:
            tries[0] += 1
            if tries[0] > PACK_TRIES:
                return False
            width, low, high = windows[index]
            centre = _up(max(low, edge + SPACE3 + width / 2))
            if centre > high + 1e-9:
                continue
            placed[index] = centre
            if place([other for other in open_lanes if other != index], centre + width / 2):
                return True
        return False

    return placed if place(order, left - SPACE3) else None


def _up(value, grid=0.005):
    return math.ceil(round(value / grid, 6)) * grid


def _down(value, grid=0.005):
    return math.floor(round(value / grid, 6)) * grid


def _tracks(row, index, routes, widths, name):
    """A y for each route's met4 track inside the row, spread evenly from the bottom, wide ones first."""
    ordered = sorted(routes, key=lambda route: (-widths.track(route, index), route))
    low, high = row.bottom + MARGIN, row.top - MARGIN
    total = sum(widths.track(route, index) for route in ordered) + SPACE4 * (len(ordered) - 1)
    if total > high - low:
        raise KlompError(f"{name}: {len(ordered)} tracks need {total:.2f} um, the row has {high - low:.2f}")
    free = (high - low - total) / max(1, len(ordered) - 1) if len(ordered) > 1 else 0
    step_space = SPACE4 + free
    y = low
    places = {}
    for route in ordered:
        width = widths.track(route, index)
        places[route] = _up(y + width / 2)
        y = places[route] + width / 2 + step_space
    return places


def _via2(canvas, lane, port, what):
    half = lane.width / 2 - VIA2["enc_above"]
    region = box(lane.x - half, port.bottom + VIA2["enc_below"], lane.x + half, port.top - VIA2["enc_below"])
    canvas.via("via2", region, what=what, enclose_y=VIA2["enc_below"])


def _via3(canvas, x, lane_width, y, track_width, what):
    half_x = lane_width / 2 - VIA3["enc_below"]
    half_y = track_width / 2 - VIA3["enc_above"]
    canvas.via("via3", box(x - half_x, y - half_y, x + half_x, y + half_y), what=what,
               enclose_x=VIA3["enc_below"])


def route(canvas, rows, widths, routes_of=lambda block, net: (net,), pins=(), pin_rows=None, right=None,
          keep_out=None):
    """Lanes, tracks and risers for every route; pins labelled on met4 at the right edge.

    routes_of(block name, net) gives the routes a block's port of that net
    joins. pins are the nets labelled as ports, each on its track in
    pin_rows[net] (or the highest row it has), run out to x = right.
    keep_out gives, for a row, x intervals that no riser crosses and no
    track of that row enters (MIM plates with their keep-outs).
    """
    pin_rows = pin_rows or {}
    keep_out = keep_out or {}
    for index in keep_out:
        if not 0 <= index < len(rows):
            raise KlompError(f"a keep-out is given for row {index}, which is not a row")
    for net, index in pin_rows.items():
        if net not in pins or not 0 <= index < len(rows):
            raise KlompError(f"pin row {index} of {net} is not a row of a pin")
    lanes = [lane for row in rows for group in row.groups for lane in _lanes(group, routes_of, widths)]

    # routes with a track in each row, and those that need a riser
    present = {}
    for lane in lanes:
        for route_name in lane.routes:
            present.setdefault(route_name, set()).add(lane.row)
    for net in pins:
        if net not in present:
            raise KlompError(f"pin {net} has no port on any block")
    needed = {index: set() for index in range(len(rows))}
    for route_name, found in present.items():
        lane_count = sum(route_name in lane.routes for lane in lanes)
        if len(found) > 1 or lane_count > 1 or route_name in pins:
            for index in found:
                needed[index].add(route_name)
    tracks = {}
    for index, row in enumerate(rows):
        for route_name, y in _tracks(row, index, needed[index], widths, f"row {index}").items():
            tracks[(index, route_name)] = y
    for net in pins:
        if net in pin_rows and (pin_rows[net], net) not in tracks:
            raise KlompError(f"pin {net} is to be labelled in row {pin_rows[net]}, where it has no track")

    # Risers go where no lane lies over the height they span, nor a row's keep-out;
    # one riser joins each two rows in turn that hold the route's tracks.
    def lane_span(lane):
        reach = [tracks[(lane.row, name)] + sign * (widths.track(name, lane.row) / 2 + 0.1)
                 for name in lane.routes if (lane.row, name) in tracks for sign in (1, -1)]
        return (min([port.bottom for port in lane.ports] + reach), max([port.top for port in lane.ports] + reach))

    obstacles = [(lane.x - lane.width / 2, lane.x + lane.width / 2, *lane_span(lane), lane)
                 for lane in lanes]
    for index, intervals in keep_out.items():
        row = rows[index]
        obstacles += [(low, high, row.bottom - KEEP_OUT_REACH, row.top + KEEP_OUT_REACH, None)
                      for low, high in intervals]
    cell_left = min(group.left for row in rows for group in row.groups)
    cell_right = max(group.right for row in rows for group in row.groups)
    risers = []
    for route_name in sorted(present, key=lambda name: (-widths.riser(name), name)):
        found = sorted(index for index in present[route_name] if (index, route_name) in tracks)
        width = widths.riser(route_name)
        for lower, upper in zip(found, found[1:]):
            bottom = tracks[(lower, route_name)] - widths.track(route_name, lower) / 2 - 0.1
            top = tracks[(upper, route_name)] + widths.track(route_name, upper) / 2 + 0.1
            near = [(low, high, owner) for low, high, y0, y1, owner in obstacles
                    if y0 < top + SPACE3 and y1 > bottom - SPACE3]

            # a lane of the route itself may run on as its riser
            x = None
            for lane in sorted(lanes, key=lambda lane: -lane.x):
                if route_name in lane.routes and lane.row in (lower, upper) and \
                        _clear([(low, high) for low, high, owner in near if owner is not lane], lane.x, width):
                    x = lane.x
                    break
            if x is None:
                x = _free_x(sorted((low, high) for low, high, _ in near), width, cell_right - width / 2 - 0.1,
                            cell_left + width / 2 + 0.1)
            if x is None:
                raise KlompError(f"no room for a riser of {route_name} across rows {lower} to {upper}")
            obstacles.append((x - width / 2, x + width / 2, bottom, top, None))
            risers.append((route_name, x, width, [lower, upper]))

    # met3 lanes with their vias
    for lane in lanes:
        low, high = lane_span(lane)
        canvas.rect("met3", box(lane.x - lane.width / 2, low, lane.x + lane.width / 2, high),
                    what=f"{lane.net} lane")
        for port in lane.ports:
            _via2(canvas, lane, port, f"{lane.net} lane via")
        for name in lane.routes:
            if (lane.row, name) in tracks:
                _via3(canvas, lane.x, lane.width, tracks[(lane.row, name)], widths.track(name, lane.row),
                      f"{name} track via")

    # risers
    for route_name, x, width, found in risers:
        low = tracks[(found[0], route_name)] - widths.track(route_name, found[0]) / 2 - 0.1
        high = tracks[(found[-1], route_name)] + widths.track(route_name, found[-1]) / 2 + 0.1
        canvas.rect("met3", box(x - width / 2, low, x + width / 2, high), what=f"{route_name} riser")
        for index in found:
            # where the riser runs on from a lane of its own, the lane's via joins the track
            if any(lane.row == index and route_name in lane.routes and abs(lane.x - x) < 1e-6 for lane in lanes):
                continue
            _via3(canvas, x, width, tracks[(index, route_name)], widths.track(route_name, index),
                  f"{route_name} riser via")

    # met4 tracks over each row's lanes and risers, pins run out to the right
    for (index, route_name), y in tracks.items():
        xs = [lane.x for lane in lanes if lane.row == index and route_name in lane.routes]
        xs += [x for name, x, _, found in risers if name == route_name and index in found]
        width = widths.track(route_name, index)
        reach = max(0.4, widths.riser(route_name) / 2)
        left = min(xs) - reach
        end = max(xs) + reach
        net = net_of(route_name)
        pin_row = pin_rows.get(net, max(row for row, name in tracks if name == net)) if net in pins else None
        is_pin = net in pins and route_name == net and index == pin_row
        if is_pin:
            end = right if right is not None else end
        for low, high in keep_out.get(index, ()):
            if left < high and end > low:
                raise KlompError(f"the {route_name} track of row {index} ({left:.2f} to {end:.2f}) enters a "
                                 f"keep-out ({low:.2f} to {high:.2f})")
        canvas.rect("met4", box(left, y - width / 2, end, y + width / 2), what=f"{route_name} track")
        if is_pin:
            canvas.label("met4", net, box(end - 0.6, y - width / 2, end, y + width / 2))
    return {"tracks": tracks, "lanes": lanes, "risers": risers}


def _clear(busy, x, width):
    return all(x + width / 2 + SPACE3 <= low + 1e-9 or x - width / 2 - SPACE3 >= high - 1e-9 for low, high in busy)


def _free_x(busy, width, start, stop):
    """The greatest x from start down to stop where a lane of width clears every busy interval."""
    candidates = [_down(start)] + [_down(low - SPACE3 - width / 2) for low, _ in busy]
    for x in sorted((x for x in candidates if stop - 1e-9 <= x <= start + 1e-9), reverse=True):
        if all(x + width / 2 + SPACE3 <= low + 1e-9 or x - width / 2 - SPACE3 >= high - 1e-9 for low, high in busy):
            return x
    return None
