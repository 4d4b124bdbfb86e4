import argparse
import sys
import tomllib
from pathlib import Path

import jinja2

__all__ = ["NetlistError", "device_model", "render", "render_block", "read_sizes"]

TEMPLATE_SUFFIX = ".spice.j2"

MOS_MODELS = {
    "nfet_01v8": "sky130_fd_pr__nfet_01v8",
    "pfet_01v8": "sky130_fd_pr__pfet_01v8",
    "pfet_01v8_lvt": "sky130_fd_pr__pfet_01v8_lvt",
}
RESISTOR_WIDTHS = {
    "res_high_po": (0.35, 0.69, 1.41, 2.85, 5.73),
    "res_xhigh_po": (0.35, 0.69, 1.41, 2.85, 5.73),
}


class NetlistError(RuntimeError):
    pass


def read_sizes(block):
    path = Path(block) / "sizing.toml"
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def device_model(device, w):
    """The kit's model name for a sizing section's device."""
    if device in MOS_MODELS:
        return MOS_MODELS[device]
    if device in RESISTOR_WIDTHS:
        # the width is part of the model name, so only the generator's fixed widths exist
        width = next((fixed for fixed in RESISTOR_WIDTHS[device] if abs(fixed - w) < 1e-6), None)
        if width is None:
            raise NetlistError(f"{device} comes in widths {RESISTOR_WIDTHS[device]} um, not {w}")
        return f"sky130_fd_pr__{device}_{width:.2f}".replace(".", "p")
    raise NetlistError(f"unknown device {device!r}")


def _number(value):
    return f"{value:g}"


def _sections(sizes):
    """The sizing table, with each device section given its model name."""
    context = {}
    for key, value in sizes.items():
        if isinstance(value, dict) and "device" in value:
            section = dict(value)
            section["model"] = device_model(section["device"], section["w"])
            section.setdefault("nf", 1)
            context[key] = section
        else:
            context[key] = value
    return context


def _environment(block):
    environment = jinja2.Environment(
        loader=jinja2.FileSystemLoader(str(block)),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
        trim_blocks=True,
        lstrip_blocks=True,
    )
    environment.filters["number"] = _number
    return environment


def render(block, cell, sizes=None):
    block = Path(block)
    sizes = read_sizes(block) if sizes is None else sizes
    template = _environment(block).get_template(cell + TEMPLATE_SUFFIX)
    return template.render(**_sections(sizes))


def render_block(block, output, sizes=None):
    """Render every cell template of the block into output/CELL.spice."""
    block, output = Path(block), Path(output)
    sizes = read_sizes(block) if sizes is None else sizes
    cells = sorted(path.name[: -len(TEMPLATE_SUFFIX)] for path in block.glob("*" + TEMPLATE_SUFFIX))
    if not cells:
        raise NetlistError(f"{block} holds no *{TEMPLATE_SUFFIX}")
    output.mkdir(parents=True, exist_ok=True)
    written = []
    for cell in cells:
        path = output / f"{cell}.spice"
        path.write_text(render(block, cell, sizes))
        written.append(path)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m javor.netlist")
    parser.add_argument("block", help="block folder holding sizing.toml and CELL.spice.j2")
    parser.add_argument("output", help="folder for CELL.spice")
    args = parser.parse_args(argv)
    try:
        written = render_block(args.block, args.output)
    except (NetlistError, jinja2.TemplateError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"netlist: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
