# ==============================================================================
# test_capunits.py    placement, drawing and netlist of the MIM array
# ==============================================================================

import klayout.db as kdb
import pytest

import avel.primitives.capunits as capunits_module
from avel import tech
from avel.primitives.capunits import TRACK_REACH, capunits, placement, smallest_pitch

MIM = "sky130_fd_pr__cap_mim_m3_1"
DAC = {"TA": [f"A{index}" for index in range(1, 9)], "TB": [f"B{index}" for index in range(1, 9)]}


def dac(**options):
    return capunits("dac", DAC, 4, 4, **options)


def box(values):
    return kdb.Box(*(round(value / tech.DBU) for value in values))


def centroid(grid, group):
    places = [(row, column) for row, line in enumerate(grid) for column, value in enumerate(line) if value == group]
    return (sum(row for row, _ in places) / len(places), sum(column for _, column in places) / len(places))


def devices(spice):
    return [line.split()[1:] for line in spice.splitlines() if line.startswith("X")]


# ---- placement -----------------------------------------------------------------

@pytest.mark.parametrize("counts, rows, columns", [
    ([8, 8], 4, 4),
    ([2, 2, 2, 4], 2, 5),
    ([2, 2, 2, 4], 5, 2),
    ([4, 12], 4, 4),
    ([12, 4], 4, 4),
    ([2, 6], 2, 4),
    ([6, 2], 2, 4),
    ([1, 8], 3, 3),
    ([8, 1], 3, 3),
    ([3, 3, 3], 3, 3),
    ([1, 3, 5], 3, 3),
    ([5, 3, 1], 3, 3),
])
def test_every_group_has_its_centroid_at_the_centre(counts, rows, columns):
    grid = placement(counts, rows, columns)
    assert len(grid) == rows and all(len(line) == columns for line in grid)
    for group, count in enumerate(counts):
        assert sum(line.count(group) for line in grid) == count
        assert centroid(grid, group) == pytest.approx(((rows - 1) / 2, (columns - 1) / 2))


def test_equal_halves_take_whole_columns():
    assert placement([8, 8], 4, 4) == [[0, 1, 1, 0]] * 4


@pytest.mark.parametrize("counts, rows, columns, says", [
    ([3, 5], 2, 4, "even side"),
    ([5, 3], 2, 4, "even side"),
    ([1, 1, 7], 3, 3, "no common centroid"),
    ([7, 1, 1], 3, 3, "no common centroid"),
    ([8, 7], 4, 4, "add up to 15"),
    ([8, 9], 4, 4, "add up to 17"),
])
def test_counts_that_cannot_share_the_centre_are_refused(counts, rows, columns, says):
    with pytest.raises(tech.KitError, match=says):
        placement(counts, rows, columns)


def test_a_search_cut_short_fails_rather_than_guesses():
    with pytest.raises(tech.KitError, match="none is proven absent"):
        placement([3, 3, 3], 3, 3, steps=2)


def test_a_search_too_large_to_run_fails():
    with pytest.raises(tech.KitError, match="not run"):
        placement([3, 3, 435], 21, 21)


@pytest.mark.parametrize("counts", [[], [0, 16], [-8, 24], [8.0, 8], [True, 15]])
def test_bad_unit_counts_are_refused(counts):
    with pytest.raises(tech.KitError, match="unit counts"):
        placement(counts, 4, 4)


@pytest.mark.parametrize("rows, columns", [(0, 4), (4, 0), (4.0, 4), (4, True)])
def test_bad_block_is_refused(rows, columns):
    with pytest.raises(tech.KitError, match="block"):
        placement([2, 2], rows, columns)


# ---- drawing -------------------------------------------------------------------

def test_dac_has_sixteen_units_inside_a_ring_of_twenty():
    result = dac()
    capm = result.drawing.region("capm")
    assert capm.count() == 36
    assert len(result.units) == 16 and len(result.dummies) == 20
    drawn = {polygon.bbox() for polygon in capm.each()}
    assert drawn == {box(place) for place in [unit.capm for unit in result.units] + result.dummies}
    for unit in result.units:
        x0, y0, x1, y1 = unit.capm
        assert (x1 - x0, y1 - y0) == (5.0, 5.0)
    assert sorted(unit.bit for unit in result.units) == sorted(DAC["TA"] + DAC["TB"])


def test_every_capm_sits_in_its_own_bottom_plate():
    result = dac()
    plates = result.drawing.region("met3").interacting(result.drawing.region("capm"))
    assert plates.count() == 36
    for plate in plates.each():
        assert result.drawing.region("capm").interacting(kdb.Region(plate)).count() == 1


def test_dummy_markers_cover_each_dummy_capm_and_name_the_net():
    result = dac()
    markers = result.drawing.region("mark_dummy")
    assert sorted(polygon.bbox() for polygon in markers.each()) == sorted(box(dummy) for dummy in result.dummies)
    words = result.drawing.texts("mark_dummy", nested=False)
    assert len(words) == 20 and {text.string for text in words} == {"dummy DUM"}
    for text in words:
        assert any(box(dummy).contains(text.position()) for dummy in result.dummies)


def test_array_marker_spans_the_active_capm():
    result = dac()
    rows = [polygon.bbox() for polygon in result.drawing.region("mark_row").each()]
    active = kdb.Box()
    for unit in result.units:
        active += box(unit.capm)
    assert rows == [active]
    assert [text.string for text in result.drawing.texts("mark_row", nested=False)] == ["array DUM"]


def test_no_ring_draws_no_dummy_and_no_marker():
    result = dac(ring=False)
    assert result.drawing.region("capm").count() == 16
    assert result.dummies == []
    assert result.drawing.region("mark_dummy").is_empty() and result.drawing.region("mark_row").is_empty()
    assert "DUM" not in result.ports


def test_tracks_run_past_the_active_plates_by_the_reach():
    result = dac()
    active = kdb.Region([box(unit.capm) for unit in result.units])
    tracks = result.drawing.region("met4").interacting(result.drawing.region("via3") & active)
    assert tracks.count() == 4
    top = max(unit.capm[3] for unit in result.units) + tech.RULES["met3_encl_capm"]
    bottom = min(unit.capm[1] for unit in result.units) - tech.RULES["met3_encl_capm"]
    for track in tracks.each():
        assert track.bbox().top * tech.DBU >= top + TRACK_REACH - 1e-9
        assert track.bbox().bottom * tech.DBU <= bottom - TRACK_REACH + 1e-9


def shifted(region_, dx, dy, mirror):
    trans = kdb.Trans(0, False, -dx, -dy)
    moved = region_.transformed(trans)
    return moved.transformed(kdb.Trans(kdb.Trans.M90)) if mirror else moved


def test_every_unit_of_a_group_sees_the_same_top_plate_metal():
    result = dac()
    d = result.drawing
    via2 = d.region("via2")
    met2, met3 = d.region("met2"), d.region("met3")
    capm_vias = d.region("via3") & d.region("capm")
    halo = round(TRACK_REACH / tech.DBU)
    for top in DAC:
        members = [unit for unit in result.units if unit.top == top]
        tracks = d.region("met4").interacting(capm_vias.interacting(kdb.Region(
            [box(unit.capm) for unit in members])))
        seen = set()
        for unit in members:
            plate = met3.interacting(kdb.Region(box(unit.capm)))
            route = met2.interacting(via2.interacting(plate))
            bit = plate + route
            near = tracks & bit.sized(halo)
            x0, y0, x1, y1 = box(unit.capm).left, box(unit.capm).bottom, box(unit.capm).right, box(unit.capm).top
            mirror = 2 * unit.column + 1 > 4
            key = (shifted(bit, (x0 + x1) // 2, (y0 + y1) // 2, mirror),
                   shifted(near, (x0 + x1) // 2, (y0 + y1) // 2, mirror))
            seen.add(tuple(tuple(sorted(str(polygon) for polygon in part.each())) for part in key))
        assert len(seen) == 1, top


def test_same_metal_check_sees_a_stub_on_one_track(monkeypatch):
    real = capunits_module.draw_tracks

    def stubbed(d, grid, tops, units, *args):
        # Deliberate test bug: a met4 stub grows out of the track over the first unit of TA.
        places = real(d, grid, tops, units, *args)
        x0, y0, x1, y1 = units[0].capm
        middle = (x0 + x1) / 2
        d.box("met4", middle - 1.5, y0, middle, y0 + 1.0)
        return places

    monkeypatch.setattr(capunits_module, "draw_tracks", stubbed)
    with pytest.raises(AssertionError, match="TA"):
        test_every_unit_of_a_group_sees_the_same_top_plate_metal()


def test_parallel_units_share_one_bit_net():
    result = capunits("boost", {"CT": ["CB"] * 4}, 2, 2, ring=False)
    assert result.ports == ["CT", "CB"]
    layout = result.drawing.layout
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, result.cell, []))
    layers = {name: l2n.make_polygon_layer(layout.layer(*tech.LAYERS[name]), name)
              for name in ("met1", "via", "met2", "via2", "met3")}
    for name in layers.values():
        l2n.connect(name)
    for lower, cut, upper in (("met1", "via", "met2"), ("met2", "via2", "met3")):
        l2n.connect(layers[lower], layers[cut])
        l2n.connect(layers[cut], layers[upper])
    l2n.extract_netlist()
    nets = {l2n.probe_net(layers["met3"], box(unit.capm).center()).cluster_id for unit in result.units}
    assert len(nets) == 1
    assert devices(result.spice) == [["CT", "CB", MIM, "W=5", "L=5"]] * 4


def test_labels_sit_on_the_metal_of_each_port():
    result = dac()
    found = {}
    for metal in ("met2", "met4"):
        for text in result.drawing.texts(metal + "_label", nested=False):
            found[text.string] = metal
            assert not result.drawing.region(metal).interacting(
                kdb.Region(kdb.Box(text.position(), text.position()).enlarged(1, 1))).is_empty()
    assert sorted(found) == sorted(result.ports)
    assert {port: found[port] for port in ("TA", "TB", "DUM")} == {"TA": "met4", "TB": "met4", "DUM": "met4"}
    assert {found[bit] for bit in DAC["TA"] + DAC["TB"]} == {"met2"}


def test_unlabelled_drawing_keeps_its_ports():
    result = dac(labels=False)
    assert all(not result.drawing.texts(metal + "_label", nested=False) for metal in tech.METALS)
    assert list(result.drawing.ports) == result.ports


# ---- ports and netlist ----------------------------------------------------------

def test_ports_are_tops_then_bits_then_dummy_net():
    assert dac().ports == ["TA", "TB", *DAC["TA"], *DAC["TB"], "DUM"]
    assert dac(dummy_net="VSS").ports[-1] == "VSS"


def test_netlist_lists_each_unit_top_plate_first():
    result = dac()
    lines = result.spice.splitlines()
    assert lines[0] == ".subckt dac " + " ".join(result.ports)
    assert lines[-1] == ".ends dac"
    found = devices(result.spice)
    assert len(found) == 36
    assert sorted(words[:2] for words in found if words[0] != "DUM") == sorted(
        [[top, bit] for top, bits in DAC.items() for bit in bits])
    assert sum(words[:2] == ["DUM", "DUM"] for words in found) == 20
    assert {tuple(words[2:]) for words in found} == {(MIM, "W=5", "L=5")}


def test_unit_size_reaches_the_netlist_and_the_capm():
    result = capunits("small", {"T": ["B1", "B2"]}, 1, 2, size=3.0, pitch=smallest_pitch(3.0), ring=False)
    assert {tuple(words[2:]) for words in devices(result.spice)} == {(MIM, "W=3", "L=3")}
    assert {(polygon.bbox().width(), polygon.bbox().height()) for polygon in result.drawing.region("capm").each()} \
        == {(3000, 3000)}


# ---- refused requests ---------------------------------------------------------

def test_other_kit_is_refused():
    with pytest.raises(tech.KitError, match="nokit"):
        dac(kit="nokit")


def test_pitch_below_the_plate_spacing_is_refused():
    with pytest.raises(tech.KitError, match="pitch"):
        dac(pitch=smallest_pitch(5.0) - tech.GRID)
    dac(pitch=smallest_pitch(5.0))


@pytest.mark.parametrize("groups, says", [
    ({}, "groups"),
    ({"TA": []}, "at least one"),
    ({"TA": ["A1", ""]}, "name"),
    ({"TA": ["TB"], "TB": ["B1"]}, "two kinds"),
    ({"TA": ["DUM"], "TB": ["B1"]}, "two kinds"),
])
def test_bad_groups_are_refused(groups, says):
    with pytest.raises(tech.KitError, match=says):
        capunits("x", groups, 1, 2)


def test_unit_below_the_capm_width_is_refused():
    with pytest.raises(tech.KitError, match="unit size"):
        capunits("x", {"T": ["B1", "B2"]}, 1, 2, size=0.9, pitch=7.0)
