from javor import draw, placers
from javor.leaf import leaf
from javor.primitives import current_cell, guard_ring
from javor.primitives.current_cell import TAP_ROW_GAP, tap_strip
from javor.primitives.routing import Tracks
from javor.tech import sky130a

DUMMY = "dummy"


def drain_net(name):
    return f"drain_{name}"


def source_net(name):
    return f"source_{name}"


def devices(sizes, bars):
    """The source segment and a row of degeneration bars, one generator call for the row."""
    source, degeneration = sizes["source"], sizes["degeneration"]
    if source.get("nf", 1) != 1:
        raise ValueError("the array is drawn for one-finger source segments")
    return {
        "source": leaf(source["device"], w=source["w"], l=source["l"], nf=1),
        "degeneration": leaf(degeneration["device"], w=degeneration["w"], l=degeneration["l"], nx=bars),
    }


def _names(pattern, line):
    names = []
    for item in [name for row in pattern for name in row] + list(line):
        if item != DUMMY and item not in names:
            names.append(item)
    return names


def geometry(parts, pattern, line):
    """Where the rows go, from the lower-left corner of the resistor row (nm)."""
    source, resistor = parts["source"], parts["degeneration"]
    if len(line) != len([name for name in resistor.terminals if name.startswith("B")]):
        raise ValueError(f"the resistor row has {len(line)} places but the leaf {resistor.name} "
                         f"has a different number of bars")
    rows, columns = len(pattern), len(pattern[0])
    slot_width, slot_height = placers.slot([source])
    array_width = columns * slot_width
    resistor_width, resistor_height = resistor.bbox[1]
    width = max(array_width, resistor_width)
    leaf_x = sky130a.snap((slot_width - source.bbox[1][0]) / 2)
    leaf_y = sky130a.snap((slot_height - source.bbox[1][1]) / 2)
    array_x = sky130a.snap((width - array_width) / 2)
    array_y = resistor_height + TAP_ROW_GAP - leaf_y
    return {
        "rows": rows, "columns": columns, "slot": (slot_width, slot_height), "leaf": (leaf_x, leaf_y),
        "array": (array_x, array_y), "resistors": (sky130a.snap((width - resistor_width) / 2), 0),
        "width": width, "top": array_y + rows * slot_height - leaf_y,
    }


def line_places(geometry_, taken, count):
    """x of the met3 lines that no caller has placed: outwards from the array's middle, clear of the others."""
    pitch = sky130a.PITCH["met3"]
    array_x, _ = geometry_["array"]
    slot_width, _ = geometry_["slot"]
    columns = geometry_["columns"]
    low, high = array_x + slot_width // 2, array_x + (columns - 1) * slot_width + slot_width // 2
    middle = sky130a.snap((low + high) / 2)
    places, step = [], 0
    while len(places) < count:
        for x in ([middle] if step == 0 else [middle - step * pitch, middle + step * pitch]):
            if low <= x <= high and all(abs(x - other) >= pitch for other in list(taken) + places):
                places.append(x)
        step += 1
        if middle - step * pitch < low and middle + step * pitch > high:
            raise ValueError(f"no room for {count} met3 lines over the array")
    return places[:count]


def draw_array(design, grid, parts, pattern, line, origin=(0, 0), gate="vb", drain_x=None, prefix="ma"):
    """Source segments on a common-centroid pattern over an interdigitated row of their resistors.

    Each device's drains are joined on one met3 line, its sources on another that
    runs down to its resistor bars, every gate on a third (gate). Dummies have gate,
    source and drain on a vss track of their row. drain_x places chosen drain lines.
    Returns the met3 lines {net: (x, bottom, top)}, the vss tracks, the tap strips,
    the resistor rail, the rows' extent and the top of the array's last row.
    """
    source, resistor = parts["source"], parts["degeneration"]
    shape = geometry(parts, pattern, line)
    names = _names(pattern, line)
    ox, oy = origin
    slot_width, slot_height = shape["slot"]
    leaf_x, leaf_y = shape["leaf"]
    array_x, array_y = shape["array"]
    resistor_x, resistor_y = shape["resistors"]
    array_x, array_y = ox + array_x, oy + array_y
    resistor_x, resistor_y = ox + resistor_x, oy + resistor_y
    pitch = sky130a.PITCH["met2"]

    def corner(row, column):
        return array_x + column * slot_width + leaf_x, array_y + row * slot_height + leaf_y

    def centre(terminal, row, column):
        x, y = corner(row, column)
        cx, cy = draw.centre(source.terminals[terminal][0])
        return x + cx, y + cy

    # sources
    for row, items in enumerate(pattern):
        for column, name in enumerate(items):
            draw.place(design, grid, source, f"{prefix}m{row}_{column}", corner(row, column))

    # row tracks below the gate contacts: vss, then the drains, then the sources
    nets = ["vss"] + [drain_net(name) for name in names] + [source_net(name) for name in names]
    stripe_top = source.terminals["S0"][0][1][1]
    rows = []
    for row in range(len(pattern)):
        gate_y = centre("G0", row, 0)[1]
        tracks = {gate: gate_y}
        tracks.update({net: gate_y - (index + 1) * pitch for index, net in enumerate(nets)})
        if min(tracks.values()) - pitch // 2 < corner(row, 0)[1] + source.terminals["S0"][0][0][1]:
            raise ValueError(f"the source stripes are too short for {len(tracks)} met2 tracks")
        rows.append(tracks)

    xs = set()
    for row, items in enumerate(pattern):
        for column in range(len(items)):
            for terminal in ("S0", "D0", "G0"):
                xs.add(centre(terminal, row, column)[0])
    ys = [y for tracks in rows for y in tracks.values()]
    track_grid = Tracks("met1", "met2", "via1", xs, ys)

    used = [dict() for _ in pattern]
    for row, items in enumerate(pattern):
        for column, name in enumerate(items):
            (sx, _), (dx, _), (gx, _) = (centre(terminal, row, column) for terminal in ("S0", "D0", "G0"))
            if name == DUMMY:
                # gate, source and drain joined over the top of the device, then to vss
                x, y = corner(row, column)
                (s0, _), (_, _) = source.terminals["S0"][0]
                (_, _), (d1, _) = source.terminals["D0"][0]
                (_, _), (_, g1) = source.terminals["G0"][0]
                draw.rect(design, "met1", [[x + s0, y + stripe_top - 300], [x + d1, y + g1]])
                placed = [("vss", sx)]
            else:
                placed = [(gate, gx), (drain_net(name), dx), (source_net(name), sx)]
            for net, x in placed:
                track_grid.via(design, x, rows[row][net])
                used[row][net] = True

    left = centre("S0", 0, 0)[0]
    right = centre("D0", 0, len(pattern[0]) - 1)[0]
    vss_tracks = []
    for row, tracks in enumerate(rows):
        for net, y in tracks.items():
            if used[row].get(net):
                track_grid.hwire(design, left, right, y)
                if net == "vss":
                    vss_tracks.append((left, right, y))

    # resistor row: every bar's top on its device's track, the bottoms on one rail
    bars = [draw.centre(resistor.terminals[f"B{index}"][0]) for index in range(len(line))]
    draw.place(design, grid, resistor, f"{prefix}r", (resistor_x, resistor_y))
    head = resistor.terminals["B0"][0]
    head_nets = ["vss"] + [source_net(name) for name in names if name in line]
    pad = sky130a.via_pad("via1", "bottom", "y")[1] // 2
    head_tracks = {net: resistor_y + head[0][1] + pad + index * pitch for index, net in enumerate(head_nets)}
    if max(head_tracks.values()) + pad > resistor_y + head[1][1]:
        raise ValueError(f"the resistor heads are too short for {len(head_tracks)} met2 tracks")

    # met3 lines: the gate, each device's drains, each device's sources
    drain_x = dict(drain_x or {})
    unknown = sorted(set(drain_x) - set(names))
    if unknown:
        raise ValueError(f"drain lines asked for devices not in the array: {unknown}")
    free = [gate] + [drain_net(name) for name in names if name not in drain_x] + [source_net(name) for name in names]
    places = line_places(shape, drain_x.values(), len(free))
    line_x = {drain_net(name): x for name, x in drain_x.items()}
    line_x.update(zip(free, places))

    head_xs = [resistor_x + x for x, _ in bars]
    bar_grid = Tracks("met1", "met2", "via1", head_xs, head_tracks.values())
    for index, name in enumerate(line):
        net = "vss" if name == DUMMY else source_net(name)
        bar_grid.via(design, head_xs[index], head_tracks[net])
    resistor_vss = None
    for net, y in head_tracks.items():
        span = [head_xs[0], head_xs[-1]] + ([line_x[net]] if net in line_x else [])
        x0, x1 = min(span), max(span)
        if x0 < head_xs[0] or x1 > head_xs[-1]:
            bar_grid = Tracks("met1", "met2", "via1", bar_grid.xs + [x0, x1], bar_grid.ys)
        bar_grid.hwire(design, x0, x1, y)
        if net == "vss":
            resistor_vss = (x0, x1, y)

    bottoms = [resistor.terminals[f"A{index}"][0] for index in range(len(line))]
    rail = [[resistor_x + bottoms[0][0][0], resistor_y + bottoms[0][0][1]],
            [resistor_x + bottoms[-1][1][0], resistor_y + bottoms[-1][1][1]]]
    draw.rect(design, "met1", rail)

    # met3 lines with a via2 on each row track of their net
    line_ys = {net: [tracks[net] for row, tracks in enumerate(rows) if used[row].get(net)] for net in line_x}
    for net in line_x:
        if net in head_tracks:
            line_ys[net].append(head_tracks[net])
    all_ys = sorted({y for ys_ in line_ys.values() for y in ys_})
    line_grid = Tracks("met3", "met2", "via2", line_x.values(), all_ys, via_along=("x", "y"))
    lines = {}
    for net, x in line_x.items():
        if not line_ys[net]:
            raise ValueError(f"{net} has no track to land on")
        for y in line_ys[net]:
            line_grid.via(design, x, y)
        bottom, top = min(line_ys[net]), max(line_ys[net])

        # a line on one track only is run on to the next track, for met3's minimum area
        if bottom == top:
            top = min((y for y in all_ys if y > bottom), default=None)
            if top is None:
                top, bottom = bottom, max(y for y in all_ys if y < bottom)
        line_grid.vwire(design, x, bottom, top)
        lines[net] = (x, bottom, top)

    # tap strips under the array and between its rows
    extent = (min(array_x, resistor_x), max(array_x + len(pattern[0]) * slot_width,
                                              resistor_x + resistor.bbox[1][0]))
    strip_ys = [resistor_y + resistor.bbox[1][1] + TAP_ROW_GAP // 2]
    strip_ys += [array_y + row * slot_height for row in range(1, len(pattern))]
    strips = [tap_strip(design, extent[0], extent[1], y) for y in strip_ys]

    return {"lines": lines, "vss_tracks": vss_tracks + [resistor_vss], "strips": strips, "rail": rail,
            "extent": extent, "top": oy + shape["top"]}


def tie_to_ring(design, anchors, ring):
    """Join the rail, the tap strips and the vss tracks to the ring on both sides."""
    current_cell.tie_to_ring(design, {"vss": ("met1", anchors["rail"]), "strips": anchors["strips"]}, ring)

    # vss tracks run on over the ring's met1, with a via1 on each side
    (gx0, _), (gx1, _) = ring
    ring_x = [gx0 + guard_ring.MET1_OFFSET + guard_ring.MET1_WIDTH // 2,
              gx1 - guard_ring.MET1_OFFSET - guard_ring.MET1_WIDTH // 2]
    for _, _, y in anchors["vss_tracks"]:
        draw.hwire(design, "met2", ring_x[0], ring_x[1], y)
        for x in ring_x:
            draw.via(design, "via1", x, y)
