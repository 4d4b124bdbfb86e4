import functools
import hashlib
import json
import os
import shlex
import shutil
import tempfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb
import numpy as np
from laygo2.object.physical import Pin
from laygo2.object.template import NativeInstanceTemplate

from javor import magic
from javor.tech import sky130a

__all__ = ["Leaf", "LeafError", "leaf", "leaves"]


class LeafError(RuntimeError):
    pass


SCRIPT = Path(__file__).parent / "tcl" / "leaf.tcl"
KITS = ("sky130A",)
GRID = sky130a.MANUFACTURING_GRID
MAGIC_UNIT = round(1 / sky130a.MAGIC_SCALE)
PROBE_REACH = 95

MOS_DEVICES = sky130a.MOS_MODELS
RESISTOR_DEVICES = {
    "res_high_po": {width: sky130a.model("res_high_po", width) for width in sky130a.RESISTOR_WIDTHS["res_high_po"]},
}

# The primitives draw their own P+ ring, so the generator's ring is off.
MOS_DEFAULTS = {
    "guard": 0, "full_metal": 1, "viasrc": 100, "viadrn": 100, "viagate": 100,
    "topc": 1, "botc": 0,
}
MOS_OPTIONS = set(MOS_DEFAULTS) | {
    "diffcov", "polycov", "poverlap", "doverlap", "glc", "grc", "gtc", "gbc",
    "tbcov", "rlcov", "viagb", "viagr", "viagl", "viagt",
}
RESISTOR_DEFAULTS = {"guard": 0, "full_metal": 1, "vias": 1}
RESISTOR_OPTIONS = set(RESISTOR_DEFAULTS) | {
    "glc", "grc", "gtc", "gbc", "n_guard", "hv_guard", "viagb", "viagr", "viagl", "viagt",
}

# Magic tile types of terminal nodes, by the GDS conductor they sit on
NODE_LAYERS = {
    "diffusion": {"ndif", "pdif", "ndiff", "pdiff", "ndc", "pdc", "ndiffc", "pdiffc"},
    "tap": {"psd", "nsd", "psc", "nsc", "psubdiff", "nsubdiff"},
    "wire": {"p", "poly", "pc", "polycont", "xpc"},
    "li": {"li", "locali", "viali"},
    "met1": {"m1", "metal1"},
}
GDS_LAYERS = {
    "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "polyres": (66, 13),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
}
EXT_IGNORED = {
    "timestamp", "version", "tech", "style", "scale", "resistclasses", "parameters",
    "substrate", "cap", "equiv", "attr", "port", "merge", "killnode", "subcap",
    "resist", "distance",
}


@dataclass(frozen=True)
class Spec:
    device: str
    kind: str
    name: str
    kit: str
    generator: str
    parameters: dict
    count: int


@dataclass
class Leaf:
    name: str
    device: str
    kit: str
    parameters: dict
    bbox: list
    terminals: dict
    nodes: dict
    folder: Path

    @property
    def magic_cell(self):
        return "leaf_" + self.name

    def path(self, suffix):
        """One of the leaf's files in build/leaf: .mag, .gds, .ext or .json."""
        return self.folder / f"{self.magic_cell}{suffix}"

    def template(self):
        pins = {}
        for terminal, rectangles in self.terminals.items():
            for index, rectangle in enumerate(rectangles):
                key = terminal if len(rectangles) == 1 else f"{terminal}_{index}"
                pins[key] = Pin(xy=np.array(rectangle), layer=["M1", "pin"], name=key,
                                netname=terminal)
        return NativeInstanceTemplate(libname="leaf", cellname=self.name,
                                      bbox=np.array(self.bbox), pins=pins)


def leaf(device, *, w, l, nf=None, nx=None, kit="sky130A", build="build", **options):
    spec = _spec(device, w, l, nf, nx, kit, options)
    return _make(spec, Path(build) / "leaf")


def leaves(specs, jobs=None, build="build"):
    """Build several leaves, each spec a dict of leaf() keywords."""
    parsed = []
    for item in specs:
        item = dict(item)
        folder = Path(item.pop("build", build)) / "leaf"
        device = item.pop("device")
        kit = item.pop("kit", "sky130A")
        w, l = item.pop("w"), item.pop("l")
        nf, nx = item.pop("nf", None), item.pop("nx", None)
        parsed.append((_spec(device, w, l, nf, nx, kit, item), folder))

    unique = {}
    for spec, folder in parsed:
        unique.setdefault((spec.name, folder.resolve()), (spec, folder))
    workers = jobs or min(len(unique), os.cpu_count() or 1) or 1
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {key: pool.submit(_make, spec, folder) for key, (spec, folder) in unique.items()}
        built = {key: future.result() for key, future in futures.items()}
    return [built[(spec.name, folder.resolve())] for spec, folder in parsed]


# parameter checks and naming

def _nanometers(value, what, label):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise LeafError(f"leaf {label}: {what}={value!r} is not a number") from None
    nanometers = round(number * 1000)
    if number <= 0 or abs(number * 1000 - nanometers) > 1e-6 or nanometers % GRID:
        raise LeafError(f"leaf {label}: {what}={value} um is not a positive multiple of {GRID} nm")
    return nanometers


def _label(nanometers):
    whole, rest = divmod(nanometers, 1000)
    return f"{whole}p{rest // 10:02d}" if rest % 10 == 0 else f"{whole}p{rest:03d}"


def _count(value, what, label):
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise LeafError(f"leaf {label}: {what}={value!r} must be a positive integer")
    return value


def _spec(device, w, l, nf, nx, kit, options):
    if device in MOS_DEVICES:
        kind = "mos"
        if nx is not None:
            raise LeafError(f"leaf {device}: nx applies to resistors, use nf")
        count = _count(1 if nf is None else nf, "nf", device)
        defaults, allowed = MOS_DEFAULTS, MOS_OPTIONS
    elif device in RESISTOR_DEVICES:
        kind = "resistor"
        if nf is not None:
            raise LeafError(f"leaf {device}: nf applies to transistors, use nx")
        count = _count(1 if nx is None else nx, "nx", device)
        defaults, allowed = RESISTOR_DEFAULTS, RESISTOR_OPTIONS
    else:
        known = ", ".join([*MOS_DEVICES, *RESISTOR_DEVICES])
        raise LeafError(f"leaf {device}: unknown device (known: {known})")

    width = _nanometers(w, "w", device)
    length = _nanometers(l, "l", device)
    name = f"{device}_w{_label(width)}_l{_label(length)}_" + ("nf" if kind == "mos" else "nx") + str(count)

    if kind == "mos":
        generator = MOS_DEVICES[device]
    else:
        widths = RESISTOR_DEVICES[device]
        generator = widths.get(width / 1000)
        if generator is None:
            choices = ", ".join(f"{value:g}" for value in widths)
            raise LeafError(f"leaf {name}: w must be one of {choices} um for {device}")

    extra = {}
    for key, value in sorted(options.items()):
        if key not in allowed:
            raise LeafError(f"leaf {name}: generator option {key!r} is not supported for {device}")
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise LeafError(f"leaf {name}: generator option {key}={value!r} must be a number")
        if value != defaults.get(key):
            extra[key] = value
    if extra:
        digest = hashlib.sha1(json.dumps(extra, sort_keys=True).encode()).hexdigest()[:8]
        name += "_" + digest

    parameters = {"w": f"{width / 1000:.3f}", "l": f"{length / 1000:.3f}"}
    parameters["nf" if kind == "mos" else "nx"] = str(count)
    for key, value in {**defaults, **extra}.items():
        parameters[key] = str(value)

    if kit not in KITS:
        raise LeafError(f"leaf {name}: kit {kit!r} is not supported (known: {', '.join(KITS)})")
    return Spec(device, kind, name, kit, generator, parameters, count)


# cache

def _rcfile(spec):
    try:
        return magic.rcfile(spec.kit)
    except (ValueError, magic.MagicError) as error:
        raise LeafError(f"leaf {spec.name}: {error}") from None


@functools.lru_cache(maxsize=None)
def _digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def _fingerprint(spec, rcfile):
    record = {
        "kit": spec.kit,
        "generator": spec.generator,
        "parameters": spec.parameters,
        "script": _digest(SCRIPT),
        "reader": _digest(__file__),
        "generators": _digest(rcfile.with_suffix(".tcl")),
    }
    return hashlib.sha256(json.dumps(record, sort_keys=True).encode()).hexdigest()


def _load(spec, folder, fingerprint):
    path = folder / f"leaf_{spec.name}.json"
    try:
        record = json.loads(path.read_text())
    except (OSError, ValueError):
        return None
    if record.get("fingerprint") != fingerprint:
        return None
    result = Leaf(record["name"], record["device"], record["kit"], record["parameters"],
                  record["bbox"], record["terminals"], record["nodes"], folder)
    if not (result.path(".mag").is_file() and result.path(".gds").is_file()):
        return None
    return result


def _make(spec, folder):
    rcfile = _rcfile(spec)
    fingerprint = _fingerprint(spec, rcfile)
    cached = _load(spec, folder, fingerprint)
    if cached is not None:
        return cached

    (folder / "work").mkdir(parents=True, exist_ok=True)
    work = Path(tempfile.mkdtemp(prefix=fingerprint[:12] + "_", dir=folder / "work"))
    cell = "leaf_" + spec.name
    tcl_parameters = " ".join(f"{key} {value}" for key, value in spec.parameters.items())
    script = (
        f"set leaf_generator {spec.generator}\n"
        f"set leaf_parameters {{{tcl_parameters}}}\n"
        f"set leaf_cell {cell}\n"
        f"source {{{SCRIPT}}}"
    )
    _run_magic(spec, script, work)

    extraction = work / f"{cell}.ext"
    if not extraction.is_file():
        raise LeafError(f"leaf {spec.name}: Magic wrote no {extraction.name} (log {work / 'magic.log'})")
    nodes, devices = _read_extraction(spec.name, extraction)
    for suffix in (".mag", ".gds"):
        if not (work / (cell + suffix)).is_file():
            raise LeafError(f"leaf {spec.name}: Magic wrote no {cell}{suffix} (log {work / 'magic.log'})")
    bbox, terminals, names = _terminals(spec, work / f"{cell}.gds", cell, nodes, devices)

    for suffix in (".mag", ".gds", ".ext"):
        os.replace(work / (cell + suffix), folder / (cell + suffix))
    record = {
        "name": spec.name, "device": spec.device, "kit": spec.kit,
        "parameters": spec.parameters, "bbox": bbox, "terminals": terminals,
        "nodes": names, "fingerprint": fingerprint,
    }
    partial = work / f"{cell}.json"
    partial.write_text(json.dumps(record, indent=1) + "\n")
    os.replace(partial, folder / f"{cell}.json")
    shutil.rmtree(work, ignore_errors=True)
    return Leaf(spec.name, spec.device, spec.kit, spec.parameters, bbox, terminals, names, folder)


# Magic run

def _run_magic(spec, script, work):
    try:
        magic.run(script, work, kit=spec.kit)
    except magic.MagicError as error:
        log = work / "magic.log"
        text = log.read_text(errors="replace") if log.is_file() else ""
        reasons = [line[len("leaf error: "):] for line in text.splitlines() if line.startswith("leaf error: ")]
        cause = f" ({reasons[-1]})" if reasons else ""
        raise LeafError(f"leaf {spec.name}: {error}{cause}") from None


# extraction file

@dataclass(frozen=True)
class Device:
    kind: str
    model: str
    x: int
    y: int
    gate: str
    terminals: tuple


def _parse_device(words):
    kind, model = words[1], words[2]
    x, y, _, _ = (int(value) for value in words[3:7])
    index = 7
    while index < len(words) and "=" in words[index]:
        index += 1
    rest = words[index + 1:]
    if len(rest) < 9 or len(rest) % 3:
        raise ValueError("terminal list is incomplete")
    triples = [rest[k:k + 3] for k in range(0, len(rest), 3)]
    if not all(length.lstrip("-").isdigit() for _, length, _ in triples):
        raise ValueError("terminal length is not an integer")
    return Device(kind, model, x, y, triples[0][0], tuple(node for node, _, _ in triples[1:]))


def _read_extraction(name, path):
    text = path.read_text(errors="replace")
    if not text.endswith("\n"):
        raise LeafError(f"leaf {name}: extraction {path.name} is truncated (ends mid-line)")

    nodes, devices = {}, []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        try:
            words = shlex.split(line)
            keyword = words[0]
            if keyword == "node":
                if len(words) < 7:
                    raise ValueError("short node line")
                nodes[words[1]] = (int(words[4]), int(words[5]), words[6])
            elif keyword == "device":
                devices.append(_parse_device(words))
            elif keyword not in EXT_IGNORED:
                raise ValueError(f"unknown keyword {keyword!r}")
        except (ValueError, IndexError) as error:
            raise LeafError(f"leaf {name}: garbled extraction {path.name}, "
                            f"unparsed line {number} ({error}): {line[:80]!r}") from None

    if not devices:
        raise LeafError(f"leaf {name}: extraction {path.name} has no device line")
    for device in devices:
        for node in (device.gate, *device.terminals):
            if node not in nodes:
                raise LeafError(f"leaf {name}: extraction {path.name} names node {node} "
                                f"of {device.model} without a node line")
    return nodes, devices


# terminal geometry

def _connectivity(name, gds, cell):
    layout = kdb.Layout()
    layout.read(str(gds))
    if abs(layout.dbu - 0.001) > 1e-12:
        raise LeafError(f"leaf {name}: {gds.name} uses a {layout.dbu} um database unit, expected 1 nm")
    top = layout.cell(cell)
    if top is None:
        raise LeafError(f"leaf {name}: {gds.name} has no cell {cell}")

    network = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))
    layers = {key: network.make_layer(layout.layer(*number), key) for key, number in GDS_LAYERS.items()}

    # Gates split the diffusion and the poly resistor body splits its bar.
    regions = {
        "diffusion": layers["diff"] - layers["poly"],
        "tap": layers["tap"],
        "wire": layers["poly"] - layers["polyres"],
        "licon": layers["licon"],
        "li": layers["li"],
        "mcon": layers["mcon"],
        "met1": layers["met1"],
    }
    network.register(regions["diffusion"], "diffusion")
    network.register(regions["wire"], "wire")
    for region in regions.values():
        network.connect(region)
    for lower, upper in (("diffusion", "licon"), ("tap", "licon"), ("wire", "licon"),
                         ("licon", "li"), ("li", "mcon"), ("mcon", "met1")):
        network.connect(regions[lower], regions[upper])
    network.extract_netlist()
    return layout, top, network, regions


def _rectangles(region):
    rectangles = []
    for polygon in region.merged().each():
        pieces = [polygon] if polygon.is_box() else polygon.decompose_trapezoids(0)
        for piece in pieces:
            box = piece.bbox()
            if piece.area() != box.area():
                raise ValueError("met1 shape is not Manhattan")
            rectangles.append([[box.left, box.bottom], [box.right, box.top]])
    return sorted(rectangles, key=lambda r: (r[0][0], r[0][1]))


def _probe(network, region, x, y):
    # Magic gives the lower-left corner of one tile, so probe 1 nm inside it.
    net = network.probe_net(region, kdb.Point(x + 1, y + 1))
    if net is not None:
        return net

    # The GDS resistor marker overlaps the head of a poly resistor by 80 nm
    # more than Magic's tile, so look a little further into the tile.  The
    # window diagonal stays below the smallest same-layer spacing (140 nm).
    window = kdb.Region(kdb.Box(x, y, x + PROBE_REACH, y + PROBE_REACH))
    nets = {}
    for polygon in (region & window).each():
        for piece in polygon.decompose_trapezoids(0):
            found = network.probe_net(region, piece.bbox().center())
            if found is not None:
                nets[found.cluster_id] = found
    if len(nets) != 1:
        raise ValueError(f"{len(nets)} nets found within {PROBE_REACH} nm")
    return next(iter(nets.values()))


def _terminals(spec, gds, cell, nodes, devices):
    name = spec.name
    expected = "msubckt" if spec.kind == "mos" else "rsubckt"
    matching = [d for d in devices if d.kind == expected and d.model == spec.generator]
    if len(matching) != len(devices) or len(devices) != spec.count:
        found = ", ".join(f"{d.kind} {d.model}" for d in devices)
        raise LeafError(f"leaf {name}: expected {spec.count} {expected} {spec.generator}, "
                        f"extraction has {found}")
    devices = sorted(devices, key=lambda d: (d.x, d.y))

    layout, top, network, regions = _connectivity(name, gds, cell)
    box = top.bbox()
    if box.left != 0 or box.bottom != 0:
        raise LeafError(f"leaf {name}: bounding box {box} does not start at the origin")
    bbox = [[0, 0], [box.right, box.top]]

    shapes = {}

    def metal(node):
        if node in shapes:
            return shapes[node]
        x, y, tile = nodes[node]
        region = next((key for key, types in NODE_LAYERS.items() if tile in types), None)
        if region is None:
            raise LeafError(f"leaf {name}: node {node} lies on Magic layer {tile!r}, "
                            f"which has no GDS conductor here")
        try:
            net = _probe(network, regions[region], x * MAGIC_UNIT, y * MAGIC_UNIT)
        except ValueError as error:
            raise LeafError(f"leaf {name}: node {node} at ({x * MAGIC_UNIT}, {y * MAGIC_UNIT}) nm "
                            f"on {region}: {error} in {gds.name}") from None
        try:
            rectangles = _rectangles(network.shapes_of_net(net, regions["met1"], True))
        except ValueError as error:
            raise LeafError(f"leaf {name}: node {node}: {error}") from None
        if not rectangles:
            raise LeafError(f"leaf {name}: node {node} has no met1 shape")
        shapes[node] = rectangles
        return rectangles

    def center(node, axis):
        rectangles = metal(node)
        low = min(r[0][axis] for r in rectangles)
        high = max(r[1][axis] for r in rectangles)
        return (low + high) / 2

    terminals, names = {}, {}
    if spec.kind == "mos":
        stripes = sorted({node for d in devices for node in d.terminals},
                         key=lambda node: (center(node, 0), center(node, 1)))
        for index, node in enumerate(stripes):
            label = ("S" if index % 2 == 0 else "D") + str(index // 2)
            terminals[label], names[label] = metal(node), node
        for index, device in enumerate(devices):
            terminals[f"G{index}"], names[f"G{index}"] = metal(device.gate), device.gate
    else:
        for index, device in enumerate(devices):
            if len(device.terminals) != 2:
                raise LeafError(f"leaf {name}: resistor at ({device.x}, {device.y}) has "
                                f"{len(device.terminals)} terminals, expected 2")
            bottom, upper = sorted(device.terminals, key=lambda node: center(node, 1))
            terminals[f"A{index}"], names[f"A{index}"] = metal(bottom), bottom
            terminals[f"B{index}"], names[f"B{index}"] = metal(upper), upper
        terminals = {key: terminals[key] for key in sorted(terminals, key=lambda k: (k[0], int(k[1:])))}
        names = {key: names[key] for key in terminals}

    values = [value for rectangles in terminals.values() for r in rectangles for point in r for value in point]
    if any(value % GRID for value in values + [box.right, box.top]):
        raise LeafError(f"leaf {name}: terminal or bounding box coordinates are off the {GRID} nm grid")
    return bbox, terminals, names
