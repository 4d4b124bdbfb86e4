import argparse
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from laygo2.object.database import Design

from javor import magic, netlist, placers
from javor.primitives import current_cell, draw, guard_ring, mirror_array, rows, switch_pair
from javor.primitives.mirror_array import drain_net, source_net
from javor.primitives.routing import Tracks
from javor.tech import sky130a

BLOCK = Path(__file__).resolve().parent
UNITS = ("unit1", "unit2", "unit3")

# Three rows of eleven make the array about as wide as the resistor row. The
# placer's own choice (five by seven) would leave the resistor row 14 um wider
# than the array and the core 35 um taller.
CORE_ROWS = 3

# wires drawn off the routing grids, for build/report/CELL.txt
OFF_GRID = {
    "switch_pair": ["switch pair straps and gate bars (switch_pair.draw_pair)"],
    "current_cell": ["segment straps, cascode straps and risers (current_cell.draw_cell)",
                     "resistor rail, tap strips and their ties to the ring"],
    "dac_core": ["dummy ties: met1 over each dummy's gate, source and drain",
                 "resistor rail, tap strips and their ties to the ring",
                 "vss tracks from the array's last stripes to the ring, and their vias on the ring",
                 "cascode straps, com straps and switch pair straps (current_cell.draw_cascode, "
                 "switch_pair.draw_pair)"],
    "dac_retimer": ["terminal columns, channel tracks, trunks and ring contacts (rows.draw_rows)"],
    "dac_clock": ["clock branches on met2 and met3 (draw_clock)"],
    "dac_retiming": ["terminal columns, channel tracks, trunks and ring contacts (rows.draw_rows)",
                     "clock branches on met2 and met3 (draw_clock)", "supply buses and port extensions"],
    "dac_bias": ["terminal columns, channel tracks, trunks and ring contacts (rows.draw_rows)"],
}


def read_sizes():
    return netlist.read_sizes(BLOCK)


def core_counts(sizes):
    return {**{unit: sizes["segments"] for unit in UNITS}, "replica": 1}


def core_pattern(sizes):
    return placers.common_centroid(core_counts(sizes), rows=CORE_ROWS)


def core_line(sizes):
    return placers.interdigitated(core_counts(sizes), dummies=1)[0]


def core_parts(sizes):
    return mirror_array.devices(sizes, len(core_line(sizes)))


def dac_core(sizes, name="dac_core"):
    """Three units and the replica on one common-centroid array; each unit's cascode and switch pair above it."""
    design = Design(name=name, libname="javor")
    grid = sky130a.placement_grid()
    pattern = core_pattern(sizes)
    line = core_line(sizes)
    parts = core_parts(sizes)
    cascode = current_cell.devices(sizes)["cascode"]

    # one column a unit over the array, its cascode's drain stripe over the unit's drain line
    shape = mirror_array.geometry(parts, pattern, line)
    array_x, _ = shape["array"]
    slot_width, _ = shape["slot"]
    array_width = shape["columns"] * slot_width
    middle = array_x + array_width // 2
    drain_stripe = draw.centre(cascode.terminals["D0"][0])[0]
    columns = {unit: sky130a.snap(middle + (index - 1) * array_width / 3) for index, unit in enumerate(UNITS)}

    anchors = mirror_array.draw_array(design, grid, parts, pattern, line, drain_x=columns)
    lines = anchors["lines"]

    # a tap strip under the cascodes, which lie too far from the array's strips and the ring
    cascode_y = anchors["top"] + current_cell.ROW_GAP
    anchors["strips"].append(current_cell.tap_strip(design, *anchors["extent"],
                                                    anchors["top"] + current_cell.ROW_GAP // 2))

    pairs, gates = {}, []
    for index, unit in enumerate(UNITS, 1):
        x = columns[unit]
        top = current_cell.draw_cascode(design, grid, cascode, (x - drain_stripe, cascode_y), prefix=f"cas{index}")

        # unit's drain line up onto the cascode's source strap
        line_x, bottom, _ = lines[drain_net(unit)]
        riser = Tracks("met3", "met2", "via2", [line_x], [bottom, top["source_y"]], via_along=("x", "y"))
        riser.vwire(design, line_x, bottom, top["source_y"])
        riser.via(design, line_x, top["source_y"])

        # Switch pair beside the cascode, its com via level with the cascode's
        # drain strap, so that one met2 strap joins them.
        stripe_bottom, stripe_top = switch_pair.source_span(sizes["switch"])
        com_y = top["drain_y"]
        origin = (top["right"] + placers.GAP_X,
                  sky130a.snap(com_y - stripe_bottom - (stripe_top - stripe_bottom) / 3))
        pair = switch_pair.draw_pair(design, grid, sizes["switch"], origin=origin, prefix=f"sw{index}", com_y=com_y)
        com_x = draw.centre(pair["com"][1])[0]
        strap = draw.hwire(design, "met2", top["out"][0][0] + 100, com_x, com_y, width=200)
        draw.label(design, f"com{index}", "met2", strap)
        pairs[unit] = pair
        gates.append(top["vcas"])
        draw.label(design, f"swp{index}", *pair["swp"])
        draw.label(design, f"swn{index}", *pair["swn"])
        draw.label(design, f"cs{index}", "met3", _line_box(lines[drain_net(unit)]))
        draw.label(design, f"s{index}", "met3", _line_box(lines[source_net(unit)]))

    # vcas on met2 across the cascodes' gate bars, over the switch pairs
    points = [draw.centre(bar) for bar in gates]
    gate_y = points[0][1]
    bus = Tracks("met1", "met2", "via1", [x for x, _ in points], [gate_y], via_along=("x", "x"))
    for x, _ in points:
        bus.via(design, x, gate_y)
    vcas = bus.hwire(design, points[0][0], points[-1][0], gate_y)
    draw.label(design, "vcas", "met2", Tracks.box(vcas))

    # outp and outn: a met3 riser from each strap to a met2 bus over the switches
    switch_top = max(box[1][1] for pair in pairs.values() for _, box in pair.values())
    bus_y = {"outp": sky130a.snap(switch_top + 500), "outn": sky130a.snap(switch_top + 500) + sky130a.PITCH["met2"]}
    risers = {net: [draw.centre(pair[net][1]) for pair in pairs.values()] for net in bus_y}
    xs = [x for net in risers for x, _ in risers[net]]
    ys = [y for net in risers for _, y in risers[net]] + list(bus_y.values())
    outputs = Tracks("met3", "met2", "via2", xs, ys, via_along=("x", "y"))
    for net, points in risers.items():
        for x, y in points:
            outputs.via(design, x, y)
            outputs.vwire(design, x, y, bus_y[net])
            outputs.via(design, x, bus_y[net])
        bus = outputs.hwire(design, min(x for x, _ in points), max(x for x, _ in points), bus_y[net])
        draw.label(design, net, "met2", Tracks.box(bus))

    draw.label(design, "vb", "met3", _line_box(lines["vb"]))
    draw.label(design, "rep", "met3", _line_box(lines[drain_net("replica")]))
    ring = guard_ring.p_ring(design, design.bbox)
    mirror_array.tie_to_ring(design, anchors, ring)
    return design


def _line_box(line):
    x, bottom, top = line
    half = sky130a.WIRE["met3"]["width"] // 2
    return [[x - half, bottom], [x + half, top]]


# The retimer's rows from the bottom up, each in a ring of its own: drivers
# and keepers nearest the switches, then the hold stage's pulls with the
# NMOS-precharged latch, the PMOS-precharged latch with the clock inverter,
# and the master at the top. Every n row faces the p row above it across
# their sources and drains.
RETIMER_ROWS = [
    ("down", ["xdriver_p_n", None, "xkeep_p_n", "xkeep_n_n", None, "xdriver_n_n"]),
    ("up", ["xdriver_p_p0", "xdriver_p_p1", "xkeep_p_p", "xkeep_n_p", "xdriver_n_p0", "xdriver_n_p1"]),
    ("down", ["xhold_p_down", "xnlatch_pre_a", "xnlatch_keep_a", "xnlatch_keep_b", "xnlatch_pre_b", "xhold_n_down"]),
    ("up", ["xhold_p_up", "xnlatch_in_a", "xnlatch_tail", "xnlatch_in_b", None, "xhold_n_up"]),
    ("down", ["xplatch_cross_a", "xplatch_in_b", "xplatch_tail", "xplatch_in_a", "xplatch_cross_b", "xclock_n"]),
    ("up", ["xplatch_pre_a", "xplatch_keep_a", None, "xplatch_keep_b", "xplatch_pre_b", "xclock_p"]),
    ("down", ["xmaster_inv_n", "xmaster_n_clock", "xfeedback_n_data", None, "xfeedback_n_clock", "xmaster_n_data"]),
    ("up", ["xmaster_inv_p", "xmaster_p_clock", "xfeedback_p_data", None, "xfeedback_p_clock", "xmaster_p_data"]),
]
RETIMER_PORTS = {"swp": "bottom", "swn": "bottom", "ckb": "top", "t": "top"}


def _devices(cell, sizes):
    _, elements = netlist.subcircuit(netlist.render(BLOCK, cell, sizes), cell)
    return {element.name: element for element in elements}


def _mos(element, gates, fingers=1):
    drain, gate, source, _ = element.nodes
    device = element.model.removeprefix("sky130_fd_pr__")
    return rows.mos(element.name, device, drain, gate, source, element.values["w"], element.values["l"], gates=gates,
                    fingers=fingers)


def retimer_groups(sizes):
    """The retimer's devices, read from its schematic, in the rows of RETIMER_ROWS."""
    found = _devices("dac_retimer", sizes)
    listed = [name for _, names in RETIMER_ROWS for name in names if name]
    missing = sorted(set(found) - set(listed)) + sorted(set(listed) - set(found))
    if missing:
        raise ValueError(f"the retimer's rows and its schematic differ in {missing}")
    return [[rows.Row([_mos(found[name], gates) if name else None for name in names], gates)]
            for gates, names in RETIMER_ROWS]


def leaf_groups(sizes, leaf):
    """One leaf inverter of the clock tree: its nfets in a row under its pfets, gates facing."""
    found = _devices("dac_clock", sizes)
    nfets = sorted(name for name in found if name.startswith(f"xleaf{leaf}_n"))
    pfets = sorted(name for name in found if name.startswith(f"xleaf{leaf}_p"))
    if not nfets or len(nfets) != len(pfets):
        raise ValueError(f"leaf inverter {leaf} of dac_clock has {len(nfets)} nfets and {len(pfets)} pfets")
    return [[rows.Row([_mos(found[name], "up") for name in nfets], "up")],
            [rows.Row([_mos(found[name], "down") for name in pfets], "down")]]


# The bias block's rows: its nfets and resistors in two rows of one P+ ring,
# facing each other across the ring's inner channel, and the PMOS mirror in an
# N+ ring above. A resistor is given with the net of its bottom contact, so
# that the shift's segments alternate and join on either side. Every column
# is as wide as its widest device in any row, so the mirror's pfets keep one
# finger: two fingers would halve their ring's height but widen two columns
# over the whole height of the block.
BIAS_ROWS = [
    [("down", ["xcopy", ("xcopy_degeneration", "vss"), "xcascode", ("xshift0", "vcas"), ("xshift1", "shift2")]),
     ("up", ["xlevel", ("xlevel_degeneration", "level_source"), "xlevel_cascode", ("xshift2", "shift2"),
             ("xshift3", "level")])],
    [("down", ["xmirror_in", None, "xmirror_out"])],
]
BIAS_PORTS = {"iref": "bottom", "vcas": "bottom", "rep": "bottom"}


def _resistor(element, bottom):
    first, second = element.nodes[:2]
    if bottom not in (first, second):
        raise ValueError(f"{element.name} has no node {bottom}")
    top = second if bottom == first else first
    width = float(element.model.rsplit("_", 1)[1].replace("p", "."))
    device = element.model.removeprefix("sky130_fd_pr__").rsplit("_", 1)[0]
    return rows.resistor(element.name, device, bottom, top, width, element.values["l"])


def bias_groups(sizes):
    """The bias block's devices, read from its schematic, in the rows of BIAS_ROWS."""
    found = _devices("dac_bias", sizes)
    listed = [item if isinstance(item, str) else item[0] for group in BIAS_ROWS for _, names in group
              for item in names if item]
    missing = sorted(set(found) - set(listed)) + sorted(set(listed) - set(found))
    if missing:
        raise ValueError(f"the bias block's rows and its schematic differ in {missing}")
    groups = []
    for group in BIAS_ROWS:
        group_rows = []
        for gates, items in group:
            parts = []
            for item in items:
                if item is None:
                    parts.append(None)
                elif isinstance(item, str):
                    parts.append(_mos(found[item], gates))
                elif isinstance(item[1], int):
                    parts.append(_mos(found[item[0]], gates, fingers=item[1]))
                else:
                    parts.append(_resistor(found[item[0]], item[1]))
            group_rows.append(rows.Row(parts, gates))
        groups.append(group_rows)
    return groups


def rows_cell(name, groups, ports):
    """A cell of device rows with its ports labelled on their trunks; returns it and its anchors."""
    design = Design(name=name, libname="javor")
    anchors = rows.draw_rows(design, sky130a.placement_grid(), groups, ports=ports)
    for net, box in anchors["ports"].items():
        draw.label(design, net, "met3", box)
    return design, anchors


def dac_bias(sizes, name="dac_bias"):
    return rows_cell(name, bias_groups(sizes), BIAS_PORTS)[0]


def dac_retimer(sizes, name="dac_retimer"):
    return rows_cell(name, retimer_groups(sizes), RETIMER_PORTS)[0]


def retimer_frame(sizes):
    """Width of one retimer, the x of its ckb and t trunks and the y of its edges, from its origin."""
    design, anchors = rows_cell("frame", retimer_groups(sizes), RETIMER_PORTS)
    (left, _), (right, _) = draw.extent(design)
    return {"width": right - left, "bottom": anchors["bottom"], "top": anchors["top"],
            "ports": {net: int(draw.centre(box)[0]) for net, box in anchors["ports"].items()}}


# Above the retimers, from their top edge: the vss and vdd buses, the leaf
# inverters (their lowest track), then the tree's levels over the inverters'
# top edge: the end of the middle branch, the bottom of its U, the branches to
# the outer inverters, and the top of the pin.
SUPPLY_BUSES = {"vss": 600, "vdd": 1060}
LEAF_ORIGIN = 1760
CLOCK_LEVELS = (400, 1300, 1760)
CLOCK_PIN = 2700
TREE_WIDTH = 330       # met3 as wide as a via2 pad, so that no notch opens between two pads


def retiming_places(frame):
    """x offsets of the three retimers, side by side with their outlines touching."""
    return [index * frame["width"] for index in range(3)]


def draw_clock(design, sizes, frame):
    """The leaf inverters over the retimers, and three branches of one length from the pin to them.

    The outer branches run a whole retimer pitch sideways; the middle one runs
    half a pitch out and back, in a U, so that all three cover the same length.
    """
    grid = sky130a.placement_grid()
    places = retiming_places(frame)
    base = frame["top"] + LEAF_ORIGIN
    half = sky130a.WIRE["met3"]["width"] // 2

    # leaf inverters, each output over its retimer's ckb trunk
    inputs, outputs, supplies, tops = [], [], {net: [] for net in SUPPLY_BUSES}, []
    for leaf, place in enumerate(places, 1):
        groups = leaf_groups(sizes, leaf)
        ports = {f"ck{leaf}": "bottom", "clk": "top"}
        probe = rows.draw_rows(Design(name="probe", libname="javor"), grid, groups, ports=ports)
        shift = place + frame["ports"]["ckb"] - int(draw.centre(probe["ports"][f"ck{leaf}"])[0])
        anchors = rows.draw_rows(design, grid, groups, ports=ports, origin=(shift, base), prefix=f"leaf{leaf}")
        inputs.append(int(draw.centre(anchors["ports"]["clk"])[0]))
        (x0, y0), (x1, _) = anchors["ports"][f"ck{leaf}"]
        outputs.append([[x0, y0], [x1, y0 + 600]])
        tops.append(anchors["top"])
        for net, depth in SUPPLY_BUSES.items():
            x = int(draw.centre(anchors["ports"][net])[0])
            y = frame["top"] + depth
            draw.vwire(design, "met3", x, y, anchors["bottom"])
            draw.via(design, "via2", x, y, "x", "y")
            supplies[net].append(x)

    # tree
    top = max(tops)
    end, bottom, branch = (top + level for level in CLOCK_LEVELS)
    middle = inputs[1]
    turn = sky130a.snap((inputs[0] + inputs[1]) / 2)
    for x, stub in zip(inputs, tops):
        if stub < top:
            draw.vwire(design, "met3", x, stub, top)
    draw.hwire(design, "met2", inputs[0], inputs[2], branch, width=rows.TRACK_WIDTH)
    for x in (inputs[0], inputs[2]):
        draw.via(design, "via2", x, branch, "x", "y")
        draw.vwire(design, "met3", x, top - 300, branch, width=TREE_WIDTH)
    draw.via(design, "via2", middle, branch, "x", "y")
    draw.vwire(design, "met3", middle, bottom, branch, width=TREE_WIDTH)
    for y in (bottom, end):
        draw.via(design, "via2", middle, y, "x", "y")
        draw.via(design, "via2", turn, y, "x", "y")
        draw.hwire(design, "met2", turn, middle, y, width=rows.TRACK_WIDTH)
    draw.vwire(design, "met3", turn, end, bottom, width=TREE_WIDTH)
    draw.vwire(design, "met3", middle, top - 300, end, width=TREE_WIDTH)
    pin_top = top + CLOCK_PIN
    draw.vwire(design, "met3", middle, branch, pin_top, width=TREE_WIDTH)
    return {"clk": [[middle - half, pin_top - 600], [middle + half, pin_top]], "top": pin_top,
            "outputs": outputs, "supplies": supplies,
            "lengths": [inputs[1] - inputs[0] + branch - top, inputs[2] - inputs[1] + branch - top,
                        2 * (middle - turn) + branch - top]}


def _buses(design, frame, supplies):
    for net, xs in supplies.items():
        bus = draw.hwire(design, "met2", min(xs), max(xs), frame["top"] + SUPPLY_BUSES[net], width=rows.TRACK_WIDTH)
        draw.label(design, net, "met2", bus)


def dac_clock(sizes, name="dac_clock"):
    design = Design(name=name, libname="javor")
    frame = retimer_frame(sizes)
    anchors = draw_clock(design, sizes, frame)
    draw.label(design, "clk", "met3", anchors["clk"])
    for leaf, box in enumerate(anchors["outputs"], 1):
        draw.label(design, f"ck{leaf}", "met3", box)
    _buses(design, frame, anchors["supplies"])
    return design


def dac_retiming(sizes, name="dac_retiming"):
    """The clock tree and three retimers side by side, as the latch row over dac_core."""
    design = Design(name=name, libname="javor")
    grid = sky130a.placement_grid()
    frame = retimer_frame(sizes)
    clock = draw_clock(design, sizes, frame)
    draw.label(design, "clk", "met3", clock["clk"])
    half = sky130a.WIRE["met3"]["width"] // 2
    supplies = clock["supplies"]
    for index, place in enumerate(retiming_places(frame), 1):
        anchors = rows.draw_rows(design, grid, retimer_groups(sizes), ports=RETIMER_PORTS, origin=(place, 0),
                                 prefix=f"rt{index}")

        # leaf output down to ckb, t up to the row's top edge, the gates out at the bottom
        (_, leaf_bottom), _ = clock["outputs"][index - 1]
        x = place + frame["ports"]["ckb"]
        draw.vwire(design, "met3", x, frame["top"] - 300, leaf_bottom + 300)
        x = place + frame["ports"]["t"]
        draw.vwire(design, "met3", x, frame["top"] - 300, clock["top"])
        draw.label(design, f"t{index - 1}", "met3", [[x - half, clock["top"] - 600], [x + half, clock["top"]]])
        for net in ("swp", "swn"):
            (x0, y0), (x1, y1) = anchors["ports"][net]
            draw.label(design, f"{net}{index}", "met3", [[x0, y0], [x1, y1]])

        # hold nodes, for the .ic of a testbench on the joined cells
        for net in ("hp", "hn"):
            draw.label(design, f"{net}{index}", "met3", anchors["trunks"][net])

        # supply trunks up to their buses
        for net, depth in SUPPLY_BUSES.items():
            x = int(draw.centre(anchors["ports"][net])[0])
            y = frame["top"] + depth
            draw.vwire(design, "met3", x, frame["top"] - 300, y)
            draw.via(design, "via2", x, y, "x", "y")
            supplies[net].append(x)
    _buses(design, frame, supplies)
    return design


CELLS = {
    "switch_pair": lambda sizes: switch_pair.cell(sizes["switch"]),
    "current_cell": lambda sizes: current_cell.cell(sizes),
    "dac_core": dac_core,
    "dac_retimer": dac_retimer,
    "dac_clock": dac_clock,
    "dac_retiming": dac_retiming,
    "dac_bias": dac_bias,
}


def _leaves(sizes):
    """Every leaf of the block, built once here so that the cells' workers find them made."""
    parts = switch_pair.leaves(sizes["switch"]) + current_cell.leaves(sizes) + list(core_parts(sizes).values())
    groups = retimer_groups(sizes) + bias_groups(sizes)
    groups += [group for leaf in (1, 2, 3) for group in leaf_groups(sizes, leaf)]
    return parts + [device.part for group in groups for row in group for device in row.devices if device]


def _write(name):
    return str(magic.write_layout(CELLS[name](read_sizes()), name, off_grid=OFF_GRID[name]))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="blocks/dac/layout.py")
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("cells", nargs="*", default=list(CELLS))
    args = parser.parse_args(argv)

    _leaves(read_sizes())
    with ProcessPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        for path in pool.map(_write, args.cells):
            print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
