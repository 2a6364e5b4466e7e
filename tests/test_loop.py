# ==============================================================================
# test_loop.py    loop model against hand calculations and review cases
# ==============================================================================

import importlib.util
import math
import shutil
import subprocess
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from avel.model import dsp
from avel.model import loop

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "loop"
SS_HOT = CASES / "ss_hot_plan.toml"
PATCH = ROOT / "tests" / "faults" / "loop_keep_feedforward.patch"

IDEAL = loop.LoopParams.ideal()
SWEEP = np.linspace(-1, 1, 41)


def with_units(params, group, side, index, value):
    units = dict(params.units)
    sides = [list(units[group][0]), list(units[group][1])]
    sides[side][index] = value
    units[group] = (tuple(sides[0]), tuple(sides[1]))
    return replace(params, units=units)


def dac_levels(codes, vdd):
    return (codes - 4) / 4 * vdd


# ---- loop equations ----------------------------------------------------------

def test_quantizer_gain_of_two_gives_unit_stf_and_second_order_ntf():
    osr, vdd = 32, IDEAL.vdd
    result = loop.convert(IDEAL, osr, loop.tone(IDEAL, osr, 16, -6.0, 7)[:, :osr])
    v = dac_levels(result.codes, vdd)
    error = v - 2 * result.y2
    padded = np.concatenate([np.zeros((16, 2)), error], axis=1)

    # V = X + (1 - z^-1)^2 E and Y1 = -z^-1 (1 - z^-1) E from cycle 1 on
    shaped = padded[:, 2:] - 2 * padded[:, 1:-1] + padded[:, :-2]
    assert np.allclose(error[:, 0], 0)
    assert np.allclose(v[:, 1:], result.inputs[:, 1:] + shaped[:, 1:], rtol=0, atol=1e-12)
    assert np.allclose(result.y1[:, 1:], -(padded[:, 2:] - padded[:, 1:-1]), rtol=0, atol=1e-12)


def test_estimate_follows_the_input_less_the_integrated_residual():
    # X N(N-1)/2 - sum of Y1(m) = sum (N - n) V(n), so the estimate misses X by 2 S / (N (N - 1))
    for osr in (32, 128):
        result = loop.convert_dc(IDEAL, osr, np.linspace(-1, 1, 201))
        residual = result.y1[:, 1:].sum(axis=1) / IDEAL.vdd
        expected = np.linspace(-1, 1, 201) - 2 * residual / (osr * (osr - 1))
        assert np.allclose(result.estimate_fs, expected, rtol=0, atol=1e-12)
        inside = np.abs(np.linspace(-1, 1, 201)) <= 0.8
        assert np.all(np.abs(result.estimate_fs - np.linspace(-1, 1, 201))[inside] < 1 / (osr * (osr - 1)))


def test_ideal_sqnr_meets_its_budget():
    for osr in (32, 128):
        result = loop.simulate(IDEAL, osr)
        assert loop.ideal_sqnr_holds(osr, result.sinad_db), (osr, result.sinad_db)


@pytest.mark.parametrize("osr, sinad, holds", [
    (32, 66.99, False), (32, 67.01, True), (32, 68.99, True), (32, 69.01, False),
    (128, 90.49, False), (128, 90.51, True), (128, 93.49, True), (128, 93.51, False),
])
def test_ideal_sqnr_limits(osr, sinad, holds):
    assert loop.ideal_sqnr_holds(osr, sinad) is holds


def test_ideal_sqnr_check_refuses_what_it_cannot_judge():
    with pytest.raises(loop.LoopError):
        loop.ideal_sqnr_holds(64, 80.0)
    with pytest.raises(loop.LoopError):
        loop.ideal_sqnr_holds(32, math.nan)


# ---- reset and the feedforward path ------------------------------------------

@pytest.mark.parametrize("source", ["ideal", "ss_hot"])
def test_first_code_is_four_for_every_input(source):
    params = IDEAL if source == "ideal" else loop.LoopParams.from_toml(SS_HOT)
    result = loop.convert_dc(params, 32, SWEEP)

    assert np.all(result.codes[:, 0] == 4)
    assert np.allclose(result.y2[:, 1], 0.5 * SWEEP * params.vdd, rtol=0, atol=0.01 * params.vdd)


def keep_feedforward(tmp_path):
    copy = tmp_path / "copy"
    (copy / "avel" / "model").mkdir(parents=True)
    shutil.copy(ROOT / "avel" / "model" / "loop.py", copy / "avel" / "model")
    patched = subprocess.run(["patch", "-p1", "-d", str(copy), "-i", str(PATCH)], capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr

    spec = importlib.util.spec_from_file_location("loop_keep_feedforward", copy / "avel" / "model" / "loop.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_feedforward_kept_through_reset_doubles_the_first_code(tmp_path):
    faulty = keep_feedforward(tmp_path)
    result = faulty.convert_dc(faulty.LoopParams.ideal(), 32, SWEEP)

    assert np.all(result.codes[:, :2] == 4)
    assert np.allclose(result.y1[:, 2], SWEEP * IDEAL.vdd, rtol=0, atol=1e-12)


def test_cleared_feedforward_holds_neither_symptom():
    result = loop.convert_dc(IDEAL, 32, SWEEP)
    large = np.abs(SWEEP) > 0.2

    assert np.all(result.codes[large, 1] != 4)
    assert np.all(np.abs(result.y1[large, 2]) <= 0.125 * IDEAL.vdd + 1e-12)


@pytest.mark.parametrize("osr", [32, 128])
def test_peaks_stay_inside_the_swing_at_ss_hot(osr):
    params = loop.swing_limited(loop.corner_vdd("ss_hot"))
    assert params.ota1.swing_v == pytest.approx(0.92)

    six = loop.simulate(params, osr, dbfs=-6.0)
    three = loop.simulate(params, osr, dbfs=-3.0)

    assert six.y1_peak_fs <= 0.25 and six.y2_peak_fs <= 0.44, (six.y1_peak_fs, six.y2_peak_fs)
    assert six.clips == 0
    assert three.clips == 0


def test_feedforward_kept_through_reset_clips_at_ss_hot(tmp_path):
    faulty = keep_feedforward(tmp_path)
    params = faulty.swing_limited(loop.corner_vdd("ss_hot"))
    healthy = loop.simulate(loop.swing_limited(loop.corner_vdd("ss_hot")), 32, dbfs=-4.0)

    result = faulty.simulate(params, 32, dbfs=-4.0)

    assert result.clips > 0
    assert result.sinad_db < healthy.sinad_db - 10


# ---- DAC unit, flicker, decision delay ---------------------------------------

def test_open_dac_unit_drops_sinad_far_below_the_row():
    opened = with_units(IDEAL, "cs1", 0, 3, 0.0)
    result = loop.simulate(opened, 32)

    assert result.sinad_db < 58 - 20, result.sinad_db


def test_flicker_runs_on_across_conversions():
    params = replace(IDEAL, flicker_v2=1e-9)
    noise = loop.input_noise(params, 8, 32)

    assert np.array_equal(noise, loop.flicker_input(params, 8 * 32).reshape(8, 32))
    assert not np.allclose(noise[0], noise[1])


def test_flicker_of_100_uv_in_band_gives_76_db():
    osr = 128
    count = dsp.POINTS * osr
    unit = dsp.band_power(loop.flicker_input(replace(IDEAL, flicker_v2=1.0), count), loop.CLOCK_HZ,
                          loop.CLOCK_HZ / (2 * osr))
    params = replace(IDEAL, flicker_v2=(100e-6) ** 2 / unit)
    assert dsp.band_power(loop.flicker_input(params, count), loop.CLOCK_HZ,
                          loop.CLOCK_HZ / (2 * osr)) == pytest.approx(1e-8, rel=1e-9)

    result = loop.simulate(params, osr)

    assert abs(result.sinad_db - 76) <= 1, result.sinad_db


def test_late_decision_lowers_sinad_at_ss_hot():
    params = loop.LoopParams.from_toml(SS_HOT)
    budget = loop.simulate(params, 32)
    late = loop.simulate(replace(params, decision_ns=40.0), 32)

    assert late.sinad_db < budget.sinad_db, (late.sinad_db, budget.sinad_db)


def test_late_decision_costs_decibels_at_osr_128():
    # At OSR 32 the 40 ns decision costs under 0.1 dB with these figures, so
    # the effect is shown where quantization no longer hides it.
    params = loop.LoopParams.from_toml(SS_HOT)
    budget = loop.simulate(params, 128)
    late = loop.simulate(replace(params, decision_ns=40.0), 128)

    assert late.sinad_db < budget.sinad_db - 3, (late.sinad_db, budget.sinad_db)


# ---- thermal noise against the hand figure -----------------------------------

def test_decimator_weight_by_hand():
    assert loop.decimator_weight(3) == pytest.approx(5 / 9)
    for osr in (2, 32, 128):
        assert loop.decimator_weight(osr) == pytest.approx(2 * (2 * osr - 1) / (3 * osr * (osr - 1)))


def test_thermal_snr_by_hand():
    # 0.9 V peak is 0.405 V2, over 0.405 uV2 times 5/9
    params = replace(loop.LoopParams.ideal(vdd=1.8), sampled_v2=0.405e-6)
    dbfs = 20 * math.log10(0.5)
    assert loop.thermal_snr_db(params, 3, dbfs) == pytest.approx(60 + 10 * math.log10(9 / 5), abs=1e-9)


def test_sampled_noise_matches_the_hand_figure():
    osr = 128
    weight = loop.decimator_weight(osr)
    tone_power = (10 ** (-6 / 20) * IDEAL.vdd) ** 2 / 2
    params = replace(IDEAL, sampled_v2=tone_power / (1e7 * weight))
    hand = loop.thermal_snr_db(params, osr)
    assert hand == pytest.approx(70.0)

    result = loop.simulate(params, osr)

    assert loop.thermal_agrees(result.sinad_db, params, osr), (result.sinad_db, hand)


@pytest.mark.parametrize("offset, agrees", [(0.49, True), (-0.49, True), (0.51, False), (-0.51, False)])
def test_thermal_agreement_limit(offset, agrees):
    params = replace(IDEAL, sampled_v2=1e-8)
    hand = loop.thermal_snr_db(params, 32)
    assert loop.thermal_agrees(hand + offset, params, 32) is agrees


def test_thermal_figures_refuse_what_they_cannot_judge():
    with pytest.raises(loop.LoopError):
        loop.thermal_snr_db(IDEAL, 32)
    with pytest.raises(loop.LoopError):
        loop.thermal_agrees(math.nan, replace(IDEAL, sampled_v2=1e-8), 32)


def test_sampled_noise_is_drawn_twice_a_cycle_from_the_seed():
    params = replace(IDEAL, sampled_v2=2e-6, seed=9)
    noise = loop.input_noise(params, 1024, 128)

    # 131072 draws leave the variance within 2 % at five sigma
    assert np.var(noise) == pytest.approx(2e-6, rel=0.02)
    assert np.array_equal(noise, loop.input_noise(params, 1024, 128))
    assert not np.allclose(noise, loop.input_noise(replace(params, seed=10), 1024, 128))


# ---- finite gain and settling by hand ----------------------------------------

def test_finite_gain_step_of_stage_one():
    # A = 100, Cs = Cf = 8 x 53.045 fF = 424.36 fF, Cp = 20 fF, X = 0.3 FS at 1.8 V
    params = replace(IDEAL, ota1=loop.Ota(gain_db=40.0, input_ff=20.0))
    result = loop.convert_dc(params, 4, [0.3])

    lead = 1 + (424.36 + 20) / (100 * 424.36)
    divide = 1 + (424.36 + 424.36 + 20) / (100 * 424.36)
    assert result.codes[0, 1] == 5
    first = (0.54 - 0.45) / divide
    assert result.y1[0, 2] == pytest.approx(first, rel=1e-12)
    second = (0.54 - (result.codes[0, 2] - 4) * 0.45 + first * lead) / divide
    assert result.y1[0, 3] == pytest.approx(second, rel=1e-12)


def test_finite_gain_step_of_stage_two():
    # Cx = Cy = Cyi = 106.09 fF and Cf2 = 212.18 fF on a node with Cp = 15 fF
    params = replace(IDEAL, ota2=loop.Ota(gain_db=40.0, input_ff=15.0))
    result = loop.convert_dc(params, 4, [0.3])

    divide = 1 + (3 * 106.09 + 212.18 + 15) / (100 * 212.18)
    lead = 1 + (2 * 106.09 + 212.18 + 15) / (100 * 212.18)
    first = 106.09 / 212.18 * 0.54 / divide
    assert result.y2[0, 1] == pytest.approx(first, rel=1e-12)

    # then Cy carries the change of Y1 and Cyi dumps it, with X held
    y1 = 0.54 - (result.codes[0, 1] - 4) * 0.45
    assert result.y1[0, 2] == pytest.approx(y1, rel=1e-12)
    second = (first * lead + 2 * 106.09 / 212.18 * y1) / divide
    assert result.y2[0, 2] == pytest.approx(second, rel=1e-12)


SLEW = 37.88e6
TAU = 5.54e-9
WINDOW = 72e-9


@pytest.mark.parametrize("sign", [1, -1])
def test_settling_error_in_each_branch(sign):
    small, middle, large = 0.1, 0.79, 3.0
    steps = sign * np.array([small, middle, large])
    error = loop.settling_error(steps, WINDOW, TAU, SLEW)

    slewing = middle / SLEW - TAU
    assert 0 < slewing < WINDOW and small < SLEW * TAU
    assert large / SLEW - TAU > WINDOW
    assert error[0] == pytest.approx(sign * small * math.exp(-WINDOW / TAU), rel=1e-12)
    assert error[1] == pytest.approx(sign * SLEW * TAU * math.exp(-(WINDOW - slewing) / TAU), rel=1e-12)
    assert error[2] == pytest.approx(sign * (large - SLEW * WINDOW), rel=1e-12)


def test_settling_error_is_continuous_at_both_branch_edges():
    edge = SLEW * TAU
    both = loop.settling_error(np.array([edge * (1 - 1e-9), edge * (1 + 1e-9)]), WINDOW, TAU, SLEW)
    assert both[0] == pytest.approx(both[1], rel=1e-6)
    edge = SLEW * (WINDOW + TAU)
    both = loop.settling_error(np.array([edge * (1 - 1e-9), edge * (1 + 1e-9)]), WINDOW, TAU, SLEW)
    assert both[0] == pytest.approx(both[1], rel=1e-6)


def test_one_settling_step_of_each_stage():
    # beta 424.36 / 868.72 in stage 1 and 212.18 / 545.45 in stage 2, no slew limit
    ugf = 20e6
    params = replace(IDEAL, ota1=loop.Ota(ugf_hz=ugf, input_ff=20.0), ota2=loop.Ota(ugf_hz=ugf, input_ff=15.0))
    result = loop.convert_dc(params, 4, [0.3])

    tau1 = 1 / (2 * math.pi * ugf * 424.36 / 868.72)
    tau2 = 1 / (2 * math.pi * ugf * 212.18 / 545.45)
    y2 = 0.27 * (1 - math.exp(-76e-9 / tau2))
    assert result.y2[0, 1] == pytest.approx(y2, rel=1e-12)
    assert result.codes[0, 1] == 5
    assert result.y1[0, 2] == pytest.approx(0.09 * (1 - math.exp(-72e-9 / tau1)), rel=1e-12)


def test_clipped_outputs_are_held_and_counted():
    params = replace(IDEAL, ota2=loop.Ota(swing_v=0.1))
    result = loop.convert_dc(params, 8, [0.5, 0.01])

    assert np.abs(result.y2).max() == pytest.approx(0.1)
    assert result.clips2 > 0 and result.clips1 == 0
    assert loop.convert_dc(IDEAL, 8, [0.5, 0.01]).clips == 0


# ---- parameter file ----------------------------------------------------------

def test_parameter_file_round_trip(tmp_path):
    params = loop.LoopParams.from_toml(SS_HOT)
    assert params.ota1.slew_v_per_us == pytest.approx(37.88)
    assert params.thresholds_v == pytest.approx(loop.ideal_thresholds(1.62))

    opened = with_units(replace(params, sampled_v2=5.9e-8, flicker_v2=1e-12, seed=4), "cs1", 1, 2, 0.0)
    path = tmp_path / "params.toml"
    opened.to_toml(path)
    assert loop.LoopParams.from_toml(path) == opened
    ideal = tmp_path / "ideal.toml"
    IDEAL.to_toml(ideal)
    assert loop.LoopParams.from_toml(ideal) == IDEAL


@pytest.mark.parametrize("line", ["vdd ", "seed ", "cyi ", "input_ff ", "thresholds_v "])
def test_parameter_file_missing_a_field_fails(tmp_path, line):
    lines = SS_HOT.read_text().splitlines()
    kept = [text for text in lines if not text.startswith(line)]
    assert len(kept) < len(lines)
    path = tmp_path / "missing.toml"
    path.write_text("\n".join(kept) + "\n")

    with pytest.raises(loop.LoopError, match="has no"):
        loop.LoopParams.from_toml(path)


@pytest.mark.parametrize("old, new", [
    ("vdd          = 1.62", 'vdd          = "1.62 V"'),
    ("gain_db       = 61.7", "gain_db       = true"),
    ("seed         = 1", "seed         = 1.5"),
    ("cx  = [[61.3, 61.3], [61.3, 61.3]]", "cx  = [[61.3, 61.3, 61.3], [61.3, 61.3]]"),
    ("cx  = [[61.3, 61.3], [61.3, 61.3]]", 'cx  = [[61.3, "61.3"], [61.3, 61.3]]'),
    ("cx  = [[61.3, 61.3], [61.3, 61.3]]", "cx  = [[61.3, -61.3], [61.3, 61.3]]"),
    ("swing_v       = 0.92", "swing_v       = nan"),
    ("decision_ns  = 4.0", "decision_ns  = 76.0"),
    ("sampled_v2   = 0.0", "sampled_v2   = 0.0\nsampled_v3   = 0.0"),
    ("[ota2]", "[ota2"),
])
def test_parameter_file_with_a_garbled_value_fails(tmp_path, old, new):
    text = SS_HOT.read_text()
    assert old in text
    path = tmp_path / "garbled.toml"
    path.write_text(text.replace(old, new, 1))

    with pytest.raises(loop.LoopError):
        loop.LoopParams.from_toml(path)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(loop.LoopError, match="cannot read"):
        loop.LoopParams.from_toml(tmp_path / "absent.toml")


# ---- refused runs ------------------------------------------------------------

def test_runs_refuse_bad_arguments():
    with pytest.raises(loop.LoopError):
        loop.simulate(IDEAL, 1)
    with pytest.raises(loop.LoopError):
        loop.simulate(IDEAL, 32, conversions=512)
    with pytest.raises(loop.LoopError):
        loop.convert(IDEAL, 4, np.array([[0.1, math.nan, 0.1, 0.1]]))
    with pytest.raises(loop.LoopError):
        loop.convert(IDEAL, 4, np.zeros((2, 5)))
    with pytest.raises(loop.LoopError):
        loop.convert_dc(with_units(IDEAL, "cf1", 0, 0, -1.0), 4, [0.1])
    with pytest.raises(loop.LoopError):
        loop.convert_dc(replace(IDEAL, thresholds_v=IDEAL.thresholds_v[:7]), 4, [0.1])
    with pytest.raises(loop.LoopError):
        loop.convert_dc(replace(IDEAL, ota1=loop.Ota(gain_db=0.0)), 4, [0.1])


def test_command_prints_every_figure(capsys):
    assert loop.main([]) == 0
    lines = capsys.readouterr().out.splitlines()
    figures = dict(line.split(" = ") for line in lines)
    assert len(figures) == len(lines)
    for name in ("ideal_sinad32_db", "ideal_sfdr32_db", "ideal_sinad128_db", "ideal_sfdr128_db",
                 "swing_m6dbfs_osr32_y1_peak_fs", "swing_m3dbfs_osr32_clips"):
        assert math.isfinite(float(figures[name]))
