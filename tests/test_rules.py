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

from avel import guardring as guardring_module
from avel import rules, tech
from avel.cells import CELLS
from avel.draw import Drawing
from avel.rules import RulesError, check, main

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
])
def test_exit_status_of_the_command(cases, names, status):
    done = subprocess.run([sys.executable, "-m", "avel.rules", *(str(cases[name]) for name in names)],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == status, done.stdout + done.stderr
    assert done.stdout.splitlines()[-1].startswith("rules: ")


def test_every_case_is_judged_here():
    judged = (set(RING_PASSES) | set(RING_FAILS) | set(DUMMY_FAILS) | set(ROW_VERDICTS) | set(UNCHECKABLE)
              | {"labels_split_first", "labels_split_last", "plain_fet"})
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
