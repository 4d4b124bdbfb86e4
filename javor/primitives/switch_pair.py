from laygo2.object.database import Design

from javor.leaf import leaf
from javor.primitives import draw, guard_ring
from javor.tech import sky130a

# gap between the two switches' bounding boxes
GAP = 600


def leaves(size):
    # below l = 0.26 um the generator alternates gate contacts between fingers
    if size.get("nf", 1) != 1:
        raise ValueError("the switch pair is drawn with one-finger switches")
    return [leaf(size["device"], w=size["w"], l=size["l"], nf=1)]


def width(size):
    device = leaves(size)[0]
    return 2 * device.bbox[1][0] + GAP


def draw_pair(design, grid, size, origin=(0, 0), prefix="sw"):
    """Two nfet switches, mirrored about the shared source net between them.

    Returns the nets' anchors: com and the outputs as M2 straps, the gates as
    met1 bars, each as {"net": (layer, box)}.
    """
    device = leaves(size)[0]
    width = device.bbox[1][0]
    x0, y0 = origin
    left = draw.place(design, grid, device, f"{prefix}_plus", (x0, y0))
    right = draw.place(design, grid, device, f"{prefix}_minus", (x0 + width + GAP, y0), mirror=True)

    # two M2 tracks inside the stripes' height: com below, the outputs above
    source = draw.terminal(left, device, "S0")[0]
    stripe_bottom, stripe_top = source[0][1], source[1][1]
    pitch = sky130a.PITCH["met2"]
    com_y = draw.track(stripe_bottom + (stripe_top - stripe_bottom) // 3, pitch)
    out_y = com_y + 2 * pitch

    sources = [draw.centre(draw.terminal(instance, device, "S0")[0])[0] for instance in (left, right)]
    for x in sources:
        draw.via(design, "via1", x, com_y)
    com = draw.hwire(design, "met2", sources[0], sources[1], com_y, width=200)

    anchors = {"com": ("met2", com)}
    for instance, net, gate in ((left, "outp", "swp"), (right, "outn", "swn")):
        drain_box = draw.terminal(instance, device, "D0")[0]
        drain_x = draw.centre(drain_box)[0]
        draw.via(design, "via1", drain_x, out_y)
        (bx0, _), (bx1, _) = instance.bbox
        anchors[net] = ("met2", draw.hwire(design, "met2", bx0 + 200, bx1 - 200, out_y, width=200))
        # the gate contact alone is under met1's minimum area, so it grows upwards
        (gx0, gy0), (gx1, gy1) = draw.terminal(instance, device, "G0")[0]
        anchors[gate] = ("met1", draw.rect(design, "met1", [[gx0, gy0], [gx1, gy1 + 200]]))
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
