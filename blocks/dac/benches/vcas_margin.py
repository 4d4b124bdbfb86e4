import os
import re
import sys
import tomllib
from pathlib import Path

SIZING = Path(__file__).resolve().parents[1] / "sizing.toml"
# signoff runs this under its own python3, without the project's packages, so javor.spice is not imported
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class MarginError(RuntimeError):
    pass


def printed_offset(log):
    found = re.findall(r"(?m)^\s*vcas_offset_v\s*=\s*(\S+)\s*$", log)
    if len(found) != 1:
        raise MarginError(f"the log prints vcas_offset_v {len(found)} times, not once")
    if not re.fullmatch(NUMBER, found[0]):
        raise MarginError(f"the log prints vcas_offset_v = {found[0]!r}, not a number")
    return float(found[0])


def corner_window(sizing, corner):
    section = sizing.get("bias", {}).get(corner)
    ends = ("vcas_offset_min", "vcas_offset_max")
    if not isinstance(section, dict) or not all(isinstance(section.get(end), (int, float)) for end in ends):
        raise MarginError(f"{SIZING.name} gives no vcas window for the corner {corner!r}")
    low, high = (float(section[end]) for end in ends)
    if not low < high:
        raise MarginError(f"{SIZING.name} gives the corner {corner!r} a window from {low:g} to {high:g} V")
    return low, high


def margin_mv(offset, low, high):
    return min(offset - low, high - offset) * 1e3


def main(environment=os.environ):
    try:
        corner = environment.get("SIGNOFF_CORNER") or ""
        folder = environment.get("SIGNOFF_DIR")
        if not folder:
            raise MarginError("SIGNOFF_DIR is not set")
        log = Path(folder, "run.log").read_text()
        offset = printed_offset(log)
        low, high = corner_window(tomllib.loads(SIZING.read_text()), corner)
    except (MarginError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"vcas_margin.py: {error}", file=sys.stderr)
        return 1
    print(f"vcas {offset:.4f} V above vb, {corner} window {low:g} to {high:g} V")
    print(f"vcas_margin_mv = {margin_mv(offset, low, high):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
