from dataclasses import dataclass, field

import numpy as np

from javor import draw
from javor.leaf import leaf
from javor.primitives import guard_ring
from javor.tech import sky130a

# Channel tracks run on met2 and the terminals reach them on met1; a net that
# several channels share climbs between them on a met3 trunk in a lane
# between two device slots.
TRACK = 460        # met2 track pitch: a via1 pad above another column's pad keeps the met1 spacing
LANE = 900         # free width between columns: two trunks, each with its via stack clear of the columns' pads
TRUNK = 315        # from a slot boundary to each of its two trunks
MARGIN = 300       # from leaf metal to the nearest track: half a via pad and the met1 spacing
GROUP_GAP = 600    # between two rings with no track between them
RING_MARGIN = 200  # from a ring's outer edge to the nearest track
EDGE = 700         # from the outermost track to the ends of the trunks that leave the cell, for met3's least area
TRACK_WIDTH = 280  # as tall as the via pads on it, so that no notch opens between two of them
PAD = 185          # half the length of a via2 pad along a track, the longest on met2

MULTI_FINGER_L = 0.26

SUPPLY = {"p": "vss", "n": "vdd"}       # ring kind: the net it ties
RING = {"n": "p", "p": "n"}              # device kind: its ring


class RowsError(ValueError):
    pass


@dataclass
class Device:
    name: str
    kind: str          # n, p or r
    part: object       # javor.leaf.Leaf
    nets: dict         # terminal: net


@dataclass
class Row:
    devices: list      # Device or None for an empty slot
    gates: str = "up"  # side of the gate contacts


@dataclass
class Pin:
    net: str
    x: int
    width: int
    below: bool        # the terminal lies below the channel


@dataclass
class Channel:
    pins: list = field(default_factory=list)
    lanes: dict = field(default_factory=dict)    # net: lane x
    supply: str = None                           # ring net routed along an inner channel
    tracks: dict = field(default_factory=dict)   # net: track index
    count: int = 0
    y: int = 0                                   # centre of track 0


def mos(name, device, net_d, net_g, net_s, w, l, gates="up", fingers=1):
    """A transistor of w in all, with its gate contacts on the given side.

    Below l = 0.26 um the generator alternates the gate contacts of a
    multi-finger device between its two sides, so more fingers need a longer gate.
    """
    if fingers > 1 and l < MULTI_FINGER_L:
        raise RowsError(f"{name}: {fingers} fingers need l of {MULTI_FINGER_L} um or more, not {l}")
    options = {} if gates == "up" else {"topc": 0, "botc": 1}
    part = leaf(device, w=round(w / fingers, 3), l=l, nf=fingers, **options)
    kind = "p" if device.startswith("pfet") else "n"
    nets = {}
    for terminal in part.terminals:
        nets[terminal] = {"S": net_s, "D": net_d, "G": net_g}[terminal[0]]
    return Device(name, kind, part, nets)


def resistor(name, device, net_bottom, net_top, w, l, kind="n"):
    """A one-bar resistor; kind is the ring it shares with its row."""
    return Device(name, kind, leaf(device, w=w, l=l, nx=1), {"A0": net_bottom, "B0": net_top})


def _side(device, terminal, gates):
    """Whether a terminal leaves its device upwards."""
    if terminal.startswith("G"):
        return gates == "up"
    if terminal.startswith("B"):
        return True
    if terminal.startswith("A"):
        return False
    return gates != "up"


def _kind(row):
    kinds = {device.kind for device in row.devices if device is not None}
    if len(kinds) != 1:
        raise RowsError(f"a row must hold one kind of device, not {sorted(kinds)}")
    return kinds.pop()


def check_groups(groups):
    for group in groups:
        if len(group) not in (1, 2):
            raise RowsError("a ring holds one row or two")
        kinds = {_kind(row) for row in group}
        if len(kinds) != 1:
            raise RowsError("the rows of one ring must hold one kind of device")
        if len(group) == 2 and (group[0].gates, group[1].gates) != ("down", "up"):
            raise RowsError("two rows in one ring face each other with their sources and drains")


def draw_rows(design, grid, groups, ports=None, origin=(0, 0), prefix="rw"):
    """Device rows in guard rings, routed in channels between the rows.

    groups lists the rings from the bottom up, each one row or two (the lower
    with its gates down). ports maps a net to the edge ("top" or "bottom")
    where its trunk leaves the cell. Returns the label boxes of the ports and
    of the supplies, the rings and the outline.
    """
    ports = dict(ports or {})
    check_groups(groups)
    kinds = [RING[_kind(group[0])] for group in groups]
    x0, y0 = origin

    # columns as wide as their widest leaf, a lane between each two
    slots = max(len(row.devices) for group in groups for row in group)
    widths = [0] * slots
    for group in groups:
        for row in group:
            for slot, device in enumerate(row.devices):
                if device is not None:
                    widths[slot] = max(widths[slot], device.part.bbox[1][0])
    if not all(widths):
        raise RowsError("every column must hold a device in some row")
    edges = [x0]
    for width in widths:
        edges.append(edges[-1] + sky130a.snap(width + LANE))

    # channels: one below each ring, one inside a ring of two rows, one on top
    channels, below = [], []
    for group in groups:
        channels.append(Channel())
        below.append(len(channels) - 1)
        if len(group) == 2:
            channels.append(Channel())
    channels.append(Channel())
    index = 0
    row_channels = []
    for group in groups:
        if len(group) == 1:
            row_channels.append([(index, index + 1)])
            index += 1
        else:
            row_channels.append([(index, index + 1), (index + 1, index + 2)])
            index += 2
    inner = {row_channels[g][0][1]: g for g, group in enumerate(groups) if len(group) == 2}
    for channel, group in inner.items():
        channels[channel].supply = SUPPLY[kinds[group]]

    # x of every leaf and its terminals' pins; a supply that crosses its own ring lands on it
    placed = []
    for g, group in enumerate(groups):
        for r, row in enumerate(group):
            low, high = row_channels[g][r]
            for slot, device in enumerate(row.devices):
                if device is None:
                    continue
                left = edges[slot] + sky130a.snap((edges[slot + 1] - edges[slot] - device.part.bbox[1][0]) / 2)
                placed.append((g, r, device, left))
                for terminal, net in device.nets.items():
                    box = device.part.terminals[terminal][0]
                    x = left + (box[0][0] + box[1][0]) // 2
                    up = _side(device, terminal, row.gates)
                    channel = high if up else low
                    outer = channel not in inner
                    if net == SUPPLY[kinds[g]] and outer:
                        continue
                    if net in SUPPLY.values() and channel not in inner:
                        raise RowsError(f"{device.name} {terminal} reaches {net} outside its own ring")
                    channels[channel].pins.append(Pin(net, x, box[1][0] - box[0][0], up))
    for channel in channels:
        for pin in channel.pins:
            if pin.net in SUPPLY.values() and pin.net != channel.supply:
                raise RowsError(f"{pin.net} at x {pin.x} reaches a ring of the other supply")

    # trunks: nets in more than one channel, or leaving the cell
    spans = {}
    for number, channel in enumerate(channels):
        for pin in channel.pins:
            if pin.net != channel.supply:
                spans.setdefault(pin.net, set()).add(number)
    for net in ports:
        if net not in spans:
            raise RowsError(f"port {net} has no terminal in the rows")
    trunks = {net: sorted(found) for net, found in spans.items() if len(found) > 1 or net in ports}
    lanes = _lanes(trunks, channels, ports, edges)
    for net, x in lanes.items():
        for number in trunks[net]:
            channels[number].lanes[net] = x

    for number, channel in enumerate(channels):
        _assign(channel, number)

    # heights, bottom up: tracks of an outer channel lie between the rings
    def tracks_height(channel):
        return max(channel.count - 1, 0) * TRACK

    ring_boxes, row_y = [], {}
    outer_top = y0
    for g, group in enumerate(groups):
        channel = channels[below[g]]
        if channel.count:
            channel.y = outer_top + (RING_MARGIN if g else 0)
            ring_bottom = channel.y + tracks_height(channel) + RING_MARGIN
        else:
            ring_bottom = outer_top + (GROUP_GAP if g else 0)
        bottom = ring_bottom + _expansion(kinds[g])
        heights = [max(device.part.bbox[1][1] for device in row.devices if device is not None) for row in group]
        row_y[(g, 0)] = bottom
        top = bottom + heights[0]
        if len(group) == 2:
            channel = channels[row_channels[g][0][1]]
            channel.y = top + MARGIN
            row_y[(g, 1)] = channel.y + tracks_height(channel) + MARGIN
            top = row_y[(g, 1)] + heights[1]
        ring_boxes.append([[edges[0] + LANE // 2, bottom], [edges[-1] - LANE // 2, top]])
        outer_top = top + _expansion(kinds[g])
    channel = channels[-1]
    channel.y = outer_top + RING_MARGIN
    top_edge = channel.y + tracks_height(channel) if channel.count else outer_top

    # leaves, then the rings (li1 only, so that met1 crosses them)
    instances = {}
    for g, r, device, left in placed:
        instances[device.name] = draw.place(design, grid, device.part, f"{prefix}_{device.name}",
                                            (left, row_y[(g, r)]))
    rings = []
    for g, box in enumerate(ring_boxes):
        rings.append(guard_ring.ring(design, box, kinds[g], SUPPLY[kinds[g]],
                                     guard_ring.CLEARANCE + (guard_ring.NWELL_ENCLOSURE if kinds[g] == "n" else 0),
                                     label=False, metal=False))

    # terminals to their tracks, supplies onto their ring
    for g, r, device, left in placed:
        row = groups[g][r]
        low, high = row_channels[g][r]
        for terminal, net in device.nets.items():
            (box,) = draw.terminal(instances[device.name], device.part, terminal)
            x = int((box[0][0] + box[1][0]) // 2)
            up = _side(device, terminal, row.gates)
            number = high if up else low
            channel = channels[number]
            start = box[1][1] if up else box[0][1]
            if net == SUPPLY[kinds[g]] and number not in inner:
                ring = rings[g]
                end = _ring_line(ring, "top" if up else "bottom")
                draw.vwire(design, "met1", x, start - (1 if up else -1) * 100, end, width=sky130a.WIRE["met1"]["width"])
                draw.via(design, "mcon", x, end, "y", "y")
                continue
            end = channel.y + channel.tracks[net] * TRACK
            draw.vwire(design, "met1", x, start - (1 if up else -1) * 100, end, width=sky130a.WIRE["met1"]["width"])
            draw.via(design, "via1", x, end, "y", "x")

    # tracks
    for number, channel in enumerate(channels):
        for net, track in channel.tracks.items():
            y = channel.y + track * TRACK
            xs = [pin.x for pin in channel.pins if pin.net == net]
            if net in channel.lanes:
                xs.append(channel.lanes[net])
            if net == channel.supply:
                ring = rings[inner[number]]
                xs = [_ring_line(ring, "left"), _ring_line(ring, "right")]
                for x in xs:
                    draw.via(design, "mcon", x, y, "y", "y")
                    draw.via(design, "via1", x, y, "y", "x")
            draw.hwire(design, "met2", min(xs), max(xs), y, width=TRACK_WIDTH)

    # trunks
    extent_bottom, extent_top = y0 - EDGE, top_edge + EDGE
    boxes, trunk_boxes = {}, {}
    half = sky130a.WIRE["met3"]["width"] // 2
    for net, x in lanes.items():
        ys = [channels[number].y + channels[number].tracks[net] * TRACK for number in trunks[net]]
        for y in ys:
            draw.via(design, "via1", x, y, "y", "x")
            draw.via(design, "via2", x, y, "x", "y")
        if ports.get(net) == "top":
            ys.append(extent_top)
        elif ports.get(net) == "bottom":
            ys.append(extent_bottom)
        draw.vwire(design, "met3", x, min(ys), max(ys))
        trunk_boxes[net] = [[x - half, min(ys)], [x + half, max(ys)]]
        if net in ports:
            end = extent_top if ports[net] == "top" else extent_bottom
            boxes[net] = [[x - half, end - 600], [x + half, end]] if ports[net] == "top" else \
                [[x - half, end], [x + half, end + 600]]

    # supply trunks on the rings' sides, vss on the left and vdd on the right, each
    # joined to its rings at an inner channel's supply track or halfway up the ring
    for kind, side in (("p", "left"), ("n", "right")):
        members = [g for g in range(len(groups)) if kinds[g] == kind]
        if not members:
            continue
        x = _ring_line(rings[members[0]], side)
        for g in members:
            y = (ring_boxes[g][0][1] + ring_boxes[g][1][1]) // 2
            if len(groups[g]) == 2:
                channel = channels[row_channels[g][0][1]]
                y = channel.y + channel.tracks[channel.supply] * TRACK if channel.supply in channel.tracks else y
            draw.via(design, "mcon", x, y, "y", "y")
            draw.via(design, "via1", x, y, "y", "x")
            draw.via(design, "via2", x, y, "x", "y")
        draw.vwire(design, "met3", x, extent_bottom, extent_top)
        boxes[SUPPLY[kind]] = [[x - half, extent_top - 600], [x + half, extent_top]]

    return {"ports": boxes, "rings": rings, "edges": edges, "tracks": [channel.tracks for channel in channels],
            "bottom": extent_bottom, "top": extent_top, "lanes": lanes, "trunks": trunk_boxes}


def _expansion(kind):
    """From a ring's enclosed box to its outer edge, well included."""
    clearance = guard_ring.CLEARANCE + guard_ring.TAP_WIDTH
    if kind == "n":
        clearance += 2 * guard_ring.NWELL_ENCLOSURE
    return clearance


def _ring_line(ring, side):
    """The centre line of a ring side's li1."""
    (x0, y0), (x1, y1) = ring
    offset = guard_ring.LI_OFFSET + guard_ring.LI_WIDTH // 2
    return {"left": x0 + offset, "right": x1 - offset, "bottom": y0 + offset, "top": y1 - offset}[side]


def _lanes(trunks, channels, ports, edges):
    """A lane beside a column boundary for each trunk, near its pins, no two trunks sharing a lane where their spans meet."""
    taken = {edge + side * TRUNK: [] for edge in edges[1:-1] for side in (-1, 1)}
    chosen = {}
    order = sorted(trunks, key=lambda net: (-(trunks[net][-1] - trunks[net][0]), net))
    for net in order:
        low, high = trunks[net][0], trunks[net][-1]
        if ports.get(net) == "top":
            high = len(channels)
        elif ports.get(net) == "bottom":
            low = -1
        xs = [pin.x for number in trunks[net] for pin in channels[number].pins if pin.net == net]
        centre = np.mean(xs)
        for lane in sorted(taken, key=lambda lane: (abs(lane - centre), lane)):
            if all(high < a or low > b for a, b in taken[lane]):
                taken[lane].append((low, high))
                chosen[net] = lane
                break
        else:
            raise RowsError(f"no free lane for the trunk of {net}")
    return chosen


def _assign(channel, number):
    """Tracks of a channel by the left-edge rule, under the columns' above-below order."""
    nets = {}
    for pin in channel.pins:
        nets.setdefault(pin.net, []).append(pin.x)
    for net, x in channel.lanes.items():
        nets.setdefault(net, []).append(x)
    if not nets:
        return
    spans = {net: (min(xs) - PAD, max(xs) + PAD) for net, xs in nets.items()}
    if channel.supply in spans:
        spans[channel.supply] = (-np.inf, np.inf)

    # a column from below must end under a nearby column from above
    after = {net: set() for net in nets}
    for lower in channel.pins:
        for upper in channel.pins:
            if not lower.below or upper.below or lower.net == upper.net:
                continue
            reach = (max(lower.width, 260) + max(upper.width, 260)) // 2 + sky130a.WIRE["met1"]["space"]
            if abs(lower.x - upper.x) < reach:
                after[upper.net].add(lower.net)

    tracks = {}
    level = 0
    remaining = [net for net in nets if net not in tracks]
    while remaining:
        ready = [net for net in remaining if not (after[net] - set(tracks))]
        if not ready:
            raise RowsError(f"channel {number}: the columns of {sorted(remaining)} block each other; "
                            f"reorder the devices")
        end = None
        placed = []
        for net in sorted(ready, key=lambda net: spans[net][0]):
            if end is None or spans[net][0] > end + sky130a.WIRE["met2"]["space"]:
                placed.append(net)
                end = spans[net][1]
        for net in placed:
            tracks[net] = level
        remaining = [net for net in remaining if net not in tracks]
        level += 1
    channel.tracks = tracks
    channel.count = level
