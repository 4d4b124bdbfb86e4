import klayout.db as kdb
from laygo2.object.database import Design
from laygo2.object.physical import Pin, Rect

from javor.primitives import guard_ring


def shapes(design, layer):
    region = kdb.Region()
    for item in design.elements.values():
        if isinstance(item, Rect) and item.layer[0] == layer:
            (x0, y0), (x1, y1) = item.xy
            region.insert(kdb.Box(int(x0), int(y0), int(x1), int(y1)))
    return region.merged()


def test_p_ring_is_closed_and_clears_the_box():
    design = Design(name="ring", libname="javor")
    box = [[0, 0], [5000, 3000]]
    outer = guard_ring.p_ring(design, box)
    tap = shapes(design, "psubdiff")
    assert tap.count() == 1 and tap[0].holes() == 1
    assert tap.bbox() == kdb.Box(*outer[0], *outer[1])
    inner = kdb.Region(kdb.Box(-guard_ring.CLEARANCE + 5, -guard_ring.CLEARANCE + 5,
                               5000 + guard_ring.CLEARANCE - 5, 3000 + guard_ring.CLEARANCE - 5))
    assert (tap & inner).is_empty()
    assert shapes(design, "metal1").count() == 1


def test_p_ring_contacts_stop_short_of_the_corners():
    design = Design(name="ring", libname="javor")
    (x0, y0), (x1, y1) = guard_ring.p_ring(design, [[0, 0], [4000, 4000]])
    corner = kdb.Region(kdb.Box(x0, y0, x0 + guard_ring.CONTACT_INSET, y0 + guard_ring.CONTACT_INSET))
    assert (shapes(design, "psc") & corner).is_empty()
    assert (shapes(design, "viali") & corner).is_empty()
    assert not (shapes(design, "psc")).is_empty()


def test_p_ring_label_is_on_metal_clear_of_contacts():
    design = Design(name="ring", libname="javor")
    guard_ring.p_ring(design, [[0, 0], [4000, 4000]], net="vss")
    pins = [item for item in design.elements.values() if isinstance(item, Pin)]
    assert [pin.netname for pin in pins] == ["vss"]
    (px0, py0), (px1, py1) = pins[0].xy
    label = kdb.Region(kdb.Box(int(px0), int(py0), int(px1), int(py1)))
    assert (shapes(design, "viali") & label).is_empty()
    assert (label - shapes(design, "metal1")).is_empty()


def test_n_ring_sits_in_a_well_that_covers_it():
    design = Design(name="ring", libname="javor")
    guard_ring.n_ring(design, [[0, 0], [4000, 4000]], net="vdd")
    well = shapes(design, "nwell")
    tap = shapes(design, "nsubdiff")
    assert (tap - well).is_empty()
    assert well.count() == 1 and well[0].holes() == 0
    assert well.bbox().enlarged(-guard_ring.NWELL_ENCLOSURE) == tap.bbox()
