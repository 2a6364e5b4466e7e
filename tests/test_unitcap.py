# ==============================================================================
# test_unitcap.py    unit capacitor study and its sizing file
# ==============================================================================

import json
import math
import os
from dataclasses import replace

import numpy as np
import optuna
import pytest

from avel import kit, sizing
from avel.model import loop
from avel.model import noise
from avel.sizing import unitcap

LIMITS = unitcap.LIMITS


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set")
    return root


def figures(size=5.0, osr32=None, osr128=None, thermal=88.0):
    return {
        "size_um": size, "unit_ff": 53.0, "sigma_pct": 0.09,
        "noise_tt_v2": 1e-8, "ktc_tt_v2": 1e-8, "noise_ss_hot_v2": 1e-8, "ktc_ss_hot_v2": 1e-8,
        "thermal_osr128_db": thermal,
        "osr32_db": osr32 if osr32 is not None else [66.0] * unitcap.SAMPLES,
        "osr128_db": osr128 if osr128 is not None else [80.0] * unitcap.SAMPLES,
        "cpu_s": 1.0,
    }


# ---- hand equations ----------------------------------------------------------

def test_array_area_of_the_plan_unit():
    # 52 units and their rings at a 7 um pitch, about 5200 um2 in the plan
    assert unitcap.pitch(5.0) == pytest.approx(7.0)
    assert unitcap.array_area(5.0) == pytest.approx(106 * 49)


def test_hand_size_lands_on_the_thermal_target():
    corner = kit.corner_named(LIMITS, "ss_hot")
    mim = kit.mim_parameters(pdk_root(), corner.get("cap"))
    size = unitcap.hand_size(corner, mim)

    array_f = 8 * mim.ca * (size + mim.dw) ** 2
    sampled = 4 * noise.BOLTZMANN * (corner["temp"] + noise.KELVIN) / array_f
    params = replace(loop.LoopParams.ideal(vdd=corner["vdd"]), sampled_v2=sampled)
    assert loop.thermal_snr_db(params, 128) == pytest.approx(unitcap.THERMAL_DB, abs=1e-6)


def test_hand_size_grows_with_the_target():
    corner = kit.corner_named(LIMITS, "ss_hot")
    mim = kit.mim_parameters(pdk_root(), corner.get("cap"))
    small = unitcap.hand_size(corner, mim, target_db=83.0)
    large = unitcap.hand_size(corner, mim, target_db=86.0)

    # 3 dB more asks for twice the area
    assert (large + mim.dw) ** 2 / (small + mim.dw) ** 2 == pytest.approx(10 ** 0.3, rel=1e-6)


def test_snap_keeps_the_grid_and_bounds():
    assert unitcap.snap(3.4971) == pytest.approx(3.5)
    assert unitcap.snap(0.5) == unitcap.SIZE_LOW
    assert unitcap.snap(40.0) == unitcap.SIZE_HIGH


# ---- samples -----------------------------------------------------------------

def test_samples_differ_by_seed_and_repeat_by_seed():
    base = loop.LoopParams.ideal()
    first = unitcap.draw_sample(base, 0.001, 1)
    again = unitcap.draw_sample(base, 0.001, 1)
    other = unitcap.draw_sample(base, 0.001, 2)

    assert first.units == again.units and first.thresholds_v == again.thresholds_v
    assert first.units["cs1"] != other.units["cs1"]


def test_sample_spread_follows_sigma():
    base = loop.LoopParams.ideal()
    sigma = 0.002
    values = []
    for seed in range(1, 41):
        sample = unitcap.draw_sample(base, sigma, seed)
        values += [value for sides in sample.units.values() for side in sides for value in side]
    spread = np.std(np.array(values) / loop.UNIT_FF - 1)

    assert spread == pytest.approx(sigma, rel=0.1)


def test_thresholds_move_by_the_comparator_sigma():
    base = loop.LoopParams.ideal()
    moves = []
    for seed in range(1, 41):
        sample = unitcap.draw_sample(base, 0.0, seed)
        moves += list(np.subtract(sample.thresholds_v, base.thresholds_v))

    assert np.std(moves) == pytest.approx(unitcap.THRESHOLD_SIGMA_V, rel=0.15)


# ---- worst of the samples ----------------------------------------------------

@pytest.mark.parametrize("values", [[66.0, 63.0], [63.0, 66.0]])
def test_worst_is_the_least_in_either_order(values):
    assert unitcap.worst(values) == 63.0


@pytest.mark.parametrize("values", [[], [66.0, math.nan], [math.inf, 66.0]])
def test_worst_refuses_missing_samples(values):
    with pytest.raises(unitcap.StudyError):
        unitcap.worst(values)


def test_reaching_counts_from_the_limit():
    assert unitcap.reaching([77.99, 78.0, 80.0], 78.0) == 2


# ---- constraints -------------------------------------------------------------

def test_osr32_floor_is_the_row_plus_margin():
    assert unitcap.judge(figures()).floor_osr32_db == unitcap.row_min("sinad_osr32", LIMITS) + 6


@pytest.mark.parametrize("least, feasible", [(64.0, True), (63.99, False)])
def test_osr32_constraint_just_past(least, feasible):
    values = [66.0] * (unitcap.SAMPLES - 1) + [least]
    assert unitcap.judge(figures(osr32=values)).feasible is feasible


@pytest.mark.parametrize("thermal, feasible", [(86.0, True), (85.99, False)])
def test_thermal_constraint_just_past(thermal, feasible):
    assert unitcap.judge(figures(thermal=thermal)).feasible is feasible


@pytest.mark.parametrize("least, met", [(78.0, True), (77.99, False)])
def test_stretch_needs_every_sample(least, met):
    values = [80.0] * (unitcap.SAMPLES - 1) + [least]
    assert unitcap.judge(figures(osr128=values)).stretch_met is met


def test_choose_takes_the_least_feasible_area_in_either_order():
    small = unitcap.judge(figures(size=3.5))
    large = unitcap.judge(figures(size=4.0))
    tight = unitcap.judge(figures(size=3.0, thermal=85.0))

    assert unitcap.choose([small, large, tight]).size_um == 3.5
    assert unitcap.choose([tight, large, small]).size_um == 3.5


def test_choose_fails_with_nothing_feasible():
    with pytest.raises(unitcap.StudyError):
        unitcap.choose([unitcap.judge(figures(thermal=80.0))])


# ---- figures file ------------------------------------------------------------

def test_figures_file_round_trip(tmp_path):
    path = tmp_path / "figures.json"
    path.write_text(json.dumps(figures()))

    assert unitcap.read_figures(path)["size_um"] == 5.0


@pytest.mark.parametrize("change", ["missing", "short", "garbled"])
def test_figures_file_must_be_whole(tmp_path, change):
    path = tmp_path / "figures.json"
    data = figures()
    if change == "missing":
        del data["thermal_osr128_db"]
        path.write_text(json.dumps(data))
    elif change == "short":
        data["osr32_db"] = data["osr32_db"][:-1]
        path.write_text(json.dumps(data))
    else:
        path.write_text(json.dumps(data)[:-20])

    with pytest.raises(unitcap.StudyError):
        unitcap.read_figures(path)


def test_row_min_of_an_unknown_row_fails():
    with pytest.raises(unitcap.StudyError):
        unitcap.row_min("no_such_row", LIMITS)


# ---- Optuna study ------------------------------------------------------------

def test_objective_records_constraints_and_resumes(tmp_path, monkeypatch):
    def fake(size, out, worker, root):
        return figures(size=size, thermal=80.0 + 2 * size)

    monkeypatch.setattr(unitcap, "figures_for", fake)
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    storage = unitcap.storage(tmp_path)
    study = optuna.create_study(study_name=unitcap.STUDY, storage=storage, direction="minimize",
                                sampler=optuna.samplers.TPESampler(seed=1))
    study.optimize(lambda trial: unitcap.objective(trial, tmp_path, 0, "unused"), n_trials=3)

    again = optuna.load_study(study_name=unitcap.STUDY, storage=storage)
    assert len(again.trials) == 3
    for trial in again.trials:
        size = trial.params["size_um"]
        assert trial.value == pytest.approx(unitcap.array_area(size))
        assert trial.constraints["thermal"] == pytest.approx(unitcap.THERMAL_DB - (80.0 + 2 * size))


# ---- sizing file -------------------------------------------------------------

def test_sizing_text_reads_back(tmp_path):
    chosen = unitcap.judge(figures(size=3.5))
    stretch = unitcap.judge(figures(size=12.0))
    text = unitcap.sizing_text(chosen, figures(size=3.5), 3.5, 32, stretch, "abc1234")
    (tmp_path / "unit_cap.toml").write_text(text)

    assert sizing.unit_size(tmp_path) == 3.5
    assert sizing.read("unit_cap", ["unit.pitch_um", "stretch.size_um"], tmp_path) == {
        "unit.pitch_um": 5.5, "stretch.size_um": 12.0}
    assert "Generated by python -m avel.sizing.unitcap" in text


def test_committed_sizing_is_whole():
    fields = ["unit.size_um", "unit.pitch_um", "unit.area_um2", "study.worst_osr32_db",
              "study.thermal_osr128_db", "study.reach_osr128", "stretch.size_um"]
    values = sizing.read("unit_cap", fields)

    assert values["unit.pitch_um"] == pytest.approx(unitcap.pitch(values["unit.size_um"]))
    assert values["unit.area_um2"] == pytest.approx(unitcap.array_area(values["unit.size_um"]), abs=1)


@pytest.mark.parametrize("text, message", [
    (None, "cannot read"),
    ("[unit]\npitch_um = 5.5\n", "has no unit.size_um"),
    ("[unit]\nsize_um = \"big\"\n", "not a finite number"),
    ("[unit]\nsize_um = true\n", "not a finite number"),
    ("[unit]\nsize_um = nan\n", "not a finite number"),
    ("[unit\nsize_um = 3\n", "is not TOML"),
    ("[unit]\nsize_um = -1\n", "not positive"),
])
def test_sizing_reader_refuses_bad_files(tmp_path, text, message):
    if text is not None:
        (tmp_path / "unit_cap.toml").write_text(text)

    with pytest.raises(sizing.SizingError, match=message):
        sizing.unit_size(tmp_path)
