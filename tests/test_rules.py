# ==============================================================================
# test_rules.py    ring and dummy claims against damaged layouts
# ==============================================================================

import importlib.util
import math
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from avel.primitives import guardring as guardring_module
from avel import tech
from avel.checks import rules
from avel.cells import BUILT as CELLS
from avel.draw import Drawing
from avel.checks.rules import RulesError, check, main

ROOT = Path(__file__).resolve().parent.parent
GENERATOR = ROOT / "tests" / "cases" / "rules" / "make_cases.py"


def load_generator():
    spec = importlib.util.spec_from_file_location("make_cases", GENERATOR)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


make_cases = load_generator()


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    return make_cases.write(tmp_path_factory.mktemp("rules"))

def claims(path, word=None):
    _, found = check(path)
    return [claim for claim in found if word is None or claim.word == word]


def only(path, word):
    found = claims(path, word)
    assert len(found) == 1, [claim.text for claim in found]
    return found[0]


def built(name, folder):
    device = CELLS[name]()
    device.drawing.close()
    path = folder / f"{name}.gds"
    device.drawing.write(path)
    return path


def run(capsys, *paths):
    status = main([str(path) for path in paths])
    captured = capsys.readouterr()
    return status, captured.out.splitlines(), captured.err


# ---- rings -------------------------------------------------------------------

RING_PASSES = [
    "ring_p_good",
    "ring_n_good",
    "ring_licon_gap_under",
    "ring_mcon_gap_under",
    "ring_extra_tap_low_first",
    "ring_extra_tap_high_last",
]

RING_FAILS = {
    "ring_gap":              "ring is open",
    "ring_none":             "claims a ring and has none",
    "ring_licon_side_bare":  "from a licon under li",
    "ring_mcon_side_bare":   "from an mcon under met1",
    "ring_licon_gap_over":   "from a licon under li",
    "ring_mcon_gap_over":    "from an mcon under met1",
    "ring_wrong_net":        "is on net S, not on B",
    "ring_unknown_net":      "no port label VSS",
    "ring_floating":         "not on B",
    "ring_diffusion_across": "lies outside the ring's opening",
    "ring_n_wrong_implant":  "ring tap is not all inside nsdm",
    "ring_p_claimed_n":      "n ring tap is not all inside nwell",
    "ring_p_in_nwell":       "p ring tap lies in nwell",
}


@pytest.mark.parametrize("name", RING_PASSES)
def test_good_ring_passes(cases, name):
    found = claims(cases[name])
    assert [claim.word for claim in found].count("ring") == 1
    assert [claim.reasons for claim in found if not claim.passed] == []


@pytest.mark.parametrize("name", sorted(RING_FAILS))
def test_damaged_ring_fails(cases, name):
    ring = only(cases[name], "ring")
    assert not ring.passed
    assert RING_FAILS[name] in "; ".join(ring.reasons)
    others = [claim for claim in claims(cases[name]) if claim.word != "ring"]
    assert others and all(claim.passed for claim in others)


@pytest.mark.parametrize("layer", ["licon", "mcon"])
def test_contact_gap_over_the_limit_is_found_at_the_gap(cases, layer):
    ring = only(cases[f"ring_{layer}_gap_over"], "ring")
    middle = make_cases.Ringed("probe").middle
    spans = [tuple(float(value) for value in match)
             for match in re.findall(r"\(([-\d.]+), ([-\d.]+)\)-\(([-\d.]+), ([-\d.]+)\)", ring.reasons[0])]
    assert len(spans) == 1
    _, y0, _, y1 = spans[0]
    assert (y0 + y1) / 2 == pytest.approx(middle, abs=0.001)
    # tap points at the side's edge lie over the reach for a half height of
    # gap / 2 - sqrt(reach^2 - 0.12^2); the reach polygon and printing add up to 3 nm
    margin = (make_cases.WIDTH - tech.RULES[layer]) / 2
    expected = make_cases.GAP_OVER / 2 - math.sqrt(rules.CONTACT_REACH ** 2 - margin ** 2)
    assert expected <= (y1 - y0) / 2 <= expected + 0.003


def test_contact_gap_cases_straddle_the_limit_by_hand():
    # farthest tap point from two cuts a gap apart, at the side's edge 0.12 um beside them
    margin = (make_cases.WIDTH - tech.RULES["licon"]) / 2
    assert margin == pytest.approx(0.12)
    under = math.hypot(make_cases.GAP_UNDER / 2, margin)
    over = math.hypot(make_cases.GAP_OVER / 2, margin)
    assert rules.CONTACT_REACH - 0.006 < under < rules.CONTACT_REACH - 0.004
    assert rules.CONTACT_REACH + 0.004 < over < rules.CONTACT_REACH + 0.006


def test_reach_polygon_lies_just_inside_its_circle():
    radius = 500
    polygon = rules.disc(radius)
    corners = [math.hypot(point.x, point.y) for point in polygon.each_point_hull()]
    assert max(corners) <= radius
    # the nearest edge line to the centre bounds the error of the polygon
    nearest = min(abs(edge.distance(kdb.Point(0, 0))) for edge in polygon.each_edge())
    assert radius - 2 <= nearest < radius


# ---- dummies and rows --------------------------------------------------------

DUMMY_FAILS = {
    "dummy_missing":            "claims a dummy and has no diffusion",
    "dummy_floating_gate":      "dummy gate poly",
    "dummy_floating_diffusion": "dummy diffusion",
    "dummy_no_gate":            "poly leaves the island in 1 piece",
    "row_decoy_left":           "poly leaves the island in 1 piece",
    "row_decoy_right":          "poly leaves the island in 1 piece",
}

ROW_VERDICTS = {
    "row_good":                 None,
    "row_dummy_at_reach":       None,
    "row_decoy_left":           None,
    "row_decoy_right":          None,
    "dummy_missing":            "no dummy B level with the row within 1.0 um on the left",
    "row_no_left_dummy":        "no dummy B level with the row within 1.0 um on the left",
    "row_dummy_past_reach":     "no dummy B level with the row within 1.0 um on the left",
    "dummy_off_level":          "no dummy B level with the row within 1.0 um on the left",
    "dummy_floating_gate":      "the left dummy at (-1.000, 0.000) fails its own claim",
    "dummy_floating_diffusion": "the left dummy at (-1.000, 0.000) fails its own claim",
    "dummy_no_gate":            "the left dummy at (-1.000, 0.000) fails its own claim",
}


@pytest.mark.parametrize("name", sorted(DUMMY_FAILS))
def test_broken_dummy_fails(cases, name):
    failed = [claim for claim in claims(cases[name], "dummy") if not claim.passed]
    assert len(failed) == 1
    assert DUMMY_FAILS[name] in "; ".join(failed[0].reasons)


@pytest.mark.parametrize("name", sorted(ROW_VERDICTS))
def test_row_claim(cases, name):
    row = only(cases[name], "row")
    expected = ROW_VERDICTS[name]
    if expected is None:
        assert row.reasons == []
    else:
        assert row.reasons == [expected]


@pytest.mark.parametrize("name", ["row_good", "row_dummy_at_reach", "row_dummy_past_reach", "dummy_off_level"])
def test_dummies_of_moved_rows_pass_their_own_claims(cases, name):
    assert all(claim.passed for claim in claims(cases[name], "dummy"))


@pytest.mark.parametrize("name", ["labels_split_first", "labels_split_last"])
def test_label_on_two_nets_fails_every_claim_on_it(cases, name):
    for claim in claims(cases[name], "dummy"):
        assert claim.reasons == ["labels B lie on 2 separate nets"]


def test_cell_without_markers_claims_nothing(cases, capsys):
    assert check(cases["plain_fet"]) == ("plain_fet", [])
    status, lines, _ = run(capsys, cases["plain_fet"])
    assert status == 0
    assert lines == ["plain_fet: claims no ring or dummy", "rules: 1 cell, 0 claims, 0 pass, 0 fail"]


# ---- MIM arrays --------------------------------------------------------------

MIM_DUMMY_FAILS = {
    "mim_top_wrong_net":               "dummy top plate at (4.000, -4.500) is on net T, not on DUM",
    "mim_bottom_wrong_net":            "dummy bottom plate at (4.000, -4.500) is on net A2, not on DUM",
    "mim_dummy_no_via":                "dummy top plate at (-4.000, 4.500) has no via3",
    "mim_dummy_no_bottom":             "dummy bottom plate at (12.000, 9.000) has no met3 under the capm",
    "mim_dummy_notched":               "dummy capm (-4.000, 9.000)-(-2.000, 11.500) is not a rectangle",
    "mim_dummy_split":                 "2 capm polygons in the marker, a dummy is one",
    "mim_marker_two_kinds":            "the marker holds diffusion and capm, a dummy is one device",
    "mim_dummy_marker_past_tolerance": "capm (-4.000, 0.000)-(-2.000, 2.500) does not match the marker",
}

ARRAY_VERDICTS = {
    "mim_good":                        None,
    "mim_dummy_marker_at_tolerance":   None,
    "mim_array_marker_at_tolerance":   None,
    "mim_missing_edge":                "ring position at (4.000, 9.000) holds no unit",
    "mim_missing_corner":              "ring position at (12.000, 9.000) holds no unit",
    "mim_unclaimed":                   "ring unit at (-4.000, 0.000) carries no 'dummy DUM' claim",
    "mim_top_wrong_net":               "ring dummy at (4.000, -4.500) fails its own claim",
    "mim_bottom_wrong_net":            "ring dummy at (4.000, -4.500) fails its own claim",
    "mim_dummy_no_via":                "ring dummy at (-4.000, 4.500) fails its own claim",
    "mim_dummy_no_bottom":             "ring dummy at (12.000, 9.000) fails its own claim",
    "mim_dummy_notched":               "ring dummy at (-4.000, 9.000) fails its own claim",
    "mim_dummy_split":                 "ring position at (12.000, -4.500) holds 2 capm polygons",
    "mim_marker_two_kinds":            "ring dummy at (-4.000, -4.500) fails its own claim",
    "mim_dummy_marker_past_tolerance": "ring dummy at (-4.000, 0.000) fails its own claim",
    "mim_ring_wider":                  "ring unit at (12.000, 0.000) is 2.005 x 2.500 um, the active units 2.000 x 2.500 um",
    "mim_ring_shorter":                "ring unit at (-4.000, -4.500) is 2.000 x 2.495 um, the active units 2.000 x 2.500 um",
    "mim_ring_off_right":              "ring unit at (12.005, 4.500) is off the pitch by (0.005, 0.000) um",
    "mim_ring_off_down":               "ring unit at (0.000, -4.505) is off the pitch by (0.000, -0.005) um",
    "mim_active_off_pitch":            "the active units are not on one x pitch (steps 3.995, 4.005 um)",
    "mim_active_two_sizes":            "the active units come in 2 sizes (2.000 x 2.500, 2.005 x 2.500 um)",
    "mim_active_hole":                 "active grid position at (4.000, 4.500) holds no unit",
    "mim_one_column":                  "the active units form one column, so the x pitch is not defined",
    "mim_array_marker_past_tolerance": "capm (0.000, 0.000)-(10.000, 7.000) does not match the array marker",
    "mim_row_word":                    "the marker says 'row' over capm, which takes 'array NET'",
}


def row_claim(path):
    found = [claim for claim in claims(path) if claim.word in ("row", "array")]
    assert len(found) == 1, [claim.text for claim in found]
    return found[0]


def test_good_mim_array_and_its_ring_pass(cases):
    found = claims(cases["mim_good"])
    ring = 2 * (make_cases.COLUMNS + make_cases.ROWS) + 4
    assert [claim.word for claim in found] == ["dummy"] * ring + ["array"]
    assert all(claim.passed and claim.device == "mim" for claim in found)


@pytest.mark.parametrize("name", sorted(MIM_DUMMY_FAILS))
def test_broken_mim_dummy_fails(cases, name):
    failed = [claim for claim in claims(cases[name], "dummy") if not claim.passed]
    assert len(failed) == 1
    assert MIM_DUMMY_FAILS[name] in "; ".join(failed[0].reasons)


@pytest.mark.parametrize("name", sorted(ARRAY_VERDICTS))
def test_array_claim(cases, name):
    claim = row_claim(cases[name])
    expected = ARRAY_VERDICTS[name]
    assert claim.reasons == ([] if expected is None else [expected])


@pytest.mark.parametrize("name", ["mim_missing_edge", "mim_missing_corner", "mim_unclaimed", "mim_ring_wider",
                                  "mim_ring_shorter", "mim_ring_off_right", "mim_ring_off_down"])
def test_dummies_of_a_damaged_ring_pass_their_own_claims(cases, name):
    assert all(claim.passed for claim in claims(cases[name], "dummy"))


def test_mim_plates_stay_apart_while_via3_off_the_capm_joins_met3(cases):
    # probes in the good array: an active unit, then the corner dummy that the tie via3 serves
    layout, top = rules.read_top(cases["mim_good"])
    cell = rules.Cell(layout, top)
    dbu = layout.dbu

    def net(layer, x, y):
        found = cell.l2n.probe_net(cell.layers[layer], kdb.Point(round(x / dbu), round(y / dbu)))
        return found.expanded_name()

    assert net("capm", 1.0, 1.25) == "T"
    assert net("met3", 1.0, 1.25) == "A1"
    assert net("capm", -3.0, -3.25) == "DUM"
    assert net("met3", -3.0, -3.25) == "DUM"


# ---- resistor rows -----------------------------------------------------------

RES_DUMMY_FAILS = {
    "res_top_head_wrong_net":          "dummy top head at (-0.900, 2.000) is on net T1, not on B",
    "res_bottom_head_floating":        "dummy bottom head at (3.600, -0.600) has no licon",
    "res_no_top_head":                 "the top end of the dummy body has no poly head",
    "res_square_dummy":                "is square, so its ends are not defined",
    "res_marker_two_kinds":            "the marker holds diffusion and resistor body, a dummy is one device",
    "res_marker_two_bodies":           "2 resistor bodies in the marker, a dummy is one",
    "res_dummy_over_nothing":          "claims a dummy and has no diffusion, capm or resistor body in the marker",
    "res_dummy_marker_past_tolerance": "resistor body (-0.900, 0.000)-(-0.550, 2.000) does not match the marker",
    "res_bad_nearer_left":             "dummy bottom head at (-0.650, -0.600) has no licon",
    "res_bad_farther_right":           "dummy bottom head at (3.950, -0.600) has no licon",
    "res_nearest_short":               "dummy bottom head at (-1.250, -0.600) has no licon",
    "res_nearest_failing":             "dummy bottom head at (-0.650, -0.600) has no licon",
}

RES_ROW_VERDICTS = {
    "res_good":                        None,
    "res_at_reach":                    None,
    "res_dummy_marker_at_tolerance":   None,
    "res_row_marker_at_tolerance":     None,
    "res_bad_nearer_left":             None,
    "res_bad_farther_right":           None,
    "res_rotated_good":                None,
    "res_dummy_over_nothing":          None,
    "res_marker_two_bodies":           None,
    "res_no_left_dummy":               "no dummy B beside the row within 1.0 um on the left",
    "res_no_right_dummy":              "no dummy B beside the row within 1.0 um on the right",
    "res_unclaimed":                   "no dummy B beside the row within 1.0 um on the left",
    "res_left_past_reach":             "no dummy B beside the row within 1.0 um on the left",
    "res_right_past_reach":            "no dummy B beside the row within 1.0 um on the right",
    "res_rotated_no_left_dummy":       "no dummy B beside the row within 1.0 um on the bottom",
    "res_rotated_past_reach":          "no dummy B beside the row within 1.0 um on the top",
    "res_top_head_wrong_net":          "the left dummy at (-0.900, 0.000) fails its own claim",
    "res_bottom_head_floating":        "the right dummy at (3.600, 0.000) fails its own claim",
    "res_no_top_head":                 "the right dummy at (3.600, 0.000) fails its own claim",
    "res_square_dummy":                "the left dummy at (-0.900, 0.000) fails its own claim",
    "res_marker_two_kinds":            "the left dummy at (-0.900, 0.000) fails its own claim",
    "res_dummy_marker_past_tolerance": "the left dummy at (-0.900, 0.000) fails its own claim",
    "res_left_shorter":                "the left dummy at (-0.900, 0.000) is 0.350 x 1.995 um, the segments 0.350 x 2.000 um",
    "res_right_longer":                "the right dummy at (3.600, 0.000) is 0.350 x 2.005 um, the segments 0.350 x 2.000 um",
    "res_left_wider":                  "the left dummy at (-0.905, 0.000) is 0.355 x 2.000 um, the segments 0.350 x 2.000 um",
    "res_left_low":                    "the left dummy at (-0.900, -0.005) is not level with the row (off by -0.005 um)",
    "res_right_high":                  "the right dummy at (3.600, 0.005) is not level with the row (off by 0.005 um)",
    "res_nearest_short":               "the left dummy at (-0.650, 0.000) is 0.350 x 1.995 um, the segments 0.350 x 2.000 um",
    "res_nearest_failing":             "the left dummy at (-0.650, 0.000) fails its own claim",
    "res_segments_two_sizes":          "the segments come in 2 sizes (0.350 x 2.000, 0.350 x 2.005 um)",
    "res_row_marker_past_tolerance":   "resistor bodies (0.000, 0.000)-(3.050, 2.000) do not match the row marker",
    "res_row_two_kinds":               "the row marker holds diffusion and resistor body, a row is one kind of device",
    "res_array_word":                  "the marker says 'array' over resistor body, which takes 'row NET'",
}


def test_good_resistor_row_passes(cases):
    found = claims(cases["res_good"])
    assert [claim.word for claim in found] == ["dummy", "dummy", "row"]
    assert all(claim.passed and claim.device == "resistor" for claim in found)


@pytest.mark.parametrize("name", sorted(RES_DUMMY_FAILS))
def test_broken_resistor_dummy_fails(cases, name):
    failed = [claim for claim in claims(cases[name], "dummy") if not claim.passed]
    assert len(failed) == 1
    assert RES_DUMMY_FAILS[name] in "; ".join(failed[0].reasons)


@pytest.mark.parametrize("name", sorted(RES_ROW_VERDICTS))
def test_resistor_row_claim(cases, name):
    claim = row_claim(cases[name])
    expected = RES_ROW_VERDICTS[name]
    assert claim.reasons == ([] if expected is None else [expected])


def test_row_marker_over_nothing_fails(cases):
    found = claims(cases["res_row_over_nothing"], "row")
    assert [claim.reasons for claim in found] == [
        [], ["no diffusion, capm or resistor body under the row marker"]]


def test_resistor_body_joins_neither_head(cases):
    # the first active bar: T0 below its body, T1 above, nothing in the body itself
    layout, top = rules.read_top(cases["res_good"])
    cell = rules.Cell(layout, top)
    dbu = layout.dbu

    def net(x, y):
        found = cell.l2n.probe_net(cell.layers["poly"], kdb.Point(round(x / dbu), round(y / dbu)))
        return found and found.expanded_name()

    x = make_cases.SEGMENT_W / 2
    assert net(x, -make_cases.HEAD / 2) == "T0"
    assert net(x, make_cases.SEGMENT_L + make_cases.HEAD / 2) == "T1"
    assert net(x, make_cases.SEGMENT_L / 2) is None


# ---- markers and files that cannot be checked --------------------------------

UNCHECKABLE = {
    "marker_bad_kind":      "names ring kind 'x', not p or n",
    "marker_two_texts":     "holds 2 texts ('dummy B', 'dummy S'), expected one",
    "marker_no_text":       "holds 0 texts, expected one",
    "marker_stray_text":    "lies in no marker box",
    "marker_short":         "is not 'row NET'",
    "marker_not_box":       "is not a rectangle",
    "garbled_random":       "not a GDS file",
    "garbled_after_header": "cannot be read as GDS",
    "garbled_truncated":    "cannot be read as GDS",
    "no_cell":              "holds no cell",
    "two_tops":             "has 2 top cells (two_tops_a, two_tops_b), expected one",
    "mim_marker_garbled":   "'array DUM T' at (0.000, 0.000) on mark_row is not 'row NET' or 'array NET'",
    "res_marker_garbled":   "'dummy' at (-0.900, 0.000) on mark_dummy is not 'dummy NET'",
}


@pytest.mark.parametrize("name", sorted(UNCHECKABLE))
def test_uncheckable_file_is_an_error(cases, capsys, name):
    with pytest.raises(RulesError, match=re.escape(UNCHECKABLE[name])):
        check(cases[name])
    status, lines, error = run(capsys, cases["ring_p_good"], cases[name])
    assert status == 2
    assert UNCHECKABLE[name] in error
    assert lines[-1] == "rules: 1 cell, 4 claims, 4 pass, 0 fail, 1 file not checked"


def test_missing_file_is_an_error(tmp_path, capsys):
    absent = tmp_path / "absent.gds"
    with pytest.raises(RulesError, match="no such GDS file"):
        check(absent)
    status, _, error = run(capsys, absent)
    assert status == 2
    assert "no such GDS file" in error


def test_no_file_given_is_an_error(capsys):
    with pytest.raises(SystemExit) as stop:
        main([])
    assert stop.value.code == 2
    capsys.readouterr()


def test_crash_in_a_check_is_an_error(cases, capsys, monkeypatch):
    def crash(self, claim):
        raise ValueError("deliberate test crash")

    monkeypatch.setattr(rules.Cell, "check_ring", crash)
    status, lines, error = run(capsys, cases["ring_p_good"])
    assert status == 2
    assert "check crashed (ValueError: deliberate test crash)" in error
    assert not any(line.endswith(": pass") for line in lines)


# ---- command -----------------------------------------------------------------

def test_one_line_per_claim_then_a_summary(cases, capsys):
    status, lines, _ = run(capsys, cases["ring_p_good"], cases["ring_gap"])
    assert status == 1
    assert lines[0] == "ring_p_good ring p B at (-2.040, -1.900): pass"
    assert lines[4] == "ring_gap ring p B at (-2.040, -1.900): fail: ring is open (its tap has no hole)"
    assert len(lines) == 9
    assert lines[-1] == "rules: 2 cells, 8 claims, 7 pass, 1 fail"


@pytest.mark.parametrize("names, status", [
    (["ring_p_good", "row_good"], 0),
    (["ring_p_good", "ring_wrong_net"], 1),
    (["ring_p_good", "garbled_truncated"], 2),
    (["mim_good", "res_good"], 0),
    (["mim_good", "mim_missing_corner"], 1),
    (["res_good", "res_no_right_dummy"], 1),
    (["res_good", "res_marker_garbled"], 2),
])
def test_exit_status_of_the_command(cases, names, status):
    done = subprocess.run([sys.executable, "-m", "avel.checks.rules", *(str(cases[name]) for name in names)],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == status, done.stdout + done.stderr
    assert done.stdout.splitlines()[-1].startswith("rules: ")


def test_every_case_is_judged_here():
    judged = (set(RING_PASSES) | set(RING_FAILS) | set(DUMMY_FAILS) | set(ROW_VERDICTS) | set(UNCHECKABLE)
              | set(MIM_DUMMY_FAILS) | set(ARRAY_VERDICTS) | set(RES_DUMMY_FAILS) | set(RES_ROW_VERDICTS)
              | {"labels_split_first", "labels_split_last", "plain_fet", "res_row_over_nothing"})
    assert judged == set(make_cases.CASES)


# ---- library cells -----------------------------------------------------------

@pytest.mark.parametrize("name", sorted(CELLS))
def test_library_cell_keeps_its_claims(tmp_path, name):
    cell, found = check(built(name, tmp_path))
    assert cell == name
    assert [(claim.text, claim.at, claim.reasons) for claim in found if not claim.passed] == []


def test_removed_ring_is_caught_in_every_cell_that_claims_one(tmp_path, monkeypatch):
    ringed = [name for name in sorted(CELLS) if claims(built(name, tmp_path), "ring")]
    assert ringed

    real = guardring_module.guardring

    def unringed(drawing, inner, *args, **kwargs):
        # Deliberate test bug: the ring goes to a scratch cell that is never placed.
        return real(Drawing("scratch"), inner, *args, **kwargs)

    for module in list(sys.modules.values()):
        if module and module.__name__.startswith("avel") and getattr(module, "guardring", None) is real:
            monkeypatch.setattr(module, "guardring", unringed)
    folder = tmp_path / "unringed"
    folder.mkdir()
    for name in ringed:
        for ring in claims(built(name, folder), "ring"):
            assert "claims a ring and has none" in "; ".join(ring.reasons), name


@pytest.mark.parametrize("which", [0, -1])
def test_removed_dummy_is_caught_in_every_cell_that_claims_one(tmp_path, which):
    # the first or last dummy of each cell loses its device: diffusion, capm or the resistor body's poly_rs
    device_layer = {"mos": "diff", "mim": "capm", "resistor": "poly_rs"}
    folder = tmp_path / "damaged"
    folder.mkdir()
    checked = 0
    for name in sorted(CELLS):
        path = built(name, tmp_path)
        dummies = claims(path, "dummy")
        if not dummies:
            continue
        dummy = dummies[which]
        layout = kdb.Layout()
        layout.read(str(path))
        top = layout.top_cell()
        top.flatten(True)
        shapes = top.shapes(layout.find_layer(*tech.LAYERS[device_layer[dummy.device]]))
        kept = kdb.Region(shapes) - kdb.Region(dummy.matched)
        shapes.clear()
        shapes.insert(kept)
        damaged = folder / f"{name}.gds"
        layout.write(str(damaged))
        rows = [claim for claim in claims(damaged) if claim.word in ("row", "array")]
        assert rows and not all(claim.passed for claim in rows), (name, dummy.text, dummy.at)
        checked += 1
    assert checked
