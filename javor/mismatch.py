import ast
import math
import re
from pathlib import Path

import numpy as np

from javor import spice
from javor.tech import sky130a

__all__ = ["coefficients", "kit_coefficients", "compare", "sigma", "monte_carlo", "fit", "deck", "read",
           "transistor_samples", "threshold_and_gain", "pelgrom", "resistor_line", "resistor_spread"]

# monte carlo plan, lengths and widths in um
TRANSISTOR_SIZES = ((1.0, 0.5), (4.0, 1.0), (10.0, 2.0), (2.0, 4.0))
RESISTOR_WIDTHS = (0.69, 1.41, 2.85)
RESISTOR_LENGTHS = (2.0, 5.0, 20.0, 60.0)
COMPARE_SIZE = {"nfet_01v8": (4.0, 1.0), "res_high_po": (1.41, 20.0)}

# bias, in V and A
GATE_SWEEP = (0.64, 1.01, 0.01)
BIASES = (0.65, 1.0)
CHECK_BIAS = 0.8
DRAIN = 0.9
RESISTOR_CURRENT = 10e-6


def _label(value):
    return f"{value:g}".replace(".", "p")


def _sweep_points():
    start, stop, step = GATE_SWEEP
    return np.round(start + step * np.arange(round((stop - start) / step) + 1), 9)


# deck and output

def deck(header, transistors=TRANSISTOR_SIZES, resistors=None, count=400):
    """A Monte Carlo deck of single devices, and the layout of its wrdata files.

    transistors: (w, l) pairs of nfet_01v8; resistors: {w: lengths} of res_high_po.
    """
    if resistors is None:
        resistors = {width: RESISTOR_LENGTHS for width in RESISTOR_WIDTHS}
    start, stop, step = GATE_SWEEP
    lines = ["* single-device mismatch", header.rstrip("\n"), f"vg g 0 {BIASES[0]:g}", f"vd d 0 {DRAIN:g}"]
    layout = []

    for group, (w, l) in enumerate(transistors):
        names = []
        for index in range(count):
            name = f"{group}_{index}"
            lines.append(f"vn{name} d d{name} 0")
            lines.append(f"xn{name} d{name} g 0 0 {sky130a.model('nfet_01v8')} w={w:g} l={l:g}")
            names.append(f"vn{name}#branch")
        layout.append({"file": f"nfet_{_label(w)}x{_label(l)}.txt", "device": "nfet_01v8", "w": w, "l": l,
                       "vectors": names})

    for group, (w, lengths) in enumerate(resistors.items()):
        model = sky130a.model("res_high_po", w)
        for position, l in enumerate(lengths):
            names = []
            for index in range(count):
                name = f"r{group}_{position}_{index}"
                lines.append(f"i{name} 0 {name} {RESISTOR_CURRENT:g}")
                lines.append(f"x{name} {name} 0 0 {model} l={l:g}")
                names.append(f"v({name})")
            layout.append({"file": f"res_{_label(w)}x{_label(l)}.txt", "device": "res_high_po", "w": w, "l": l,
                           "vectors": names})

    # saving only the read vectors keeps wrdata from searching every internal node of the deck
    vectors = [name for entry in layout for name in entry["vectors"]]
    lines += [f".save v(g) {' '.join(vectors)}", ".control", f"dc vg {start:g} {stop:g} {step:g}"]
    lines += [f"wrdata {entry['file']} v(g) {' '.join(entry['vectors'])}" for entry in layout]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", layout


def read(folder, layout):
    """Gate voltages and sample arrays (points x instances) of every wrdata file of a run."""
    expected = _sweep_points()
    results = []
    for entry in layout:
        path = Path(folder) / entry["file"]
        columns = ["gate"] + entry["vectors"]
        rows = spice.table(path, columns)
        if len(rows) != len(expected):
            raise spice.SpiceError(f"{path} holds {len(rows)} sweep points, expected {len(expected)}")
        gate = np.array([row["gate"] for row in rows])
        if not np.allclose(gate, expected, atol=1e-6):
            raise spice.SpiceError(f"{path}: the gate sweep is not {GATE_SWEEP[0]:g} to {GATE_SWEEP[1]:g} V "
                                   f"in {GATE_SWEEP[2]:g} V steps")
        data = np.array([[row[name] for name in entry["vectors"]] for row in rows])
        results.append(dict(entry, gate=gate, data=data))
    return results


def monte_carlo(models, folder, seed=1, count=400, transistors=TRANSISTOR_SIZES, resistors=None, corner="tt"):
    """One Monte Carlo run of every device and size; samples by device and size.

    Returns {"nfet_01v8": {(w, l): {"dvt", "dbeta", ...}}, "res_high_po": {w: {l: resistances}}}.
    """
    header = spice.header(spice.corners()[corner], models=models, mismatch=True, seed=seed)
    text, layout = deck(header, transistors, resistors, count)
    spice.run(text, folder, name="mismatch")
    samples = {"nfet_01v8": {}, "res_high_po": {}}
    for entry in read(folder, layout):
        if entry["device"] == "nfet_01v8":
            samples["nfet_01v8"][(entry["w"], entry["l"])] = transistor_samples(entry["gate"], entry["data"])
        else:
            resistance = entry["data"][0] / RESISTOR_CURRENT
            samples["res_high_po"].setdefault(entry["w"], {})[entry["l"]] = resistance
    return samples


# transistor extraction

def threshold_and_gain(relative, gm_over_id):
    """Solve dI/I = -(gm/I) dVt + dbeta at two biases for every instance.

    relative: (instances, 2) array of dI/I; gm_over_id: the two gm/I in 1/V. Returns dVt in V and dbeta.
    """
    relative = np.asarray(relative, dtype=float)
    first, second = (float(value) for value in gm_over_id)
    if abs(first - second) < 0.1 * max(abs(first), abs(second)):
        raise ValueError(f"gm/I of {first:.3g} and {second:.3g} 1/V are too close to separate dVt from dbeta")
    dvt = (relative[:, 1] - relative[:, 0]) / (first - second)
    dbeta = (first * relative[:, 1] - second * relative[:, 0]) / (first - second)
    return dvt, dbeta


def _operating_point(gate, reference, bias):
    index = int(np.argmin(np.abs(gate - bias)))
    if abs(gate[index] - bias) > 1e-6 or index == 0 or index == len(gate) - 1:
        raise ValueError(f"the gate sweep has no {bias:g} V point with a step either side")
    slope = (reference[index + 1] - reference[index - 1]) / (gate[index + 1] - gate[index - 1])
    return index, reference[index], slope / reference[index]


def transistor_samples(gate, currents, biases=BIASES, check=CHECK_BIAS):
    """dVt and dbeta of each instance from a gate sweep of currents (points x instances).

    The mean of the instances stands in for the device without mismatch, and its slope gives gm/I.
    A third bias checks the linear model: 'misfit' is the rms error of the predicted dI/I there,
    as a fraction of the rms dI/I. 'sigma_current' holds the sample sigma of dI/I at every bias,
    which includes any correlation of dVt and dbeta.
    """
    gate = np.asarray(gate, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if np.any(currents <= 0):
        raise ValueError("a drain current is not positive")
    reference = currents.mean(axis=1)
    relative, ratios = [], []
    for bias in (*biases, check):
        index, current, ratio = _operating_point(gate, reference, bias)
        relative.append(currents[index] / current - 1)
        ratios.append(ratio)
    dvt, dbeta = threshold_and_gain(np.column_stack(relative[:2]), ratios[:2])

    measured = relative[2] - relative[2].mean()
    predicted = -ratios[2] * dvt + dbeta
    predicted -= predicted.mean()
    misfit = float(np.sqrt(np.mean((measured - predicted) ** 2) / np.mean(measured ** 2)))
    return {"dvt": dvt, "dbeta": dbeta, "gm_over_id": tuple(float(ratio) for ratio in ratios[:2]), "misfit": misfit,
            "sigma_current": {bias: float(np.std(values, ddof=1)) for bias, values in zip((*biases, check), relative)}}


# fits

def pelgrom(areas, sigmas, counts):
    """A of sigma = A / sqrt(area) by least squares.

    Each sample sigma has a standard error of sigma / sqrt(2 (n - 1)), so the residuals are weighted
    by the model sigma. The fit then reduces to the count-weighted mean of sigma * sqrt(area).
    """
    areas, sigmas, counts = (np.asarray(values, dtype=float) for values in (areas, sigmas, counts))
    weights = counts - 1
    return float(np.sum(weights * sigmas * np.sqrt(areas)) / np.sum(weights))


def _weighted_line(x, y, weights):
    matrix = np.column_stack([np.ones_like(x), x]) * np.sqrt(weights)[:, None]
    solution, *_ = np.linalg.lstsq(matrix, y * np.sqrt(weights), rcond=None)
    return solution


def resistor_line(width, lengths, means, variances, counts, dl=0.0):
    """Rhead and Rsheet of R = Rhead + Rsheet (l + dl) / w from the mean resistance at each length."""
    lengths, means, variances, counts = (np.asarray(values, dtype=float) for values in
                                         (lengths, means, variances, counts))
    if len(set(lengths)) < 2:
        raise ValueError(f"width {width:g} um needs two lengths or more")
    intercept, slope = _weighted_line(lengths, means, counts / variances)
    return float(intercept - slope * dl), float(slope * width)


def resistor_spread(width, lengths, variances, counts, rsheet, dl=0.0):
    """Head variance (ohm^2) and body coefficient squared (um^2) of
    sigma_R^2 = head^2 + body^2 / (w (l + dl)) * Rbody^2, with Rbody = Rsheet (l + dl) / w.

    The sample variance has a standard error of var * sqrt(2 / (n - 1)), so a first unweighted solution
    sets the weights of the second.
    """
    lengths, variances, counts = (np.asarray(values, dtype=float) for values in (lengths, variances, counts))
    body_term = rsheet ** 2 * (lengths + dl) / width ** 3
    head, body = _weighted_line(body_term, variances, np.ones_like(variances))
    model = head + body * body_term
    if np.all(model > 0):
        head, body = _weighted_line(body_term, variances, (counts - 1) / model ** 2)
    return float(head), float(body)


def fit(samples, dl=0.0):
    """Pelgrom and resistor coefficients from Monte Carlo samples, with the per-size sigmas."""
    result = {}

    transistors = samples.get("nfet_01v8", {})
    if transistors:
        sizes = sorted(transistors, key=lambda size: (size[0] * size[1], size))
        areas = [w * l for w, l in sizes]
        counts = [len(transistors[size]["dvt"]) for size in sizes]
        sigma_vt = [float(np.std(transistors[size]["dvt"], ddof=1)) for size in sizes]
        sigma_beta = [float(np.std(transistors[size]["dbeta"], ddof=1)) for size in sizes]
        avt = pelgrom(areas, sigma_vt, counts)
        abeta = pelgrom(areas, sigma_beta, counts)
        rows = []
        for size, area, count, vt, beta in zip(sizes, areas, counts, sigma_vt, sigma_beta):
            entry = transistors[size]
            rows.append({
                "w": size[0], "l": size[1], "count": count,
                "sigma_vt": vt, "sigma_beta": beta,
                "fit_vt": avt / math.sqrt(area), "fit_beta": abeta / math.sqrt(area),
                "correlation": float(np.corrcoef(entry["dvt"], entry["dbeta"])[0, 1]),
                "gm_over_id": entry.get("gm_over_id"), "misfit": entry.get("misfit"),
                "sigma_current": entry.get("sigma_current"),
            })
        # dVt and dbeta come out strongly correlated in both model sets, so the median
        # correlation goes with the coefficients
        rho = float(np.median([row["correlation"] for row in rows]))
        result["nfet_01v8"] = {"avt": avt, "abeta": abeta, "rho": rho, "sizes": rows}

    resistors = samples.get("res_high_po", {})
    if resistors:
        result["res_high_po"] = {}
        for width in sorted(resistors):
            lengths = sorted(resistors[width])
            values = [np.asarray(resistors[width][l], dtype=float) for l in lengths]
            counts = [len(value) for value in values]
            means = [float(value.mean()) for value in values]
            variances = [float(value.var(ddof=1)) for value in values]
            rhead, rsheet = resistor_line(width, lengths, means, variances, counts, dl)
            head_variance, body_squared = resistor_spread(width, lengths, variances, counts, rsheet, dl)
            coefficient = {
                "body": math.sqrt(max(body_squared, 0.0)),
                "head_ohm": math.sqrt(max(head_variance, 0.0)),
                "rhead": rhead, "rsheet": rsheet, "dl": dl,
            }
            coefficient["head"] = coefficient["head_ohm"] / rhead
            coefficient["sizes"] = [
                {"l": l, "count": count, "mean": mean, "sigma": math.sqrt(variance),
                 "fit_mean": _resistance(coefficient, width, l),
                 "fit_sigma": _resistance_sigma(coefficient, width, l)}
                for l, count, mean, variance in zip(lengths, counts, means, variances)]
            result["res_high_po"][width] = coefficient
    return result


def coefficients(models, folder, seed=1, count=400):
    """Fitted nfet_01v8 and res_high_po mismatch coefficients of one model set at tt.

    avt in V um, abeta and body in um (fractions), head_ohm, rhead and rsheet in ohm, dl in um.
    """
    return fit(monte_carlo(models, folder, seed=seed, count=count))


# prediction at one size

def _resistance(coefficient, width, length):
    return coefficient["rhead"] + coefficient["rsheet"] * (length + coefficient["dl"]) / width


def _resistance_sigma(coefficient, width, length):
    effective = length + coefficient["dl"]
    body = coefficient["body"] / math.sqrt(width * effective) * coefficient["rsheet"] * effective / width
    return math.hypot(coefficient["head_ohm"], body)


def _width_entry(table, width):
    for key, entry in table.items():
        if abs(key - width) < 1e-6:
            return entry
    raise KeyError(f"no res_high_po coefficients at width {width:g} um (have {sorted(table)})")


def sigma(coefficients, device, w, l):
    """Sigmas at one size: (dVt in V, dbeta) of nfet_01v8, or (sigma_R in ohm, R in ohm) of res_high_po."""
    if device == "nfet_01v8":
        entry = coefficients["nfet_01v8"]
        scale = 1.0
        if entry.get("scale"):
            scale = _evaluate(entry["scale"], {"w": w, "l": l, "swx_vth": 1.0}, "the kit's delvto")
        root = math.sqrt(w * l)
        return entry["avt"] * scale / root, entry["abeta"] / root
    if device == "res_high_po":
        entry = _width_entry(coefficients["res_high_po"], w)
        return _resistance_sigma(entry, w, l), _resistance(entry, w, l)
    raise ValueError(f"unknown device {device!r}")


def compare(fitted, kit, size=None):
    """Rows of (name, fitted, kit) at one size of each device, in mV, % and ohm.

    size: {"nfet_01v8": (w, l), "res_high_po": (w, l)} in um; a device left out keeps COMPARE_SIZE.
    """
    size = dict(COMPARE_SIZE, **(size or {}))
    rows = []

    w, l = size["nfet_01v8"]
    label = f"nfet_01v8 {w:g}x{l:g}"
    fitted_vt, fitted_beta = sigma(fitted, "nfet_01v8", w, l)
    kit_vt, kit_beta = sigma(kit, "nfet_01v8", w, l)
    rows.append((f"{label} sigma(dVt) mV", 1e3 * fitted_vt, 1e3 * kit_vt))
    rows.append((f"{label} sigma(dbeta) %", 100 * fitted_beta, 100 * kit_beta))

    w, l = size["res_high_po"]
    label = f"res_high_po {w:g}x{l:g}"
    values = {}
    for name, table in (("fitted", fitted), ("kit", kit)):
        entry = _width_entry(table["res_high_po"], w)
        spread, resistance = sigma(table, "res_high_po", w, l)
        effective = l + entry["dl"]
        values[name] = {
            "r": resistance,
            "total": 100 * spread / resistance,
            "body": 100 * entry["body"] / math.sqrt(w * effective) * entry["rsheet"] * effective / w / resistance,
            "head": entry["head_ohm"],
        }
    rows.append((f"{label} R ohm", values["fitted"]["r"], values["kit"]["r"]))
    rows.append((f"{label} sigma(R)/R %", values["fitted"]["total"], values["kit"]["total"]))
    rows.append((f"{label} body part of sigma(R)/R %", values["fitted"]["body"], values["kit"]["body"]))
    rows.append((f"{label} head sigma ohm", values["fitted"]["head"], values["kit"]["head"]))
    return rows


# kit parameters

FUNCTIONS = {"max": max, "min": min, "sqrt": math.sqrt, "floor": math.floor, "abs": abs}


def _evaluate(expression, names, source):
    try:
        tree = ast.parse(expression.strip().strip("{}"), mode="eval")
    except SyntaxError:
        raise spice.SpiceError(f"{source}: cannot read the expression {expression!r}") from None
    allowed = (ast.Expression, ast.BinOp, ast.UnaryOp, ast.Constant, ast.Name, ast.Load, ast.Call,
               ast.operator, ast.unaryop)
    for node in ast.walk(tree):
        if not isinstance(node, allowed) or (isinstance(node, ast.Call) and not (
                isinstance(node.func, ast.Name) and node.func.id in FUNCTIONS)):
            raise spice.SpiceError(f"{source}: the expression {expression!r} is not plain arithmetic")
    try:
        return float(eval(compile(tree, source, "eval"), {"__builtins__": {}}, dict(FUNCTIONS, **names)))
    except NameError as error:
        raise spice.SpiceError(f"{source}: {expression!r} uses an unknown name ({error})") from None


def _text(path):
    path = Path(path)
    if not path.is_file():
        raise spice.SpiceError(f"the kit has no {path}")
    # comment lines hold old and alternative parameter values, so they are dropped first
    return "\n".join(line for line in path.read_text().splitlines() if not line.lstrip().startswith("*"))


def _block(text, subckt, source):
    match = re.search(rf"(?ims)^\.subckt\s+{re.escape(subckt)}\s.*?^\.ends\b", text)
    if not match:
        raise spice.SpiceError(f"{source} has no subckt {subckt}")
    return match.group(0)


def _parameter(text, name, source):
    match = re.search(rf"(?im)(?:^\.param\s+|^\+\s*|\s){re.escape(name)}\s*=\s*(\{{[^}}]*\}}|[^\s;]+)", text)
    if not match:
        raise spice.SpiceError(f"{source} has no parameter {name}")
    return match.group(1)


def _number(text, name, source, names=None):
    return _evaluate(_parameter(text, name, source), names or {}, f"{source}, {name}")


def _element(text, name, source):
    match = re.search(rf"(?im)^{re.escape(name)}\s.*$", text)
    if not match:
        raise spice.SpiceError(f"{source} has no element {name}")
    line = match.group(0)
    return {key: _parameter(" " + line, key, f"{source}, {name}") for key in ("w", "l")}


def _kit_combined():
    root = Path(sky130a.kit_root()) / "libs.tech" / "combined"
    switches = {"corner_factor": 1.0, "process_mc_factor": 0.0, "MC_PR_SWITCH": 0.0}

    source = root / "continuous" / "models_global.spice"
    global_text = _text(source)
    avt = _number(global_text, "sw_mm_vth0_sky130_fd_pr__nfet_01v8", source)
    body = _number(global_text, "sw_mm_sky130_fd_pr__res_high_po", source)
    head = _number(global_text, "sw_mm_sky130_fd_pr__res_generic_po_head", source)

    source = root / "continuous" / "models_fet.spice"
    block = _block(_text(source), "sky130_fd_pr__nfet_01v8", source)
    if "sw_mm_vth0_sky130_fd_pr__nfet_01v8*" not in _parameter(block, "swx_vth", source).replace(" ", ""):
        raise spice.SpiceError(f"{source}: swx_vth of sky130_fd_pr__nfet_01v8 no longer draws its mismatch "
                               "from sw_mm_vth0_sky130_fd_pr__nfet_01v8")
    scale = _parameter(block, "delvto", source)
    _evaluate(scale, {"w": 1.0, "l": 1.0, "swx_vth": 1.0}, f"{source}, delvto")

    # the process terms sit outside the braces and are off in mismatch runs
    parameters = {}
    for name, file in (("sw_polycd", "parameters_fet_tt.spice"),
                       ("sw_sky130_fd_pr__res_high_po_rs", "parameters_res_nom.spice"),
                       ("sw_poly_head_res", "parameters_res_nom.spice")):
        source = root / "continuous" / file
        parameters[name] = _number(_text(source), name, source, switches)

    source = root / "continuous" / "models_resistors.spice"
    block = _block(_text(source), "sky130_fd_pr__res_high_po", source)
    for name in ("sw_mm_sky130_fd_pr__res_high_po*", "sw_mm_sky130_fd_pr__res_generic_po_head*"):
        if name not in block.replace(" ", ""):
            raise spice.SpiceError(f"{source}: sky130_fd_pr__res_high_po no longer uses {name.rstrip('*')}")
    rhead_ps = _number(block, "rhead_ps", source)
    head_element = _element(block, "rhead", source)
    body_element = _element(block, "rbody", source)

    resistors = {}
    for width in RESISTOR_WIDTHS:
        names = dict(parameters, w=width)
        names["rbody_dw"] = _number(block, "rbody_dw", source, names)
        names["weff"] = _number(block, "weff", source, names)
        names["l"] = 1.0
        names["leff"] = _number(block, "leff", source, names)
        head_w, head_l, body_w, body_l = (_evaluate(element[key], names, f"{source}, {key}")
                                          for element in (head_element, body_element) for key in ("w", "l"))
        rhead = rhead_ps * parameters["sw_poly_head_res"] * head_l / head_w
        rsheet = parameters["sw_sky130_fd_pr__res_high_po_rs"] * width / body_w
        fraction = head / math.sqrt(width)
        resistors[width] = {"body": body, "head": fraction, "head_ohm": fraction * rhead, "rhead": rhead,
                            "rsheet": rsheet, "dl": body_l - 1.0}
    return {"nfet_01v8": {"avt": avt, "abeta": 0.0, "scale": scale}, "res_high_po": resistors}


def _kit_discrete():
    root = Path(sky130a.kit_root()) / "libs.ref" / "sky130_fd_pr" / "spice"
    source = root / "sky130_fd_pr__nfet_01v8__mismatch.corner.spice"
    text = _text(source)
    prefix = "sky130_fd_pr__nfet_01v8__"
    transistor = {
        "avt": _number(text, prefix + "vth0_slope", source),
        "abeta": _number(text, prefix + "toxe_slope", source),
        "voff": _number(text, prefix + "voff_slope", source),
    }

    resistors = {}
    for width in RESISTOR_WIDTHS:
        source = root / f"{sky130a.model('res_high_po', width)}.model.spice"
        text = _text(source)
        rcon = _number(text, "rcon", source)
        end = _number(text, "rend_mm", source)
        # rsheet of these fixed-width models is per um of length
        resistors[width] = {"body": _number(text, "body_pelgrom", source), "head": end, "head_ohm": end * rcon,
                            "rhead": rcon, "rsheet": _number(text, "rsheet", source) * width, "dl": 0.0}
    return {"nfet_01v8": transistor, "res_high_po": resistors}


def kit_coefficients(models):
    """The kit's own mismatch coefficients, in the shape of coefficients().

    combined: nfet_01v8 has no beta term, and its dVt carries the geometry factor of the delvto line
    ('scale', evaluated with swx_vth = 1). discrete: abeta is the relative toxe slope, and 'voff' is the
    voff slope in V um, which adds to dVt in weak inversion.
    """
    if models == "combined":
        return _kit_combined()
    if models == "discrete":
        return _kit_discrete()
    raise spice.SpiceError(f"unknown model set {models!r}")
