# ==============================================================================
# test_fet.py    refusals and geometry of the fet primitive
# ==============================================================================

import klayout.db as kdb
import pytest

from avel import tech
from avel.primitives.fet import check_size, fet


# ---- refusals ----------------------------------------------------------------

@pytest.mark.parametrize("device", sorted(tech.DEVICES))
def test_smallest_size_is_accepted(device):
    limits = tech.DEVICES[device]
    check_size(device, limits["w_min"], limits["l_min"], 1)


@pytest.mark.parametrize("device", sorted(tech.DEVICES))
def test_width_just_under_minimum_is_refused(device):
    limits = tech.DEVICES[device]
    with pytest.raises(tech.KitError, match="W per finger"):
        check_size(device, round(limits["w_min"] - 0.005, 3), limits["l_min"], 1)


@pytest.mark.parametrize("device", sorted(tech.DEVICES))
def test_length_just_under_minimum_is_refused(device):
    limits = tech.DEVICES[device]
    with pytest.raises(tech.KitError, match="L "):
        check_size(device, limits["w_min"], round(limits["l_min"] - 0.005, 3), 1)


def test_lvt_pmos_keeps_its_longer_minimum():
    with pytest.raises(tech.KitError, match="0.35"):
        check_size("pfet_01v8_lvt", 1.0, 0.15, 1)
    check_size("pfet_01v8", 1.0, 0.15, 1)


def test_lvt_nmos_has_no_bin_under_042():
    with pytest.raises(tech.KitError):
        check_size("nfet_01v8_lvt", 0.36, 0.15, 1)


def test_other_kit_is_refused():
    with pytest.raises(tech.KitError, match="nokit"):
        fet("x", "nfet_01v8", 1.0, 0.15, kit="nokit")


def test_unknown_device_is_refused():
    with pytest.raises(tech.KitError, match="nfet_01v8_bogus"):
        check_size("nfet_01v8_bogus", 1.0, 0.15, 1)


@pytest.mark.parametrize("nf", [0, -1, 1.5, True, "2"])
def test_bad_finger_count_is_refused(nf):
    with pytest.raises(tech.KitError, match="finger count"):
        check_size("nfet_01v8", 1.0, 0.15, nf)


def test_off_grid_size_is_refused():
    with pytest.raises(tech.KitError, match="grid"):
        check_size("nfet_01v8", 1.002, 0.15, 1)


def test_oversize_is_refused():
    with pytest.raises(tech.KitError, match="largest bin"):
        check_size("nfet_01v8", 100.005, 0.15, 1)


# ---- geometry ----------------------------------------------------------------

@pytest.mark.parametrize("nf", [1, 2, 3, 8])
def test_finger_count_and_gate_area(nf):
    result = fet("x", "nfet_01v8", 1.0, 0.5, nf=nf)
    gates = result.drawing.region("poly") & result.drawing.region("diff")
    assert gates.count() == nf
    assert gates.area() * tech.DBU ** 2 == pytest.approx(nf * 1.0 * 0.5)


def test_dummies_are_two_more_gates_on_their_own_islands():
    plain = fet("x", "pfet_01v8", 2.0, 0.5, nf=4)
    padded = fet("y", "pfet_01v8", 2.0, 0.5, nf=4, dummies=True)
    assert (padded.drawing.region("poly") & padded.drawing.region("diff")).count() == 6
    assert plain.drawing.region("diff").count() == 1
    assert padded.drawing.region("diff").count() == 3
    assert padded.drawing.region("mark_dummy").count() == 2
    assert plain.drawing.region("mark_dummy").count() == 0


def test_columns_alternate_source_and_drain():
    result = fet("x", "nfet_01v8", 1.0, 0.15, nf=3)
    assert len(result.columns) == 4
    lines = result.spice.splitlines()[1:-1]
    assert lines[0].split()[1:4] == ["D", "G", "S"]
    assert lines[1].split()[1:4] == ["S", "G", "D"]


def test_tap_strip_has_the_opposite_implant():
    nmos = fet("x", "nfet_01v8", 1.0, 0.15, nf=2)
    pmos = fet("y", "pfet_01v8", 1.0, 0.15, nf=2)
    assert (nmos.drawing.region("tap") - nmos.drawing.region("psdm")).is_empty()
    assert (nmos.drawing.region("diff") - nmos.drawing.region("nsdm")).is_empty()
    assert (pmos.drawing.region("tap") - pmos.drawing.region("nsdm")).is_empty()
    assert (pmos.drawing.region("diff") - pmos.drawing.region("psdm")).is_empty()
    assert (pmos.drawing.region("tap") + pmos.drawing.region("diff") - pmos.drawing.region("nwell")).is_empty()
    assert nmos.drawing.region("nwell").is_empty()


def test_lvt_devices_carry_lvtn_over_every_gate():
    for device in ("nfet_01v8_lvt", "pfet_01v8_lvt"):
        result = fet("x", device, 1.0, 0.5, nf=2, dummies=True)
        gates = result.drawing.region("poly") & result.drawing.region("diff")
        assert (gates - result.drawing.region("lvtn")).is_empty()
    assert fet("y", "nfet_01v8", 1.0, 0.5).drawing.region("lvtn").is_empty()


def test_every_port_is_labelled_on_metal():
    result = fet("x", "nfet_01v8", 1.0, 0.15, nf=2)
    assert set(result.drawing.ports) == {"D", "G", "S", "B"}
    for name, (metal, box) in result.drawing.ports.items():
        metal_region = result.drawing.region(metal)
        centre = kdb.Point(round((box[0] + box[2]) / 2 / tech.DBU), round((box[1] + box[3]) / 2 / tech.DBU))
        assert metal_region.interacting(kdb.Region(kdb.Box(centre, centre).enlarged(1))).count() == 1, name


def test_rail_of_one_contact_meets_the_met1_area():
    drawn = fet("one", "nfet_01v8", 0.42, 0.15, nf=1)
    _, (x0, y0, x1, y1) = drawn.drawing.ports["B"]
    assert (x1 - x0) * (y1 - y0) >= tech.RULES["met1_area"] - 1e-9
