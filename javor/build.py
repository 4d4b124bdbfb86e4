import argparse
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from laygo2.object.database import Design

from javor import magic, netlist
from javor.primitives import current_cell, draw, guard_ring, switch_pair
from javor.tech import sky130a


def read_sizes(block="dac"):
    return netlist.read_sizes(Path("blocks") / block)


def dac_unit(sizes, name="dac_unit"):
    """The current cell with its switch pair above it, in one P+ ring."""
    design = Design(name=name, libname="javor")
    grid = sky130a.placement_grid()
    cell = current_cell.draw_cell(design, grid, sizes)

    # switch pair centred over the cascode, with a tap strip between them
    # because the cascode would otherwise lie over 15 um from any tap
    cascode_out = cell["out"][1]
    middle = (cascode_out[0][0] + cascode_out[1][0]) // 2

    # The shared source stripe sits over the cascode drain nearest the middle,
    # so the riser runs straight from that drain's via to the via on the stripe.
    centre = min(cell["drains"], key=lambda x: abs(x - middle))
    gap = current_cell.TAP_ROW_GAP
    origin = (centre - switch_pair.source_centre(sizes["switch"]), sky130a.snap(cell["top"] + gap))
    pair = switch_pair.draw_pair(design, grid, sizes["switch"], origin=origin)
    strip_y = sky130a.snap(cell["top"] + gap / 2)
    cell["strips"].append(current_cell.tap_strip(design, cell["left"], cell["right"], strip_y))

    # cascode drain up to the shared source of the switches
    (cx0, cy0), (cx1, cy1) = pair["com"][1]
    draw.vwire(design, "met2", (cx0 + cx1) // 2, (cascode_out[0][1] + cascode_out[1][1]) // 2, (cy0 + cy1) // 2,
               width=300)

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


def _leaves(sizes):
    return switch_pair.leaves(sizes["switch"]) + current_cell.leaves(sizes)


def _write(name):
    sizes = read_sizes()
    return str(magic.write_layout(CELLS[name](sizes), name))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m javor.build")
    parser.add_argument("block", choices=["dac"])
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("cells", nargs="*", default=list(CELLS))
    args = parser.parse_args(argv)

    sizes = read_sizes(args.block)
    _leaves(sizes)
    with ProcessPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        for path in pool.map(_write, args.cells):
            print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
