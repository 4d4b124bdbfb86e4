import numpy as np
import pytest
from laygo2.object.database import Design
from laygo2.object.physical import Instance, Pin

from javor import build, magic
from javor.primitives import current_cell, draw, switch_pair
from javor.tech import sky130a


@pytest.fixture(scope="module")
def sizes():
    return build.read_sizes("dac")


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


def test_dac_unit_labels_exactly_its_ports(sizes):
    design = build.dac_unit(sizes)
    assert labels(design) == sorted(["vb", "vcas", "swp", "swn", "outp", "outn", "vss"])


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
