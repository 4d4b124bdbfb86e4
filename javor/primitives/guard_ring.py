import numpy as np
from laygo2.object.physical import Pin, Rect

from javor.tech import sky130a

# ring cross-section in nm, from the outer edge of the tap inwards
TAP_WIDTH = 410
LI_OFFSET = 120
LI_WIDTH = 170
MET1_OFFSET = 90
MET1_WIDTH = 230

# contacts stop short of the corners, where the cut arrays of two sides would
# come closer than the licon and mcon spacing
CONTACT_INSET = 500

# clearance from the enclosed cell's full bounding box (implants included)
CLEARANCE = 300


def frame(x0, y0, x1, y1, width):
    return [
        [[x0, y0], [x1, y0 + width]],
        [[x0, y1 - width], [x1, y1]],
        [[x0, y0], [x0 + width, y1]],
        [[x1 - width, y0], [x1, y1]],
    ]


def sides(x0, y0, x1, y1, width, inset):
    return [
        [[x0 + inset, y0], [x1 - inset, y0 + width]],
        [[x0 + inset, y1 - width], [x1 - inset, y1]],
        [[x0, y0 + inset], [x0 + width, y1 - inset]],
        [[x1 - width, y0 + inset], [x1, y1 - inset]],
    ]


def outline(bbox, clearance=CLEARANCE):
    """Outer box of the ring that encloses bbox."""
    (x0, y0), (x1, y1) = np.asarray(bbox)
    margin = clearance + TAP_WIDTH
    return [[sky130a.snap(x0 - margin), sky130a.snap(y0 - margin)],
            [sky130a.snap(x1 + margin), sky130a.snap(y1 + margin)]]


# the N+ ring's tap sits in an nwell that covers the ring and what it encloses
NWELL_ENCLOSURE = 180

TAPS = {"p": ("psubdiff", "psc"), "n": ("nsubdiff", "nsc")}


def p_ring(design, bbox, net="vss", clearance=CLEARANCE, label=True):
    """Draw a closed P+ tap ring, contacted to li1 and met1, around bbox; return its outer box."""
    return ring(design, bbox, "p", net, clearance, label)


def n_ring(design, bbox, net="vdd", clearance=CLEARANCE, label=True):
    """Draw a closed N+ tap ring in an nwell around bbox; return the tap's outer box."""
    return ring(design, bbox, "n", net, clearance + NWELL_ENCLOSURE, label)


def ring(design, bbox, kind, net, clearance, label, metal=True):
    """Draw a closed tap ring around bbox; return the tap's outer box.

    Without metal the ring stops at li1, so that met1 wires can cross it.
    """
    (x0, y0), (x1, y1) = outline(bbox, clearance)
    tap, contact = TAPS[kind]
    shapes = []
    if kind == "n":
        # the well fills the ring, for the pfets inside it
        well = NWELL_ENCLOSURE
        shapes.append(("nwell", [[x0 - well, y0 - well], [x1 + well, y1 + well]]))
    shapes += [(tap, xy) for xy in frame(x0, y0, x1, y1, TAP_WIDTH)]
    li = (x0 + LI_OFFSET, y0 + LI_OFFSET, x1 - LI_OFFSET, y1 - LI_OFFSET)
    shapes += [("locali", xy) for xy in frame(*li, LI_WIDTH)]
    shapes += [(contact, xy) for xy in sides(*li, LI_WIDTH, CONTACT_INSET)]
    met1 = (x0 + MET1_OFFSET, y0 + MET1_OFFSET, x1 - MET1_OFFSET, y1 - MET1_OFFSET)
    if metal:
        shapes += [("viali", xy) for xy in sides(*li, LI_WIDTH, CONTACT_INSET)]
        shapes += [("metal1", xy) for xy in frame(*met1, MET1_WIDTH)]
    for layer, xy in shapes:
        design.append(Rect(xy=xy, layer=[layer, "drawing"]))
    if label and metal:
        # the label sits in a corner, clear of the contacts, so it stays on met1
        corner = [[met1[0], met1[1]], [met1[0] + MET1_WIDTH, met1[1] + MET1_WIDTH]]
        design.append(Pin(xy=corner, layer=["metal1", "pin"], netname=net, name=net))
    return [[x0, y0], [x1, y1]]
