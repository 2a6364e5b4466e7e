# ==============================================================================
# test_bootstrap.py    bootstrapped switch primitive and its cell
# ==============================================================================

from pathlib import Path

import klayout.db as kdb
import pytest

from avel import tech
from avel.primitives.bootstrap import (BAND, DNWELL_ENCL_HOLE, NWELL_ENCL_DNWELL, PORTS, Part, bootstrap, on_grid)
from avel.views.lef import abstract
from netlist import devices

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "cells" / "avel_bootstrap.spice"

# a small switch with substrate, pocket and CT-well devices
PARTS = [
    Part("MS", "nfet_01v8_lvt", 1.0, 0.15, 2, "VOUT", "G", "VIN", "VSS"),
    Part("MB", "nfet_01v8", 0.5, 0.15, 1, "CB", "G", "VIN", "VSS"),
    Part("MCB", "nfet_01v8", 0.5, 0.15, 1, "CB", "CKB", "VSS", "VSS"),
    Part("MX", "nfet_01v8", 0.5, 0.15, 1, "X", "CK", "CB", "VSS"),
    Part("MD3", "nfet_01v8", 0.5, 0.15, 1, "N2", "CKB", "VSS", "VSS"),
    Part("MD1", "nfet_01v8_lvt", 0.5, 0.15, 1, "G", "CT", "N1", "N1"),
    Part("MD2", "nfet_01v8", 0.5, 0.15, 1, "N1", "VDD", "N2", "N2"),
    Part("MCT", "pfet_01v8", 0.5, 0.15, 1, "CT", "G", "VDD", "CT"),
    Part("MTOP", "pfet_01v8", 0.5, 0.15, 1, "G", "X", "CT", "CT"),
]


def labels(drawing):
    return sorted(text.string for metal in tech.METALS for text in drawing.texts(metal + "_label", nested=False))


def um(box):
    return kdb.Region(kdb.Box(*(round(value / tech.DBU) for value in box)))


MIM = "sky130_fd_pr__cap_mim_m3_1"


@pytest.fixture(scope="module")
def switch():
    return bootstrap("b", PARTS, units=2, hold=1)


# ---- primitive -------------------------------------------------------------------

def test_ports_are_labelled_once_in_the_top_cell(switch):
    assert switch.ports == PORTS
    assert sorted(switch.drawing.ports) == sorted(PORTS)
    assert labels(switch.drawing) == sorted(PORTS)


def test_every_finger_is_drawn_and_listed(switch):
    gates = switch.drawing.region("poly") & switch.drawing.region("diff")
    assert gates.count() == sum(part.nf for part in PARTS)
    expected = [(("CT", "CB"), MIM, 5.0, 5.0)] * 2 + [(("CB", "VSS"), MIM, 5.0, 5.0)]
    for part in PARTS:
        model = tech.model_name(part.device)
        pair = tuple(sorted((part.drain, part.source)))
        expected += [(pair, part.gate, part.body, model, part.w, part.l)] * part.nf
    assert devices(switch.spice) == sorted(expected)


def test_ports_and_inner_nets_are_not_shorted(switch, tmp_path):
    switch.drawing.close()
    path = tmp_path / "b.gds"
    switch.drawing.write(path)
    text = abstract(path, "b", ports=PORTS)
    assert [line.split()[1] for line in text.splitlines() if line.strip().startswith("PIN ")] == PORTS


def test_each_pocket_holds_one_device_inside_the_deep_well(switch):
    dnwell = switch.drawing.region("dnwell")
    well = switch.drawing.region("nwell")
    assert dnwell.count() == 1
    holes = (dnwell - well).merged()
    assert holes.count() == 2
    for name in ("MD1", "MD2"):
        device = switch.parts[name]
        diff = device.drawing.region("diff")
        assert not diff.is_empty()
    diffusion = switch.drawing.region("diff")
    assert (diffusion & holes).merged().count() == 2
    # enclosure of every hole by the deep well, and of the deep well by the n-well
    margin = round(DNWELL_ENCL_HOLE / tech.DBU)
    assert (holes.sized(margin) - dnwell).is_empty()
    outside = round(NWELL_ENCL_DNWELL / tech.DBU)
    assert (dnwell.sized(outside) - dnwell - well).is_empty()
    assert BAND == pytest.approx(DNWELL_ENCL_HOLE + NWELL_ENCL_DNWELL)


def test_substrate_devices_stay_out_of_every_well(switch):
    well = switch.drawing.region("nwell") + switch.drawing.region("dnwell")
    for name in ("MS", "MB", "MCB", "MX", "MD3"):
        device = switch.parts[name]
        assert device.drawing.bbox(["diff"]).width() > 0
    n_diffusion = switch.drawing.region("diff") & switch.drawing.region("nsdm")
    inside = n_diffusion & well
    assert inside.merged().count() == 2


def test_ct_well_is_one_piece_with_the_ring(switch):
    well = switch.drawing.region("nwell")
    assert well.count() == 1


def test_pmos_on_another_net_keeps_its_own_well():
    parts = PARTS + [Part("MP", "pfet_01v8", 0.5, 0.15, 1, "X", "CK", "VDD", "VDD")]
    result = bootstrap("b", parts)
    wells = result.drawing.region("nwell")
    assert wells.count() == 2
    ring_well, other = sorted(wells.each(), key=lambda polygon: polygon.bbox().left)
    dnwell = result.drawing.region("dnwell").bbox()
    assert other.bbox().left - dnwell.right >= round(4.5 / tech.DBU)
    assert other.bbox().left - ring_well.bbox().right >= round(tech.RULES["nwell_space"] / tech.DBU)


def test_switch_without_pockets_draws_no_deep_well():
    parts = [part for part in PARTS if part.name not in ("MD1", "MD2")]
    parts.append(Part("MD", "nfet_01v8", 0.5, 0.15, 1, "G", "VDD", "N2", "VSS"))
    result = bootstrap("b", parts)
    assert result.drawing.region("dnwell").is_empty()


def test_capacitor_columns_are_drawn_and_listed():
    result = bootstrap("b", PARTS, units=6, hold=2, rows=3)
    mims = [line for line in devices(result.spice) if line[1] == MIM]
    assert mims == sorted([(("CT", "CB"), MIM, 5.0, 5.0)] * 6 + [(("CB", "VSS"), MIM, 5.0, 5.0)] * 2)
    capm = result.drawing.region("capm")
    assert capm.count() == 8
    columns = {polygon.bbox().left for polygon in capm.each()}
    assert len(columns) == 3


def test_without_a_hold_capacitor_no_ground_line_is_drawn():
    with_hold = bootstrap("b", PARTS, units=2, hold=1)
    without = bootstrap("b", PARTS, units=2)
    assert without.drawing.region("capm").count() == 2
    assert without.drawing.bbox(["met1"]).bottom > with_hold.drawing.bbox(["met1"]).bottom


def test_capacitor_keeps_the_bottom_plate_space_from_every_track(switch):
    plates = switch.drawing.region("capm").sized(round(0.14 / tech.DBU))
    metal = switch.drawing.region("met3")
    tracks = kdb.Region()
    for box in switch.tracks.values():
        tracks += um(box)
    assert not tracks.is_empty()
    reach = round(1.2 / tech.DBU)
    assert (tracks & plates.sized(reach)).is_empty()
    assert not (metal & plates).is_empty()


@pytest.mark.parametrize("units, hold, rows, words", [
    (3, 0, 2, "do not fill"),
    (2, 0, 1, "at least 2"),
    (0, 1, 2, "hold capacitor needs"),
    (-2, 0, 2, "whole number"),
    (2, 1.0, 2, "whole number"),
])
def test_bad_capacitor_requests_are_refused(units, hold, rows, words):
    with pytest.raises(tech.KitError, match=words):
        bootstrap("b", PARTS, units=units, hold=hold, rows=rows)


def test_capacitor_nets_need_devices_too():
    parts = [part for part in PARTS if "CB" not in (part.drain, part.source)]
    parts.append(Part("MK", "nfet_01v8", 0.5, 0.15, 1, "X", "CK", "VIN", "VSS"))
    with pytest.raises(tech.KitError, match="CB reaches only one"):
        bootstrap("b", parts, units=2)


@pytest.mark.parametrize("low, high", [(0.0, 1.0), (0.0, 1.005), (0.12, 3.415), (0.125, 3.4)])
def test_contact_runs_centre_on_the_grid(low, high):
    low, high = on_grid(low, high, 0.17, 0.19)
    size, pitch = 0.17, 0.36
    count = int((high - low - size) / pitch + 1e-9) + 1
    first = low + (high - low - (count - 1) * pitch - size) / 2 + size / 2
    assert abs(first / tech.GRID - round(first / tech.GRID)) < 1e-6


# ---- refusals ------------------------------------------------------------------------

def test_other_kit_is_refused():
    with pytest.raises(tech.KitError, match="nokit"):
        bootstrap("b", PARTS, kit="nokit")


def test_bad_sizes_are_refused():
    small = [Part("MS", "nfet_01v8_lvt", 0.415, 0.15, 2, "VOUT", "G", "VIN", "VSS")] + PARTS[1:]
    with pytest.raises(tech.KitError, match="W per finger"):
        bootstrap("b", small)
    short = PARTS[:-1] + [Part("MTOP", "pfet_01v8_lvt", 0.5, 0.15, 1, "G", "X", "CT", "CT")]
    with pytest.raises(tech.KitError, match="L "):
        bootstrap("b", short)
    none = [Part("MS", "nfet_01v8_lvt", 1.0, 0.15, 0, "VOUT", "G", "VIN", "VSS")] + PARTS[1:]
    with pytest.raises(tech.KitError, match="finger count"):
        bootstrap("b", none)


@pytest.mark.parametrize("parts, words", [
    ([], "no devices"),
    (PARTS + [PARTS[0]], "more than once"),
    (PARTS + [Part("MP", "pfet_01v8", 0.5, 0.15, 1, "X", "CK", "VDD", "VSS")], "substrate"),
    (PARTS + [Part("MZ", "nfet_01v8", 0.5, 0.15, 1, "X", "CK", "X", "VSS")], "both on"),
    (PARTS + [Part("MQ", "nfet_01v8_bogus", 0.5, 0.15, 1, "X", "CK", "CB", "VSS")], "bogus"),
    ([part for part in PARTS if part.name != "MX"], "port CK"),
    (PARTS + [Part("MF", "nfet_01v8", 0.5, 0.15, 1, "X", "FLOAT", "CB", "VSS")], "FLOAT reaches only one"),
])
def test_bad_part_lists_are_refused(parts, words):
    with pytest.raises(tech.KitError, match=words):
        bootstrap("b", parts)
