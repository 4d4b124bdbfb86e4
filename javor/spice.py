import math
import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

from javor.tech import sky130a

__all__ = ["SpiceError", "corners", "header", "run", "values", "table"]


class SpiceError(RuntimeError):
    pass


RES_CORNERS = {"nom": "typical", "typical": "typical", "low": "low", "high": "high"}


def corners(limits="signoff/dac.limits.toml"):
    """The corners of a specification file, by name."""
    try:
        with open(limits, "rb") as handle:
            specification = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SpiceError(f"cannot read the corners of {limits}: {error}") from None
    table = {}
    for corner in specification.get("corner", []):
        table[corner["name"]] = {
            "process": corner["process"],
            "vdd": float(corner["vdd"]),
            "temp": float(corner["temp"]),
            "res": corner.get("res", "nom"),
            "cap": corner.get("cap", "nom"),
        }
    if not table:
        raise SpiceError(f"{limits} names no corner")
    return table


def _combined(corner, mismatch):
    root = Path(sky130a.kit_root()) / "libs.tech" / "combined"
    process = corner["process"]
    res = RES_CORNERS[corner.get("res", "nom")]
    cap = RES_CORNERS[corner.get("cap", "nom")]
    parameters_res = "nom" if res == "typical" else res
    parameters_cap = "nom" if cap == "typical" else cap
    lines = [
        f".param MC_MM_SWITCH={1 if mismatch else 0}",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
    ]
    files = [
        f"continuous/parameters_fet_{process}.spice",
        f"continuous/parameters_res_{parameters_res}.spice",
        f"continuous/parameters_cap_{parameters_cap}.spice",
        "continuous/models_global.spice",
        "continuous/models_fet.spice",
        "continuous/models_bjt.spice",
        "continuous/models_diodes.spice",
        "continuous/models_resistors.spice",
        "continuous/models_capacitors.spice",
        f"corners/{process}.spice",
        f"corners/{process}/specialized_cells.spice",
        f"rescap/res_{res}__cap_{cap}.spice",
        f"rescap/res_{res}__cap_{cap}__lin.spice",
    ]
    for name in files:
        path = root / name
        if not path.is_file():
            raise SpiceError(f"the kit has no model file {path}")
        lines.append(f'.include "{path}"')
    return lines


def _discrete(corner, mismatch):
    # sky130.lib.spice has no res or cap corner inside its mismatch sections
    if corner.get("res", "nom") not in ("nom", "typical") and mismatch:
        raise SpiceError("sky130.lib.spice has mismatch sections only at nominal resistance")
    path = Path(sky130a.kit_root()) / "libs.tech" / "ngspice" / "sky130.lib.spice"
    if not path.is_file():
        raise SpiceError(f"the kit has no {path}")
    section = corner["process"] + ("_mm" if mismatch else "")
    return [f'.lib "{path}" {section}']


def header(corner, models="combined", mismatch=False, seed=1):
    """Model, temperature and seed lines for one corner.

    models: "combined" (the kit's continuous models, as signoff simulates them) or
    "discrete" (sky130.lib.spice, whose mismatch sections are tt_mm and the like).
    """
    if models == "combined":
        lines = _combined(corner, mismatch)
    elif models == "discrete":
        lines = _discrete(corner, mismatch)
    else:
        raise SpiceError(f"unknown model set {models!r}")
    lines += [f".option seed={int(seed)}", f".temp {corner['temp']:g}", f".param vdd={corner['vdd']:g}"]
    return "\n".join(lines) + "\n"


def run(deck, folder, name="run", timeout=1800):
    """Run a deck in batch on one thread in its own folder; return the log."""
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    # the kit's own start-up file selects the hsa compatibility mode, and signoff runs in it too
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    path = folder / f"{name}.sp"
    path.write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder.resolve()))
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment, capture_output=True,
                              text=True, timeout=timeout, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise SpiceError(f"ngspice did not finish {path} in {timeout} s") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    errors = [line for line in log.splitlines() if re.match(r"\s*Error\b", line)]
    if done.returncode != 0 or errors:
        reason = errors[0].strip() if errors else f"exit code {done.returncode}"
        raise SpiceError(f"ngspice failed on {path}: {reason}")
    return log


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def values(log, names, source="the log"):
    """Figures printed as 'name = number'; a missing or unreadable one is an error."""
    found = {}
    for name in names:
        matches = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", log)
        if not matches:
            raise SpiceError(f"{source} prints no {name}")
        text = matches[-1]
        if not re.fullmatch(NUMBER, text):
            raise SpiceError(f"{source} prints {name} = {text!r}, not a number")
        value = float(text)
        if not math.isfinite(value):
            raise SpiceError(f"{source} prints {name} = {text}")
        found[name] = value
    return found


def table(path, columns):
    """Rows of a wrdata file, as a list of dicts keyed by columns.

    wrdata writes a scale column before each vector, so a file of n vectors has 2n numbers a row.
    """
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"no sweep output {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != 2 * len(columns) or not all(re.fullmatch(NUMBER, word) for word in words):
            raise SpiceError(f"{path}: line {number} is garbled ({len(words)} fields, expected {2 * len(columns)})")
        numbers = [float(word) for word in words[1::2]]
        if not all(math.isfinite(value) for value in numbers):
            raise SpiceError(f"{path}: line {number} holds a value that is not finite")
        rows.append(dict(zip(columns, numbers)))
    if not rows:
        raise SpiceError(f"{path} is empty")
    return rows
