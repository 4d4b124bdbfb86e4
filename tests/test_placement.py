from pathlib import Path

import pytest
from laygo2.object.database import Design

from javor import leaf, magic, placers
from javor.checks import placement
from javor.checks.placement import check, examine, main
from javor import draw
from javor.tech import sky130a

# Every .ext in tests/cases/placement was written here, not extracted by Magic,
# in the format of Magic's flat extraction (style ngspice(si)), and its first
# line says so.
# The array has 5 x 5 slots of w=16 l=1.5 segments with dummies all round,
# cs1 in rows 1 and 3 and cs2 in row 2, on a 2.73 um by 17.79 um pitch.
CASES = Path(__file__).parent / "cases" / "placement"
GROUPS = ["cs1", "cs2"]


def case(name):
    return CASES / f"{name}.ext"


def centroid_lines(failures):
    return [line for line in failures if "from the array centre" in line]


# hand-written extractions

def test_centred_array_passes():
    failures, centroids = examine(case("centred"), "vb", GROUPS)
    assert failures == []
    assert {name: item.devices for name, item in centroids.items()} == {"cs1": 6, "cs2": 3}
    assert [item.offset for item in centroids.values()] == pytest.approx([0, 0], abs=1e-9)


def test_centroid_just_inside_the_limit_passes():
    failures, centroids = examine(case("cs1_0p04"), "vb", GROUPS)
    assert failures == []
    assert centroids["cs1"].offset == pytest.approx(0.04)


def test_centroid_just_outside_the_limit_fails():
    assert check(case("cs1_0p06"), "vb", GROUPS) == [
        "placement: centroid of cs1 lies 0.060 um from the array centre (limit 0.05 um)"]


def test_offset_is_a_distance_in_the_plane():
    # cs1 lies 0.035 um across and 0.045 um up, each under the limit
    failures, centroids = examine(case("cs1_diagonal"), "vb", GROUPS)
    assert failures == ["placement: centroid of cs1 lies 0.057 um from the array centre (limit 0.05 um)"]
    assert centroids["cs2"].offset == pytest.approx(0.035)


def test_limit_can_be_raised():
    assert check(case("cs1_0p06"), "vb", GROUPS, limit=0.07) == []


@pytest.mark.parametrize("name, over, under", [("cs1_over_cs2_under", "cs1", "cs2"),
                                               ("cs2_over_cs1_under", "cs2", "cs1")])
@pytest.mark.parametrize("groups", [GROUPS, GROUPS[::-1]])
def test_only_the_group_over_the_limit_is_named(name, over, under, groups):
    failures = check(case(name), "vb", groups)
    assert failures == centroid_lines(failures)
    assert len(failures) == 1
    assert f"centroid of {over} lies 0.060 um" in failures[0]
    assert under not in failures[0]


@pytest.mark.parametrize("name, group, side, x, y", [("no_left_neighbour", "cs2", "left", 7.732, 40.582),
                                                     ("no_right_neighbour", "cs1", "right", 13.192, 58.373)])
def test_device_at_the_edge_of_its_row_fails(name, group, side, x, y):
    assert check(case(name), "vb", GROUPS) == [
        f"placement: device at ({x:.3f}, {y:.3f}) um of {group} has no neighbour on its {side}"]


def test_device_of_another_size_on_a_group_net_is_not_counted():
    failures, centroids = examine(case("cascode_on_cs1"), "vb", GROUPS)
    assert failures == []
    assert centroids["cs1"].devices == 6


def test_matched_devices_of_two_sizes_fail():
    (failure,) = check(case("other_size_on_vb"), "vb", GROUPS)
    assert failure.startswith("placement: the matched devices are not all of one kind")
    assert "w=16 l=1.5 (9)" in failure and "w=10 l=0.5 (1)" in failure


@pytest.mark.parametrize("name, groups, message", [
    ("centred", ["cs1", "cs2", "cs3"], "placement: group net cs3 is not in the extraction"),
    ("cascode_on_cs1", ["cs1", "cs2", "out"], "placement: group net out names no device with its gate on vb"),
    ("centred", ["cs1", "cs2"], None),
])
def test_group_net_without_a_device_fails(name, groups, message):
    failures = check(case(name), "vb", groups)
    assert failures == ([message] if message else [])


def test_gate_net_of_the_dummies_fails_every_group():
    failures = check(case("centred"), "vss", GROUPS)
    assert failures == [f"placement: group net {name} names no device with its gate on vss" for name in GROUPS]


def test_missing_gate_net_fails():
    assert check(case("centred"), "vcas", GROUPS) == ["placement: gate net vcas is not in the extraction"]


def test_missing_extraction_fails(tmp_path):
    (failure,) = check(tmp_path / "none.ext", "vb", GROUPS)
    assert failure == f"placement: extraction {tmp_path / 'none.ext'} is missing"


def test_garbled_extraction_fails():
    (failure,) = check(case("garbled"), "vb", GROUPS)
    assert failure.startswith("placement: extraction ")
    assert "line 37 cannot be read (terminal list is incomplete)" in failure


@pytest.mark.parametrize("damage, message", [
    (lambda text: "", "is empty"),
    (lambda text: text[:-40], "ends mid-line"),
    (lambda text: text.replace("scale 1000 1 0.5\n", ""), "has no scale line"),
    (lambda text: text.replace("scale 1000 1 0.5", "scale 1000 1 500000"), "not written in centimicrons"),
    (lambda text: text + "use leaf_nfet leaf_0 1 0 0 0 1 0\n", "subcell in what should be a flat extraction"),
    (lambda text: text + "fet nfet 0 0 1 1 0 0 vss vb 2 0\n", "unknown keyword 'fet'"),
    (lambda text: text.replace(' "cs2" 3200', ' "cs9" 3200', 1), "names net 'cs9', which has no node line"),
    (lambda text: text.replace("l=300 w=3200", "l=300 w=wide", 1), "parameter w 'wide' is not a number"),
    (lambda text: text.replace("l=300 w=3200", "l=300", 1), "MOS device without w and l"),
    (lambda text: text.replace('"vb" 600 0', '"vb 600 0', 1), "unbalanced quotes"),
])
def test_damaged_extraction_fails(tmp_path, damage, message):
    path = tmp_path / "damaged.ext"
    path.write_text(damage(case("centred").read_text()))
    failures = check(path, "vb", GROUPS)
    assert len(failures) == 1 and failures[0].startswith("placement: extraction ")
    assert message in failures[0]


def test_command_line_reads_an_extraction(capsys):
    assert main([str(case("cs1_0p04")), "--gate", "vb", "--groups", "cs1,cs2"]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "placement: cs1 centroid offset 0.040 um over 6 devices",
        "placement: cs2 centroid offset 0.000 um over 3 devices",
        "placement: pass",
    ]
    assert main([str(case("cs1_0p06")), "--gate", "vb", "--groups", "cs1,cs2"]) == 1
    assert capsys.readouterr().out.splitlines() == [
        "placement: centroid of cs1 lies 0.060 um from the array centre (limit 0.05 um)"]


# a layout run through Magic

PATTERN = placers.common_centroid({"cs1": 4, "cs2": 4, "rep": 1})


def draw_array(pattern, build, cell):
    """The pattern on w=1 l=0.5 segments, drains on their group nets, gates on vb, dummies tied to vss."""
    part = leaf.leaf("nfet_01v8", w=1, l=0.5, nf=1, build=build)
    design = Design(name=cell, libname="javor")
    names = {name for line in pattern for name in line}
    placed, _ = placers.place(design, sky130a.placement_grid(), pattern, dict.fromkeys(names, part))
    group_of = {instance.name: name for name, instances in placed.items() for instance in instances}
    instances = [instance for items in placed.values() for instance in items]
    left = min(instance.bbox[0][0] for instance in instances)
    right = max(instance.bbox[1][0] for instance in instances)
    rows = {}
    for instance in instances:
        rows.setdefault(int(instance.xy[1]), []).append(instance)

    rails, bars = {}, []
    for y, row in sorted(rows.items()):
        groups = sorted({group_of[instance.name] for instance in row} - {"dummy"})
        stripe = draw.terminal(row[0], part, "D0")[0]
        tracks = {name: int(stripe[0][1]) + 250 + 500 * index for index, name in enumerate(groups)}
        assert all(track + 250 <= stripe[1][1] for track in tracks.values())
        for name, track in tracks.items():
            rails.setdefault(name, []).append(track)
        gate_y = int(draw.centre(draw.terminal(row[0], part, "G0")[0])[1])
        if groups:
            rails.setdefault("vb", []).append(gate_y)

        # sources (and dummy drains) drop to a vss bar under the row
        bar_y = y - 350
        bars.append(draw.hwire(design, "met1", left - 700, right, bar_y, width=200))
        for instance in row:
            group = group_of[instance.name]
            (sx0, sy0), (sx1, sy1) = draw.terminal(instance, part, "S0")[0]
            (dx0, dy0), (dx1, _) = draw.terminal(instance, part, "D0")[0]
            (gx0, gy0), (gx1, gy1) = draw.terminal(instance, part, "G0")[0]
            draw.rect(design, "met1", [[sx0, bar_y - 100], [sx1, sy0 + 10]])
            if group == "dummy":
                draw.rect(design, "met1", [[dx0, bar_y - 100], [dx1, dy0 + 10]])
                draw.rect(design, "met1", [[sx0, sy1 - 30], [gx0 + 60, gy1]])
            else:
                draw.via(design, "via1", (dx0 + dx1) // 2, tracks[group])
                draw.via(design, "via1", (gx0 + gx1) // 2, (gy0 + gy1) // 2)
    draw.vwire(design, "met1", left - 700, bars[0][0][1], bars[-1][1][1], width=200)
    draw.label(design, "vss", "met1", bars[0])

    # one met2 rail per net and row, joined on met3 right of the array
    for index, (name, ys) in enumerate(sorted(rails.items())):
        column = right + 600 + 700 * index
        end = column if len(ys) > 1 else right
        first = None
        for y in ys:
            rail = draw.hwire(design, "met2", left, end, y)
            first = first or rail
            if len(ys) > 1:
                draw.via(design, "via2", column, y, "x", "y")
        if len(ys) > 1:
            draw.vwire(design, "met3", column, min(ys), max(ys))
        draw.label(design, name, "met2", first)

    magic.write_layout(design, cell, build=build)
    return build / "mag" / f"{cell}.mag"


@pytest.fixture(scope="module")
def build(tmp_path_factory):
    return tmp_path_factory.mktemp("placement_build")


@pytest.fixture(scope="module")
def centred_layout(build):
    return draw_array(PATTERN, build, "array_centred")


def run(layout, build, work, groups="cs1,cs2,rep", leaf_folder=None):
    return main([str(layout), "--gate", "vb", "--groups", groups, "--leaf", str(leaf_folder or build / "leaf"),
                 "--work", str(work)])


def test_point_symmetric_layout_passes(centred_layout, build, tmp_path, capsys):
    assert run(centred_layout, build, tmp_path) == 0
    assert capsys.readouterr().out.splitlines() == [
        "placement: cs1 centroid offset 0.000 um over 4 devices",
        "placement: cs2 centroid offset 0.000 um over 4 devices",
        "placement: rep centroid offset 0.000 um over 1 device",
        "placement: pass",
    ]
    assert len(placement.read(tmp_path / "array_centred_placement.ext").devices) == 25


def test_swapped_segments_fail_on_their_centroids(build, tmp_path, capsys):
    pattern = [list(line) for line in PATTERN]
    first, second = pattern[1][1], pattern[1][2]
    assert {first, second} == {"cs1", "cs2"}
    pattern[1][1], pattern[1][2] = second, first
    layout = draw_array(pattern, build, "array_swapped")
    assert run(layout, build, tmp_path) == 1
    failures = capsys.readouterr().out.splitlines()
    assert failures == centroid_lines(failures)
    assert sorted(line.split()[3] for line in failures) == ["cs1", "cs2"]


@pytest.mark.parametrize("garbled", [False, True])
def test_leaf_that_cannot_be_read_fails(centred_layout, build, tmp_path, capsys, garbled):
    # the .mag records where its leaves were, so that record is pointed at the other folder too
    text = centred_layout.read_text()
    recorded = str((build / "leaf").resolve())
    assert recorded in text
    other = tmp_path / "other"
    other.mkdir()
    (other / "leaf_unused.mag").write_text("magic\ntech sky130A\n<< end >>\n")
    if garbled:
        (other / "leaf_nfet_01v8_w1p00_l0p50_nf1.mag").write_text("not a layout\n")
    moved = tmp_path / "array_centred.mag"
    moved.write_text(text.replace(recorded, str(other)))
    assert run(moved, build, tmp_path / "work", leaf_folder=other) == 1
    (failure,) = capsys.readouterr().out.splitlines()
    assert failure.startswith("placement: Magic could not read every cell")
    assert ("contained format error" if garbled else "couldn't be read") in failure


@pytest.mark.parametrize("text, message", [(None, "is missing"), ("", "is empty"),
                                           ("hello\n", "is not a Magic layout")])
def test_unusable_layout_fails(tmp_path, capsys, text, message):
    layout = tmp_path / "array.mag"
    if text is not None:
        layout.write_text(text)
    leaf_folder = tmp_path / "leaf"
    leaf_folder.mkdir()
    (leaf_folder / "leaf_unused.mag").write_text("magic\ntech sky130A\n<< end >>\n")
    assert run(layout, tmp_path, tmp_path / "work", leaf_folder=leaf_folder) == 1
    (failure,) = capsys.readouterr().out.splitlines()
    assert failure.startswith(f"placement: layout {layout.resolve()}") and message in failure


@pytest.mark.parametrize("folder, message", [("none", "is missing"), ("empty", "holds no .mag cell")])
def test_unusable_leaf_folder_fails(centred_layout, build, tmp_path, capsys, folder, message):
    (tmp_path / "empty").mkdir()
    assert run(centred_layout, build, tmp_path / "work", leaf_folder=tmp_path / folder) == 1
    (failure,) = capsys.readouterr().out.splitlines()
    assert failure == f"placement: leaf folder {(tmp_path / folder).resolve()} {message}"


@pytest.mark.parametrize("status, message", [(3, "placement: Magic failed"), (0, "placement: Magic wrote no")])
def test_failing_magic_fails(centred_layout, build, tmp_path, monkeypatch, capsys, status, message):
    fake = tmp_path / "bin"
    fake.mkdir()
    (fake / "magic").write_text(f"#!/bin/sh\nexit {status}\n")
    (fake / "magic").chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake}:/usr/bin:/bin")
    assert run(centred_layout, build, tmp_path / "work") == 1
    (failure,) = capsys.readouterr().out.splitlines()
    assert failure.startswith(message)


def test_array_without_its_top_and_bottom_dummy_rows_fails():
    failures = check(case("no_dummy_rows"), "vb", GROUPS)
    assert failures and all(line.endswith(("has no neighbour below", "has no neighbour above")) for line in failures)
    assert any(line.endswith("below") for line in failures) and any(line.endswith("above") for line in failures)


# neighbour reach, on devices placed here: a 3 x 3 block on a 2 by 10 um pitch, the middle one matched

def block(moved=None, to=None):
    devices = {}
    for row in range(3):
        for column in range(3):
            x, y = 2.0 * column, 10.0 * row
            if (row, column) == moved:
                x, y = to
            devices[(row, column)] = placement.Device(row * 3 + column, "msubckt", "nfet", (x, y, x, y),
                                                      ("nfet", 16, 1.5), "vb", ("cs1", "vss"))
    return list(devices.values()), {devices[(1, 1)]: "cs1"}


@pytest.mark.parametrize("moved, near, far, side", [
    ((1, 0), (2.0 - 1.45 * 2, 10.0), (2.0 - 1.55 * 2, 10.0), "on its left"),
    ((1, 2), (2.0 + 1.45 * 2, 10.0), (2.0 + 1.55 * 2, 10.0), "on its right"),
    ((0, 1), (2.0, 10.0 - 1.45 * 10), (2.0, 10.0 - 1.55 * 10), "below"),
    ((2, 1), (2.0, 10.0 + 1.45 * 10), (2.0, 10.0 + 1.55 * 10), "above"),
    ((2, 1), (2.0 + 0.45 * 2, 20.0), (2.0 + 0.55 * 2, 20.0), "above"),
])
def test_neighbour_reach_is_one_and_a_half_pitches_along_and_half_across(moved, near, far, side):
    array, matched = block(moved, near)
    assert placement._neighbours(array, matched) == []
    array, matched = block(moved, far)
    assert [line for _, line in placement._neighbours(array, matched)] == [
        f"placement: device at (2.000, 10.000) um of cs1 has no neighbour {side}"]
