import argparse
import copy
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np
from laygo2.object.database import Design
from laygo2.object.physical import Pin

from javor import draw, magic, netlist, placers
from javor.primitives import current_cell, guard_ring, mirror_array, rows, switch_pair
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
    "dac_clock": ["clock branches on met2 and met3 (draw_tree)"],
    "dac_retiming": ["terminal columns, channel tracks, trunks and ring contacts (rows.draw_rows)",
                     "clock branches on met2 and met3 (draw_tree)", "supply buses and port extensions"],
    "dac_bias": ["terminal columns, channel tracks, trunks and ring contacts (rows.draw_rows)",
                 "the two rings' joins over their tops"],
    "dac": ["the wires of dac_core, dac_retiming and dac_bias",
            "switch gate risers and their met2 jogs, vss ties to the core's ring, iref, rep, vcas and vdd on met4"],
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
    return draw_core(sizes, name)[0]


def draw_core(sizes, name="dac_core", buses=True):
    """Three units and the replica on one common-centroid array; each unit's cascode and switch pair above it.

    Without buses, the outputs stop at a via2 on each switch's strap, for the DAC's own output tree. Returns the
    design and the straps' via points of outp and outn, unit by unit.
    """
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
            if buses:
                outputs.vwire(design, x, y, bus_y[net])
                outputs.via(design, x, bus_y[net])
        if buses:
            bus = outputs.hwire(design, min(x for x, _ in points), max(x for x, _ in points), bus_y[net])
            draw.label(design, net, "met2", Tracks.box(bus))

    draw.label(design, "vb", "met3", _line_box(lines["vb"]))
    draw.label(design, "rep", "met3", _line_box(lines[drain_net("replica")]))
    ring = guard_ring.p_ring(design, design.bbox)
    mirror_array.tie_to_ring(design, anchors, ring)
    return design, {net: [(int(x), int(y)) for x, y in points] for net, points in risers.items()}


def _line_box(line):
    x, bottom, top = line
    half = sky130a.WIRE["met3"]["width"] // 2
    return [[x - half, bottom], [x + half, top]]


# The retimer's rows from the bottom up, each in a ring of its own: the
# drivers and the hold keepers nearest the switches, the hold stage's pulls
# with the NMOS-precharged latch, the PMOS-precharged latch with the leaf
# inverter of the clock tree, and the master at the top, so that ckb runs
# over the middle four rows only. Every n row faces the p row above it
# across their sources and drains. The retimer drawn alone leaves the leaf
# inverter's slots empty.
LEAF = ("leaf_n0", "leaf_n1", "leaf_p")
RETIMER_ROWS = [
    [("down", ["xdriver_p_n", "xkeep_p_n", None, None, "xkeep_n_n", "xdriver_n_n"])],
    [("up", ["xdriver_p_p0", "xdriver_p_p1", "xkeep_p_p", "xkeep_n_p", "xdriver_n_p0", "xdriver_n_p1"])],
    [("down", ["xhold_p_down", "xnlatch_pre_a", "xnlatch_keep_a", "xnlatch_keep_b", "xnlatch_pre_b", "xhold_n_down"])],
    [("up", ["xhold_p_up", "xnlatch_in_a", "xnlatch_tail0", "xnlatch_tail1", "xnlatch_in_b", "xhold_n_up"])],
    [("down", ["xplatch_in_a", "xplatch_tail", "xplatch_in_b", "leaf_n0", "leaf_n1", "xmaster_n_clock"])],
    [("up", ["xplatch_pre_a", "xplatch_keep_a", "xplatch_keep_b", "xplatch_pre_b", "leaf_p", "xfeedback_p_clock"])],
    [("down", ["xmaster_inv_n", "xfeedback_n_data", "xfeedback_n_clock", None, None, "xmaster_n_data"])],
    [("up", ["xmaster_inv_p", "xfeedback_p_data", "xmaster_p_clock0", "xmaster_p_clock1", "xmaster_p_data0",
             "xmaster_p_data1"])],
]
RETIMER_PORTS = {"swp": "bottom", "swn": "bottom", "clk": "top", "ckb": "top", "t": "top"}


def _devices(cell, sizes):
    _, elements = netlist.subcircuit(netlist.render(BLOCK, cell, sizes), cell)
    return {element.name: element for element in elements}


def _mos(element, gates):
    drain, gate, source, _ = element.nodes
    device = element.model.removeprefix("sky130_fd_pr__")
    return rows.mos(element.name, device, drain, gate, source, element.values["w"], element.values["l"], gates=gates)


def _groups(cell, found, arrangement):
    """A cell's devices in the rings of an arrangement; a resistor is given with the net of its bottom contact."""
    listed = [item if isinstance(item, str) else item[0] for group in arrangement for _, names in group
              for item in names if item]
    missing = sorted(set(found) - set(listed)) + sorted(set(listed) - set(found))
    if missing:
        raise ValueError(f"the rows of {cell} and its schematic differ in {missing}")
    groups = []
    for group in arrangement:
        group_rows = []
        for gates, items in group:
            parts = []
            for item in items:
                if item is None:
                    parts.append(None)
                elif isinstance(item, str):
                    parts.append(_mos(found[item], gates))
                else:
                    parts.append(_resistor(found[item[0]], item[1]))
            group_rows.append(rows.Row(parts, gates))
        groups.append(group_rows)
    return groups


def retimer_groups(sizes, leaf=None):
    """The retimer's devices, read from its schematic, in the rings of RETIMER_ROWS.

    With leaf (1 to 3), that leaf inverter of dac_clock takes its slots, with its output as ckb.
    """
    found = _devices("dac_retimer", sizes)
    slots = dict.fromkeys(LEAF)
    if leaf is not None:
        inverter = leaf_inverter(sizes, leaf)
        found.update(inverter)
        slots = {slot: f"xleaf{leaf}_{slot.removeprefix('leaf_')}" for slot in LEAF}
        missing = sorted(set(slots.values()) - set(inverter)) + sorted(set(inverter) - set(slots.values()))
        if missing:
            raise ValueError(f"the leaf slots of the retimer's rows and leaf inverter {leaf} differ in {missing}")
    arrangement = [[(gates, [slots[name] if name in slots else name for name in names]) for gates, names in group]
                   for group in RETIMER_ROWS]
    return _groups("dac_retimer", found, arrangement)


def leaf_inverter(sizes, leaf):
    """The devices of one leaf inverter of dac_clock, with its output renamed ckb."""
    found = _devices("dac_clock", sizes)
    inverter = {name: element for name, element in found.items() if name.startswith(f"xleaf{leaf}_")}
    renamed = {}
    for name, element in inverter.items():
        nodes = tuple("ckb" if node == f"ck{leaf}" else node for node in element.nodes)
        renamed[name] = netlist.Element(element.name, nodes, element.model, element.values)
    return renamed


def leaf_groups(sizes, leaf):
    """One leaf inverter of dac_clock: its nfets in a ring under its pfets, gates facing, in columns of their own so
    that its nets have lanes between them."""
    found = {name: element for name, element in _devices("dac_clock", sizes).items()
             if name.startswith(f"xleaf{leaf}_")}
    nfets = sorted(name for name in found if name.startswith(f"xleaf{leaf}_n"))
    pfets = sorted(name for name in found if name.startswith(f"xleaf{leaf}_p"))
    return _groups("dac_clock", found, [[("up", nfets + [None] * len(pfets))],
                                        [("down", [None] * len(nfets) + pfets)]])


# The bias block in two rings side by side: its nfets and resistors in one
# P+ ring, and the PMOS mirror in an N+ ring to the right, so that the block
# is as short as its longest resistor and fits under the core. A resistor is
# given with the net of its bottom contact, so that the shift's segments
# alternate and join on either side. The two rings join mirror and vcas on
# met2 over their tops, and every port leaves at the top, towards the core.
BIAS_ROWS = [
    [("up", ["xcopy", ("xcopy_degeneration", "copy_source"), "xcascode", ("xshift0", "vcas"), ("xshift1", "shift2"),
             ("xshift2", "shift2"), ("xshift3", "level"), "xlevel_cascode", ("xlevel_degeneration", "level_source"),
             "xlevel"])],
]
BIAS_MIRROR_ROWS = [[("up", ["xmirror_in", "xmirror_out"])]]
BIAS_PORTS = {"iref": "top", "vcas": "top", "rep": "top"}
BIAS_JOINED = ("mirror", "vcas")

def _resistor(element, bottom):
    first, second = element.nodes[:2]
    if bottom not in (first, second):
        raise ValueError(f"{element.name} has no node {bottom}")
    top = second if bottom == first else first
    width = float(element.model.rsplit("_", 1)[1].replace("p", "."))
    device = element.model.removeprefix("sky130_fd_pr__").rsplit("_", 1)[0]
    return rows.resistor(element.name, device, bottom, top, width, element.values["l"])


def bias_groups(sizes):
    """The bias block's devices, read from its schematic: the rings of BIAS_ROWS and of BIAS_MIRROR_ROWS."""
    found = _devices("dac_bias", sizes)
    mirror = {name for _, names in BIAS_MIRROR_ROWS[0] for name in names}
    return (_groups("dac_bias", {name: element for name, element in found.items() if name not in mirror}, BIAS_ROWS),
            _groups("dac_bias", {name: element for name, element in found.items() if name in mirror},
                    BIAS_MIRROR_ROWS))


def rows_cell(name, groups, ports):
    """A cell of device rows with its ports labelled on their trunks; returns it and its anchors."""
    design = Design(name=name, libname="javor")
    anchors = rows.draw_rows(design, sky130a.placement_grid(), groups, ports=ports)
    for net, box in anchors["ports"].items():
        draw.label(design, net, "met3", box)
    return design, anchors


def draw_bias(design, sizes, origin=(0, 0)):
    """The bias block's two rings side by side from origin, joined over their tops; returns its port boxes."""
    grid = sky130a.placement_grid()
    groups, mirror_groups = bias_groups(sizes)
    x0, y0 = origin
    ports = {**BIAS_PORTS, **dict.fromkeys(BIAS_JOINED, "top")}
    left = rows.draw_rows(design, grid, groups, ports=ports, origin=origin, prefix="bias")

    # the mirror's well a group gap clear of the P+ ring
    trial = rows.draw_rows(Design(name="trial", libname="javor"), grid, mirror_groups,
                           ports=dict.fromkeys(BIAS_JOINED, "top"))
    well = trial["rings"][0][0][0] - guard_ring.NWELL_ENCLOSURE
    right_x = max(box[1][0] for box in left["rings"]) + rows.GROUP_GAP - well
    right = rows.draw_rows(design, grid, mirror_groups, ports=dict.fromkeys(BIAS_JOINED, "top"),
                           origin=(sky130a.snap(right_x), y0), prefix="mirror")

    # the joins, one met2 track each over both rings
    top = max(left["top"], right["top"])
    half = sky130a.WIRE["met3"]["width"] // 2
    boxes = {}
    for index, net in enumerate(BIAS_JOINED):
        y = top + rows.MARGIN + index * rows.TRACK
        xs = [int(draw.centre(side["ports"][net])[0]) for side in (left, right)]
        for x, side in zip(xs, (left, right)):
            draw.vwire(design, "met3", x, side["top"] - 300, y)
            draw.via(design, "via2", x, y, "x", "y")
        draw.hwire(design, "met2", min(xs), max(xs), y, width=rows.TRACK_WIDTH)

    # ports over the joins, and the supplies on their rings' trunks
    edge = top + rows.MARGIN + len(BIAS_JOINED) * rows.TRACK + rows.EDGE
    for net in BIAS_PORTS:
        x = int(draw.centre(left["ports"][net])[0])
        draw.vwire(design, "met3", x, left["top"] - 300, edge)
        boxes[net] = [[x - half, edge - 600], [x + half, edge]]
    boxes["vss"] = left["ports"]["vss"]
    boxes["vdd"] = right["ports"]["vdd"]
    return boxes, edge


def dac_bias(sizes, name="dac_bias"):
    design = Design(name=name, libname="javor")
    boxes, _ = draw_bias(design, sizes)
    for net, box in boxes.items():
        draw.label(design, net, "met3", box)
    return design


def dac_retimer(sizes, name="dac_retimer"):
    return rows_cell(name, retimer_groups(sizes), RETIMER_PORTS)[0]


def retimer_frame(sizes, leaf=None, ports=RETIMER_PORTS):
    """Width of one retimer, the x of its port trunks and the y of its edges, from its origin."""
    design, anchors = rows_cell("frame", retimer_groups(sizes, leaf), ports)
    (left, _), (right, _) = draw.extent(design)
    return {"width": right - left, "bottom": anchors["bottom"], "top": anchors["top"],
            "ports": {net: int(draw.centre(box)[0]) for net, box in anchors["ports"].items()}}


# Over the retimers, from their top edge: the vss and vdd buses, the base of
# the tree, then the tree's levels over its base: the end of the middle
# branch, the bottom of its U, the branches to the outer ends, and the top of
# the pin. dac_clock draws its leaf inverters between the buses and the base.
SUPPLY_BUSES = {"vss": 600, "vdd": 1060}
LEAF_ORIGIN = 1760
TREE_BASE = 1500
CLOCK_LEVELS = (400, 1300, 1760)
CLOCK_PIN = 2700
TREE_WIDTH = 330       # met3 as wide as a via2 pad, so that no notch opens between two pads


def retiming_places(frame):
    """x offsets of the three retimers, side by side with their outlines touching."""
    return [index * frame["width"] for index in range(3)]


def draw_tree(design, inputs, top):
    """Three branches of one length from the pin to met3 stubs that end at top, at inputs.

    The outer branches run a whole retimer pitch sideways; the middle one runs
    half a pitch out and back, in a U, so that all three cover the same length.
    """
    half = sky130a.WIRE["met3"]["width"] // 2
    end, bottom, branch = (top + level for level in CLOCK_LEVELS)
    middle = inputs[1]
    turn = sky130a.snap((inputs[0] + inputs[1]) / 2)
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
            "lengths": [inputs[1] - inputs[0] + branch - top, inputs[2] - inputs[1] + branch - top,
                        2 * (middle - turn) + branch - top]}


def draw_clock(design, sizes, frame):
    """The leaf inverters over the retimers' places, and the tree from the pin to their inputs."""
    grid = sky130a.placement_grid()
    base = frame["top"] + LEAF_ORIGIN
    inputs, outputs, supplies, tops = [], [], {net: [] for net in SUPPLY_BUSES}, []
    for leaf, place in enumerate(retiming_places(frame), 1):
        groups = leaf_groups(sizes, leaf)
        ports = {f"ck{leaf}": "bottom", "clk": "top"}
        anchors = rows.draw_rows(design, grid, groups, ports=ports, origin=(place, base), prefix=f"leaf{leaf}")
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
    top = max(tops)
    for x, stub in zip(inputs, tops):
        if stub < top:
            draw.vwire(design, "met3", x, stub, top)
    tree = draw_tree(design, inputs, top)
    return {**tree, "outputs": outputs, "supplies": supplies}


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
    """Three retimers side by side, each with its leaf inverter, and the clock tree over them."""
    design = Design(name=name, libname="javor")
    grid = sky130a.placement_grid()
    # ckb is inner to the latch row, and is labelled on its trunk
    ports = {net: side for net, side in RETIMER_PORTS.items() if net != "ckb"}
    frame = retimer_frame(sizes, leaf=1, ports=ports)
    half = sky130a.WIRE["met3"]["width"] // 2
    tree_top = frame["top"] + TREE_BASE
    inputs = [place + frame["ports"]["clk"] for place in retiming_places(frame)]
    clock = draw_tree(design, inputs, tree_top)
    draw.label(design, "clk", "met3", clock["clk"])
    supplies = {net: [] for net in SUPPLY_BUSES}
    for index, place in enumerate(retiming_places(frame), 1):
        anchors = rows.draw_rows(design, grid, retimer_groups(sizes, leaf=index), ports=ports,
                                 origin=(place, 0), prefix=f"rt{index}")

        # clk up to the tree, t up to the cell's top edge, the gates out at the bottom
        draw.vwire(design, "met3", place + frame["ports"]["clk"], frame["top"] - 300, tree_top)
        x = place + frame["ports"]["t"]
        draw.vwire(design, "met3", x, frame["top"] - 300, clock["top"])
        draw.label(design, f"t{index - 1}", "met3", [[x - half, clock["top"] - 600], [x + half, clock["top"]]])
        draw.label(design, f"ck{index}", "met3", anchors["trunks"]["ckb"])
        for net in ("swp", "swn"):
            draw.label(design, f"{net}{index}", "met3", anchors["ports"][net])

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


# The DAC's column, bottom up: the bias block, the core, and the latch row
# over the switches. The latch row is moved right by RETIMING_SHIFT, so that
# each retimer's gate trunks come down beside their switch pair, clear of the
# core's output risers. Both neighbours reach into the core's outline over
# its ring, where the core has no met2 or met3: the bias block by its joins
# and port stubs, and the latch row by its gate stubs, as far as its lowest
# met1 stays a spacing clear of the ring's.
RETIMING_SHIFT = 500
BIAS_SHIFT = 3000
BIAS_OVERLAP = 2300
RETIMING_OVERLAP = 600
# depth under the bias block's top edge of each met4 turn; vdd turns right of rep
BIAS_TURNS = {"iref": 1100, "rep": 1800, "vdd": 1800}
# names the top keeps from its cells' labels; vb is the iref pin
KEPT = {
    "core": {"vb": "iref", "vcas": "vcas", "rep": "rep", "vss": "vss",
             **{f"{net}{k}": f"{net}{k}" for net in ("swp", "swn", "com", "cs", "s") for k in (1, 2, 3)}},
    "retiming": {net: net for net in ("clk", "t0", "t1", "t2", "vdd", "vss")}
    | {f"{net}{k}": f"{net}{k}" for net in ("swp", "swn", "hp", "hn", "ck") for k in (1, 2, 3)},
    "bias": {},
}


def _shift(box, dx, dy):
    (x0, y0), (x1, y1) = np.asarray(box)
    return [[int(x0 + dx), int(y0 + dy)], [int(x1 + dx), int(y1 + dy)]]


def _merge(top, cell, offset, prefix, names):
    """Copy a cell's shapes into top, moved by offset; a label is kept under its new name or dropped."""
    labels = {}
    for index, element in enumerate(cell.elements.values()):
        if isinstance(element, Pin):
            if element.netname not in names:
                continue
            net = names[element.netname]
            box = _shift(element.xy, *offset)
            top.append(Pin(xy=np.asarray(box), layer=element.layer, netname=net, name=f"{prefix}_{index}"))
            labels.setdefault(net, []).append((element.layer[0], box))
            continue
        moved = copy.deepcopy(element)
        moved.name = f"{prefix}_{index}"
        moved.xy = np.asarray(element.xy) + np.asarray(offset)
        top.append(moved)
    return labels


def _label(labels, net, layer):
    found = [box for name, box in labels.get(net, []) if name == sky130a.LAYERS.get(layer, layer)]
    if len(found) != 1:
        raise ValueError(f"expected one {layer} label of {net}, found {len(found)}")
    return found[0]


def dac(sizes, name="dac"):
    """The bias block, the core and the latch row in one column, wired as dac.spice.j2."""
    design = Design(name=name, libname="javor")
    core, straps = draw_core(sizes, name="core", buses=False)
    retiming = dac_retiming(sizes, name="retiming")
    bias = Design(name="bias", libname="javor")
    bias_ports, _ = draw_bias(bias, sizes)
    (_, core_bottom), (_, core_top) = draw.extent(core)
    _, (_, bias_top) = draw.extent(bias)
    (_, retiming_bottom), _ = draw.extent(retiming)

    # the column from the core's origin
    bias_offset = (BIAS_SHIFT, core_bottom - bias_top + BIAS_OVERLAP)
    retiming_offset = (RETIMING_SHIFT, core_top - retiming_bottom - RETIMING_OVERLAP)
    labels = {"core": _merge(design, core, (0, 0), "core", KEPT["core"]),
              "retiming": _merge(design, retiming, retiming_offset, "rt", KEPT["retiming"]),
              "bias": _merge(design, bias, bias_offset, "bias", KEPT["bias"])}
    bias_ports = {net: _shift(box, *bias_offset) for net, box in bias_ports.items()}

    _gates(design, labels)
    _outputs(design, labels, straps)
    _bias_wires(design, labels, bias_ports)
    _supplies(design, labels, bias_ports, core_top)
    return design


# Levels of the output trees over the cascodes' gate bus, on met4 with met3
# risers: the middle unit's first leg and its return, then the bus that joins
# the outer units, outn a track above outp at each.
OUTPUT_LEVELS = {"first": 1200, "back": 3200, "bus": 5200}
OUTPUT_STEP = {"outp": 0, "outn": 700}


def _outputs(design, labels, straps):
    """outp and outn from the three switch pairs to a met3 pin each, every unit by one length of wire.

    The outer units join on a met4 bus whose middle is the pin. The middle
    unit, under the pin, takes a U of half a unit pitch out and back, outp to
    the left and outn to the right, so that its path is as long as theirs.
    """
    base = int(draw.centre(_label(labels["core"], "vcas", "met2"))[1])
    half = sky130a.WIRE["met3"]["width"] // 2
    lengths = {}
    for net, side in (("outp", -1), ("outn", 1)):
        (x1, y1), (x2, y2), (x3, y3) = straps[net]
        first, back, bus = (base + OUTPUT_LEVELS[level] + OUTPUT_STEP[net] for level in ("first", "back", "bus"))
        turn = x2 + side * sky130a.snap((x3 - x1) / 4)

        # outer units up to the bus
        for x, y in ((x1, y1), (x3, y3)):
            draw.vwire(design, "met3", x, y, bus)
            draw.via(design, "via3", x, bus, "y", "x")
        draw.hwire(design, "met4", x1, x3, bus)

        # middle unit: up, out and back on met4, and up to the bus
        draw.vwire(design, "met3", x2, y2, first)
        draw.via(design, "via3", x2, first, "y", "x")
        draw.hwire(design, "met4", x2, turn, first)
        draw.vwire(design, "met4", turn, first, back)
        draw.hwire(design, "met4", turn, x2, back)
        if net == "outp":
            draw.vwire(design, "met4", x2, back, bus)
        else:
            # on met3 under the outp bus
            draw.via(design, "via3", x2, back, "y", "x")
            draw.vwire(design, "met3", x2, back, bus)
            draw.via(design, "via3", x2, bus, "y", "x")

        # the pin on met3 at the bus's middle
        if net == "outp":
            draw.via(design, "via3", x2, bus, "y", "x")
        draw.vwire(design, "met3", x2, bus - 600, bus)
        draw.label(design, net, "met3", [[x2 - half, bus - 600], [x2 + half, bus + half]])
        lengths[net] = [abs(x2 - x1) + bus - y1, abs(x3 - x2) + bus - y3,
                        2 * abs(turn - x2) + bus - y2]
    return lengths


def _gates(design, labels):
    """Each retimer's gate trunks down beside its switch pair, and across on met2 to the gate bars."""
    for k in (1, 2, 3):
        for net in ("swp", "swn"):
            trunk = _label(labels["retiming"], f"{net}{k}", "met3")
            bar = _label(labels["core"], f"{net}{k}", "met1")
            x = int(draw.centre(trunk)[0])
            bar_x, y = (int(value) for value in draw.centre(bar))
            draw.vwire(design, "met3", x, y, trunk[1][1])
            draw.via(design, "via2", x, y, "x", "x")
            draw.hwire(design, "met2", x, bar_x, y)
            draw.via(design, "via1", bar_x, y, "y", "x")


def _bias_wires(design, labels, ports):
    """iref, rep and vcas from the bias block's top up to the core on met4.

    iref and rep turn over the bias block, below the via of vcas, so that
    the three cross nothing on met4.
    """
    targets = {"iref": _label(labels["core"], "iref", "met3"), "rep": _label(labels["core"], "rep", "met3")}
    edge = ports["vcas"][1][1]
    for net in ("iref", "rep"):
        turn = edge - BIAS_TURNS[net]
        x = int(draw.centre(ports[net])[0])
        line = targets[net]
        line_x, line_y = int(draw.centre(line)[0]), int(line[0][1]) + 300
        draw.via(design, "via3", x, turn, "y", "x")
        draw.hwire(design, "met4", x, line_x, turn)
        draw.vwire(design, "met4", line_x, turn, line_y)
        draw.via(design, "via3", line_x, line_y, "y", "y")

    # vcas straight up onto the cascodes' gate bus
    x = int(draw.centre(ports["vcas"])[0])
    bus = _label(labels["core"], "vcas", "met2")
    if not bus[0][0] < x < bus[1][0]:
        raise ValueError(f"the bias block's vcas at x {x} misses the cascode gate bus")
    y = int(draw.centre(bus)[1])
    draw.via(design, "via3", x, edge - 250, "y", "y")
    draw.vwire(design, "met4", x, edge - 250, y)
    draw.via(design, "via2", x, y, "x", "y")
    draw.via(design, "via3", x, y, "y", "y")
    draw.vwire(design, "met3", x, y - 200, y + 200, width=sky130a.via_pad("via3", "bottom", "y")[0])


def _supplies(design, labels, ports, core_top):
    """vss of the bias block and of the latch row onto the core's ring, and the bias block's vdd up to the latch
    row's vdd bus on met4."""
    ring = _label(labels["core"], "vss", "met1")

    # bias block's vss trunk up to the bottom side of the ring
    x = int(draw.centre(ports["vss"])[0])
    y = int(ring[0][1]) + guard_ring.MET1_WIDTH // 2
    draw.vwire(design, "met3", x, ports["vss"][0][1], y)
    draw.via(design, "via2", x, y, "x", "x")
    draw.via(design, "via1", x, y, "x", "x")

    # the first retimer's vss trunk down to the top side
    bus = _label(labels["retiming"], "vss", "met2")
    x = int(bus[0][0]) + rows.TRACK_WIDTH // 2
    y = core_top - guard_ring.MET1_OFFSET - guard_ring.MET1_WIDTH // 2
    draw.vwire(design, "met3", x, y, y + 1500)
    draw.via(design, "via2", x, y, "x", "x")
    draw.via(design, "via1", x, y, "x", "x")

    # bias block's vdd up to the last retimer's vdd trunk at its bus
    bus = _label(labels["retiming"], "vdd", "met2")
    bus_x, bus_y = int(bus[1][0]) - rows.TRACK_WIDTH // 2, int(draw.centre(bus)[1])
    x = int(draw.centre(ports["vdd"])[0])
    start = int(ports["vdd"][1][1]) - 300
    turn = ports["vcas"][1][1] - BIAS_TURNS["vdd"]
    draw.via(design, "via3", x, start, "y", "y")
    draw.vwire(design, "met4", x, start, turn)
    draw.hwire(design, "met4", x, bus_x, turn)
    draw.vwire(design, "met4", bus_x, turn, bus_y)
    draw.via(design, "via3", bus_x, bus_y, "y", "y")


CELLS = {
    "switch_pair": lambda sizes: switch_pair.cell(sizes["switch"]),
    "current_cell": lambda sizes: current_cell.cell(sizes),
    "dac_core": dac_core,
    "dac_retimer": dac_retimer,
    "dac_clock": dac_clock,
    "dac_retiming": dac_retiming,
    "dac_bias": dac_bias,
    "dac": dac,
}


def _leaves(sizes):
    """Every leaf of the block, built once here so that the cells' workers find them made."""
    parts = switch_pair.leaves(sizes["switch"]) + current_cell.leaves(sizes) + list(core_parts(sizes).values())
    groups = retimer_groups(sizes, leaf=1) + [group for part in bias_groups(sizes) for group in part]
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
