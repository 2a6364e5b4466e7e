# ==============================================================================
# test_mirror_dc.py    mirror ratio bench against a hand calculation
# ==============================================================================

import math
import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from avel.checks.mirror_check import (CheckError, agrees, channel_modulation, compose,
                               predicted_error_pct, read_figures, read_run, servo_held, simulate)

ROOT   = Path(__file__).resolve().parent.parent
BENCH  = ROOT / "benches" / "mirror_dc.sp"
CELLS  = ROOT / "cells" / "avel_mirror_n.spice"
LIMITS = ROOT / "signoff" / "primitives.limits.toml"
CASES  = ROOT / "tests" / "cases" / "mirror_dc"

FIGURES = ("ratio_error_pct", "dref_v", "dout_v", "gate_v")
OFFSET  = 0.15


def typical_corner():
    limits = tomllib.loads(LIMITS.read_text())
    return next(corner for corner in limits["corner"] if corner["name"] == "tt")


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set, so the kit's models cannot be read")
    return root


def run_deck(folder, deck, names, cells=CELLS, **params):
    text = compose(deck.read_text(), cells, typical_corner(), pdk_root(), params)
    return read_figures(simulate(text, folder), names)


def reference_modulation(folder, gate):
    vdd = typical_corner()["vdd"]
    points = []
    for name, drain in (("low", vdd / 2 - OFFSET), ("high", vdd / 2 + OFFSET)):
        figures = run_deck(folder / name, CASES / "lambda.sp", ("drain_v", "drain_a"),
                           gate=gate, drain=drain)
        points.append((figures["drain_v"], figures["drain_a"]))
    return channel_modulation(*points)


def hand_check(folder, deck, offset):
    figures = run_deck(folder / "bench", deck, FIGURES, doff=offset)
    modulation = reference_modulation(folder / "lambda", figures["gate_v"])
    predicted = predicted_error_pct(modulation, figures["dref_v"], figures["dout_v"])
    print(f"doff {offset:+.3f} V: lambda {modulation:.5f} 1/V, predicted {predicted:+.4f} %, "
          f"measured {figures['ratio_error_pct']:+.4f} %, DREF {figures['dref_v']:.6f} V, "
          f"DOUT {figures['dout_v']:.6f} V, G {figures['gate_v']:.6f} V")
    return figures, predicted


def swapped_bench(folder):
    copy = folder / "copy"
    (copy / "benches").mkdir(parents=True)
    shutil.copy(BENCH, copy / "benches")
    result = subprocess.run(["patch", "-p1", "-d", str(copy), "-i", str(CASES / "swapped_drains.patch")],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return copy / "benches" / "mirror_dc.sp"


# ---- hand check on the schematic ---------------------------------------------
# lambda is fitted to the reference unit alone, at the bench's gate voltage and
# at VDD/2 -+ 0.15 V, and the square law with it predicts the error from the
# drain voltages the bench measured. Agreement is within 20 % of the prediction.

@pytest.mark.parametrize("offset", [OFFSET, -OFFSET], ids=["above", "below"])
def test_ratio_error_follows_square_law(tmp_path, offset):
    figures, predicted = hand_check(tmp_path, BENCH, offset)

    assert servo_held(figures, typical_corner()["vdd"], offset)
    assert agrees(predicted, figures["ratio_error_pct"]), (predicted, figures["ratio_error_pct"])


@pytest.mark.parametrize("offset", [OFFSET, -OFFSET], ids=["above", "below"])
def test_swapped_drains_disagree(tmp_path, offset):
    figures, predicted = hand_check(tmp_path, swapped_bench(tmp_path), offset)

    assert not agrees(predicted, figures["ratio_error_pct"])


def test_signed_off_figure_is_at_equal_drains(tmp_path):
    figures = run_deck(tmp_path, BENCH, FIGURES)

    assert servo_held(figures, typical_corner()["vdd"], 0)


# ---- failing runs ------------------------------------------------------------

def test_zero_reference_current_fails(tmp_path):
    with pytest.raises(CheckError, match="error"):
        run_deck(tmp_path, BENCH, FIGURES, iref=0)


def test_missing_cell_fails(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text("* no cells\n")

    with pytest.raises(CheckError, match="exited with"):
        run_deck(tmp_path / "run", BENCH, FIGURES, cells=empty)


def test_missing_ngspice_fails(tmp_path):
    with pytest.raises(CheckError, match="cannot run"):
        simulate("* empty\n.end\n", tmp_path, ngspice=str(tmp_path / "ngspice"))


# ---- reading the log ---------------------------------------------------------

def test_log_figures_are_read():
    figures = read_figures((CASES / "good.out").read_text(), FIGURES)

    assert figures == {"ratio_error_pct": 1.2326470507, "dref_v": 0.90000719903,
                       "dout_v": 1.05, "gate_v": 0.71990278283}


@pytest.mark.parametrize("name, message", [
    ("no_figure.out", "has no ratio_error_pct"),
    ("nan.out",       "is nan"),
    ("garbled.out",   "not a number"),
    ("twice.out",     "printed twice"),
    ("error.out",     "reported an error"),
])
def test_bad_log_fails(name, message):
    with pytest.raises(CheckError, match=message):
        read_figures((CASES / name).read_text(), FIGURES)


def test_empty_log_fails():
    with pytest.raises(CheckError, match="has no"):
        read_figures("", FIGURES)


# ---- composing the run deck --------------------------------------------------

def test_run_deck_order():
    text = compose(BENCH.read_text(), CELLS, typical_corner(), pdk_root(), {"doff": 0.15})
    lines = text.splitlines()
    instance = next(index for index, line in enumerate(lines) if line.startswith("XDUT"))

    assert lines[0] == "* run at tt, 1.8 V, 27 C"
    assert BENCH.read_text().splitlines()[0] not in lines
    assert lines.index(f".include {CELLS}") < instance < lines.index(".param doff=0.15")
    assert lines[-2:] == [".param doff=0.15", ".end"]
    assert any(line.endswith("parameters_fet_tt.spice") for line in lines)


def test_deck_without_end_fails():
    with pytest.raises(CheckError, match=".end"):
        compose("title\nV1 a 0 1\n", CELLS, typical_corner(), pdk_root())


def test_deck_with_own_models_fails():
    with pytest.raises(CheckError, match="own models"):
        compose("title\n.lib models.spice tt\n.end\n", CELLS, typical_corner(), pdk_root())


def test_unknown_kit_section_fails():
    corner = dict(typical_corner(), process="nokit")

    with pytest.raises(CheckError, match="no section nokit"):
        compose(BENCH.read_text(), CELLS, corner, pdk_root())


def test_missing_kit_fails(tmp_path):
    with pytest.raises(CheckError, match="cannot read"):
        compose(BENCH.read_text(), CELLS, typical_corner(), tmp_path)


def test_corner_with_passives_fails():
    corner = dict(typical_corner(), res="high", cap="high")

    with pytest.raises(CheckError, match="passives"):
        compose(BENCH.read_text(), CELLS, corner, pdk_root())


# ---- hand calculation --------------------------------------------------------

def line_current(volts):
    return 1e-5 * (1 + 0.1 * volts)


def test_modulation_from_two_points_either_order():
    low, high = (0.75, line_current(0.75)), (1.05, line_current(1.05))

    assert channel_modulation(low, high) == pytest.approx(0.1, rel=1e-9)
    assert channel_modulation(high, low) == pytest.approx(0.1, rel=1e-9)


@pytest.mark.parametrize("low, high", [
    ((0.9, 1e-5), (0.9, 1.1e-5)),
    ((0.75, 0.0), (1.05, 1e-5)),
    ((0.75, 1e-5), (1.05, -1e-5)),
    ((0.75, math.nan), (1.05, 1e-5)),
])
def test_modulation_from_bad_points_fails(low, high):
    with pytest.raises(CheckError):
        channel_modulation(low, high)


def test_predicted_error_by_hand():
    assert predicted_error_pct(0.1, 0.9, 1.05) == pytest.approx(100 * 0.015 / 1.09)
    assert predicted_error_pct(0.1, 0.9, 0.75) == pytest.approx(-100 * 0.015 / 1.09)
    assert predicted_error_pct(0.1, 0.9, 0.9) == 0


# ---- agreement band ----------------------------------------------------------

@pytest.mark.parametrize("predicted", [1.25, -1.25])
def test_agreement_just_inside_band(predicted):
    assert agrees(predicted, predicted * 1.1999)
    assert agrees(predicted, predicted * 0.8001)


@pytest.mark.parametrize("predicted", [1.25, -1.25])
def test_agreement_just_past_band(predicted):
    assert not agrees(predicted, predicted * 1.2001)
    assert not agrees(predicted, predicted * 0.7999)


def test_opposite_sign_disagrees_even_in_wide_band():
    assert not agrees(1.25, -1.25, tolerance=3)
    assert not agrees(-1.25, 1.25, tolerance=3)
    assert not agrees(1.25, 0.0, tolerance=3)


@pytest.mark.parametrize("predicted, measured", [(0.0, 0.0), (math.nan, 1.0), (1.0, math.inf)])
def test_agreement_without_a_band_fails(predicted, measured):
    with pytest.raises(CheckError):
        agrees(predicted, measured)


# ---- servo -------------------------------------------------------------------

def servo(dref_error, dout_error, offset=0.15, vdd=1.8):
    return {"dref_v": vdd / 2 + dref_error, "dout_v": vdd / 2 + offset + dout_error}


@pytest.mark.parametrize("error", [0.999e-3, -0.999e-3])
def test_servo_just_inside_limit(error):
    assert servo_held(servo(error, 0), 1.8, 0.15)
    assert servo_held(servo(0, error), 1.8, 0.15)


@pytest.mark.parametrize("error", [1.001e-3, -1.001e-3])
def test_servo_just_past_limit(error):
    assert not servo_held(servo(error, 0), 1.8, 0.15)
    assert not servo_held(servo(0, error), 1.8, 0.15)


def test_figure_named_error_is_read_and_an_error_line_still_fails():
    log = "error_pct = 0.05\nerror71_pct=0.04\n"
    assert read_figures(log, ["error_pct", "error71_pct"]) == {"error_pct": 0.05, "error71_pct": 0.04}
    with pytest.raises(CheckError, match="reported an error"):
        read_figures(log + "Error: no such vector error_pct\n", ["error_pct", "error71_pct"])
    with pytest.raises(CheckError, match="reported an error"):
        read_figures(log + "error on line 12 : x = 1\n", ["error_pct", "error71_pct"])


def test_run_must_reach_its_end_without_an_abort():
    log = "gain_db = 65\nruns: one sweep\n"
    assert read_run(log, ["gain_db"], "runs:") == {"gain_db": 65.0}
    with pytest.raises(CheckError, match="stopped before the end"):
        read_run("gain_db = 65\n", ["gain_db"], "runs:")
    with pytest.raises(CheckError, match="stopped an analysis"):
        read_run("tran simulation(s) aborted\n" + log, ["gain_db"], "runs:")
    with pytest.raises(CheckError, match="stopped an analysis"):
        read_run("Warning: singular matrix\n" + log, ["gain_db"], "runs:", re.compile("singular", re.I))
