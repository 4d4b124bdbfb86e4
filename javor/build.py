import argparse
import sys
import tomllib
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from laygo2.object.database import Design

from javor import magic
from javor.primitives import current_cell, draw, guard_ring, switch_pair
from javor.tech import sky130a


def read_sizes(block="dac"):
    with open(Path("blocks") / block / "sizing.toml", "rb") as handle:
        return tomllib.load(handle)


def dac_unit(sizes, name="dac_unit"):
    """The current cell with its switch pair above it, in one P+ ring."""
    design = Design(name=name, libname="javor")
    grid = sky130a.placement_grid()
    cell = current_cell.draw_cell(design, grid, sizes)

    # switch pair centred over the cascode
    cascode_out = cell["out"][1]
    probe = Design(name="probe", libname="javor")
    width = switch_pair.draw_pair(probe, sky130a.placement_grid(), sizes["switch"])["com"][1]
    pair_width = probe.bbox[1][0] - probe.bbox[0][0]
    centre = (cascode_out[0][0] + cascode_out[1][0]) // 2
    origin = (sky130a.snap(centre - pair_width / 2), sky130a.snap(cell["top"] + current_cell.ROW_GAP))
    pair = switch_pair.draw_pair(design, grid, sizes["switch"], origin=origin)

    # cascode drain up to the shared source of the switches
    (cx0, cy0), (cx1, cy1) = pair["com"][1]
    x = sky130a.snap((cx0 + cx1) / 2)
    draw.vwire(design, "met2", x, (cascode_out[0][1] + cascode_out[1][1]) // 2, (cy0 + cy1) // 2, width=300)

    for net in ("vb", "vcas"):
        draw.label(design, net, *cell[net])
    for net in ("swp", "swn", "outp", "outn"):
        draw.label(design, net, *pair[net])
    ring = guard_ring.p_ring(design, design.bbox)
    current_cell.tie_to_ring(design, cell, ring)
    return design


CELLS = {
    "switch_pair": lambda sizes: switch_pair.cell(sizes["switch"]),
    "current_cell": lambda sizes: current_cell.cell(sizes),
    "dac_unit": dac_unit,
}


def _leaf_specs(sizes):
    return switch_pair.leaves(sizes["switch"]) + current_cell.leaves(sizes)


def _write(name, build):
    sizes = read_sizes()
    return str(magic.write_layout(CELLS[name](sizes), name, build=build))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m javor.build")
    parser.add_argument("block", choices=["dac"])
    parser.add_argument("--build", default="build")
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("cells", nargs="*", default=list(CELLS))
    args = parser.parse_args(argv)

    sizes = read_sizes(args.block)
    _leaf_specs(sizes)
    with ProcessPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        for path in pool.map(_write, args.cells, [args.build] * len(args.cells)):
            print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
