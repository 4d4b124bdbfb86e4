import numpy as np
import pytest
from laygo2.object.database import Design
from laygo2.object.template import NativeInstanceTemplate

from javor import leaf, magic, placers
from javor.placers import PlacementError, centre, centroid, common_centroid, interdigitated
from javor.tech import sky130a

DAC_CORE = {"unit1": 10, "unit2": 10, "unit3": 10, "replica": 1}


def slots(pattern, name):
    return [(row, column) for row, line in enumerate(pattern) for column, item in enumerate(line) if item == name]


def core(pattern):
    return [line[1:-1] for line in pattern[1:-1]]


def assert_point_symmetric(pattern):
    rows, columns = len(pattern), len(pattern[0])
    for row in range(rows):
        for column in range(columns):
            assert pattern[row][column] == pattern[rows - 1 - row][columns - 1 - column], (row, column)


def assert_centred(pattern, counts):
    for name, count in counts.items():
        assert len(slots(pattern, name)) == count, name
        assert centroid(pattern, name) == centre(pattern), name


# common centroid

@pytest.mark.parametrize("rows", [None, 3, 5])
def test_dac_core_is_centred_with_the_replica_in_the_middle(rows):
    pattern = common_centroid(DAC_CORE, rows=rows)
    inside = core(pattern)
    assert len(inside) % 2 == 1 and len(inside[0]) % 2 == 1
    assert_centred(pattern, DAC_CORE)
    assert_point_symmetric(pattern)
    middle = centre(pattern)
    assert slots(pattern, "replica") == [(int(middle[0]), int(middle[1]))]


def test_dac_core_picks_five_by_seven_with_four_filler_dummies():
    inside = core(common_centroid(DAC_CORE))
    assert (len(inside), len(inside[0])) == (5, 7)
    assert sum(line.count("dummy") for line in inside) == 4


def test_dac_core_units_do_not_touch_themselves():
    inside = core(common_centroid(DAC_CORE))
    for row, line in enumerate(inside):
        for column, name in enumerate(line):
            if name.startswith("unit"):
                if column + 1 < len(line):
                    assert line[column + 1] != name, (row, column)
                if row + 1 < len(inside):
                    assert inside[row + 1][column] != name, (row, column)


def test_own_list_with_an_odd_device_is_centred_in_two_dimensions():
    counts = {"left": 6, "tail": 3, "right": 4}
    pattern = common_centroid(counts)
    inside = core(pattern)
    assert len(inside) > 1 and len(inside) % 2 == 1 and len(inside[0]) % 2 == 1
    assert_centred(pattern, counts)
    assert_point_symmetric(pattern)
    middle = centre(pattern)
    assert pattern[int(middle[0])][int(middle[1])] == "tail"


def test_even_list_with_filler_is_centred():
    counts = {"left": 8, "right": 8, "bias": 4}
    pattern = common_centroid(counts, rows=3)
    assert sum(line.count("dummy") for line in core(pattern)) == 3 * 7 - 20
    assert_centred(pattern, counts)
    assert_point_symmetric(pattern)


def test_one_row_has_a_dummy_at_each_end_only():
    pattern = common_centroid(DAC_CORE, rows=1)
    assert len(pattern) == 1
    line = pattern[0]
    assert len(line) == 31 + 2
    assert line[0] == line[-1] == "dummy"
    assert "dummy" not in line[1:-1]
    assert line[16] == "replica"
    assert_centred(pattern, DAC_CORE)
    assert_point_symmetric(pattern)


@pytest.mark.parametrize("counts", [{"a": 6, "b": 2}, {"b": 2, "a": 6}])
@pytest.mark.parametrize("rows", [None, 1, 2])
def test_unequal_counts_centre_in_either_order(counts, rows):
    pattern = common_centroid(counts, rows=rows)
    assert_centred(pattern, counts)
    assert_point_symmetric(pattern)
    assert pattern == common_centroid(dict(reversed(counts.items())), rows=rows)


@pytest.mark.parametrize("counts, rows", [
    (DAC_CORE, None), (DAC_CORE, 3), ({"a": 6, "b": 2}, None), ({"a": 1}, None), ({"a": 2, "b": 2}, 2),
])
def test_dummy_ring_on_all_four_sides(counts, rows):
    pattern = common_centroid(counts, rows=rows)
    assert set(pattern[0]) == set(pattern[-1]) == {"dummy"}
    assert {line[0] for line in pattern} == {line[-1] for line in pattern} == {"dummy"}
    assert len({len(line) for line in pattern}) == 1


def test_two_odd_counts_are_refused_by_name():
    with pytest.raises(PlacementError) as error:
        common_centroid({"left": 3, "tail": 2, "right": 5})
    message = str(error.value)
    assert "left" in message and "right" in message and "tail" not in message


def test_even_rows_with_an_odd_device_are_refused():
    with pytest.raises(PlacementError, match="replica"):
        common_centroid(DAC_CORE, rows=2)


@pytest.mark.parametrize("rows", [0, -1, 1.5, True])
def test_bad_row_counts_are_refused(rows):
    with pytest.raises(PlacementError, match="rows"):
        common_centroid({"a": 2}, rows=rows)


# refusals shared by both patterns

@pytest.mark.parametrize("pattern", [common_centroid, interdigitated])
def test_empty_list_is_refused(pattern):
    with pytest.raises(PlacementError):
        pattern({})


@pytest.mark.parametrize("pattern", [common_centroid, interdigitated])
@pytest.mark.parametrize("count", [0, -2, 2.5, 4.0, "4", None, True])
def test_bad_counts_are_refused_by_name(pattern, count):
    with pytest.raises(PlacementError, match="mirror"):
        pattern({"unit": 4, "mirror": count})


@pytest.mark.parametrize("pattern", [common_centroid, interdigitated])
def test_device_named_like_the_dummy_is_refused(pattern):
    with pytest.raises(PlacementError, match="fill"):
        pattern({"unit": 4, "fill": 2}, dummy="fill")


def test_placement_error_is_a_value_error():
    assert issubclass(PlacementError, ValueError)


# interdigitated

def gaps(line, name):
    where = [index for index, item in enumerate(line) if item == name]
    return [second - first for first, second in zip(where, where[1:])]


def test_interdigitated_equal_counts_alternate():
    assert interdigitated({"a": 3, "b": 3}) == [["dummy", "a", "b", "a", "b", "a", "b", "dummy"]]


@pytest.mark.parametrize("counts", [{"a": 4, "b": 2}, {"a": 6, "b": 2}, {"a": 5, "b": 3, "c": 2}])
def test_interdigitated_unequal_counts_spread_the_same_in_either_order(counts):
    forward = interdigitated(counts, dummies=2)
    backward = interdigitated(dict(reversed(counts.items())), dummies=2)
    assert forward == backward
    line = forward[0]
    assert line[:2] == line[-2:] == ["dummy", "dummy"]
    assert "dummy" not in line[2:-2]
    segments = line[2:-2]
    for name, count in counts.items():
        assert line.count(name) == count
        spacing = gaps(line, name)
        assert max(spacing) - min(spacing) <= 1, (name, line)
        for length in range(len(segments) + 1):
            share = count * length / len(segments)
            assert abs(segments[:length].count(name) - share) < 1, (name, length, line)


def test_interdigitated_four_and_two_is_not_clustered():
    line = interdigitated({"a": 4, "b": 2}, dummies=0)[0]
    assert "a a a" not in " ".join(line)
    assert "b b" not in " ".join(line)


def test_interdigitated_refuses_negative_dummies():
    with pytest.raises(PlacementError, match="dummies"):
        interdigitated({"a": 2}, dummies=-1)


# placement

class Block:
    """A bare template with a bounding box, in place of a leaf."""

    def __init__(self, name, width, height):
        self.name = name
        self.bbox = [[0, 0], [width, height]]

    def template(self):
        return NativeInstanceTemplate(libname="leaf", cellname=self.name, bbox=np.array(self.bbox), pins={})


def check_slots(placed, box, pattern, leaves, size):
    width, height = size
    (x0, y0), _ = box
    for name, instances in placed.items():
        assert len(instances) == len(slots(pattern, name))
        part = leaves[name]
        part_width, part_height = np.subtract(part.bbox[1], part.bbox[0])
        for instance in instances:
            row, column = (int(value) for value in instance.name[2:].split("_"))
            assert pattern[row][column] == name
            (left, bottom), (right, top) = instance.bbox
            assert (right - left, top - bottom) == (part_width, part_height)
            assert all(value % sky130a.MANUFACTURING_GRID == 0 for value in (left, bottom))
            slot_left, slot_bottom = x0 + column * width, y0 + row * height
            margins = (left - slot_left, slot_left + width - right, bottom - slot_bottom, slot_bottom + height - top)
            assert min(margins) >= 0
            assert abs(margins[0] - margins[1]) <= sky130a.MANUFACTURING_GRID
            assert abs(margins[2] - margins[3]) <= sky130a.MANUFACTURING_GRID


def test_place_centres_fake_leaves_on_a_uniform_pitch():
    leaves = {
        "a": Block("a", 1000, 2000),
        "b": Block("b", 1500, 1000),
        "c": Block("c", 705, 705),
        "dummy": Block("dummy", 1000, 1000),
    }
    pattern = common_centroid({"a": 4, "b": 4, "c": 1})
    size = placers.slot(leaves)
    assert size == (1500 + placers.GAP_X, 2000 + placers.GAP_Y)

    design = Design(name="placer_test", libname="javor")
    placed, box = placers.place(design, sky130a.placement_grid(), pattern, leaves, origin=(1000, 2000))
    rows, columns = len(pattern), len(pattern[0])
    assert box == [[1000, 2000], [1000 + columns * size[0], 2000 + rows * size[1]]]
    assert sum(len(instances) for instances in placed.values()) == rows * columns
    assert len({instance.name for instances in placed.values() for instance in instances}) == rows * columns
    check_slots(placed, box, pattern, leaves, size)

    middle = np.mean(box, axis=0)
    for name in ("a", "b", "c"):
        centres = [np.mean(instance.bbox, axis=0) for instance in placed[name]]
        assert np.abs(np.mean(centres, axis=0) - middle).max() <= sky130a.MANUFACTURING_GRID / 2


def test_place_refuses_a_pattern_without_its_leaves():
    design = Design(name="placer_test", libname="javor")
    pattern = interdigitated({"a": 2, "b": 2})
    with pytest.raises(PlacementError, match="b, dummy"):
        placers.place(design, sky130a.placement_grid(), pattern, {"a": Block("a", 1000, 1000)})


def test_place_real_leaves_and_export(tmp_path_factory):
    build = tmp_path_factory.mktemp("placer_build")
    wide = leaf.leaf("nfet_01v8", w=2.0, l=0.5, nf=2, build=build)
    narrow = leaf.leaf("nfet_01v8", w=1.0, l=0.5, nf=1, build=build)
    leaves = {"wide": wide, "narrow": narrow, "dummy": narrow}
    pattern = common_centroid({"wide": 2, "narrow": 1}, rows=1)

    design = Design(name="placer_leaves", libname="javor")
    placed, box = placers.place(design, sky130a.placement_grid(), pattern, leaves)
    size = placers.slot(leaves)
    assert size == tuple(np.max([wide.bbox[1], narrow.bbox[1]], axis=0) + [placers.GAP_X, placers.GAP_Y])
    check_slots(placed, box, pattern, leaves, size)

    # neighbouring leaves keep at least the column gap
    row = sorted((instance for instances in placed.values() for instance in instances), key=lambda item: item.xy[0])
    for left, right in zip(row, row[1:]):
        assert right.bbox[0][0] - left.bbox[1][0] >= placers.GAP_X

    gds = magic.write_layout(design, "placer_leaves", build=build)
    assert gds.is_file()
