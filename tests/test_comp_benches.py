# ==============================================================================
# test_comp_benches.py    comparator benches against models of known threshold
# ==============================================================================

import os
from pathlib import Path

import pytest

from avel import kit
from avel.checks.mirror_check import CheckError, assemble, deck_body, read_figures, simulate
from avel.sizing import comp

ROOT    = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
CASES   = ROOT / "tests" / "cases" / "comp"
LADDER  = ROOT / "cells" / "avel_ladder.spice"
COMP    = ROOT / "cells" / "avel_comp.spice"
LIMITS  = ROOT / "signoff" / "modulator.limits.toml"

THRESHOLDS = tuple(f"threshold{index}_mv" for index in range(1, 9))
IDEALS     = tuple(f"ideal_threshold{index}_mv" for index in range(1, 9))


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set, so the kit's models cannot be read")
    return root


def run(folder, bench, cells, corner_name="tt", text=None):
    where = kit.corner_named(LIMITS, corner_name)
    text = (BENCHES / bench).read_text() if text is None else text
    deck = assemble(deck_body(text), kit.header(where, pdk_root()), [str(cell) for cell in cells], where)
    return simulate(deck, folder)


def nominal_mv(index, vdd=1.8):
    return 1000 * (2 * index - 9) * vdd / 16


# ---- successive approximation of the offset ---------------------------------

def test_offset_search_finds_a_known_offset(tmp_path):
    names = ["offset_mv", "outer_offset_mv"]
    figures = read_figures(run(tmp_path, "comp_offset.sp", [CASES / "offset_model.spice"]), names)
    assert figures["offset_mv"] == pytest.approx(12.3, abs=1.0)
    assert figures["outer_offset_mv"] == pytest.approx(12.3, abs=1.0)


def test_offset_search_fails_on_a_swapped_pair(tmp_path):
    log = run(tmp_path, "comp_offset.sp", [CASES / "swapped_model.spice"])
    for name in ("offset_mv", "outer_offset_mv"):
        with pytest.raises(CheckError, match=name):
            read_figures(log, [name])


def test_offset_search_fails_outside_its_range(tmp_path):
    log = run(tmp_path, "comp_offset.sp", [CASES / "distant_model.spice"])
    with pytest.raises(CheckError, match="offset_mv"):
        read_figures(log, ["offset_mv"])


# ---- threshold search ----------------------------------------------------------

def bank(folder, model):
    cells = [CASES / "ota2_model.spice", LADDER, CASES / model]
    return read_figures(run(folder, "quant_thresholds.sp", cells),
                        THRESHOLDS + IDEALS + ("error_lsb", "ideal_error_lsb", "o2_cm_mv"))


@pytest.mark.parametrize("model, shifts", [
    ("bank_outer_low.spice",  (30, 5, 5, 5, 5, 5, 5, -10)),
    ("bank_outer_high.spice", (10, 5, 5, 5, 5, 5, 5, -30)),
])
def test_threshold_search_finds_known_thresholds(tmp_path, model, shifts):
    figures = bank(tmp_path, model)
    for index, shift in enumerate(shifts, 1):
        expected = nominal_mv(index) + shift
        assert figures[f"threshold{index}_mv"] == pytest.approx(expected, abs=1.0)
        assert figures[f"ideal_threshold{index}_mv"] == pytest.approx(expected, abs=1.0)
    worst = max(abs(shift) for shift in shifts) / (1000 * 1.8 / 8)
    assert figures["error_lsb"] == pytest.approx(worst, abs=0.005)
    assert figures["ideal_error_lsb"] == pytest.approx(worst, abs=0.005)


def test_threshold_search_reads_past_the_limit(tmp_path):
    figures = bank(tmp_path, "bank_past_limit.spice")
    assert figures["error_lsb"] == pytest.approx(0.26, abs=0.005)
    assert figures["error_lsb"] > 0.25


def test_threshold_search_fails_on_a_swapped_pair(tmp_path):
    log = run(tmp_path, "quant_thresholds.sp", [CASES / "ota2_model.spice", LADDER, CASES / "bank_swapped.spice"])
    with pytest.raises(CheckError, match="error_lsb"):
        read_figures(log, ["error_lsb"])


# ---- decision time -------------------------------------------------------------
# A source in series with INP shifts the threshold by 0.4 mV, so one sign of
# the 1 mV overdrive sees 0.6 mV and the other 1.4 mV. The bench must report
# the slower one in both orders.

def shifted_comparator(folder, shift_mv):
    text = COMP.read_text()
    text = text.replace(".subckt avel_comp ", ".subckt avel_comp_core ", 1).replace(
        ".ends avel_comp", ".ends avel_comp_core", 1)
    text += (
        ".subckt avel_comp INP INM REFP REFM CLK OUTP OUTM VDD VSS\n"
        f"VSHIFT INP SHIFTED {shift_mv}m\n"
        "XCORE SHIFTED INM REFP REFM CLK OUTP OUTM VDD VSS avel_comp_core\n"
        ".ends avel_comp\n"
    )
    path = Path(folder) / "shifted.spice"
    path.write_text(text)
    return path


@pytest.mark.parametrize("shift_mv, slower", [(0.4, "decision_pos_ns"), (-0.4, "decision_neg_ns")])
def test_decision_reports_the_slower_sign(tmp_path, shift_mv, slower):
    cell = shifted_comparator(tmp_path, shift_mv)
    names = ("decision_pos_ns", "decision_neg_ns", "decision_ns")
    figures = read_figures(run(tmp_path / "run", "comp_decision.sp", [cell]), names)
    faster = "decision_neg_ns" if slower == "decision_pos_ns" else "decision_pos_ns"
    assert figures[slower] > figures[faster]
    assert figures["decision_ns"] == figures[slower]


def test_decision_agrees_with_the_hand_estimate(tmp_path):
    # the estimate counts JUNCTION_FF of wiring on LM and LP, so the schematic gets the same
    text = COMP.read_text().replace(
        ".ends avel_comp",
        f"CWIREM LM VSS {comp.JUNCTION_FF}f\nCWIREP LP VSS {comp.JUNCTION_FF}f\n.ends avel_comp", 1)
    cell = tmp_path / "wired.spice"
    cell.write_text(text)
    figures = read_figures(run(tmp_path / "run", "comp_decision.sp", [cell], "ss_hot"), ["decision_ns"])
    table = comp.gmid.read_table()
    estimate = comp.regeneration(table, kit.corner_named(LIMITS, "ss_hot")["vdd"]).decision_ns
    assert figures["decision_ns"] == pytest.approx(estimate, rel=0.4)
