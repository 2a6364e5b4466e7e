# ==============================================================================
# test_ota_study.py    OTA1 sizing study: sizes, verdict and choice
# ==============================================================================

import math
from dataclasses import replace
from types import SimpleNamespace

import pytest

from avel.blocks import ota
from avel.sizing import ota_study as study


def corner(**values):
    base = dict(gain_db=65.0, ugf_hz=1e8, cm_error_v=0.001, current_ua=110.0, gm_us=300.0, margin_v=0.05,
                margin_group="pcas_pos", error_pct=0.02, large_pct=0.02, quarter_pct=0.01, slew_v_us=50.0,
                cpu_s=1.0)
    base.update(values)
    return study.Corner(**base)


# ---- sizes -------------------------------------------------------------------

def test_parameters_round_trip():
    sizes = ota.read_sizes()
    assert study.sizes_of(study.params_of(sizes)) == replace(sizes, **study.FIXED)


def test_sink_count_sets_the_sources():
    params = study.params_of(ota.read_sizes())
    params.update(nf_tail=16, nf_sink=6)
    sizes = study.sizes_of(params)
    assert sizes.nf_top == 14 and sizes.nf_sink == 6
    assert sizes.current_ua == pytest.approx(2 * 14 * 2.5 + 15)


def test_invalid_parameters_are_refused():
    params = study.params_of(ota.read_sizes())
    params["nf_in"] = 5
    with pytest.raises(study.StudyError, match="no valid sizes"):
        study.sizes_of(params)


def test_every_choice_is_a_valid_size():
    base = study.params_of(ota.read_sizes())
    for name, choices in study.CHOICES.items():
        for value in choices:
            study.sizes_of(dict(base, **{name: value}))


def test_starts_join_the_grid():
    sizes = replace(ota.read_sizes(), w_nbias=0.86, nf_nc=18)
    grid = study.choices_with([sizes])
    assert 0.86 in grid["w_nbias"] and 18 in grid["nf_nc"]
    assert grid["w_nbias"] == sorted(grid["w_nbias"])
    assert set(study.CHOICES["l_pc"]) <= set(grid["l_pc"])


def test_gate_area_by_hand():
    sizes = ota.read_sizes()
    s = sizes
    transistors = (2 * s.nf_in * s.w_in * s.l_in + s.nf_tail * s.w_n * s.l_n + 2 * s.nf_top * s.w_p * s.l_p
                   + 2 * s.nf_pc * s.w_pc * s.l_pc + 2 * s.nf_nc * s.w_nc * s.l_nc
                   + 2 * s.nf_sink * s.w_n * s.l_n
                   + 2 * 2 * s.w_p * s.l_p + 2 * 2 * s.w_n * s.l_n + s.w_nbias * s.l_nbias + s.w_pbias * s.l_pbias)
    # twelve transmission gates, each an LVT NMOS at 0.15 um and an LVT PMOS at 0.35 um
    switches = 8 * s.w_sw * (0.15 + 0.35) + 2 * s.w_rst * (0.15 + 0.35)
    assert study.gate_area_um2(sizes) == pytest.approx(transistors + switches)


# ---- verdict -----------------------------------------------------------------

@pytest.mark.parametrize("order", [("tt", "ss_hot"), ("ss_hot", "tt")])
def test_constraints_take_the_worst_corner_in_either_order(order):
    values = {"tt": corner(gain_db=66.0, error_pct=0.03, margin_v=0.10, current_ua=100.0, cm_error_v=-0.002),
              "ss_hot": corner(gain_db=62.0, error_pct=0.07, margin_v=0.02, current_ua=105.0, cm_error_v=0.004)}
    figures = {name: values[name] for name in order}
    gain, error, margin, current, cm = study.constraints(figures)
    assert gain == pytest.approx(61.0 - 62.0)
    assert error == pytest.approx(0.07 - 0.08)
    assert margin == pytest.approx(-0.02)
    assert current == pytest.approx(105.0 - 120.0)
    assert cm == pytest.approx(0.004 - 0.010)
    assert study.feasible(figures)


@pytest.mark.parametrize("field, value", [
    ("gain_db", 60.99), ("error_pct", 0.0801), ("margin_v", -0.0001), ("current_ua", 120.01),
    ("cm_error_v", -0.0101),
])
def test_just_past_each_margin_is_infeasible(field, value):
    assert not study.feasible({"tt": corner(), "ss_hot": corner(**{field: value})})


@pytest.mark.parametrize("margin, ok", [(-0.0001, False), (0.0, True)])
def test_crossing_margin_counts(margin, ok):
    figures = {"tt": corner(), "ss_cold": study.Crossing(margin_v=margin, margin_group="tail_mid", cpu_s=0.1)}
    assert study.feasible(figures) == ok


def test_no_corner_fails():
    with pytest.raises(study.StudyError, match="no corner"):
        study.constraints({})


# ---- choice ------------------------------------------------------------------

def trial(number, value, ok):
    return SimpleNamespace(number=number, value=value,
                           user_attrs={"constraints": [-1.0] * 5 if ok else [-1.0, 0.5, -1.0, -1.0, -1.0]})


@pytest.mark.parametrize("flip", [False, True])
def test_choice_is_the_least_feasible_area(flip):
    trials = [trial(0, 300.0, True), trial(1, 200.0, False), trial(2, 250.0, True), trial(3, math.inf, False)]
    if flip:
        trials.reverse()
    assert study.choose(trials).number == 2


def test_choice_fails_with_nothing_feasible():
    with pytest.raises(study.StudyError, match="no trial met"):
        study.choose([trial(0, 100.0, False)])


def test_trial_without_figures_counts_as_infeasible():
    bare = SimpleNamespace(number=0, value=10.0, user_attrs={})
    assert all(value > 0 for value in study.constraints_of(bare))
    with pytest.raises(study.StudyError):
        study.choose([bare])
