import numpy as np
from laygo2.object.grid import CircularMapping, CircularMappingArray, OneDimGrid, PlacementGrid, RoutingGrid
from laygo2.object.physical import Rect, VirtualInstance
from laygo2.object.template import UserDefinedTemplate

KIT = "sky130A"

# laygo2 coordinates are integer nanometres; Magic runs with 'snap internal' (5 nm)
MAGIC_SCALE = 0.2
MANUFACTURING_GRID = 5

# drawn layers, as Magic's sky130A technology names them
LAYERS = {
    "li1": "locali",
    "met1": "metal1",
    "met2": "metal2",
    "met3": "metal3",
    "met4": "metal4",
    "ptap": "psubdiff",
    "ntap": "nsubdiff",
    "nwell": "nwell",
}

# GDS layers of a layout picture: wells, diffusion and tap, poly, li1 and met1 to met4, and their cuts
PICTURE_LAYERS = {(64, 20), (65, 20), (65, 44), (66, 20), (66, 44), (67, 20), (67, 44), (68, 20), (68, 44),
                  (69, 20), (69, 44), (70, 20), (70, 44), (71, 20)}
# the kit's KLayout layer colours, under its root
LAYER_PROPERTIES = ("libs.tech", "klayout", "tech", f"{KIT}.lyp")

# kit models of the leaf devices; a poly resistor's width is part of its model name
MOS_MODELS = {
    "nfet_01v8": "sky130_fd_pr__nfet_01v8",
    "nfet_01v8_lvt": "sky130_fd_pr__nfet_01v8_lvt",
    "pfet_01v8": "sky130_fd_pr__pfet_01v8",
    "pfet_01v8_lvt": "sky130_fd_pr__pfet_01v8_lvt",
}
# Below this gate length (um) Magic's generator stretches the finger pitch so
# that a gate contact pad clears the next finger's poly by the poly spacing.
# Two one-finger leaves laid on one stripe keep the unstretched pitch, so they
# only meet the poly spacing at this length or longer.
MOS_STRETCHED_BELOW = {
    "nfet_01v8": 0.185,
}
RESISTOR_WIDTHS = {
    "res_high_po": (0.35, 0.69, 1.41, 2.85, 5.73),
    "res_xhigh_po": (0.35, 0.69, 1.41, 2.85, 5.73),
}


def model(device, w=None):
    """The kit's model (and Magic generator) name of a device; w in um picks a resistor's model."""
    if device in MOS_MODELS:
        return MOS_MODELS[device]
    if device in RESISTOR_WIDTHS:
        width = next((fixed for fixed in RESISTOR_WIDTHS[device] if w is not None and abs(fixed - w) < 1e-6), None)
        if width is None:
            raise ValueError(f"{device} comes in widths {RESISTOR_WIDTHS[device]} um, not {w}")
        return f"sky130_fd_pr__{device}_{width:.2f}".replace(".", "p")
    raise ValueError(f"unknown device {device!r}")


# widths and spacings in nm (periphery rules of the sky130 PDK)
WIRE = {
    "li1": {"width": 170, "space": 170},
    "met1": {"width": 140, "space": 140, "area": 83000},
    "met2": {"width": 140, "space": 140, "area": 67600},
    "met3": {"width": 300, "space": 300, "area": 240000},
    "met4": {"width": 300, "space": 300, "area": 240000},
}

# Magic paints a contact type over the cut plus its base enclosure, so each via
# below is the contact box and the metal it needs around it: all round, then
# the extra enclosure on the two ends along the wire.
VIA = {
    "mcon": {"cut": "viali", "size": 170, "bottom": ("li1", 0, 0), "top": ("met1", 30, 30)},
    "via1": {"cut": "via1", "size": 260, "bottom": ("met1", 0, 30), "top": ("met2", 0, 30)},
    "via2": {"cut": "via2", "size": 280, "bottom": ("met2", 0, 45), "top": ("met3", 25, 25)},
    "via3": {"cut": "via3", "size": 320, "bottom": ("met3", 5, 25), "top": ("met4", 5, 5)},
}


def snap(value):
    return int(MANUFACTURING_GRID * round(value / MANUFACTURING_GRID))


def via_pad(via, layer_side, along="x"):
    """Size (x, y) of a via's metal pad on one side."""
    rule = VIA[via]
    _, around, extra = rule[layer_side]
    size = rule["size"] + 2 * around
    if along == "x":
        return size + 2 * extra, size
    return size, size + 2 * extra


def via_rects(via, x, y, bottom_along="x", top_along="x"):
    """Rectangles of one via centred at (x, y): [(magic layer, [[x0, y0], [x1, y1]]), ...]."""
    rule = VIA[via]
    half = rule["size"] // 2
    rects = [(rule["cut"], [[x - half, y - half], [x + half, y + half]])]
    for side, along in (("bottom", bottom_along), ("top", top_along)):
        layer = rule[side][0]
        width, height = via_pad(via, side, along)
        rects.append((LAYERS[layer], [[x - width // 2, y - height // 2], [x + width // 2, y + height // 2]]))
    return rects


def via_template(via, bottom_along="x", top_along="x"):
    def bbox(params=None):
        width, height = np.max([via_pad(via, side, along) for side, along in
                                (("bottom", bottom_along), ("top", top_along))], axis=0)
        return np.array([[-width // 2, -height // 2], [width // 2, height // 2]])

    def pins(params=None):
        return {}

    def generate(name=None, shape=None, pitch=np.array([0, 0]), transform="R0", params=None):
        elements = {}
        for index, (layer, xy) in enumerate(via_rects(via, 0, 0, bottom_along, top_along)):
            elements[f"r{index}"] = Rect(xy=xy, layer=[layer, "drawing"])
        return VirtualInstance(name=name, libname="javor", cellname=f"via_{via}", xy=np.array([0, 0]),
                               native_elements=elements, shape=shape, pitch=pitch, transform=transform,
                               unit_size=bbox()[1] - bbox()[0], pins=pins())

    return UserDefinedTemplate(bbox_func=bbox, pins_func=pins, generate_func=generate, name=f"via_{via}")


def track_pitch(wire, vias):
    """Centre pitch of a routing track: the widest via pad on the layer, then the spacing."""
    widest = WIRE[wire]["width"]
    for via, side, along in vias:
        width, height = via_pad(via, side, along)
        widest = max(widest, height if along == "x" else width)
    pitch = widest + WIRE[wire]["space"]
    return -(-pitch // MANUFACTURING_GRID) * MANUFACTURING_GRID


# vertical met1, horizontal met2; vertical met3 over met2; li1 under met1
PITCH = {
    "li1": track_pitch("li1", [("mcon", "bottom", "y")]),
    "met1": track_pitch("met1", [("via1", "bottom", "y"), ("mcon", "top", "y")]),
    "met2": track_pitch("met2", [("via1", "top", "x"), ("via2", "bottom", "x")]),
    "met3": track_pitch("met3", [("via2", "top", "y"), ("via3", "bottom", "y")]),
    "met4": track_pitch("met4", [("via3", "top", "y")]),
}


def placement_grid(name="placement", pitch=MANUFACTURING_GRID):
    grid_x = OneDimGrid(name=f"{name}_x", scope=[0, pitch], elements=[0])
    grid_y = OneDimGrid(name=f"{name}_y", scope=[0, pitch], elements=[0])
    return PlacementGrid(name=name, vgrid=grid_x, hgrid=grid_y)


def _axis(name, pitch, offset, tracks):
    if tracks is None:
        return OneDimGrid(name=name, scope=[0, pitch], elements=[offset % pitch])

    # tracks at given places: one period over all of them, which must not come closer than the pitch
    tracks = sorted(set(int(value) for value in tracks))
    if not tracks or tracks[0] < 0:
        raise ValueError(f"{name}: tracks must be given and not negative, not {tracks}")
    close = [(a, b) for a, b in zip(tracks, tracks[1:]) if b - a < pitch]
    if close:
        raise ValueError(f"{name}: tracks {close[0]} are closer than the {pitch} nm pitch")
    return OneDimGrid(name=name, scope=[0, tracks[-1] + pitch], elements=tracks)


def routing_grid(vertical, horizontal, via, x_offset=0, y_offset=0, via_along=("y", "x"), xs=None, ys=None):
    """A laygo2 routing grid with vertical wires on one layer, horizontal on another.

    Tracks lie on the layer's pitch from the offset, or at the places in xs and ys (nm).
    """
    grid_x = _axis(f"{vertical}_x", PITCH[vertical], x_offset, xs)
    grid_y = _axis(f"{horizontal}_y", PITCH[horizontal], y_offset, ys)
    template = via_template(via, bottom_along=via_along[0], top_along=via_along[1])
    return RoutingGrid(
        name=f"{vertical}_{horizontal}",
        vgrid=grid_x,
        hgrid=grid_y,
        vwidth=CircularMapping([WIRE[vertical]["width"]]),
        hwidth=CircularMapping([WIRE[horizontal]["width"]]),
        vextension=CircularMapping([WIRE[vertical]["width"]]),
        hextension=CircularMapping([WIRE[horizontal]["width"]]),
        vlayer=CircularMapping([[LAYERS[vertical], "drawing"]], dtype=object),
        hlayer=CircularMapping([[LAYERS[horizontal], "drawing"]], dtype=object),
        pin_vlayer=CircularMapping([[LAYERS[vertical], "pin"]], dtype=object),
        pin_hlayer=CircularMapping([[LAYERS[horizontal], "pin"]], dtype=object),
        viamap=CircularMappingArray(elements=np.array([[template]]), dtype=object),
        xcolor=CircularMapping([None], dtype=object),
        ycolor=CircularMapping([None], dtype=object),
        primary_grid="horizontal",
        vextension0=CircularMapping([WIRE[vertical]["width"]]),
        hextension0=CircularMapping([WIRE[horizontal]["width"]]),
    )


def kit_root(kit=KIT):
    import os
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    path = os.path.join(root, kit)
    if kit != KIT or not os.path.isdir(path):
        raise ValueError(f"unknown kit {kit!r}: javor draws for {KIT} under PDK_ROOT ({root})")
    return path


def routing_grids():
    """The library's routing grids: li1 under met1, met1 under met2, met3 over met2."""
    return {
        "li1_met1": routing_grid("li1", "met1", "mcon", via_along=("y", "x")),
        "met1_met2": routing_grid("met1", "met2", "via1", via_along=("y", "x")),
        "met3_met2": routing_grid("met3", "met2", "via2", via_along=("x", "y")),
    }
