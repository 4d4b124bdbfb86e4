import argparse
import sys
import tomllib
from pathlib import Path

import jinja2

from javor.tech import sky130a

__all__ = ["NetlistError", "device_model", "render", "render_block", "read_sizes"]

TEMPLATE_SUFFIX = ".spice.j2"



class NetlistError(RuntimeError):
    pass


def read_sizes(block):
    path = Path(block) / "sizing.toml"
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def device_model(device, w):
    """The kit's model name for a sizing section's device."""
    try:
        return sky130a.model(device, w)
    except ValueError as error:
        raise NetlistError(str(error)) from None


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
