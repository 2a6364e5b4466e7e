# ==============================================================================
# test_ota1_step.py    OTA1 step bench and the loop's largest f2 step
# ==============================================================================

import math
import os
import re
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
import pytest

from avel import kit, sizing
from avel.checks.mirror_check import CheckError, assemble, deck_body, read_figures, simulate
from avel.model import loop

ROOT   = Path(__file__).resolve().parent.parent
BENCH  = ROOT / "benches" / "ota1_step.sp"
CELL   = ROOT / "cells" / "avel_ota1.spice"
CASES  = ROOT / "tests" / "cases" / "ota1_step"
LIMITS = ROOT / "signoff" / "modulator.limits.toml"

FIGURES = ("large_error_pct", "quarter_error_pct", "error_pct", "large_step_v", "quarter_step_v",
           "large_ratio", "quarter_ratio")
SUFFIX  = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
GUARD   = "outside 0.9 to 1.1"

# A one-pole response may differ from the bench by this share
AGREEMENT = 0.10


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set, so the kit's models cannot be read")
    return root


def corner(name="tt"):
    return kit.corner_named(LIMITS, name)


def deck_param(name):
    found = re.findall(rf"(?m)^\.param\s+{name}\s*=\s*([-+.\deE]+)([fpnum]?)\s*$", BENCH.read_text())
    assert len(found) == 1, f"the bench holds {len(found)} plain values of {name}"
    number, suffix = found[0]
    return float(number) * SUFFIX.get(suffix, 1.0)


def run(folder, cells, corner_name="tt", text=None, **params):
    text = BENCH.read_text() if text is None else text
    where = corner(corner_name)
    deck = assemble(deck_body(text), kit.header(where, pdk_root()), [cells], where, params)
    return simulate(deck, folder)


def bench(folder, case, corner_name="tt", **params):
    cells = case if isinstance(case, Path) else CASES / case
    return read_figures(run(folder, cells, corner_name, **params), FIGURES)


def printed(log, name):
    """A value the log printed once, read past any error line."""
    found = re.findall(rf"(?m)^{name} = (\S+)$", log)
    assert len(found) == 1, f"the log prints {name} {len(found)} times"
    return float(found[0])


def side_by_side(figures):
    return ", ".join(f"{name} {figures[name]:.6g}" for name in FIGURES if name in figures)


# ---- bench against the loop --------------------------------------------------

def test_timing_is_the_loops():
    assert deck_param("period") == pytest.approx(loop.PERIOD_S, rel=1e-12)
    assert deck_param("phase") == pytest.approx(loop.PHASE_S, rel=1e-12)
    assert deck_param("decision") == pytest.approx(loop.DECISION_NS * 1e-9, rel=1e-12)
    assert re.search(r"(?m)^\.param tfinal\s*=\s*\{tend \+ 10 \* period\}$", BENCH.read_text())


def test_capacitors_are_the_chosen_unit():
    assert deck_param("unit") == sizing.unit_size()


def test_large_step_covers_the_loop():
    largest = loop.ota1_step_fs()

    assert 0 <= deck_param("large") - largest < 0.01, (deck_param("large"), largest)
    assert deck_param("quarter") == 0.25


# ---- ideal and one-pole OTAs -------------------------------------------------

def test_ideal_60db_ota_reads_below_one_hundredth_pct(tmp_path):
    figures = bench(tmp_path, "ideal_ota.spice")
    print(side_by_side(figures))

    assert figures["error_pct"] < 0.01
    for name in ("large_ratio", "quarter_ratio"):
        assert figures[name] == pytest.approx(1, abs=0.005)


def closed_loop_ac(text):
    """The bench frozen in f2 with an AC source on the DAC, for one-pole OTAs."""
    changes = [
        (r"(?m)^VPH1 .*$",          "VPH1 ph1 0 0"),
        (r"(?m)^VPH2 .*$",          "VPH2 ph2 ph2h {vdd}"),
        (r"(?m)^VPH2H .*$",         "VPH2H ph2h 0 0"),
        (r"(?m)^VRST .*$",          "VRST rst 0 0"),
        (r"(?m)^VHOLD .*$",         "VHOLD hold 0 0"),
        (r"(?m)^VDAC .*\n\+.*$",    "VDAC dac 0 dc 0 ac 1\nRDCP inm outp 1e12\nRDCM inp outm 1e12"),
        (r"(?ms)^\.control.*?^\.endc$",
         ".control\n"
         "ac lin 1 10k 10k\nlet low_gain = mag(v(outp) - v(outm))\nprint low_gain\n"
         "ac lin 1 10meg 10meg\nlet pole_gain = mag(v(outp) - v(outm))\nprint pole_gain\n"
         ".endc"),
    ]
    for pattern, replacement in changes:
        text, count = re.subn(pattern, lambda match: replacement, text)
        assert count == 1, f"the bench no longer has one line matching {pattern}"
    return text


def one_pole_prediction(folder, gm):
    """Settling error in % from the closed-loop pole that an AC run of the same network gives.

    With the feedthrough zero gm / Cf, |H|^2 = K^2 (1 + w^2 / wz^2) / (1 + w^2 tau^2) and the
    error of a step decays as (1 + Cf / (gm tau)) exp(-t / tau). The DAC ramp of the bench
    adds (tau / tr) (exp(tr / tau) - 1) from the end of the ramp.
    """
    log = run(folder, CASES / "one_pole_ota.spice", text=closed_loop_ac(BENCH.read_text()), gm=gm)
    figures = read_figures(log, ("low_gain", "pole_gain"))
    cf = 8 * kit.mim_unit_ff(deck_param("unit"), kit.mim_parameters(pdk_root())) * 1e-15
    omega, zero = 2 * math.pi * 10e6, gm / cf
    ratio = figures["low_gain"] ** 2 * (1 + (omega / zero) ** 2) / figures["pole_gain"] ** 2
    tau = math.sqrt(ratio - 1) / omega

    ramp = deck_param("dacedge")
    window = loop.PHASE_S - loop.DECISION_NS * 1e-9
    spread = tau / ramp * math.expm1(ramp / tau)
    return 100 * (1 + cf / (gm * tau)) * math.exp(-(window - ramp) / tau) * spread, tau


@pytest.mark.parametrize("gm", [50e-6, 30e-6], ids=["50uS", "30uS"])
def test_one_pole_ota_follows_its_pole(tmp_path, gm):
    predicted, tau = one_pole_prediction(tmp_path / "ac", gm)
    figures = bench(tmp_path / "step", "one_pole_ota.spice", gm=gm)
    print(f"gm {gm * 1e6:g} uS: tau {tau * 1e9:.3f} ns, predicted {predicted:.4f} %, {side_by_side(figures)}")

    for name in ("large_error_pct", "quarter_error_pct"):
        assert figures[name] == pytest.approx(predicted, rel=AGREEMENT)


# A one-pole OTA of 60 and 62 uS lands about a tenth either side of the row's
# 0.1 %, so the bench resolves the limit.

@pytest.mark.parametrize("gm, past", [(60e-6, True), (62e-6, False)], ids=["past", "inside"])
def test_one_pole_ota_near_the_row(tmp_path, gm, past):
    figures = bench(tmp_path, "one_pole_ota.spice", gm=gm)
    print(side_by_side(figures))

    assert (figures["error_pct"] > 0.1) is past
    assert 0.08 < figures["error_pct"] < 0.12


# ---- the worse of the two steps ----------------------------------------------

def test_slewing_ota_reports_the_large_step(tmp_path):
    figures = bench(tmp_path, "slewing_ota.spice")
    print(side_by_side(figures))

    assert figures["large_error_pct"] > 10 * figures["quarter_error_pct"]
    assert figures["error_pct"] == figures["large_error_pct"]


def test_expansive_ota_reports_the_quarter_step(tmp_path):
    figures = bench(tmp_path, "expansive_ota.spice")
    print(side_by_side(figures))

    assert figures["quarter_error_pct"] > 2 * figures["large_error_pct"]
    assert figures["error_pct"] == figures["quarter_error_pct"]


# ---- step outside its band ---------------------------------------------------
# The ideal OTA of gain 19 makes about 0.894 of the step and of gain 21.5 about
# 0.905. The cross-coupled OTA of 21 fF makes about 1.106 and of 18.5 fF about
# 1.092. Each run prints its ratios before the judgement, so they are checked.

@pytest.mark.parametrize("case, params, low, high", [
    ("ideal_ota.spice",         {"gain": 19},          0.890, 0.900),
    ("cross_coupled_ota.spice", {"ccross": "21f"},     1.100, 1.110),
    ("ideal_ota.spice",         {"gain": 0.01},        0.000, 0.010),
], ids=["short", "long", "dead"])
def test_step_just_past_band_fails(tmp_path, case, params, low, high):
    log = run(tmp_path, CASES / case, **params)
    ratios = {name: printed(log, name) for name in ("large_ratio", "quarter_ratio")}

    assert low < ratios["large_ratio"] < high and low < ratios["quarter_ratio"] < high, ratios
    with pytest.raises(CheckError, match=GUARD):
        read_figures(log, FIGURES)


@pytest.mark.parametrize("case, params, low, high", [
    ("ideal_ota.spice",         {"gain": 21.5},        0.900, 0.910),
    ("cross_coupled_ota.spice", {"ccross": "18.5f"},   1.090, 1.100),
], ids=["short", "long"])
def test_step_just_inside_band_is_measured(tmp_path, case, params, low, high):
    figures = bench(tmp_path, case, **params)

    assert low < figures["large_ratio"] < high and low < figures["quarter_ratio"] < high, figures
    assert figures["error_pct"] < 0.01


# ---- missing or garbled cells ------------------------------------------------

def test_missing_cell_fails(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text("* no cells\n")

    with pytest.raises(CheckError):
        bench(tmp_path / "run", empty)


def test_truncated_cell_fails(tmp_path):
    lines = (CASES / "ideal_ota.spice").read_text().splitlines()
    truncated = tmp_path / "truncated.spice"
    truncated.write_text("\n".join(line for line in lines if not line.startswith(".ends")) + "\n")

    with pytest.raises(CheckError):
        bench(tmp_path / "run", truncated)


def test_cell_without_cmfb_reference_fails(tmp_path):
    lines = (CASES / "ideal_ota.spice").read_text().splitlines()
    bare = tmp_path / "bare.spice"
    bare.write_text("\n".join(line for line in lines if not line.startswith("RVBN")) + "\n")

    with pytest.raises(CheckError):
        bench(tmp_path / "run", bare)


# ---- schematic of OTA1 -------------------------------------------------------

def test_schematic_runs_at_ss_hot(tmp_path):
    figures = bench(tmp_path, CELL, "ss_hot")
    print(side_by_side(figures))

    assert math.isfinite(figures["error_pct"]) and figures["error_pct"] >= 0
    vdd = corner("ss_hot")["vdd"]
    assert figures["large_step_v"] == pytest.approx(deck_param("large") * vdd, rel=0.01)
    assert figures["quarter_step_v"] == pytest.approx(deck_param("quarter") * vdd, rel=0.01)


# ---- thresholds at the limit of their row ------------------------------------

def test_shifted_thresholds_by_hand():
    lsb = 1.8 / 8
    expected = [k * 1.8 / 16 - math.copysign(0.25 * lsb, k) for k in (-7, -5, -3, -1, 1, 3, 5, 7)]

    assert loop.shifted_thresholds(1.8, 0.25) == pytest.approx(expected, abs=1e-15)
    assert loop.shifted_thresholds(1.8, 0.25)[3:5] == pytest.approx((-1.8 / 32, 1.8 / 32), abs=1e-15)
    assert loop.shifted_thresholds(1.62, 0.25)[7] == pytest.approx(6.5 * 1.62 / 16, abs=1e-15)
    assert loop.shifted_thresholds(1.8, 0) == loop.ideal_thresholds(1.8)


def test_shift_just_short_of_half_lsb_keeps_the_order():
    values = loop.shifted_thresholds(1.8, 0.4999)

    assert list(values) == sorted(values) and values[3] < 0 < values[4]


@pytest.mark.parametrize("vdd, shift", [(1.8, 0.5), (1.8, -0.01), (1.8, math.nan), (0.0, 0.25), ("1.8", 0.25)])
def test_bad_shift_fails(vdd, shift):
    with pytest.raises(loop.LoopError):
        loop.shifted_thresholds(vdd, shift)


# ---- largest f2 step ---------------------------------------------------------

def test_largest_step_is_the_input_less_the_dac_level():
    # Ideal blocks give Y1(n + 1) - Y1(n) = X(n) - V(n) in every cycle after reset
    vdd = 1.8
    params = replace(loop.LoopParams.ideal(vdd=vdd), thresholds_v=loop.shifted_thresholds(vdd, 0.25))
    result = loop.simulate(params, 32)
    dac = (result.codes - 4) / 4 * vdd
    by_hand = np.abs(result.inputs[:, 1:] - dac[:, 1:]).max() / vdd

    assert loop.largest_step_fs(result) == pytest.approx(by_hand, rel=1e-12)


@dataclass
class Trace:
    params: loop.LoopParams
    y1: np.ndarray


def trace(rows, vdd=2.0):
    return Trace(params=loop.LoopParams.ideal(vdd=vdd), y1=np.array(rows, dtype=float))


@pytest.mark.parametrize("rows, step", [
    ([[0, 0.5, -0.4, 0]], 0.45),
    ([[0, -0.4, 0.5, 0]], 0.45),
    ([[0, 0.3, 0.1, 0], [0, 0.7, 0.0, 0]], 0.35),
    ([[0, 0.7, 0.0, 0], [0, 0.3, 0.1, 0]], 0.35),
    ([[0, -0.2, -0.1, -0.9]], 0.4),
], ids=["rise-first", "fall-first", "second-conversion", "first-conversion", "last-cycle"])
def test_largest_step_either_order(rows, step):
    assert loop.largest_step_fs(trace(rows)) == pytest.approx(step, rel=1e-12)


@pytest.mark.parametrize("rows", [[[0, math.nan, 0.1]], [[0, math.inf, 0.1]], [0, 0.1, 0.2], [[0]], []],
                         ids=["nan", "inf", "flat", "one-value", "empty"])
def test_garbled_trace_fails(rows):
    with pytest.raises(loop.LoopError):
        loop.largest_step_fs(trace(rows))


# ---- step size of the bench --------------------------------------------------
# The plan quotes 0.47 FS at OSR 32 with ideal thresholds and 0.71 FS with the
# thresholds at their limit. OSR 128 steps a little further.

@pytest.mark.parametrize("osr, shift, step", [
    (32, 0.25, 0.7101), (128, 0.25, 0.7295), (32, 0.0, 0.4736), (128, 0.0, 0.4918),
])
def test_step_of_each_osr(osr, shift, step):
    assert loop.ota1_step_fs(shift_lsb=shift, osrs=(osr,)) == pytest.approx(step, abs=5e-5)


def test_step_is_the_larger_of_both_osrs():
    both = loop.ota1_step_fs()

    assert both == loop.ota1_step_fs(osrs=(128,))
    assert both == loop.ota1_step_fs(osrs=(128, 32)) == loop.ota1_step_fs(osrs=(32, 128))
    assert both > loop.ota1_step_fs(osrs=(32,))


def test_step_is_a_share_of_the_supply():
    assert loop.ota1_step_fs(vdd=1.62) == pytest.approx(loop.ota1_step_fs(vdd=1.98), rel=1e-9)


def test_step_without_osr_fails():
    with pytest.raises(loop.LoopError):
        loop.ota1_step_fs(osrs=())
