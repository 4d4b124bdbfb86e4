import argparse
import functools
import itertools
import json
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.interpolate import RegularGridInterpolator

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from javor import leaf, mismatch, netlist, placers, spice  # noqa: E402
from javor.tech import sky130a  # noqa: E402

BLOCK = ROOT / "blocks" / "dac"
LIMITS = ROOT / "signoff" / "dac.limits.toml"

UNIT_CURRENT = 100e-6
SEGMENTS = 10
SEGMENT_CURRENT = UNIT_CURRENT / SEGMENTS

# bounds of the search
SIGMA_PCT = 0.35
HEADROOM_V = 0.46
TAU_PS = 25.0
ROUT_MOHM = 2.0

SOURCE_MARGIN = 0.05
# cascode source node for the stack and time-constant estimates, about the degeneration and source Vds
CASCODE_SOURCE = 0.35
OUTP_LOW = 0.6
OUTP_SETTLE = 0.9
HEADROOM_CORNERS = ("ss_cold", "ss_hot")
TAU_CORNER = "ss_hot"

# The com net of the extracted dac_unit of build step 1 carried 11.7 fF of wiring.
WIRING_FF = 15.0

# The search judges rout over one vcas window above vb for every corner, as wide as the
# spread that a replica bias was expected to show. The chosen unit then gets a window of its
# own at each corner.
WINDOW_V = 0.08
WINDOW_STEP = 0.005

# The high end of a corner's window keeps 20 mV of cascode Vds over Vdsat at outp = 0.6 V and
# rout 10 % over the bound in the sweep model, for the model's error; the confirming runs then
# hold the schematic to saturation and to the bound itself.
CASCODE_MARGIN = 0.02
ROUT_SPARE = 1.1

# The bias block's sizes come from its schematic runs at every corner, not from the search. Its shift puts vcas 0.38 V above vb at tt,
# and its offset at each corner must lie in that corner's window, so it must be checked again when the windows move.
BIAS_BRANCH = {"mirror_w": 16.0, "mirror_l": 2.0, "shift_l": 18.78, "shift_segments": 4}

# retimer and clock leaves, um
RETIMER = {
    "l": 0.15,
    # one leaf inverter a retimer, drawn in the retimer's own rows; its nfet makes the edge
    # that starts the NMOS-precharged latch
    "leaf_n_w": 3.0,
    "leaf_n_count": 2,
    # The nfets on the path from the pin to the gate crossing are low-Vt: the leaf's, which
    # starts the NMOS-precharged latch, the hold stage's pull-downs, which make the rising gate
    # edge, and the PMOS-precharged latch's, which makes the falling one. The kit's low-Vt pfet
    # has no model under l = 0.35 um, so the pfets stay regular.
    "leaf_n_model": "nfet_01v8_lvt",
    "leaf_p_w": 2.0,
    "leaf_p_count": 1,
    "master_n_w": 3.0,
    # The pfet stack of the master sets the setup time, which is least at ss_cold: the master
    # closes at the pin's rising edge, when the PMOS-precharged latch evaluates.
    "master_p_w": 3.5,
    "master_p_count": 2,
    "inverter_n_w": 1.5,
    "inverter_p_w": 2.0,
    "feedback_n_w": 0.5,
    "feedback_p_w": 0.5,
    # The platch outputs share charge with the latch's tail as they precharge, so the
    # precharge is wider than its keepers to settle them within the low half period.
    "platch_pre_w": 1.0,
    "platch_keep_w": 0.6,
    "platch_model": "nfet_01v8_lvt",
    "platch_in_w": 1.5,
    "platch_tail_w": 1.5,
    "nlatch_pre_w": 0.42,
    "nlatch_keep_w": 0.42,
    # the NMOS-precharged latch makes the rising gate edge, which sets the delay
    "nlatch_in_w": 4.0,
    "nlatch_tail_w": 4.0,
    "nlatch_tail_count": 2,
    "hold_down_model": "nfet_01v8_lvt",
    "hold_down_w": 4.0,
    "hold_down_count": 1,
    # The pull-ups, on the faster PMOS-precharged latch, make the falling gate edge; they are
    # narrower than the pull-downs so that the gates cross high.
    "hold_up_w": 3.15,
    "hold_up_count": 1,
    # hold keepers at the least width, about a tenth of the set and reset devices
    "keep_n_w": 0.42,
    "keep_p_w": 0.42,
    "driver_n_w": 2.3,
    "driver_n_count": 1,
    "driver_p_w": 3.5,
    "driver_p_count": 2,
}

# units in the Monte Carlo run that checks the predicted sigma
SIGMA_UNITS = 40

# candidates whose rout is evaluated, at the most, in one pass of the search
EVALUATIONS = 40000
TAU_STEP = 0.5

# search space, um
SOURCE_W = (2.0, 3.0, 4.0, 5.0, 6.0, 8.0, 10.0, 12.0, 16.0, 20.0)
SOURCE_L = (0.5, 1.0, 1.5, 2.0, 3.0, 4.0)
RESISTOR_W = (0.69, 1.41, 2.85)
DEGENERATION_V = (0.06, 0.08, 0.10, 0.12, 0.14)
CASCODE_W = (2.0, 3.0, 4.0, 5.0, 6.0, 8.0, 10.0)
CASCODE_L = (0.15, 0.25, 0.35, 0.5, 0.75)
CASCODE_NF = (1, 2, 4, 6, 8)
SWITCH_W = (4.0, 6.0, 8.0, 10.0, 12.0, 16.0)
SWITCH_L = (0.15,)
RESISTOR_MIN_L = 3.0

# sweep grid
SWEEP_W = 5.0
SWEEP_L = tuple(sorted(set(SOURCE_L + CASCODE_L + SWITCH_L)))
SWEEP_VSB = (0.0, 0.3, 0.6, 0.9)
SWEEP_VGS = (-0.9, 1.9, 0.02)
SWEEP_VDS = (0.0, 1.2, 0.0125)
SWEEP_RESISTOR_L = (5.0, 20.0, 60.0)
CONTACTED_DIFFUSION = 0.29
# The switch pair shares one 0.33 um source stripe, half of it to each switch, against the
# 0.29 um stripe of a lone finger that the sweep assumes.
SHARED_SOURCE = 0.165 / CONTACTED_DIFFUSION
PARAMETERS = ("id", "gm", "gmbs", "gds", "vdsat", "cdd", "css", "cgdo", "cgso", "capbd", "capbs")

MODEL_SETS = ("combined", "discrete")


class SizingError(RuntimeError):
    pass


# sweeps

def _sweep_deck(corner):
    lines = [f"nfet_01v8 sweep at {corner['name']}", spice.header(corner)]
    lines.append("vg g 0 0")
    lines.append("vd d 0 0")
    saves = []
    for index, vsb in enumerate(SWEEP_VSB):
        lines.append(f"vbulk{index} bulk{index} 0 {-vsb:g}")
        for position, length in enumerate(SWEEP_L):
            name = f"xn{index}_{position}"
            area = SWEEP_W * CONTACTED_DIFFUSION
            perimeter = 2 * (SWEEP_W + CONTACTED_DIFFUSION)
            lines.append(f"{name} d g 0 bulk{index} sky130_fd_pr__nfet_01v8 w={SWEEP_W:g} l={length:g} "
                         f"ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}")
            saves.append(name)
    lines.append(".control")
    probes = [f"@m.{name}.msky130_fd_pr__nfet_01v8[{parameter}]" for name in saves for parameter in PARAMETERS]
    lines.append("save v(g) v(d) " + " ".join(probes))
    start, stop, step = SWEEP_VGS
    vds_start, vds_stop, vds_step = SWEEP_VDS
    lines.append(f"dc vg {start:g} {stop:g} {step:g} vd {vds_start:g} {vds_stop:g} {vds_step:g}")
    for name in saves:
        vectors = " ".join(f"@m.{name}.msky130_fd_pr__nfet_01v8[{parameter}]" for parameter in PARAMETERS)
        lines.append(f"wrdata {name}.txt v(g) v(d) {vectors}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def _resistor_deck(corner):
    lines = [f"res_high_po sweep at {corner['name']}", spice.header(corner)]
    for width in RESISTOR_W:
        model = sky130a.model("res_high_po", width)
        for length in SWEEP_RESISTOR_L:
            node = _resistor_node(width, length)
            lines.append(f"i{node} 0 {node} {SEGMENT_CURRENT:g}")
            lines.append(f"x{node} {node} 0 0 {model} l={length:g}")
    lines += [".control", "op"]
    for width in RESISTOR_W:
        for length in SWEEP_RESISTOR_L:
            node = _resistor_node(width, length)
            lines.append(f"let {node} = v({node}) / {SEGMENT_CURRENT:g}")
            lines.append(f"print {node}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def _resistor_node(width, length):
    return f"r{round(width * 100)}_{round(length * 100)}"


class Device:
    """Operating points of one nfet_01v8 length at one corner, from the sweep, per um of width."""

    def __init__(self, grids, data):
        vsb, vds, vgs = grids
        self.vgs = vgs
        self.names = list(data)
        stacked = np.stack([data[name] if name == "vdsat" else data[name] / SWEEP_W for name in self.names], axis=-1)
        self.table = RegularGridInterpolator((vsb, vds, vgs), stacked, bounds_error=False, fill_value=None)
        self.scaled = np.array([name != "vdsat" for name in self.names])
        self.current = self.names.index("id")

    def many(self, vgs, vds, vsb, width):
        """Every parameter at a set of points, as an array of one row a point."""
        vgs, vds, vsb = np.broadcast_arrays(np.asarray(vgs, float), np.asarray(vds, float), np.asarray(vsb, float))
        values = self.table(np.column_stack([vsb.ravel(), vds.ravel(), vgs.ravel()]))
        return np.where(self.scaled, values * width, values)

    def at(self, vgs, vds, vsb, width):
        return dict(zip(self.names, (float(value) for value in self.many(vgs, vds, vsb, width)[0])))

    @functools.lru_cache(maxsize=None)
    def vgs_for(self, current, vds, vsb, width):
        voltages = self.vgs[self.vgs > 0]
        currents = self.many(voltages, vds, vsb, width)[:, self.current]
        if not (currents[0] < current < currents[-1]) or np.any(np.diff(currents) <= 0):
            raise SizingError(f"{current * 1e6:.1f} uA lies outside the sweep of a {width} um device")
        return float(np.interp(current, currents, voltages))


def read_sweep(folder):
    """The per-length Device tables of one corner's sweep folder."""
    folder = Path(folder)
    columns = ["vgs", "vds"] + list(PARAMETERS)
    devices = {}
    for position, length in enumerate(SWEEP_L):
        slices = []
        for index, _ in enumerate(SWEEP_VSB):
            rows = spice.table(folder / f"xn{index}_{position}.txt", columns)
            vgs = np.unique([row["vgs"] for row in rows])
            vds = np.unique([row["vds"] for row in rows])
            if len(rows) != len(vgs) * len(vds):
                raise spice.SpiceError(f"{folder}: xn{index}_{position}.txt holds {len(rows)} rows, "
                                       f"not {len(vgs)} x {len(vds)}")
            slices.append({name: np.array([row[name] for row in rows]).reshape(len(vds), len(vgs))
                           for name in PARAMETERS})
        data = {name: np.stack([item[name] for item in slices]) for name in PARAMETERS}
        devices[length] = Device((np.array(SWEEP_VSB), vds, vgs), data)
    return devices


def read_resistors(log):
    """Head and sheet terms of each width, R = head + slope * l, from the resistor sweep."""
    names = [_resistor_node(width, length) for width in RESISTOR_W for length in SWEEP_RESISTOR_L]
    found = spice.values(log, names, "the resistor sweep")
    fits = {}
    for width in RESISTOR_W:
        resistances = [found[_resistor_node(width, length)] for length in SWEEP_RESISTOR_L]
        slope, head = np.polyfit(SWEEP_RESISTOR_L, resistances, 1)
        fits[width] = {"head": float(head), "slope": float(slope)}
    return fits


def sweep(corners, folder, jobs):
    """Run the nfet and resistor sweeps at every corner, one folder and one thread a run."""
    folder = Path(folder)

    def one(name):
        corner = dict(corners[name], name=name)
        spice.run(_sweep_deck(corner), folder / name / "nfet")
        log = spice.run(_resistor_deck(corner), folder / name / "resistor")
        return name, read_sweep(folder / name / "nfet"), read_resistors(log)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(one, corners))
    return {name: {"nfet": devices, "resistor": resistors} for name, devices, resistors in results}


# operating point of one unit

def resistor_length(fit, voltage):
    return (voltage / SEGMENT_CURRENT - fit["head"]) / fit["slope"]


def unit_point(tables, candidate, offset, outp):
    """Node voltages and small-signal figures of one unit with vcas = vb + offset and outp driven."""
    source, cascode, switch = candidate["source"], candidate["cascode"], candidate["switch"]
    devices, vdd = tables["nfet"], tables["vdd"]
    fit = tables["resistor"][candidate["degeneration"]["w"]]
    resistance = fit["head"] + fit["slope"] * candidate["degeneration"]["l"]
    degeneration = SEGMENT_CURRENT * resistance

    # source segment, biased by the replica
    source_device = devices[source["l"]]
    vgs_source = source_device.vgs_for(SEGMENT_CURRENT, 0.3, degeneration, source["w"])
    vb = vgs_source + degeneration

    # cascode source node
    cascode_device = devices[cascode["l"]]
    cascode_width = cascode["w"] * cascode["nf"]
    node = vb + offset - 0.5
    for _ in range(3):
        vgs_cascode = cascode_device.vgs_for(UNIT_CURRENT, 0.3, max(node, 0.0), cascode_width)
        node = vb + offset - vgs_cascode

    switch_device = devices[switch["l"]]
    com = conducting_switch(switch_device, vdd, outp, switch["w"])

    source_op = source_device.at(vgs_source, node - degeneration, degeneration, source["w"])
    cascode_op = cascode_device.at(vgs_cascode, com - node, node, cascode_width)
    switch_op = switch_device.at(vdd - com, outp - com, com, switch["w"])

    # output resistance, from the segments up
    segment = (1 + (source_op["gm"] + source_op["gmbs"]) * resistance) / source_op["gds"] + resistance
    sources = segment / SEGMENTS
    below_switch = (1 + (cascode_op["gm"] + cascode_op["gmbs"]) * sources) / cascode_op["gds"] + sources
    rout = (1 + (switch_op["gm"] + switch_op["gmbs"]) * below_switch) / switch_op["gds"] + below_switch
    return {
        "degeneration": degeneration,
        "resistance": resistance,
        "vb": vb,
        "cs": node,
        "com": com,
        "source": source_op,
        "cascode": cascode_op,
        "switch": switch_op,
        "source_margin": node - degeneration - source_op["vdsat"],
        "cascode_margin": com - node - cascode_op["vdsat"],
        "switch_drop": outp - com,
        "rout": rout,
    }


def drain_share(fingers):
    """Drain diffusion of a multi-finger device against that of separate fingers."""
    return math.ceil(fingers / 2) / fingers if fingers > 1 else 1.0


@functools.lru_cache(maxsize=None)
def conducting_switch(device, vdd, outp, width):
    """Common-source node voltage with the switch gate at vdd and outp driven."""
    com = np.linspace(0.0, outp, 241)
    currents = device.many(vdd - com, outp - com, com, width)[:, device.current]
    if not currents[0] > UNIT_CURRENT > currents[-1] or np.any(np.diff(currents) >= 0):
        raise SizingError(f"a {width} um switch cannot carry the unit current at outp = {outp} V")
    return float(np.interp(UNIT_CURRENT, currents[::-1], com[::-1]))


def time_constant(tables, vdd, cascode, switch, cascode_source):
    """Time constant of com at outp = 0.9 V: its capacitance over the conducting switch's conductance."""
    devices = tables["nfet"]
    switch_device, cascode_device = devices[switch["l"]], devices[cascode["l"]]
    cascode_width = cascode["w"] * cascode["nf"]
    com = conducting_switch(switch_device, vdd, OUTP_SETTLE, switch["w"])
    on = switch_device.at(vdd - com, OUTP_SETTLE - com, com, switch["w"])
    off = switch_device.at(-com, OUTP_SETTLE - com, com, switch["w"])
    vgs = cascode_device.vgs_for(UNIT_CURRENT, com - cascode_source, cascode_source, cascode_width)
    drain = cascode_device.at(vgs, com - cascode_source, cascode_source, cascode_width)

    capacitance = (abs(drain["cdd"]) + drain["cgdo"] + drain["capbd"] * drain_share(cascode["nf"])
                   + abs(on["css"]) + on["cgso"] + on["capbs"] * SHARED_SOURCE
                   + abs(off["css"]) + off["cgso"] + off["capbs"] * SHARED_SOURCE
                   + WIRING_FF * 1e-15)
    conductance = on["gm"] + on["gmbs"] + on["gds"]
    return {"tau_ps": capacitance / conductance * 1e12, "com_ff": capacitance * 1e15,
            "switch_ms": conductance * 1e3}


# mismatch

def segment_sigma(gm_over_id, degeneration_gain, resistance, coefficients, source, degeneration):
    """Sigma(dI/I) of one degenerated segment, as a fraction.

    dI/I = -(gm/I) dVt + dbeta. The fits find dVt and dbeta correlated (about -0.96 under the combined
    models and +0.78 under sky130.lib.spice), but a prediction with that correlation fell 13 % short of a
    Monte Carlo run of whole units under sky130.lib.spice, and one without it came within 2 %, so the
    terms are added as independent.
    degeneration_gain is (gm + gmbs) R. A resistor that grows by dR lifts the source by I dR, which
    the gate sees through gm and the body through gmbs, so both count.
    """
    transistor = coefficients["nfet_01v8"]
    resistor = coefficients["res_high_po"][degeneration["w"]]
    area = source["w"] * source["l"]
    vt = transistor["avt"] / math.sqrt(area)
    beta = transistor["abeta"] / math.sqrt(area)
    body = resistor["body"] / math.sqrt(degeneration["w"] * (degeneration["l"] + resistor["dl"]))
    body_resistance = max(resistance - resistor["rhead"], 0.0)
    relative = math.hypot(body * body_resistance, resistor["head_ohm"]) / resistance
    spread = math.sqrt((gm_over_id * vt) ** 2 + beta ** 2 + (degeneration_gain * relative) ** 2)
    return spread / (1 + degeneration_gain)


def unit_sigma_pct(tables, coefficients, source, degeneration):
    """Predicted sigma(dI/I) of one unit at tt, in percent: ten segments averaged."""
    fit = tables["resistor"][degeneration["w"]]
    resistance = fit["head"] + fit["slope"] * degeneration["l"]
    drop = SEGMENT_CURRENT * resistance
    device = tables["nfet"][source["l"]]
    vgs = device.vgs_for(SEGMENT_CURRENT, 0.3, drop, source["w"])
    point = device.at(vgs, 0.3, drop, source["w"])
    gm_over_id = point["gm"] / SEGMENT_CURRENT
    gain = (point["gm"] + point["gmbs"]) * resistance
    segment = segment_sigma(gm_over_id, gain, resistance, coefficients, source, degeneration)
    return 100 * segment / math.sqrt(SEGMENTS), {"gm_over_id": gm_over_id, "gain": gain, "resistance": resistance}


# bounds

def judge(figures):
    """Why a candidate falls, as a list of reasons; empty when it meets every bound."""
    reasons = []
    required = ("sigma_pct", "headroom_v", "tau_ps", "rout_mohm")
    for name in required:
        value = figures.get(name)
        if value is None or not isinstance(value, (int, float)) or not math.isfinite(value):
            reasons.append(f"{name} not computed")
    if reasons:
        return reasons
    if figures["sigma_pct"] > SIGMA_PCT:
        reasons.append(f"sigma {figures['sigma_pct']:.3f} % over {SIGMA_PCT} %")
    if figures["headroom_v"] > HEADROOM_V:
        reasons.append(f"headroom {figures['headroom_v']:.3f} V over {HEADROOM_V} V")
    if figures["tau_ps"] > TAU_PS:
        reasons.append(f"time constant {figures['tau_ps']:.1f} ps over {TAU_PS} ps")
    if figures["rout_mohm"] < ROUT_MOHM:
        reasons.append(f"rout {figures['rout_mohm']:.2f} MOhm under {ROUT_MOHM} MOhm")
    return reasons


# candidates

def source_parts(tables, coefficients):
    """Every source segment on every degeneration segment: sigma, and the stack terms at the slow corners."""
    parts = []
    for w, l, width, voltage in itertools.product(SOURCE_W, SOURCE_L, RESISTOR_W, DEGENERATION_V):
        length = resistor_length(tables["tt"]["resistor"][width], voltage)
        source = {"device": "nfet_01v8", "w": w, "l": l, "nf": 1}
        if length < RESISTOR_MIN_L:
            continue
        degeneration = {"device": "res_high_po", "w": width, "l": round(length, 2)}
        part = {"source": source, "degeneration": degeneration, "sigma": {}, "stack": {}, "error": None}
        try:
            for models in MODEL_SETS:
                part["sigma"][models], part["details"] = unit_sigma_pct(tables["tt"], coefficients[models],
                                                                        source, degeneration)
            for corner in HEADROOM_CORNERS:
                fit = tables[corner]["resistor"][width]
                drop = SEGMENT_CURRENT * (fit["head"] + fit["slope"] * degeneration["l"])
                device = tables[corner]["nfet"][l]
                vgs = device.vgs_for(SEGMENT_CURRENT, 0.3, drop, w)
                part["stack"][corner] = drop + device.at(vgs, 0.3, drop, w)["vdsat"] + SOURCE_MARGIN
        except SizingError as error:
            part.update(error=str(error), sigma={models: math.inf for models in MODEL_SETS},
                        stack={corner: math.inf for corner in HEADROOM_CORNERS})
        parts.append(part)
    return parts


def switch_parts(tables):
    """Every cascode under every switch: the time constant at ss_hot and the stack terms."""
    parts = []
    for w, l, fingers, switch_w, switch_l in itertools.product(CASCODE_W, CASCODE_L, CASCODE_NF, SWITCH_W, SWITCH_L):
        cascode = {"device": "nfet_01v8", "w": w, "l": l, "nf": fingers}
        switch = {"device": "nfet_01v8", "w": switch_w, "l": switch_l, "nf": 1}
        part = {"cascode": cascode, "switch": switch, "stack": {}, "error": None}
        try:
            for corner in HEADROOM_CORNERS:
                devices = tables[corner]["nfet"]
                com = conducting_switch(devices[switch_l], tables[corner]["vdd"], OUTP_LOW, switch_w)
                device = devices[l]
                vgs = device.vgs_for(UNIT_CURRENT, 0.3, CASCODE_SOURCE, w * fingers)
                part["stack"][corner] = (device.at(vgs, 0.3, CASCODE_SOURCE, w * fingers)["vdsat"]
                                         + OUTP_LOW - com)
            part.update(time_constant(tables[TAU_CORNER], tables[TAU_CORNER]["vdd"], cascode, switch,
                                      CASCODE_SOURCE))
        except SizingError as error:
            part.update(error=str(error), stack={corner: math.inf for corner in HEADROOM_CORNERS},
                        tau_ps=math.inf, com_ff=math.inf, switch_ms=0.0)
        parts.append(part)
    return parts


def footprint_area(leaves):
    """Drawn area of a set of leaves in um2, each in a slot of its bounding box plus the placer's gaps."""
    total = 0.0
    for item, count in leaves:
        width, height = placers.slot([item])
        total += count * width * height * 1e-6
    return total


def leaf_areas(source_list, switch_list, jobs):
    specs = {}
    for part in source_list:
        source, degeneration = part["source"], part["degeneration"]
        specs[("source", source["w"], source["l"])] = dict(device="nfet_01v8", w=source["w"], l=source["l"], nf=1)
        specs[("degeneration", degeneration["w"], degeneration["l"])] = dict(
            device="res_high_po", w=degeneration["w"], l=degeneration["l"], nx=1)
    for part in switch_list:
        cascode, switch = part["cascode"], part["switch"]
        specs[("cascode", cascode["w"], cascode["l"], cascode["nf"])] = dict(
            device="nfet_01v8", w=cascode["w"], l=cascode["l"], nf=cascode["nf"])
        specs[("switch", switch["w"], switch["l"])] = dict(device="nfet_01v8", w=switch["w"], l=switch["l"], nf=1)
    keys = list(specs)
    built = leaf.leaves([dict(specs[key], build=str(ROOT / "build")) for key in keys], jobs=jobs)
    return dict(zip(keys, built))


def part_areas(source_list, switch_list, leaves):
    for part in source_list:
        source, degeneration = part["source"], part["degeneration"]
        part["area"] = footprint_area([
            (leaves[("source", source["w"], source["l"])], SEGMENTS),
            (leaves[("degeneration", degeneration["w"], degeneration["l"])], SEGMENTS),
        ])
    for part in switch_list:
        cascode, switch = part["cascode"], part["switch"]
        part["area"] = footprint_area([
            (leaves[("cascode", cascode["w"], cascode["l"], cascode["nf"])], 1),
            (leaves[("switch", switch["w"], switch["l"])], 2),
        ])


# vcas window and output resistance

def least_offset(corner_tables, candidate):
    """Least vcas offset above vb at one corner that keeps the source margin, off the step."""
    source, degeneration, cascode = candidate["source"], candidate["degeneration"], candidate["cascode"]
    fit = corner_tables["resistor"][degeneration["w"]]
    drop = SEGMENT_CURRENT * (fit["head"] + fit["slope"] * degeneration["l"])
    device = corner_tables["nfet"][source["l"]]
    vgs = device.vgs_for(SEGMENT_CURRENT, 0.3, drop, source["w"])
    node = drop + SOURCE_MARGIN
    for _ in range(3):
        node = drop + device.at(vgs, node - drop, drop, source["w"])["vdsat"] + SOURCE_MARGIN
    cascode_device = corner_tables["nfet"][cascode["l"]]
    vgs_cascode = cascode_device.vgs_for(UNIT_CURRENT, 0.3, node, cascode["w"] * cascode["nf"])
    return node + vgs_cascode - (vgs + drop)


def window(tables, candidate):
    """The search's vcas window above vb: its low end keeps the source margin at every corner."""
    low = 0.0
    for corner_tables in tables.values():
        low = max(low, least_offset(corner_tables, candidate))
    low = math.ceil(low / WINDOW_STEP) * WINDOW_STEP
    return round(low, 3), round(low + WINDOW_V, 3)


def high_end_holds(corner_tables, candidate, offset):
    point = unit_point(corner_tables, candidate, offset, OUTP_LOW)
    return (point["cascode_margin"] >= CASCODE_MARGIN
            and step_rout(corner_tables, candidate, offset) >= ROUT_SPARE * ROUT_MOHM * 1e6)


def corner_window(corner_tables, candidate):
    """One corner's vcas window: the least offset on the step that keeps the source margin, and the
    largest at which the cascode stays saturated and rout holds at outp = 0.6 V.

    rout rises with the offset while the source segments gain Vds, so the high end is the top of the
    first run of offsets that hold, which may start above the low end.
    """
    low = round(math.ceil(least_offset(corner_tables, candidate) / WINDOW_STEP) * WINDOW_STEP, 3)
    high = None
    steps = 0
    while low + steps * WINDOW_STEP < corner_tables["vdd"]:
        offset = round(low + steps * WINDOW_STEP, 3)
        if high_end_holds(corner_tables, candidate, offset):
            high = offset
        elif high is not None:
            return low, high
        steps += 1
    if high is None:
        raise SizingError(f"no offset from {low:.3f} V up keeps the cascode margin and rout")
    raise SizingError("the unit keeps its cascode margin and rout up to vdd above vb")


def step_rout(tables, candidate, offset):
    """dV/dI of the first 0.1 V step of outp (0.6 to 0.7 V), from the conductance averaged over it by Simpson's rule."""
    conductances = [1 / unit_point(tables, candidate, offset, outp)["rout"]
                    for outp in (OUTP_LOW, OUTP_LOW + 0.05, OUTP_LOW + 0.1)]
    return 6 / (conductances[0] + 4 * conductances[1] + conductances[2])


def rout_over_window(tables, candidate, ends):
    """Least output resistance of the first outp step over both window ends and every corner, in MOhm.

    The corners are taken worst first, and a value under the bound ends the search.
    """
    least, where = math.inf, None
    for name in sorted(tables, key=lambda corner: corner != TAU_CORNER):
        for offset in ends:
            rout = step_rout(tables[name], candidate, offset) / 1e6
            if rout < least:
                least, where = rout, (name, offset)
            if least < ROUT_MOHM:
                return least, where
    return least, where


# search

def search(tables, coefficients, jobs, keep=12, out=print):
    """Least-area candidates that meet every bound, and counts of why the others fell."""
    sources = source_parts(tables, coefficients)
    switches = switch_parts(tables)
    part_areas(sources, switches, leaf_areas(sources, switches, jobs))

    sigma = np.array([max(part["sigma"].values()) for part in sources])
    tau = np.array([part["tau_ps"] for part in switches])
    stack = np.max([np.array([part["stack"][corner] for part in sources])[:, None]
                    + np.array([part["stack"][corner] for part in switches])[None, :]
                    for corner in HEADROOM_CORNERS], axis=0)
    area = np.array([part["area"] for part in sources])[:, None] + np.array([part["area"] for part in switches])[None, :]
    sigma_fails = np.broadcast_to((sigma > SIGMA_PCT)[:, None], area.shape)
    tau_fails = np.broadcast_to((tau > TAU_PS)[None, :], area.shape)
    stack_fails = stack > HEADROOM_V

    out(f"{area.size} candidates: {len(sources)} source and degeneration pairs x {len(switches)} cascode and switch pairs")
    out(f"  sigma over {SIGMA_PCT} %: {int(sigma_fails.sum())}")
    out(f"  headroom over {HEADROOM_V} V at {' or '.join(HEADROOM_CORNERS)}: {int(stack_fails.sum())}")
    out(f"  time constant over {TAU_PS} ps at {TAU_CORNER}: {int(tau_fails.sum())}")
    passing = ~(sigma_fails | tau_fails | stack_fails)
    no_point = sum(part["error"] is not None for part in sources) * len(switches) + \
        sum(part["error"] is not None for part in switches) * len(sources)
    out(f"  no operating point in the sweeps (counted again above): {no_point}")
    out(f"  all three met: {int(passing.sum())}")

    def evaluate(mask, key, limit, soft=()):
        kept, fallen = [], []
        order = np.lexsort((area.ravel(), np.where(mask, key, np.inf).ravel()))
        for flat in order[: min(int(mask.sum()), limit)]:
            first, second = np.unravel_index(flat, area.shape)
            candidate = {**{name: sources[first][name] for name in ("source", "degeneration")},
                         **{name: switches[second][name] for name in ("cascode", "switch")}}
            try:
                ends = window(tables, candidate)
                rout, where = rout_over_window(tables, candidate, ends)
            except SizingError as error:
                fallen.append((candidate, [str(error)]))
                continue
            figures = {"sigma_pct": float(sigma[first]), "headroom_v": float(stack[first, second]),
                       "tau_ps": float(tau[second]), "rout_mohm": rout, "area_um2": float(area[first, second])}
            record = {"candidate": candidate, "figures": figures, "window": ends, "rout_at": where,
                      "sigma": sources[first]["sigma"], "details": sources[first]["details"],
                      "com_ff": switches[second]["com_ff"], "switch_ms": switches[second]["switch_ms"],
                      "reasons": judge(figures)}
            hard = [reason for reason in record["reasons"] if not (soft and reason.startswith(soft))]
            if hard:
                fallen.append((candidate, record["reasons"]))
                continue
            kept.append(record)
            if len(kept) >= keep:
                break
        return kept, fallen

    kept, fallen = evaluate(passing, area, EVALUATIONS)
    out(f"  rout evaluated, in order of area, on {len(kept) + len(fallen)} of them: "
        f"{len(fallen)} fell, {len(kept)} kept; the larger ones were not evaluated")
    report(kept, fallen, out)
    if kept:
        return kept

    # The time constant is given up first, because its row has the most room to its locked limit.
    relaxed = ~(sigma_fails | stack_fails)
    out(f"no candidate meets every bound; of the {int(relaxed.sum())} that meet sigma and headroom, "
        f"rout is evaluated in order of the time constant, then area")
    steps = np.broadcast_to(np.round(tau / TAU_STEP)[None, :] * TAU_STEP, area.shape)
    kept, fallen = evaluate(relaxed, steps, EVALUATIONS, soft=("time constant",))
    out(f"  rout evaluated on {len(kept) + len(fallen)}: {len(fallen)} fell, {len(kept)} kept")
    report(kept, fallen, out)
    return kept


def report(kept, fallen, out):
    for candidate, reasons in fallen[:10]:
        out(f"  fell: {describe(candidate)}: {'; '.join(reasons)}")
    if len(fallen) > 10:
        out(f"  and {len(fallen) - 10} more fell")
    for record in kept:
        figures = record["figures"]
        missed = f" (misses: {'; '.join(record['reasons'])})" if record["reasons"] else ""
        out(f"  kept: {describe(record['candidate'])}: area {figures['area_um2']:.0f} um2, "
            f"sigma {figures['sigma_pct']:.3f} %, headroom {figures['headroom_v']:.3f} V, "
            f"tau {figures['tau_ps']:.1f} ps, rout {figures['rout_mohm']:.2f} MOhm, "
            f"search window {record['window'][0]:.3f} to {record['window'][1]:.3f} V above vb{missed}")


def describe(candidate):
    source, degeneration = candidate["source"], candidate["degeneration"]
    cascode, switch = candidate["cascode"], candidate["switch"]
    return (f"source {source['w']:g}/{source['l']:g}, res {degeneration['w']:g}x{degeneration['l']:g}, "
            f"cascode {cascode['nf']}x{cascode['w']:g}/{cascode['l']:g}, switch {switch['w']:g}/{switch['l']:g}")


# confirming simulation

def confirm_deck(corner, candidate, ends):
    sizes = sizing_table(candidate)
    cells = "".join(netlist.render(BLOCK, cell, sizes) for cell in ("current_cell", "switch_pair", "dac_unit"))
    source, degeneration, cascode = candidate["source"], candidate["degeneration"], candidate["cascode"]
    resistor = sky130a.model("res_high_po", degeneration["w"])
    replica_w = cascode["w"] * cascode["nf"] / SEGMENTS
    lines = [f"unit at both ends of the vcas window, {corner['name']}", spice.header(corner), cells,
             "vsupply vdd 0 {vdd}", "vo o 0 0.6", "vother outn 0 0.9"]
    for name, offset in zip(("low", "high"), ends):
        lines += [
            f"iref{name} vdd vb{name} {SEGMENT_CURRENT:g}",
            f"xrs{name} rcs{name} vb{name} rs{name} 0 sky130_fd_pr__nfet_01v8 w={source['w']:g} l={source['l']:g}",
            f"xrr{name} rs{name} 0 0 {resistor} l={degeneration['l']:g}",
            f"xrc{name} vb{name} vcas{name} rcs{name} 0 sky130_fd_pr__nfet_01v8 w={replica_w:g} l={cascode['l']:g}",
            f"ecas{name} vcas{name} 0 vol='v(vb{name}) + {offset:g}'",
            f"vprobe{name} o outp{name} 0",
            f"xunit{name} vb{name} vcas{name} vdd 0 outp{name} outn 0 dac_unit",
        ]
    lines.append(".control")
    device = "msky130_fd_pr__nfet_01v8"
    probes = []
    for name in ("low", "high"):
        probes += [f"@m.xunit{name}.xcell.xsource0_0.{device}[vdsat]", f"@m.xunit{name}.xcell.xcascode0.{device}[vdsat]"]
    lines.append("save all " + " ".join(probes))
    lines.append("op")
    for name in ("low", "high"):
        unit = f"xunit{name}"
        lines += [
            f"let current_{name} = i(vprobe{name}) * 1e6",
            f"let degeneration_{name} = v({unit}.xcell.s0)",
            f"let source_margin_{name} = (v({unit}.xcell.cs) - v({unit}.xcell.s0)"
            f" - @m.{unit}.xcell.xsource0_0.{device}[vdsat]) * 1e3",
            f"let cascode_margin_{name} = (v({unit}.com) - v({unit}.xcell.cs)"
            f" - @m.{unit}.xcell.xcascode0.{device}[vdsat]) * 1e3",
            f"let stack_{name} = v({unit}.xcell.s0) + @m.{unit}.xcell.xsource0_0.{device}[vdsat] + {SOURCE_MARGIN:g}"
            f" + @m.{unit}.xcell.xcascode0.{device}[vdsat] + 0.6 - v({unit}.com)",
            f"print current_{name} source_margin_{name} cascode_margin_{name} stack_{name}",
        ]
    lines.append("dc vo 0.6 1.2 0.1")
    for name in ("low", "high"):
        lines += [f"let rout_v = v(o)", f"let rout_i = i(vprobe{name})",
                  ".include " + str(BLOCK / "benches" / "rout.inc"), f"let rout_{name} = rout_kohm",
                  f"print rout_{name}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


CONFIRM_FIGURES = [f"{figure}_{end}" for end in ("low", "high")
                   for figure in ("current", "source_margin", "cascode_margin", "stack", "rout")]


def confirm(corners, candidate, windows, folder, jobs):
    """Schematic runs of the unit at each corner and both ends of that corner's window."""
    def one(name):
        corner = dict(corners[name], name=name)
        log = spice.run(confirm_deck(corner, candidate, windows[name]), Path(folder) / name)
        return name, spice.values(log, CONFIRM_FIGURES, f"the confirming run at {name}")

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return dict(pool.map(one, corners))


def margin_shift(margin_mv):
    """How far the low end moves up for a simulated source margin short of the bound, on the step."""
    return math.ceil((SOURCE_MARGIN * 1e3 - margin_mv) / (WINDOW_STEP * 1e3)) * WINDOW_STEP


def show_confirmed(name, figures, out):
    out(f"  confirm {name}: " + ", ".join(f"{key} {value:.4g}" for key, value in figures.items()))


def confirmed(corners, record, folder, jobs, out=print):
    """Confirming runs of a kept candidate; the window moves up where the simulated source margin falls short."""
    results = confirm(corners, record["candidate"], {name: record["window"] for name in corners}, folder, jobs)
    least = min(figures["source_margin_low"] for figures in results.values())
    if least < SOURCE_MARGIN * 1e3:
        shift = margin_shift(least)
        record["window"] = tuple(round(end + shift, 3) for end in record["window"])
        out(f"  simulated source margin {least:.1f} mV: window moved up {shift * 1e3:.0f} mV")
        results = confirm(corners, record["candidate"], {name: record["window"] for name in corners}, folder, jobs)
    for name, figures in results.items():
        show_confirmed(name, figures, out)
    record["confirmed"] = results
    return results


def corner_windows(corners, tables, candidate, folder, jobs, out=print):
    """Each corner's own window for the chosen unit, confirmed by schematic runs at both ends.

    As in confirmed(), a low end whose simulated source margin falls short moves up; a high end at
    which the simulated cascode leaves saturation or rout falls under the bound moves down a step.
    """
    windows = {name: corner_window(tables[name], candidate) for name in corners}
    results, pending = {}, dict(corners)
    while pending:
        results.update(confirm(pending, candidate, windows, folder, jobs))
        moved = {}
        for name in pending:
            figures = results[name]
            low, high = windows[name]
            if figures["source_margin_low"] < SOURCE_MARGIN * 1e3:
                low = round(low + margin_shift(figures["source_margin_low"]), 3)
            if figures["cascode_margin_high"] < 0 or figures["rout_high"] < ROUT_MOHM * 1e3:
                high = round(high - WINDOW_STEP, 3)
            if (low, high) == windows[name]:
                continue
            if low > high:
                raise SizingError(f"no vcas window is left at {name}")
            out(f"  {name}: the simulated margins move the window to {low:.3f} to {high:.3f} V")
            windows[name] = (low, high)
            moved[name] = corners[name]
        pending = moved

    for name in corners:
        low, high = windows[name]
        out(f"  vcas window at {name}: {low:.3f} to {high:.3f} V above vb")
        show_confirmed(name, results[name], out)
    reasons = window_reasons(results)
    if reasons:
        raise SizingError("the corner windows fail in simulation: " + "; ".join(reasons))
    return windows, results


def sigma_deck(candidate, ends, models, count, seed):
    sizes = sizing_table(candidate)
    cells = "".join(netlist.render(BLOCK, cell, sizes) for cell in ("current_cell", "switch_pair", "dac_unit"))
    source, degeneration, cascode = candidate["source"], candidate["degeneration"], candidate["cascode"]
    resistor = sky130a.model("res_high_po", degeneration["w"])
    corner = dict(spice.corners(LIMITS)["tt"], name="tt")
    lines = [f"{count} units on one bias, {models} models", spice.header(corner, models, mismatch=True, seed=seed),
             cells, "vsupply vdd 0 {vdd}", "vo o 0 0.9", "vother outn 0 0.9",
             f"iref vdd vb {SEGMENT_CURRENT:g}",
             f"xrs rcs vb rs 0 sky130_fd_pr__nfet_01v8 w={source['w']:g} l={source['l']:g}",
             f"xrr rs 0 0 {resistor} l={degeneration['l']:g}",
             f"xrc vb vcas rcs 0 sky130_fd_pr__nfet_01v8 w={cascode['w'] * cascode['nf'] / SEGMENTS:g} "
             f"l={cascode['l']:g}",
             f"ecas vcas 0 vol='v(vb) + {ends[0]:g}'"]
    for index in range(count):
        lines += [f"vprobe{index} o out{index} 0", f"xunit{index} vb vcas vdd 0 out{index} outn 0 dac_unit"]
    lines += [".control", "op"]
    lines += [f"let unit{index} = i(vprobe{index}) * 1e6" for index in range(count)]
    lines += [f"print unit{index}" for index in range(count)]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def unit_spread(log, count, source="the log"):
    """Sample sigma of the printed unit currents, in percent of their mean."""
    currents = np.array(list(spice.values(log, [f"unit{index}" for index in range(count)], source).values()))
    return float(100 * np.std(currents, ddof=1) / np.mean(currents))


def measured_sigma(candidate, ends, folder, count=SIGMA_UNITS, seed=1):
    """Unit sigma in percent from one Monte Carlo run of many units on one bias, under each model set.

    The replica is shared, so its own mismatch moves every unit alike and drops out of the spread.
    """
    def one(models):
        log = spice.run(sigma_deck(candidate, ends, models, count, seed), Path(folder) / models)
        return models, unit_spread(log, count, f"the {models} unit Monte Carlo")

    with ThreadPoolExecutor(max_workers=len(MODEL_SETS)) as pool:
        return dict(pool.map(one, MODEL_SETS))


def window_reasons(results):
    """confirm_reasons, and a cascode that leaves saturation at the high end."""
    reasons = confirm_reasons(results)
    for name, figures in results.items():
        if figures["cascode_margin_high"] < 0:
            reasons.append(f"simulated cascode margin {figures['cascode_margin_high']:.1f} mV at {name}, high end")
    return reasons


def confirm_reasons(results):
    reasons = []
    for name, figures in results.items():
        for end in ("low", "high"):
            if figures[f"rout_{end}"] < ROUT_MOHM * 1e3:
                reasons.append(f"simulated rout {figures[f'rout_{end}']:.0f} kOhm at {name}, {end} end")
            if figures[f"source_margin_{end}"] < SOURCE_MARGIN * 1e3:
                reasons.append(f"simulated source margin {figures[f'source_margin_{end}']:.1f} mV at {name}, {end} end")
        if name in HEADROOM_CORNERS and figures["stack_low"] > HEADROOM_V:
            reasons.append(f"simulated headroom {figures['stack_low']:.3f} V at {name}")
    return reasons


# sizing file

def bias_table(corners, windows):
    """Each corner's window, with the supply and temperature by which a testbench knows the corner."""
    return {name: {"vdd": corners[name]["vdd"], "temp": corners[name]["temp"],
                   "vcas_offset_min": windows[name][0], "vcas_offset_max": windows[name][1]}
            for name in corners}


def sizing_table(candidate, bias=None, predicted=None):
    table = {"unit_current": UNIT_CURRENT, "segments": SEGMENTS}
    for key in ("source", "degeneration", "cascode", "switch"):
        table[key] = dict(candidate[key])
    if bias:
        table["bias"] = bias
    if predicted:
        table["predicted"] = predicted
    table["bias_branch"] = dict(BIAS_BRANCH)
    table["retimer"] = dict(RETIMER)
    return table


def _value(value):
    if isinstance(value, str):
        return f'"{value}"'
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, int):
        return str(value)
    return f"{value:.6g}"


def write_sizing(path, table):
    lines = ["# generated by blocks/dac/size.py (make sizing); edit the script, not this file",
             "# lengths and widths in um, currents in A, voltages in V"]
    scalars = [(key, value) for key, value in table.items() if not isinstance(value, dict)]
    lines += [f"{key} = {_value(value)}" for key, value in scalars]
    for key, value in table.items():
        if not isinstance(value, dict):
            continue
        if value and all(isinstance(item, dict) for item in value.values()):
            sections = [(f"{key}.{name}", item) for name, item in value.items()]
        else:
            sections = [(key, value)]
        for name, section in sections:
            lines += ["", f"[{name}]"] + [f"{item} = {_value(number)}" for item, number in section.items()]
    Path(path).write_text("\n".join(lines) + "\n")


# main

def with_string_keys(table):
    if isinstance(table, dict):
        return {str(key): with_string_keys(value) for key, value in table.items()}
    if isinstance(table, (list, tuple)):
        return [with_string_keys(value) for value in table]
    return table


def fitted_coefficients(folder, seed):
    with ThreadPoolExecutor(max_workers=len(MODEL_SETS)) as pool:
        runs = {models: pool.submit(mismatch.coefficients, models, Path(folder) / models, seed=seed)
                for models in MODEL_SETS}
        return {models: run.result() for models, run in runs.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python blocks/dac/size.py")
    parser.add_argument("--build", default=str(ROOT / "build" / "sizing"))
    parser.add_argument("--output", default=str(BLOCK / "sizing.toml"))
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args(argv)
    build = Path(args.build)
    sys.stdout.reconfigure(line_buffering=True)

    corners = spice.corners(LIMITS)
    try:
        # the mismatch fits take two threads beside the sweeps
        print(f"sweeps at {', '.join(corners)} in {build / 'sweep'}")
        print(f"mismatch fits under {' and '.join(MODEL_SETS)} models in {build / 'mismatch'}")
        with ThreadPoolExecutor(max_workers=2) as pool:
            fits = pool.submit(fitted_coefficients, build / "mismatch", args.seed)
            tables = sweep(corners, build / "sweep", max(1, args.jobs - len(MODEL_SETS)))
            coefficients = fits.result()
        for name in corners:
            tables[name]["vdd"] = corners[name]["vdd"]
        compared = {}
        for models in MODEL_SETS:
            nfet = coefficients[models]["nfet_01v8"]
            print(f"  {models}: Avt {nfet['avt'] * 1e3:.2f} mV um, Abeta {nfet['abeta'] * 100:.2f} % um, "
                  f"correlation {nfet['rho']:.2f}")
            compared[models] = mismatch.compare(coefficients[models], mismatch.kit_coefficients(models))
            for row in compared[models]:
                print(f"  {models}: " + "  ".join(str(item) for item in row))

        kept = search(tables, coefficients, args.jobs)
        for record in kept:
            results = confirmed(corners, record, build / "confirm", args.jobs)
            reasons = confirm_reasons(results)
            if reasons:
                print(f"  fell in simulation: {describe(record['candidate'])}: {'; '.join(reasons)}")
                continue
            break
        else:
            raise SizingError("no kept candidate passed the confirming runs")
        print(f"each corner's vcas window: low end for {SOURCE_MARGIN * 1e3:.0f} mV of source margin, high end "
              f"for {CASCODE_MARGIN * 1e3:.0f} mV of cascode margin and {ROUT_SPARE * ROUT_MOHM:g} MOhm at outp = {OUTP_LOW} V")
        windows, checked = corner_windows(corners, tables, record["candidate"], build / "windows", args.jobs)
        measured = measured_sigma(record["candidate"], windows["tt"], build / "sigma")
        for models in MODEL_SETS:
            print(f"  unit sigma, {SIGMA_UNITS} units on one bias at tt under the {models} models: "
                  f"{measured[models]:.3f} % (predicted {record['sigma'][models]:.3f} %)")
    except (SizingError, spice.SpiceError, leaf.LeafError) as error:
        print(f"size.py: {error}", file=sys.stderr)
        return 1

    figures = record["figures"]
    predicted = {
        "sigma_pct": round(figures["sigma_pct"], 4),
        "sigma_combined_pct": round(record["sigma"]["combined"], 4),
        "sigma_discrete_pct": round(record["sigma"]["discrete"], 4),
        "headroom_v": round(figures["headroom_v"], 4),
        "tau_ps": round(figures["tau_ps"], 2),
        "com_ff": round(record["com_ff"], 2),
        "rout_mohm": round(figures["rout_mohm"], 3),
        "area_um2": round(figures["area_um2"], 1),
    }
    if record["reasons"]:
        predicted["misses"] = "; ".join(record["reasons"])
        print(f"the chosen point misses: {predicted['misses']}")
    summary = {"candidate": record["candidate"], "window": record["window"], "windows": windows,
               "windows_confirmed": checked, "predicted": predicted,
               "details": record["details"], "switch_ms": record["switch_ms"], "rout_at": record["rout_at"],
               "confirmed": record["confirmed"], "measured_sigma_pct": measured, "compared": compared,
               "coefficients": with_string_keys(coefficients)}
    (build / "report.json").write_text(json.dumps(summary, indent=1) + "\n")
    write_sizing(args.output, sizing_table(record["candidate"], bias_table(corners, windows), predicted))
    print(f"chosen: {describe(record['candidate'])}; written to {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
