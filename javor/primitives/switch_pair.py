import math

from laygo2.object.database import Design

from javor import draw
from javor.leaf import leaf
from javor.primitives import guard_ring
from javor.tech import sky130a

# width of the met2 output straps
STRAP = 200


def leaves(size):
    """The leaves of the pair, left to right."""
    # below l = 0.26 um the generator alternates gate contacts between fingers
    if size.get("nf", 1) != 1:
        raise ValueError("the switch pair is drawn with one-finger switches")
    device, shape = size["device"], dict(w=size["w"], l=size["l"])

    # Below the stretch length two one-finger leaves on one stripe would put a
    # gate contact pad too close to the other gate, so the generator's own
    # two-finger device is used. Its gates are contacted on opposite sides and
    # stay separate nets.
    if size["l"] < sky130a.MOS_STRETCHED_BELOW[device]:
        return [leaf(device, **shape, nf=2)]

    # the right switch takes its gate contact at the bottom, clear of the left one's
    return [leaf(device, **shape, nf=1), leaf(device, **shape, nf=1, topc=0, botc=1)]


def arrangement(size):
    """How the pair is drawn from its leaves.

    Returns the placements, each (leaf, lower-left corner, mirrored), and the
    terminal of every net as (placement index, terminal name).
    """
    parts = leaves(size)
    if len(parts) == 1:
        terminals = {"com": (0, "D0"), "outp": (0, "S0"), "swp": (0, "G0"), "outn": (0, "S1"), "swn": (0, "G1")}
        return [(parts[0], (0, 0), False)], terminals

    # left leaf mirrored, the right one shifted until its S0 stripe lies on the left one's
    left, right = parts
    (lx0, ly0), (lx1, _) = left.terminals["S0"][0]
    (rx0, ry0), (rx1, _) = right.terminals["S0"][0]
    if lx1 - lx0 != rx1 - rx0:
        raise ValueError(f"the source stripes of {left.name} and {right.name} differ in width")
    dx = left.bbox[1][0] - lx1 - rx0
    dy = ly0 - ry0
    placements = [(left, (0, max(0, -dy)), True), (right, (dx, max(0, dy)), False)]
    terminals = {"com": (0, "S0"), "outp": (0, "D0"), "swp": (0, "G0"), "outn": (1, "D0"), "swn": (1, "G0")}
    return placements, terminals


def width(size):
    placements, _ = arrangement(size)
    return max(x + part.bbox[1][0] for part, (x, _), _ in placements)


def source_centre(size):
    """The x of the shared source stripe's centre from the pair's left edge."""
    placements, terminals = arrangement(size)
    index, name = terminals["com"]
    part, (x, _), mirrored = placements[index]
    (x0, _), (x1, _) = part.terminals[name][0]
    centre = (x0 + x1) // 2
    return x + (part.bbox[1][0] - centre if mirrored else centre)


def source_span(size):
    """Bottom and top of the shared source stripe from the pair's lower-left corner."""
    placements, terminals = arrangement(size)
    index, name = terminals["com"]
    part, (_, y), _ = placements[index]
    (_, y0), (_, y1) = part.terminals[name][0]
    return y + y0, y + y1


def gate_bar(design, box, upwards):
    """A gate contact's met1, grown away from the device to the layer's minimum area."""
    (x0, y0), (x1, y1) = box
    height = math.ceil(sky130a.WIRE["met1"]["area"] / (x1 - x0) / sky130a.MANUFACTURING_GRID)
    height = max(y1 - y0, height * sky130a.MANUFACTURING_GRID)
    if upwards:
        return draw.rect(design, "met1", [[x0, y0], [x1, y0 + height]])
    return draw.rect(design, "met1", [[x0, y1 - height], [x1, y1]])


def draw_pair(design, grid, size, origin=(0, 0), prefix="sw", com_y=None):
    """Two nfet switches on one source stripe.

    Returns the nets' anchors: com as the via1 pad on the shared stripe, the
    outputs as met2 straps, the gates as met1 bars, each as {"net": (layer, box)}.
    com_y puts the com via at a given height instead of a third up the stripe.
    """
    placements, terminals = arrangement(size)
    names = [f"{prefix}_pair"] if len(placements) == 1 else [f"{prefix}_plus", f"{prefix}_minus"]
    x0, y0 = origin
    instances = [draw.place(design, grid, part, name, (x0 + x, y0 + y), mirror=mirrored)
                 for name, (part, (x, y), mirrored) in zip(names, placements)]

    def box(net):
        index, name = terminals[net]
        return draw.terminal(instances[index], placements[index][0], name)[0]

    # two met2 tracks inside the stripes' height: com below, the outputs above
    source = box("com")
    stripe_bottom, stripe_top = source[0][1], source[1][1]
    pitch = sky130a.PITCH["met2"]
    if com_y is None:
        com_y = draw.track(stripe_bottom + (stripe_top - stripe_bottom) // 3, pitch)
    elif not stripe_bottom + pitch <= com_y <= stripe_top - 3 * pitch:
        raise ValueError(f"com at {com_y} leaves no room on the source stripe ({stripe_bottom} to {stripe_top})")
    out_y = com_y + 2 * pitch

    # com
    com_x = draw.centre(source)[0]
    draw.via(design, "via1", com_x, com_y)
    pad_width, pad_height = sky130a.via_pad("via1", "top", "x")
    com = [[com_x - pad_width // 2, com_y - pad_height // 2], [com_x + pad_width // 2, com_y + pad_height // 2]]
    anchors = {"com": ("met2", com)}

    # outputs, each strap from its drain stripe to the middle of the pair
    inner = sky130a.WIRE["met2"]["space"] // 2 + STRAP // 2
    for net, side in (("outp", -1), ("outn", 1)):
        drain = box(net)
        outer = drain[0][0] if side < 0 else drain[1][0]
        draw.via(design, "via1", draw.centre(drain)[0], out_y)
        strap = draw.hwire(design, "met2", outer - side * STRAP // 2, com_x + side * inner, out_y, width=STRAP)
        anchors[net] = ("met2", strap)

    # gates
    for net in ("swp", "swn"):
        gate = box(net)
        anchors[net] = ("met1", gate_bar(design, gate, upwards=gate[0][1] > stripe_bottom))
    return anchors


def cell(size, name="switch_pair"):
    design = Design(name=name, libname="javor")
    grid = sky130a.placement_grid()
    anchors = draw_pair(design, grid, size)
    for net in ("com", "outp", "outn", "swp", "swn"):
        layer, box = anchors[net]
        draw.label(design, net, layer, box)
    guard_ring.p_ring(design, design.bbox)
    return design
