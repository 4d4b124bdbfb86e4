import pytest

from javor.tech import sky130a


def test_met2_pitch_meets_via_and_spacing_rules():
    # via2's met2 pad along the wire: 0.28 contact + 2 x 0.045 = 0.37 um long,
    # 0.28 um across; via1's met2 pad is 0.26 um across. The widest pad across
    # the track (0.28) plus the met2 spacing (0.14) gives 0.42 um.
    assert sky130a.via_pad("via2", "bottom", "x") == (370, 280)
    assert sky130a.via_pad("via1", "top", "x") == (320, 260)
    assert sky130a.PITCH["met2"] == 420


def test_every_pitch_holds_a_pad_and_a_space():
    for layer, pitch in sky130a.PITCH.items():
        assert pitch >= sky130a.WIRE[layer]["width"] + sky130a.WIRE[layer]["space"]
        assert pitch % sky130a.MANUFACTURING_GRID == 0


def test_via_rects_are_centred_and_on_grid():
    for via in sky130a.VIA:
        for layer, ((x0, y0), (x1, y1)) in sky130a.via_rects(via, 1000, 2000):
            assert (x0 + x1) / 2 == 1000 and (y0 + y1) / 2 == 2000
            assert all(value % sky130a.MANUFACTURING_GRID == 0 for value in (x0, y0, x1, y1))


def test_routing_grid_tracks_follow_the_pitch():
    grid = sky130a.routing_grid("met1", "met2", "via1")
    assert grid.vgrid.range[1] - grid.vgrid.range[0] == sky130a.PITCH["met1"]
    assert grid.hgrid.range[1] - grid.hgrid.range[0] == sky130a.PITCH["met2"]


def test_route_on_a_grid_puts_a_via_at_each_corner():
    from laygo2.object.database import Design
    from laygo2.object.physical import Rect, VirtualInstance

    for name, grid in sky130a.routing_grids().items():
        design = Design(name=name, libname="javor")
        route = design.route(grid=grid, mn=[[0, 0], [0, 3], [4, 3]], via_tag=[False, True, True])
        rects = [item for item in route if isinstance(item, Rect)]
        vias = [item for item in route if isinstance(item, VirtualInstance)]
        assert [rect.layer[0] for rect in rects] == [grid.vlayer[0][0], grid.hlayer[0][0]]
        assert [via.xy.tolist() for via in vias] == [[0, 3 * grid.hgrid.range[1]],
                                                    [4 * grid.vgrid.range[1], 3 * grid.hgrid.range[1]]]


def test_wrong_kit_name_fails_clearly():
    with pytest.raises(ValueError, match="nokit"):
        sky130a.kit_root("nokit")
