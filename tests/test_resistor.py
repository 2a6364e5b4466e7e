# ==============================================================================
# test_resistor.py    refusals, geometry and netlist of the resistor primitive
# ==============================================================================

from pathlib import Path

import klayout.db as kdb
import pytest

from avel import tech
from avel.cells import avel_res_ladder
from avel.primitives.resistor import (DEVICES, HEAD, NPC_ENCL, PSDM_ENCL, SLOT_LENGTH, SLOT_SPACE, SLOT_WIDTH,
                           TAP_SPACE, URPM_ENCL, check_size, resistor)
from avel.views.symbol import read_ports

ROOT = Path(__file__).resolve().parent.parent
DEVICE = "res_xhigh_po_0p35"
W = DEVICES[DEVICE]["w"]
L_MIN = DEVICES[DEVICE]["l_min"]
R_LICON = tech.RULES["licon"]


def um(box):
    return tuple(round(value * tech.DBU, 3) for value in (box.left, box.bottom, box.right, box.top))


def boxes(result, name):
    return sorted(um(polygon.bbox()) for polygon in result.drawing.region(name).each())


def device_lines(text):
    return sorted(line.split(None, 1)[1] for line in text.splitlines() if line.upper().startswith("X"))


@pytest.fixture(scope="module")
def ladder():
    return avel_res_ladder()


# ---- refusals ----------------------------------------------------------------

def test_shortest_body_is_accepted():
    check_size(DEVICE, L_MIN, 1)


def test_body_just_under_minimum_is_refused():
    with pytest.raises(tech.KitError, match="minimum"):
        check_size(DEVICE, round(L_MIN - 0.005, 3), 1)


def test_overlong_body_is_refused():
    check_size(DEVICE, 100.0, 1)
    with pytest.raises(tech.KitError, match="longest"):
        check_size(DEVICE, 100.005, 1)


def test_off_grid_body_is_refused():
    with pytest.raises(tech.KitError, match="grid"):
        check_size(DEVICE, 1.002, 1)


@pytest.mark.parametrize("segments", [0, -1, 1.5, True, "2"])
def test_bad_segment_count_is_refused(segments):
    with pytest.raises(tech.KitError, match="segment count"):
        check_size(DEVICE, 1.0, segments)


def test_unknown_device_is_refused():
    with pytest.raises(tech.KitError, match="res_xhigh_po_0p69"):
        resistor("x", 2, 1.0, device="res_xhigh_po_0p69")


def test_other_kit_is_refused():
    with pytest.raises(tech.KitError, match="nokit"):
        resistor("x", 2, 1.0, kit="nokit")


def test_body_net_named_like_a_tap_is_refused():
    with pytest.raises(tech.KitError, match="T1"):
        resistor("x", 2, 1.0, body="T1")


# ---- segments, pitch and length ------------------------------------------------

def test_ladder_has_32_segments_and_two_dummies(ladder):
    assert ladder.segments == 32
    assert len(ladder.bodies) == 32
    assert len(ladder.dummy_bodies) == 2
    assert ladder.drawing.region("poly_rs").count() == 34
    assert ladder.drawing.region("poly").count() == 34


def test_every_body_has_the_drawn_width_and_length(ladder):
    for x0, y0, x1, y1 in boxes(ladder, "poly_rs"):
        assert x1 - x0 == pytest.approx(W)
        assert y1 - y0 == pytest.approx(0.875)
    assert ladder.l == 0.875


def test_bars_stand_at_one_pitch(ladder):
    lefts = [box[0] for box in boxes(ladder, "poly_rs")]
    steps = {round(second - first, 3) for first, second in zip(lefts, lefts[1:])}
    assert steps == {ladder.pitch}
    assert ladder.pitch == pytest.approx(SLOT_WIDTH + SLOT_SPACE)


def test_heads_carry_one_slot_each_flush_with_the_body(ladder):
    slots = [slot for slot in boxes(ladder, "licon") if slot[3] - slot[1] > R_LICON]
    bodies = boxes(ladder, "poly_rs")
    for x0, y0, x1, y1 in bodies:
        centre = (x0 + x1) / 2
        mine = [slot for slot in slots if slot[0] < centre < slot[2]]
        assert len(mine) == 2
        below, above = sorted(mine, key=lambda slot: slot[1])
        for slot in (below, above):
            assert slot[2] - slot[0] == pytest.approx(SLOT_WIDTH)
            assert slot[3] - slot[1] == pytest.approx(SLOT_LENGTH)
        assert below[3] == pytest.approx(y0) and above[1] == pytest.approx(y1)


def test_slots_of_neighbours_keep_their_spacing(ladder):
    slots = [slot for slot in boxes(ladder, "licon") if slot[3] - slot[1] > R_LICON]
    lows = sorted(slot for slot in slots if slot[3] <= 0)
    gaps = [round(second[0] - first[2], 3) for first, second in zip(lows, lows[1:])]
    assert min(gaps) >= SLOT_SPACE


def test_implants_enclose_every_bar(ladder):
    poly = ladder.drawing.region("poly")
    for layer, grow in (("urpm", URPM_ENCL), ("npc", NPC_ENCL), ("psdm", PSDM_ENCL)):
        reach = round(grow / tech.DBU)
        assert (poly.sized(reach) - ladder.drawing.region(layer)).is_empty(), layer


def test_tap_keeps_the_resistor_spacing(ladder):
    gap = ladder.drawing.region("poly").separation_check(ladder.drawing.region("tap"), round(TAP_SPACE / tech.DBU))
    assert gap.count() == 0
    closer = ladder.drawing.region("poly").separation_check(ladder.drawing.region("tap"), round((TAP_SPACE + 0.005) / tech.DBU))
    assert closer.count() > 0
    assert (ladder.drawing.region("tap") - ladder.drawing.region("psdm")).is_empty()


# ---- nets ----------------------------------------------------------------------

def head_nets(result):
    """{(bar index, 'bottom' or 'top'): port} from the met1 pads over the slots."""
    pads = {name: kdb.Region(kdb.Box(*(round(v / tech.DBU) for v in box)))
            for name, (metal, box) in result.drawing.ports.items()}
    slots = [slot for slot in result.drawing.region("licon").each() if slot.bbox().height() * tech.DBU > R_LICON]
    lefts = sorted({round(left, 3) for left, *_ in result.bodies + result.dummy_bodies})
    found = {}
    for slot in slots:
        box = um(slot.bbox())
        bar = lefts.index(round(box[0] - (W - SLOT_WIDTH) / 2, 3))
        end = "bottom" if box[3] <= 0 else "top"
        owners = [name for name, pad in pads.items() if not pad.interacting(kdb.Region(slot)).is_empty()]
        found[(bar, end)] = owners
    return found


def test_segments_are_joined_at_alternate_ends(ladder):
    found = head_nets(ladder)
    for index in range(32):
        bar = index + 1
        lower, upper = (index, index + 1) if index % 2 == 0 else (index + 1, index)
        assert found[(bar, "bottom")] == [f"T{lower}"]
        assert found[(bar, "top")] == [f"T{upper}"]


def test_dummy_heads_reach_the_tap_on_li(ladder):
    li = ladder.drawing.region("li")
    tap = ladder.drawing.region("tap")
    slots = ladder.drawing.region("licon").with_bbox_height(round(SLOT_LENGTH / tech.DBU), None)
    for x0, y0, x1, y1 in ladder.dummy_bodies:
        bar = kdb.Region(kdb.Box(*(round(v / tech.DBU) for v in (x0, y0 - HEAD, x1, y1 + HEAD))))
        heads = slots & bar
        assert heads.count() == 2
        piece = li.interacting(heads)
        assert piece.count() == 1
        assert not piece.interacting(tap).is_empty()


def test_dummies_are_claimed_on_their_bodies(ladder):
    assert boxes(ladder, "mark_dummy") == sorted(ladder.dummy_bodies)
    assert sorted(text.string for text in ladder.drawing.texts("mark_dummy")) == ["dummy B", "dummy B"]
    row = boxes(ladder, "mark_row")
    assert row == [(ladder.bodies[0][0], 0.0, ladder.bodies[-1][2], 0.875)]
    assert [text.string for text in ladder.drawing.texts("mark_row")] == ["row B"]


def test_without_dummies_there_is_no_claim():
    plain = resistor("x", 4, 1.0, dummies=False)
    assert plain.drawing.region("poly_rs").count() == 4
    assert plain.drawing.region("mark_dummy").is_empty() and plain.drawing.region("mark_row").is_empty()
    assert "DUMMY" not in plain.spice


def test_single_segment_runs_bottom_to_top():
    single = resistor("x", 1, L_MIN, dummies=False)
    found = head_nets(single)
    assert found[(0, "bottom")] == ["T0"] and found[(0, "top")] == ["T1"]


# ---- ports and netlist -----------------------------------------------------------

def test_every_port_is_labelled_on_metal(ladder):
    expected = [f"T{index}" for index in range(33)] + ["B"]
    assert ladder.ports == expected
    labels = sorted(text.string for text in ladder.drawing.texts("met1_label"))
    assert labels == sorted(expected)
    assert len(boxes(ladder, "met1_pin")) == 34


def test_unlabelled_drawing_keeps_its_ports():
    quiet = resistor("x", 2, 1.0, labels=False)
    assert quiet.drawing.texts("met1_label") == []
    assert list(quiet.drawing.ports) == ["T0", "T1", "T2", "B"]


def test_netlist_text(ladder):
    lines = ladder.spice.splitlines()
    assert lines[0] == ".subckt avel_res_ladder " + " ".join(ladder.ports)
    assert lines[1] == "XR1 T0 T1 B sky130_fd_pr__res_xhigh_po_0p35 L=0.875"
    assert lines[32] == "XR32 T31 T32 B sky130_fd_pr__res_xhigh_po_0p35 L=0.875"
    assert lines[33:35] == [f"XRDUMMY{index} B B B sky130_fd_pr__res_xhigh_po_0p35 L=0.875" for index in (1, 2)]
    assert lines[-1] == ".ends avel_res_ladder"


def test_schematic_matches_what_was_drawn(ladder):
    path = ROOT / "cells" / "avel_res_ladder.spice"
    assert read_ports(path, "avel_res_ladder") == ladder.ports
    assert device_lines(path.read_text()) == device_lines(ladder.spice)


def test_device_reader_sees_a_changed_length(ladder):
    assert device_lines(ladder.spice) != device_lines(ladder.spice.replace("L=0.875", "L=0.88", 1))


def test_lone_bar_keeps_the_least_urpm_width_and_a_contacted_tap():
    single = resistor("x", 1, L_MIN, dummies=False)
    urpm = single.drawing.region("urpm")
    assert urpm.count() == 1
    assert min(urpm.bbox().width(), urpm.bbox().height()) * tech.DBU >= tech.RULES["urpm_width"] - 1e-9
    tap = single.drawing.region("tap")
    assert single.drawing.region("licon").interacting(tap).count() == 1
    _, rail = single.drawing.ports["B"]
    assert (rail[2] - rail[0]) * (rail[3] - rail[1]) >= tech.RULES["met1_area"]
