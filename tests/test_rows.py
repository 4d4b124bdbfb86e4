import pytest
from laygo2.object.database import Design

from javor.primitives import rows
from javor.tech import sky130a

REACH = (260 + 260) // 2 + sky130a.WIRE["met1"]["space"]


def channel(*pins, lanes=None):
    found = rows.Channel(pins=[rows.Pin(net, x, 230, below) for net, x, below in pins], lanes=dict(lanes or {}))
    rows._assign(found, 0)
    return found.tracks


def inverter_pair(gate_n="in", gate_p="in", source_p="vdd"):
    n1 = rows.mos("n1", "nfet_01v8", "mid", gate_n, "vss", 1, 0.15)
    n2 = rows.mos("n2", "nfet_01v8", "out", "mid", "vss", 1, 0.15)
    p1 = rows.mos("p1", "pfet_01v8", "mid", gate_p, source_p, 1, 0.15, gates="down")
    p2 = rows.mos("p2", "pfet_01v8", "out", "mid", "vdd", 1, 0.15, gates="down")
    return [[rows.Row([n1, n2], "up")], [rows.Row([p1, p2], "down")]]


def test_a_column_from_below_ends_under_a_column_from_above():
    # the upper column lies left, so the left-edge rule alone would put it lower
    assert channel(("a", 0, True), ("b", -(REACH - 1), False)) == {"a": 0, "b": 1}
    assert channel(("b", 0, True), ("a", -(REACH - 1), False)) == {"b": 0, "a": 1}


def test_columns_a_reach_apart_are_free_to_take_any_order():
    assert channel(("a", 0, True), ("b", -REACH, False)) == {"b": 0, "a": 1}


def test_nets_that_do_not_overlap_share_a_track():
    gap = 2 * rows.PAD + sky130a.WIRE["met2"]["space"]
    assert channel(("a", 0, True), ("b", gap + 5, True)) == {"a": 0, "b": 0}
    assert channel(("a", 0, True), ("b", gap, True)) == {"a": 0, "b": 1}


def test_a_trunk_lane_widens_its_net_on_the_track():
    assert channel(("a", 0, True), ("b", 2000, True), lanes={"a": 2000}) == {"a": 0, "b": 1}


def test_columns_that_block_each_other_are_refused():
    with pytest.raises(rows.RowsError, match="block each other"):
        channel(("a", 0, True), ("b", 0, False), ("b", 1000, True), ("a", 1000, False))


def test_the_ring_supply_takes_a_track_of_its_own():
    found = rows.Channel(pins=[rows.Pin("vss", 0, 230, True), rows.Pin("a", 5000, 230, True)], supply="vss")
    rows._assign(found, 0)
    assert found.tracks["vss"] != found.tracks["a"]


def test_lanes_are_shared_only_by_trunks_that_do_not_meet():
    edges = [0, 2000, 4000]
    channels = [rows.Channel(pins=[rows.Pin(net, 1000, 230, True) for net in ("a", "b", "c")]) for _ in range(4)]
    lanes = rows._lanes({"a": [0, 1], "b": [2, 3], "c": [0, 3]}, channels, {}, edges)
    assert lanes["a"] == lanes["b"]
    assert lanes["c"] != lanes["a"]


def test_trunks_beyond_the_lanes_are_refused():
    edges = [0, 2000, 4000]
    channels = [rows.Channel(pins=[rows.Pin(net, 1000, 230, True) for net in "abc"]) for _ in range(2)]
    with pytest.raises(rows.RowsError, match="no free lane"):
        rows._lanes({net: [0, 1] for net in "abc"}, channels, {}, edges)


def test_gates_facing_across_a_channel_keep_the_lower_net_lower(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    design = Design(name="pair", libname="javor")
    anchors = rows.draw_rows(design, sky130a.placement_grid(), inverter_pair("in", "mid"), ports={"out": "bottom"})
    gates = anchors["tracks"][1]
    assert gates["in"] < gates["mid"]
    assert set(anchors["ports"]) == {"out", "vdd", "vss"}


def test_rows_refuse_a_supply_on_the_other_ring(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(rows.RowsError, match="vss"):
        rows.draw_rows(Design(name="pair", libname="javor"), sky130a.placement_grid(),
                       inverter_pair(source_p="vss"))


def test_rows_refuse_mixed_devices_and_rings_of_three():
    n = rows.mos("n", "nfet_01v8", "a", "b", "vss", 1, 0.15)
    p = rows.mos("p", "pfet_01v8", "a", "b", "vdd", 1, 0.15, gates="down")
    with pytest.raises(rows.RowsError, match="one kind"):
        rows.check_groups([[rows.Row([n, p])]])
    with pytest.raises(rows.RowsError, match="one row or two"):
        rows.check_groups([[rows.Row([n], "down"), rows.Row([n]), rows.Row([n])]])
    with pytest.raises(rows.RowsError, match="face each other"):
        rows.check_groups([[rows.Row([n], "up"), rows.Row([n], "down")]])


def test_fingers_need_a_gate_long_enough_for_contacts_on_one_side(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(rows.RowsError, match="0.26"):
        rows.mos("m", "nfet_01v8", "d", "g", "s", 2, 0.25, fingers=2)
    device = rows.mos("m", "nfet_01v8", "d", "g", "s", 2, 0.5, fingers=2)
    assert device.nets == {"S0": "s", "D0": "d", "S1": "s", "G0": "g", "G1": "g"}
    assert device.part.parameters["w"] == "1.000"
