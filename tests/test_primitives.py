import importlib.util
from pathlib import Path

import numpy as np
import pytest
from laygo2.object.database import Design
from laygo2.object.physical import Instance, Pin

from javor import draw, magic, netlist, placers
from javor.primitives import current_cell, mirror_array, switch_pair
from javor.tech import sky130a

ROOT = Path(__file__).resolve().parents[1]


def load_layout():
    spec = importlib.util.spec_from_file_location("dac_layout", ROOT / "blocks" / "dac" / "layout.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


layout = load_layout()


@pytest.fixture(scope="module")
def sizes():
    return netlist.read_sizes(ROOT / "blocks" / "dac")


def labels(design):
    return sorted(item.netname for item in design.elements.values() if isinstance(item, Pin))


def instances(design, prefix):
    return [item for name, item in design.elements.items() if isinstance(item, Instance) and name.startswith(prefix)]


def test_long_switches_overlap_on_one_source_stripe(sizes, monkeypatch, tmp_path):
    monkeypatch.chdir(tmp_path)
    size = dict(sizes["switch"], l=0.3)
    design = switch_pair.cell(size)
    assert labels(design) == ["com", "outn", "outp", "swn", "swp", "vss"]
    (plus,), (minus,) = instances(design, "sw_plus"), instances(design, "sw_minus")
    assert (plus.transform, minus.transform) == ("MY", "R0")
    left, right = switch_pair.leaves(size)
    assert np.array_equal(draw.terminal(plus, left, "S0")[0], draw.terminal(minus, right, "S0")[0])
    assert plus.bbox[0][0] < minus.bbox[0][0] < plus.bbox[1][0]


def test_short_switches_share_the_middle_stripe_of_two_fingers(sizes, monkeypatch, tmp_path):
    monkeypatch.chdir(tmp_path)
    size = dict(sizes["switch"], l=0.15)
    design = switch_pair.cell(size)
    assert labels(design) == ["com", "outn", "outp", "swn", "swp", "vss"]
    (pair,) = instances(design, "sw_pair")
    (part,) = switch_pair.leaves(size)
    assert part.nodes["G0"] != part.nodes["G1"]
    outp, com, outn = (draw.terminal(pair, part, name)[0] for name in ("S0", "D0", "S1"))
    assert outp[1][0] < com[0][0] and com[1][0] < outn[0][0]
    assert switch_pair.source_centre(size) == draw.centre(com)[0]


def test_current_cell_has_ten_segments_each_over_its_resistor(sizes):
    design = current_cell.cell(sizes)
    assert labels(design) == ["out", "vb", "vcas", "vss"]
    parts = current_cell.devices(sizes)
    sources = sorted(instances(design, "ccm"), key=lambda item: item.xy[0])
    resistors = sorted(instances(design, "ccr"), key=lambda item: item.xy[0])
    assert len(sources) == len(resistors) == sizes["segments"] == 10
    for source, resistor in zip(sources, resistors):
        stripe = np.asarray(parts["source"].terminals["S0"][0]) + source.xy
        contact = np.asarray(parts["degeneration"].terminals["B0"][0]) + resistor.xy
        stripe_x = stripe[:, 0].mean()
        assert contact[0][0] < stripe_x < contact[1][0]
        assert contact[1][1] < stripe[0][1]


def test_footprint_matches_the_drawn_current_cell(sizes):
    design = Design(name="footprint", libname="javor")
    current_cell.draw_cell(design, sky130a.placement_grid(), sizes)
    (x0, y0), (x1, y1) = design.bbox
    assert current_cell.footprint(sizes) == (x1 - x0, y1 - y0)


def test_dac_core_labels_its_ports_and_the_unit_nets(sizes):
    design = layout.dac_core(sizes)
    ports = "vb vcas rep swp1 swn1 swp2 swn2 swp3 swn3 outp outn vss".split()
    assert labels(design) == sorted(ports + [f"{net}{unit}" for net in ("cs", "s", "com") for unit in (1, 2, 3)])


def test_dac_core_places_the_sources_on_the_common_centroid_pattern(sizes):
    design = layout.dac_core(sizes)
    pattern = layout.core_pattern(sizes)
    placed = instances(design, "mam")
    assert len(placed) == len(pattern) * len(pattern[0])
    rows = sorted({item.xy[1] for item in placed})
    columns = sorted({item.xy[0] for item in placed})
    assert (len(rows), len(columns)) == (len(pattern), len(pattern[0]))
    assert pattern[len(pattern) // 2][len(pattern[0]) // 2] == "replica"


def test_dac_core_resistor_row_has_a_dummy_at_each_end(sizes):
    line = layout.core_line(sizes)
    assert line[0] == line[-1] == "dummy"
    assert "dummy" not in line[1:-1]
    assert sorted(line[1:-1]) == sorted(name for name, count in layout.core_counts(sizes).items()
                                        for _ in range(count))


def test_dac_core_lines_keep_the_met3_pitch(sizes):
    design = Design(name="lines", libname="javor")
    parts = layout.core_parts(sizes)
    anchors = mirror_array.draw_array(design, sky130a.placement_grid(), parts, layout.core_pattern(sizes),
                                      layout.core_line(sizes))
    xs = sorted(x for x, _, _ in anchors["lines"].values())
    assert len(xs) == 1 + 2 * len(layout.core_counts(sizes))
    assert min(b - a for a, b in zip(xs, xs[1:])) >= sky130a.PITCH["met3"]


def test_array_refuses_a_resistor_row_of_another_length(sizes):
    parts = layout.core_parts(sizes)
    with pytest.raises(ValueError, match="bars"):
        mirror_array.geometry(parts, layout.core_pattern(sizes), layout.core_line(sizes)[:-1])


def test_array_refuses_a_drain_line_for_a_device_it_does_not_hold(sizes):
    design = Design(name="unknown", libname="javor")
    with pytest.raises(ValueError, match="unit4"):
        mirror_array.draw_array(design, sky130a.placement_grid(), layout.core_parts(sizes),
                                layout.core_pattern(sizes), layout.core_line(sizes), drain_x={"unit4": 0})


def test_tracks_refuse_a_point_off_the_grid():
    from javor.primitives.routing import Tracks

    tracks = Tracks("met1", "met2", "via1", [470, 2260], [1000, 1420])
    design = Design(name="off", libname="javor")
    with pytest.raises(ValueError, match="not on the tracks"):
        tracks.via(design, 480, 1000)
    with pytest.raises(ValueError, match="closer than"):
        Tracks("met1", "met2", "via1", [470, 800], [1000])


def test_tracks_box_holds_the_wire_ends():
    from javor.primitives.routing import Tracks

    tracks = Tracks("met1", "met2", "via1", [470, 2260], [1000])
    wire = tracks.hwire(Design(name="box", libname="javor"), 470, 2260, 1000)
    width = sky130a.WIRE["met2"]["width"]
    assert np.array_equal(Tracks.box(wire), [[470 - width, 1000 - width // 2], [2260 + width, 1000 + width // 2]])


def test_export_without_magic_fails_clearly(sizes, monkeypatch, tmp_path):
    design = switch_pair.cell(sizes["switch"])
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(magic.MagicError, match="magic is not on PATH"):
        magic.write_layout(design, "switch_pair", build=tmp_path / "build")


@pytest.mark.parametrize("status, message", [(0, "wrote no GDS"), (3, "exited with code 3")])
def test_export_with_a_failing_magic_fails_clearly(sizes, monkeypatch, tmp_path, status, message):
    design = switch_pair.cell(sizes["switch"])
    fake = tmp_path / "bin"
    fake.mkdir()
    (fake / "magic").write_text(f"#!/bin/sh\nexit {status}\n")
    (fake / "magic").chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake}:/usr/bin:/bin")
    with pytest.raises(magic.MagicError, match=message):
        magic.write_layout(design, "switch_pair", build=tmp_path / "build")


def test_export_refuses_a_gds_whose_top_cell_is_misnamed(sizes, monkeypatch, tmp_path):
    import sys

    design = switch_pair.cell(sizes["switch"])
    gds = tmp_path / "build" / "gds" / "switch_pair.gds"
    fake = tmp_path / "bin"
    fake.mkdir()
    writer = f"import gdstk; library = gdstk.Library(); library.new_cell('/tmp/mag/switch_pair'); library.write_gds('{gds}')"
    (fake / "magic").write_text(f"#!/bin/sh\n{sys.executable} -c \"{writer}\"\n")
    (fake / "magic").chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake}:/usr/bin:/bin")
    with pytest.raises(magic.MagicError, match="top cells"):
        magic.write_layout(design, "switch_pair", build=tmp_path / "build")


def test_retimer_rows_hold_every_device_of_its_schematic_once(sizes):
    listed = [name for group in layout.RETIMER_ROWS for _, names in group for name in names if name]
    assert len(listed) == len(set(listed))
    retimer = [name for name in listed if name not in layout.LEAF]
    groups = layout.retimer_groups(sizes)
    assert sum(1 for group in groups for row in group for device in row.devices if device) == len(retimer)
    groups = layout.retimer_groups(sizes, leaf=2)
    placed = [device.name for group in groups for row in group for device in row.devices if device]
    assert len(placed) == len(listed)
    assert {"xleaf2_n0", "xleaf2_n1", "xleaf2_p"} <= set(placed)


def test_retimer_rows_refuse_a_schematic_device_they_do_not_place(sizes, monkeypatch):
    rows_without = [[(gates, [name for name in names if name != "xmaster_n_clock"]) for gates, names in group]
                    for group in layout.RETIMER_ROWS]
    monkeypatch.setattr(layout, "RETIMER_ROWS", rows_without)
    with pytest.raises(ValueError, match="xmaster_n_clock"):
        layout.retimer_groups(sizes)


def test_retimer_rows_refuse_a_leaf_inverter_of_other_devices(sizes, monkeypatch):
    monkeypatch.setattr(layout, "LEAF", ("leaf_n0", "leaf_p"))
    rows_without = [[(gates, [None if name == "leaf_n1" else name for name in names]) for gates, names in group]
                    for group in layout.RETIMER_ROWS]
    monkeypatch.setattr(layout, "RETIMER_ROWS", rows_without)
    with pytest.raises(ValueError, match="xleaf1_n1"):
        layout.retimer_groups(sizes, leaf=1)


def test_bias_rows_put_each_resistor_end_on_its_net(sizes):
    devices, mirror = layout.bias_groups(sizes)
    resistors = {device.name: device.nets for group in devices for row in group for device in row.devices
                 if device and device.kind == "n" and "A0" in device.nets}
    assert resistors["xshift0"] == {"A0": "vcas", "B0": "shift1"}
    assert resistors["xshift3"] == {"A0": "level", "B0": "shift3"}
    assert resistors["xcopy_degeneration"] == {"A0": "copy_source", "B0": "vss"}

    # the mirror's pfets alone in the second ring
    assert [device.name for group in mirror for row in group for device in row.devices] == \
        ["xmirror_in", "xmirror_out"]
    with pytest.raises(ValueError, match="no node"):
        layout._resistor(next(e for e in layout._devices("dac_bias", sizes).values() if e.name == "xshift0"), "level")


def test_clock_branches_are_of_one_length(sizes, monkeypatch, tmp_path):
    monkeypatch.chdir(ROOT)
    design = Design(name="clock", libname="javor")
    anchors = layout.draw_clock(design, sizes, layout.retimer_frame(sizes))
    assert len(set(anchors["lengths"])) == 1


def test_dac_outputs_reach_their_pins_by_one_length(sizes):
    core, straps = layout.draw_core(sizes, name="core", buses=False)
    labels = {"core": layout._merge(Design(name="copy", libname="javor"), core, (0, 0), "core", layout.KEPT["core"])}
    design = Design(name="trees", libname="javor")
    lengths = layout._outputs(design, labels, straps)
    for net in ("outp", "outn"):
        assert max(lengths[net]) - min(lengths[net]) <= 2 * sky130a.MANUFACTURING_GRID, net

    # the pins on met3, one each
    pins = [item for item in design.elements.values() if isinstance(item, Pin)]
    assert sorted((pin.netname, pin.layer[0]) for pin in pins) == [("outn", "metal3"), ("outp", "metal3")]


def test_dac_stacks_its_cells_in_the_core_column(sizes):
    design = layout.dac(sizes)
    (left, bottom), (right, top) = draw.extent(design)
    (core_left, _), (core_right, _) = draw.extent(layout.dac_core(sizes))
    assert (left, right) == (core_left, core_right)

    # ports, and the nets a testbench sets or probes
    names = set(labels(design))
    assert {"vdd", "vss", "clk", "t0", "t1", "t2", "iref", "outp", "outn"} <= names
    for k in (1, 2, 3):
        assert {f"hp{k}", f"hn{k}", f"swp{k}", f"swn{k}", f"com{k}"} <= names
    assert "vb" not in names


def test_merge_refuses_a_label_that_is_not_there():
    cell = Design(name="cell", libname="javor")
    draw.rect(cell, "met3", [[0, 0], [300, 600]])
    draw.label(cell, "vb", "met3", [[0, 0], [300, 600]])
    labels = layout._merge(Design(name="top", libname="javor"), cell, (1000, 0), "cell", {"vb": "iref"})
    assert labels == {"iref": [("metal3", [[1000, 0], [1300, 600]])]}
    with pytest.raises(ValueError, match="one met2 label of iref"):
        layout._label(labels, "iref", "met2")
    with pytest.raises(ValueError, match="one met3 label of rep"):
        layout._label(labels, "rep", "met3")


def test_library_imports_run_downward():
    """Modules at the top of the library take nothing from the primitives or checks over them, and the tech module
    takes nothing from the library."""
    import ast

    def imported(path):
        found = set()
        for node in ast.walk(ast.parse(path.read_text())):
            if isinstance(node, ast.ImportFrom) and node.module:
                found.add(node.module)
                found.update(f"{node.module}.{alias.name}" for alias in node.names)
            elif isinstance(node, ast.Import):
                found.update(alias.name for alias in node.names)
        return {name for name in found if name.startswith("javor")}

    package = ROOT / "javor"
    for path in package.glob("*.py"):
        assert not {name for name in imported(path) if name.startswith(("javor.primitives", "javor.checks"))}, path
    for path in (package / "tech").glob("*.py"):
        assert not {name for name in imported(path) if not name.startswith("javor.tech")}, path
