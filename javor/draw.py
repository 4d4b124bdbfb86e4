import itertools

import numpy as np
from laygo2.object.physical import Instance, Pin, Rect

from javor.tech import sky130a

_names = itertools.count()


def _name(prefix):
    return f"{prefix}{next(_names)}"


def rect(design, layer, xy):
    (x0, y0), (x1, y1) = np.sort(np.asarray(xy), axis=0)
    xy = [[sky130a.snap(x0), sky130a.snap(y0)], [sky130a.snap(x1), sky130a.snap(y1)]]
    design.append(Rect(xy=xy, layer=[sky130a.LAYERS.get(layer, layer), "drawing"], name=_name("r")))
    return xy


def hwire(design, layer, x0, x1, y, width=None):
    """Horizontal wire centred on y, its ends extended by half its width."""
    width = width or sky130a.WIRE[layer]["width"]
    half = width // 2
    return rect(design, layer, [[min(x0, x1) - half, y - half], [max(x0, x1) + half, y + half]])


def vwire(design, layer, x, y0, y1, width=None):
    width = width or sky130a.WIRE[layer]["width"]
    half = width // 2
    return rect(design, layer, [[x - half, min(y0, y1) - half], [x + half, max(y0, y1) + half]])


def via(design, kind, x, y, bottom_along="y", top_along="x"):
    x, y = sky130a.snap(x), sky130a.snap(y)
    for layer, xy in sky130a.via_rects(kind, x, y, bottom_along, top_along):
        design.append(Rect(xy=xy, layer=[layer, "drawing"], name=_name("v")))


def label(design, net, layer, xy):
    design.append(Pin(xy=np.asarray(xy), layer=[sky130a.LAYERS.get(layer, layer), "pin"], netname=net,
                      name=net))


def centre(box):
    (x0, y0), (x1, y1) = np.asarray(box)
    return (x0 + x1) // 2, (y0 + y1) // 2


def terminal(instance, leaf, name):
    """The rectangles of a leaf terminal, moved to the instance's place (R0 or MY)."""
    x, y = np.asarray(instance.xy)
    boxes = []
    for (x0, y0), (x1, y1) in leaf.terminals[name]:
        if instance.transform == "MY":
            x0, x1 = -x1, -x0
        boxes.append(np.array([[x + x0, y + y0], [x + x1, y + y1]]))
    return boxes


def track(value, pitch, offset=0):
    """The nearest routing track of a grid to a coordinate."""
    return int(offset + pitch * round((value - offset) / pitch))


def place(design, grid, leaf, name, xy, mirror=False):
    """Place a leaf's laygo2 template with its lower-left corner at xy (nm) on the placement grid.

    A mirrored leaf (MY) keeps the same lower-left corner, so its origin moves to the right edge.
    """
    xy = np.asarray(xy)
    instance = leaf.template().generate(name=name, transform="MY" if mirror else "R0")
    if mirror:
        xy = xy + [leaf.bbox[1][0], 0]
    design.place(inst=instance, grid=grid, mn=grid.mn(xy))
    return instance


def extent(design):
    """Bounding box of every rectangle and instance of a design, in nm."""
    boxes = [np.asarray(item.bbox if isinstance(item, Instance) else item.xy)
             for item in design.elements.values() if isinstance(item, (Instance, Rect))]
    if not boxes:
        raise ValueError(f"{design.name} holds no shapes")
    lower = np.min([np.min(box, axis=0) for box in boxes], axis=0)
    upper = np.max([np.max(box, axis=0) for box in boxes], axis=0)
    return [[int(lower[0]), int(lower[1])], [int(upper[0]), int(upper[1])]]
