import math

import numpy as np
from laygo2.object.database import Design

from javor import draw, placers
from javor.leaf import leaf
from javor.primitives import guard_ring
from javor.tech import sky130a

# spacing between bounding boxes, the placers' own
COLUMN_GAP = placers.GAP_X
ROW_GAP = placers.GAP_Y

# The middle of the source row lies over 15 um from the ring, so a P+ tap
# strip runs between the resistors and the sources, tied through li1 only
# to keep it clear of the met1 that crosses it.
TAP_ROW_GAP = 2000
TAP_HEIGHT = 410
TAP_CONTACT_INSET = 500


def devices(sizes):
    source, degeneration, cascode = sizes["source"], sizes["degeneration"], sizes["cascode"]
    if source.get("nf", 1) != 1:
        raise ValueError("the current cell's columns are drawn for one-finger source segments")
    return {
        "source": leaf(source["device"], w=source["w"], l=source["l"], nf=1),
        "degeneration": leaf(degeneration["device"], w=degeneration["w"], l=degeneration["l"], nx=1),
        "cascode": leaf(cascode["device"], w=cascode["w"], l=cascode["l"], nf=cascode["nf"]),
    }


def leaves(sizes):
    return list(devices(sizes).values())


def placement(parts, segments):
    """Lower-left corners of the resistors, the sources and the cascode, from the cell's origin."""
    source, resistor, cascode = parts["source"], parts["degeneration"], parts["cascode"]
    source_width, source_height = source.bbox[1]
    resistor_width, resistor_height = resistor.bbox[1]
    pitch = sky130a.snap(max(source_width, resistor_width) + COLUMN_GAP)

    # resistor centred under the segment's source stripe
    stripe_x = draw.centre(source.terminals["S0"][0])[0]
    resistor_shift = sky130a.snap(stripe_x - resistor_width / 2)
    left_pad = max(0, -resistor_shift)

    columns = [left_pad + index * pitch for index in range(segments)]
    source_y = resistor_height + TAP_ROW_GAP
    array_left, array_right = columns[0], columns[-1] + source_width
    return {
        "resistors": [(column + resistor_shift, 0) for column in columns],
        "sources": [(column, source_y) for column in columns],
        "cascode": (sky130a.snap((array_left + array_right - cascode.bbox[1][0]) / 2),
                    source_y + source_height + ROW_GAP),
    }


def footprint(sizes):
    """Width and height in nm of the current cell's devices, before the guard ring is drawn round them."""
    parts = devices(sizes)
    corners = placement(parts, sizes["segments"])
    placed = [(parts["degeneration"], xy) for xy in corners["resistors"]]
    placed += [(parts["source"], xy) for xy in corners["sources"]]
    placed.append((parts["cascode"], corners["cascode"]))
    lower = np.min([xy for _, xy in placed], axis=0)
    upper = np.max([np.add(xy, part.bbox[1]) for part, xy in placed], axis=0)
    width, height = upper - lower
    return int(width), int(height)


def draw_cell(design, grid, sizes, origin=(0, 0), prefix="cc"):
    """Ten degenerated source segments under one cascode.

    Each column holds a res_high_po segment with the source nfet above it; the
    segment's source stripe sits straight over the resistor's top contact.
    Returns the nets' anchors {"net": (layer, box)}.
    """
    parts = devices(sizes)
    source, resistor, cascode = parts["source"], parts["degeneration"], parts["cascode"]
    segments = sizes["segments"]
    x0, y0 = origin
    corners = placement(parts, segments)
    resistor_height = resistor.bbox[1][1]

    resistors, sources = [], []
    for index in range(segments):
        (rx, ry), (sx, sy) = corners["resistors"][index], corners["sources"][index]
        resistors.append(draw.place(design, grid, resistor, f"{prefix}r{index}", (x0 + rx, y0 + ry)))
        sources.append(draw.place(design, grid, source, f"{prefix}m{index}", (x0 + sx, y0 + sy)))

    # resistor top to segment source
    for resistor_instance, source_instance in zip(resistors, sources):
        top = draw.terminal(resistor_instance, resistor, "B0")[0]
        stripe = draw.terminal(source_instance, source, "S0")[0]
        x = draw.centre(stripe)[0]
        draw.rect(design, "met1", [[stripe[0][0], top[1][1] - 300], [stripe[1][0], stripe[0][1] + 300]])

    # tap strip between the rows
    strip_y = y0 + resistor_height + TAP_ROW_GAP // 2
    strip = tap_strip(design, resistors[0].bbox[0][0], sources[-1].bbox[1][0], strip_y)

    # resistor bottoms: one met1 bar, the vss rail
    bottoms = [draw.terminal(instance, resistor, "A0")[0] for instance in resistors]
    rail = [[bottoms[0][0][0], bottoms[0][0][1]], [bottoms[-1][1][0], bottoms[-1][1][1]]]
    draw.rect(design, "met1", rail)

    # segment drains: the cs strap on M2
    drains = [draw.terminal(instance, source, "D0")[0] for instance in sources]
    stripe_bottom, stripe_top = drains[0][0][1], drains[0][1][1]
    cs_y = draw.track((stripe_bottom + stripe_top) // 2, sky130a.PITCH["met2"])
    drain_x = [draw.centre(box)[0] for box in drains]
    for x in drain_x:
        draw.via(design, "via1", x, cs_y)
    draw.hwire(design, "met2", drain_x[0], drain_x[-1], cs_y, width=200)

    # segment gates: the vb bar on met1
    gates = [draw.terminal(instance, source, "G0")[0] for instance in sources]
    vb = draw.rect(design, "met1", [[gates[0][0][0], gates[0][0][1]], [gates[-1][1][0], gates[-1][1][1]]])

    # cascode, centred over the array
    array_left = sources[0].bbox[0][0]
    array_right = sources[-1].bbox[1][0]
    cascode_x, cascode_y = corners["cascode"]
    top = draw_cascode(design, grid, cascode, (x0 + cascode_x, y0 + cascode_y), prefix=f"{prefix}c")
    xs, xd, source_y = top["sources"], top["drains"], top["source_y"]

    # Cascode source down to cs on M2, jogging in the row gap onto the nearest
    # segment drain, because a riser that lands beside a drain via leaves a
    # met2 gap under the spacing rule.
    middle = xs[len(xs) // 2]
    drop_x = min(drain_x, key=lambda x: abs(x - middle))
    jog_y = sky130a.snap((sources[0].bbox[1][1] + top["bottom"]) / 2)
    draw.vwire(design, "met2", middle, jog_y, source_y, width=300)
    draw.hwire(design, "met2", middle, drop_x, jog_y, width=300)
    draw.vwire(design, "met2", drop_x, cs_y, jog_y, width=300)

    return {"out": ("met2", top["out"]), "vb": ("met1", vb), "vcas": ("met1", top["vcas"]), "vss": ("met1", rail),
            "drains": xd, "strips": [strip], "left": array_left, "right": array_right, "top": top["top"]}


def draw_cascode(design, grid, part, origin, prefix="cc"):
    """The cascode with its source and drain straps on met2 and its gate bar on met1.

    Returns the straps' boxes and heights, the stripes' centres and the device's extent.
    """
    instance = draw.place(design, grid, part, prefix, origin)
    names = sorted(part.terminals)
    sources = [draw.terminal(instance, part, name)[0] for name in names if name.startswith("S")]
    drains = [draw.terminal(instance, part, name)[0] for name in names if name.startswith("D")]
    gates = [draw.terminal(instance, part, name)[0] for name in names if name.startswith("G")]

    # The source and drain straps sit a quarter of the stripe from either end,
    # off the met2 tracks, because snapping to a track can push a via's met1 out
    # of a 1 um stripe and onto the gate contacts.
    bottom, top = sources[0][0][1], sources[0][1][1]
    source_y = sky130a.snap(bottom + (top - bottom) / 4)
    drain_y = sky130a.snap(top - (top - bottom) / 4)

    xs = sorted(draw.centre(box)[0] for box in sources)
    for x in xs:
        draw.via(design, "via1", x, source_y)
    source = draw.hwire(design, "met2", xs[0], xs[-1], source_y, width=200)

    # with an odd finger count the last stripe is a drain
    xd = sorted(draw.centre(box)[0] for box in drains)
    for x in xd:
        draw.via(design, "via1", x, drain_y)
    out = draw.hwire(design, "met2", min(xs + xd), max(xs + xd), drain_y, width=200)

    vcas = cascode_gate(design, gates, xs[0])
    return {"source": source, "source_y": source_y, "out": out, "drain_y": drain_y, "vcas": vcas,
            "sources": xs, "drains": xd, "bottom": instance.bbox[0][1], "top": instance.bbox[1][1],
            "left": instance.bbox[0][0], "right": instance.bbox[1][0]}


def cascode_gate(design, gates, first_source_x):
    """The vcas bar over the cascode's gate contacts; returns its top row."""
    rows = {}
    for box in gates:
        rows.setdefault(int(box[0][1]), []).append(box)
    bars = []
    for _, row in sorted(rows.items()):
        (_, y0), (_, y1) = row[0]
        bars.append([[min(box[0][0] for box in row), y0], [max(box[1][0] for box in row), y1]])

    # Under 0.26 um of length the generator alternates the gate contacts between
    # the top and the bottom of the fingers, so the two rows are joined on met1
    # left of the device.
    if len(bars) == 2:
        pad_width = sky130a.via_pad("via1", "bottom", "y")[0]
        join_x1 = first_source_x - pad_width // 2 - sky130a.WIRE["met1"]["space"]
        join_x0 = join_x1 - (bars[0][1][1] - bars[0][0][1])
        for bar in bars:
            bar[0][0] = join_x0
        draw.rect(design, "met1", [[join_x0, bars[0][0][1]], [join_x1, bars[1][1][1]]])

    # a lone short gate contact is under met1's minimum area, so it grows upwards
    (x0, y0), (x1, y1) = bars[-1]
    grid = sky130a.MANUFACTURING_GRID
    bars[-1][1][1] = max(y1, y0 + math.ceil(sky130a.WIRE["met1"]["area"] / (x1 - x0) / grid) * grid)

    for bar in bars:
        draw.rect(design, "met1", bar)
    return bars[-1]


def tap_strip(design, x0, x1, y):
    """A horizontal P+ tap strip centred on y, contacted to li1 only."""
    strip = [[x0, y - TAP_HEIGHT // 2], [x1, y + TAP_HEIGHT // 2]]
    draw.rect(design, "psubdiff", strip)
    draw.rect(design, "li1", [[x0, y - 85], [x1, y + 85]])
    draw.rect(design, "psc", [[x0 + TAP_CONTACT_INSET, y - 85], [x1 - TAP_CONTACT_INSET, y + 85]])
    return strip


def tie_to_ring(design, anchors, ring):
    """Join the resistor rail (met1) and the tap strips (tap and li1) to the ring on both sides."""
    (gx0, _), (gx1, _) = ring
    inner = guard_ring.MET1_OFFSET + guard_ring.MET1_WIDTH
    (rx0, ry0), (rx1, ry1) = anchors["vss"][1]
    draw.rect(design, "met1", [[gx0 + inner - 100, ry0], [rx0 + 100, ry1]])
    draw.rect(design, "met1", [[rx1 - 100, ry0], [gx1 - inner + 100, ry1]])
    for (_, sy0), (_, sy1) in anchors["strips"]:
        middle = (sy0 + sy1) // 2
        draw.rect(design, "psubdiff", [[gx0, sy0], [gx1, sy1]])
        draw.rect(design, "li1", [[gx0 + guard_ring.LI_OFFSET, middle - 85],
                                  [gx1 - guard_ring.LI_OFFSET, middle + 85]])


def cell(sizes, name="current_cell"):
    design = Design(name=name, libname="javor")
    grid = sky130a.placement_grid()
    anchors = draw_cell(design, grid, sizes)
    for net in ("out", "vb", "vcas"):
        layer, box = anchors[net]
        draw.label(design, net, layer, box)
    ring = guard_ring.p_ring(design, design.bbox)
    tie_to_ring(design, anchors, ring)
    return design
