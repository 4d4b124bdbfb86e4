import argparse
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import jinja2

from javor.tech import sky130a

__all__ = ["NetlistError", "Element", "device_model", "render", "render_block", "read_sizes", "subcircuit"]

TEMPLATE_SUFFIX = ".spice.j2"


@dataclass(frozen=True)
class Element:
    name: str
    nodes: tuple
    model: str
    values: dict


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


def subcircuit(text, cell):
    """The ports and the element lines of one subcircuit of a rendered netlist.

    Each element is a name, its nodes, its model (or subcircuit) and its
    name=value parameters, numbers as floats.
    """
    lines = [line.split() for line in text.splitlines() if line.strip() and not line.lstrip().startswith("*")]
    start = next((index for index, words in enumerate(lines)
                  if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell), None)
    if start is None:
        raise NetlistError(f"no subcircuit {cell} in the netlist")
    ports = [word for word in lines[start][2:] if "=" not in word]
    elements = []
    for words in lines[start + 1:]:
        if words[0].lower() == ".ends":
            return ports, elements
        if words[0].startswith(("+", ".")):
            raise NetlistError(f"{cell}: cannot read the line {' '.join(words)!r}")
        plain = [word for word in words[1:] if "=" not in word]
        values = {}
        for word in words[1:]:
            if "=" in word:
                key, value = word.split("=", 1)
                try:
                    values[key] = float(value)
                except ValueError:
                    raise NetlistError(f"{cell}: {words[0]} has a parameter {word!r} that is not a number") from None
        if len(plain) < 2:
            raise NetlistError(f"{cell}: {words[0]} has no nodes")
        elements.append(Element(words[0], tuple(plain[:-1]), plain[-1], values))
    raise NetlistError(f"subcircuit {cell} has no .ends")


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
