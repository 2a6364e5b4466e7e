# ==============================================================================
# test_mirror.py    interdigitation and the mirror and pair primitives
# ==============================================================================

import klayout.db as kdb
import pytest

from avel import tech
from avel.primitives.fet import fet
from avel.primitives.mirror import interdigitate, mirror
from avel.primitives.pair import pair, patterns


def devices_on(spice, net):
    return sum(line.startswith("X") and net in line.split()[1:4] for line in spice.splitlines())


def centroid(order, device):
    places = [index for index, unit in enumerate(order) if unit == device]
    return sum(places) / len(places)


# ---- interdigitation -----------------------------------------------------------

@pytest.mark.parametrize("counts", [[1, 4], [4, 1], [2, 4], [4, 2], [1, 8], [3, 2], [2, 2, 4], [4, 2, 2], [1]])
def test_every_device_shares_the_row_centre(counts):
    order = interdigitate(counts)
    assert [order.count(device) for device in range(len(counts))] == counts
    for device in range(len(counts)):
        assert centroid(order, device) == pytest.approx((len(order) - 1) / 2)


def test_reference_of_one_unit_sits_in_the_middle():
    assert interdigitate([1, 4]) == [1, 1, 0, 1, 1]


@pytest.mark.parametrize("counts", [[1, 1], [1, 3], [3, 1, 2]])
def test_two_odd_counts_are_refused(counts):
    with pytest.raises(tech.KitError, match="odd"):
        interdigitate(counts)


@pytest.mark.parametrize("counts", [[], [0, 4], [-1, 2], [1.0, 4], [True, 4]])
def test_bad_unit_counts_are_refused(counts):
    with pytest.raises(tech.KitError, match="unit counts"):
        interdigitate(counts)


# ---- mirror --------------------------------------------------------------------

def test_mirror_row_holds_the_drawn_ratio():
    result = mirror("m", "nfet_01v8", 2.0, 1.0, ratios=(1, 4))
    assert result.ports == ["DREF", "DOUT", "G", "S", "B"]
    assert result.drain_nets == ["DOUT", "DOUT", "DREF", "DOUT", "DOUT"]
    assert devices_on(result.spice, "DREF") == 2
    assert devices_on(result.spice, "DOUT") == 8
    gates = result.drawing.region("poly") & result.drawing.region("diff")
    assert gates.count() == 12


def test_each_drain_reaches_only_its_own_track():
    result = mirror("m", "nfet_01v8", 2.0, 1.0, ratios=(1, 4))
    vias = result.drawing.region("via2")
    for net, count in (("DREF", 1), ("DOUT", 4)):
        metal, box = result.drawing.ports[net]
        assert metal == "met3"
        track = kdb.Region(kdb.Box(*(round(value / tech.DBU) for value in box)))
        assert vias.interacting(track).count() == count


def test_mirror_refuses_drains_that_do_not_match_the_ratios():
    with pytest.raises(tech.KitError, match="drains"):
        mirror("m", "nfet_01v8", 2.0, 1.0, ratios=(1, 4), drains=("DREF",))
    with pytest.raises(tech.KitError, match="drains"):
        mirror("m", "nfet_01v8", 2.0, 1.0, ratios=(1, 4), drains=("D", "D"))


# ---- several nets in one row -----------------------------------------------------

def test_net_lists_must_match_the_fingers():
    with pytest.raises(tech.KitError, match="gate nets"):
        fet("x", "nfet_01v8", 1.0, 0.5, nf=4, gate_nets=["G"] * 3)
    with pytest.raises(tech.KitError, match="drain nets"):
        fet("x", "nfet_01v8", 1.0, 0.5, nf=4, drain_nets=["D"] * 3)


def test_one_net_on_two_kinds_of_terminal_is_refused():
    with pytest.raises(tech.KitError, match="two kinds"):
        fet("x", "nfet_01v8", 1.0, 0.5, nf=2, gate_nets=["G", "G"], drain_nets=["G"])
    with pytest.raises(tech.KitError, match="two kinds"):
        fet("x", "nfet_01v8", 1.0, 0.5, nf=2, drain_nets=["S"])


def test_gate_run_too_short_for_its_contact_is_refused():
    with pytest.raises(tech.KitError, match="too narrow"):
        fet("x", "nfet_01v8", 1.0, 0.15, nf=2, gate_nets=["GA", "GB"])
    fet("x", "nfet_01v8", 1.0, 0.35, nf=2, gate_nets=["GA", "GB"])


def test_ports_must_name_every_net():
    with pytest.raises(tech.KitError, match="ports"):
        fet("x", "nfet_01v8", 1.0, 0.5, nf=2, ports=["D", "G", "S"])


# ---- pair ----------------------------------------------------------------------

@pytest.mark.parametrize("units", [1, 2, 3])
def test_rows_cross_over_with_a_common_centroid(units):
    lower, upper = patterns(units)
    assert lower.count("A") == lower.count("B") == units
    assert all(a != b for a, b in zip(lower, upper))
    for side in "AB":
        places = [(index, 0) for index, unit in enumerate(lower) if unit == side]
        places += [(index, 1) for index, unit in enumerate(upper) if unit == side]
        assert sum(x for x, _ in places) / len(places) == pytest.approx((len(lower) - 1) / 2)
        assert sum(y for _, y in places) / len(places) == pytest.approx(0.5)


def test_pair_has_eight_fingers_a_side_and_four_dummies():
    result = pair("p", "nfet_01v8_lvt", 1.0, 0.5, fingers=8)
    for side in "12":
        assert devices_on(result.spice, "G" + side) == 8
        assert devices_on(result.spice, "D" + side) == 8
    assert sum("DUMMY" in line for line in result.spice.splitlines()) == 4
    for line in result.spice.splitlines():
        words = line.split()
        if line.startswith("X") and words[2] != "B":
            assert "D" + words[2][1] in (words[1], words[3])
    gates = result.drawing.region("poly") & result.drawing.region("diff")
    assert gates.count() == 20


def test_pair_claims_its_ring_apart_from_the_ring():
    result = pair("p", "nfet_01v8_lvt", 1.0, 0.5, fingers=8)
    marker = result.drawing.region("mark_ring")
    tap = result.drawing.region("tap")
    assert marker.count() == 1
    ring = [polygon for polygon in tap.each() if polygon.holes() == 1]
    assert len(ring) == 1 and ring[0].bbox() == marker.bbox()


@pytest.mark.parametrize("fingers", [0, 2, 6, 10, True, 8.0])
def test_pair_refuses_fingers_that_do_not_split_over_two_rows(fingers):
    with pytest.raises(tech.KitError, match="multiple of 4"):
        pair("p", "nfet_01v8_lvt", 1.0, 0.5, fingers=fingers)
