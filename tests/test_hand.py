# ==============================================================================
# test_hand.py    hand sizing of OTA1 against its budgets
# ==============================================================================

import math
import os
import tomllib
from dataclasses import replace

import pytest

from avel import kit
from avel.blocks import ota
from avel.sizing import gmid, hand
from avel.tech import KitError

MARGINS = ("tail_margin_cold_v", "sink_margin_v", "source_margin_v", "low_swing_margin_v",
           "high_swing_margin_v", "vbpc_margin_v", "vbnc_margin_v")


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set, so the kit's MIM parameters cannot be read")
    return root


@pytest.fixture(scope="module")
def table():
    return gmid.read_table()


@pytest.fixture(scope="module")
def plan():
    return hand.budget(pdk_root())


@pytest.fixture(scope="module")
def result(table, plan):
    return hand.size(table, plan)


def flat_curve(device, length, gm_ro=80.0, vdsat=0.1, densities=(0.1, 1.0, 4.0, 10.0, 100.0)):
    """A curve whose fields stay put while the current rises with VGS."""
    points = tuple(gmid.Point(vgs=0.5 + 0.1 * index, id_ua_um=density, gm_id=10.0, gm_ro=gm_ro,
                              vdsat=vdsat, vth=0.5, cgg_ff_um=1.0)
                   for index, density in enumerate(densities))
    return gmid.Curve(device, hand.HOT, 1.0, length, 0.81, points)


# ---- budget ------------------------------------------------------------------

def test_budget_repeats_the_figures_of_the_plan():
    # Extracted unit of 32.3 fF: Cs1 = Cf1 = 258 fF, beta 0.46, load 337 fF,
    # gm about 90 uS, 13 uA an output and a tail of 26 uA
    plan = hand.Budget(vdd=1.62, unit_um=3.5, unit_ff=32.3)
    cf1 = 8 * 32.3
    beta = cf1 / (2 * cf1 + 40)
    load = 4 * 32.3 + 70 + (1 - beta) * cf1
    tau = 57 / math.log(1000)

    assert plan.beta == pytest.approx(beta) and beta == pytest.approx(0.46, abs=0.005)
    assert plan.load_ff == pytest.approx(load) and load == pytest.approx(337, rel=0.01)
    assert plan.window_ns == pytest.approx(57)
    assert plan.tau_ns == pytest.approx(tau) and tau == pytest.approx(8.3, rel=0.01)
    assert plan.gm_needed_us == pytest.approx(load / (beta * tau))
    assert plan.gm_needed_us == pytest.approx(90, rel=0.03)
    assert plan.slew_ua == pytest.approx(load * 0.71 * 1.62 / 2 / 15)
    assert plan.slew_ua == pytest.approx(13, rel=0.03)
    assert plan.tail_needed_ua == pytest.approx(26, rel=0.03)


def test_budget_takes_the_kit_unit_at_the_high_capacitor_corner(plan):
    high = kit.mim_parameters(pdk_root(), "high")
    typical = kit.mim_parameters(pdk_root())
    assert plan.unit_um == 3.5
    assert plan.unit_ff == pytest.approx(high.ca * (3.5 + high.dw) ** 2 * 1e15)
    assert plan.unit_ff > kit.mim_unit_ff(3.5, typical)
    assert plan.vdd == 1.62


def test_swing_need_is_the_first_integrator_peak(plan):
    # 0.37 FS differential is 0.30 V on each output about VDD/2
    assert plan.swing_v == pytest.approx(0.81 - 0.37 * 1.62 / 2)


def test_budget_without_the_kit_fails():
    with pytest.raises(KitError):
        hand.budget("/nokit")


# ---- hand sizes --------------------------------------------------------------

def test_hand_sizes_meet_their_budgets(result, plan):
    sizes, figures = result.sizes, result.figures
    assert sizes.validate() is sizes
    assert figures["gm_us"] >= plan.gm_needed_us
    assert sizes.tail_ua >= 26 and sizes.tail_ua >= plan.tail_needed_ua
    assert sizes.current_ua <= 120
    assert sizes.top_ua > sizes.tail_ua
    assert figures["slew_time_ns"] <= plan.slew_ns
    assert figures["linear_error_pct"] <= 100 * plan.error
    assert figures["pair_cgg_ff"] <= hand.PAIR_CIN_FF
    assert figures["fold_pole_mhz"] >= hand.FOLD_POLE_RATIO * figures["closed_loop_mhz"]
    assert figures["ncas_pole_mhz"] >= hand.FOLD_POLE_RATIO * figures["closed_loop_mhz"]
    for name in MARGINS:
        assert figures[name] >= 0, name


def test_hand_keeps_the_reference_unit(result):
    assert (result.sizes.w_p, result.sizes.l_p) == (3.0, 1.0)
    assert gmid.DEVICES[hand.PMOS].w_um == hand.W_P


def test_hand_figures_follow_from_the_table(result, table):
    sizes, figures = result.sizes, result.figures
    density = sizes.tail_ua / 2 / (sizes.nf_in * sizes.w_in)
    pair = table.curve(hand.LVT, sizes.l_in, hand.HOT).at_density(density)

    assert figures["gm_us"] == pytest.approx(pair.gm_id * sizes.tail_ua / 2)
    assert figures["pair_cgg_ff"] == pytest.approx(pair.cgg_ff_um * sizes.w_in * sizes.nf_in)
    assert figures["current_ua"] == pytest.approx(2 * 2.5 * sizes.nf_top + 15)

    # Two more fingers a side would break the pair's share of the input capacitance
    wider = table.curve(hand.LVT, sizes.l_in, hand.HOT).at_density(
        sizes.tail_ua / 2 / ((sizes.nf_in + 2) * sizes.w_in))
    assert wider.cgg_ff_um * sizes.w_in * (sizes.nf_in + 2) > hand.PAIR_CIN_FF


def test_sizes_text_reads_back(result):
    text = hand.sizes_text(result.sizes)
    assert ota.sizes_from(tomllib.loads(text)["ota1"]) == result.sizes


def test_command_prints_every_figure(capsys, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", pdk_root())
    assert hand.main([]) == 0
    printed = {}
    for line in capsys.readouterr().out.splitlines():
        name, _, value = line.partition(" = ")
        printed[name] = float(value)
    assert {"gm_needed_us", "gm_us", "tail_ua", "current_ua", "nf_in", "nf_tail", *MARGINS} <= set(printed)


# ---- just past a budget ------------------------------------------------------

@pytest.mark.parametrize("share, refused", [(1.01, True), (0.99, False)])
def test_gm_just_past_the_widest_pair_is_refused(table, plan, result, share, refused):
    # An error target that asks share times the widest pair's gm
    gm = result.figures["gm_us"] * share
    error = math.exp(-plan.window_ns * plan.beta * gm / plan.load_ff)
    tight = replace(plan, error=error)
    assert tight.gm_needed_us == pytest.approx(gm)
    if refused:
        with pytest.raises(hand.HandError, match="widest pair"):
            hand.size(table, tight)
    else:
        assert hand.size(table, tight).figures["gm_us"] >= tight.gm_needed_us


@pytest.mark.parametrize("share, refused", [(1.001, True), (0.999, False)])
def test_load_just_past_a_40_ua_tail_is_refused(table, plan, share, refused):
    # Past 40 uA of tail the next step is 50 uA, and 2 x 60 + 15 uA is over 120 uA
    load = 40 / hand.SLEW_MARGIN / 2 * plan.slew_ns / plan.output_step_v * share
    heavy = replace(plan, cmfb_ff=plan.cmfb_ff + load - plan.load_ff)
    assert heavy.load_ff == pytest.approx(load)
    if refused:
        with pytest.raises(hand.HandError, match="ceiling"):
            hand.size(table, heavy)
    else:
        assert hand.size(table, heavy).sizes.tail_ua == 40


@pytest.mark.parametrize("ceiling, refused", [(114.9, True), (115.0, False)])
def test_current_just_past_the_ceiling_is_refused(table, plan, ceiling, refused):
    capped = replace(plan, current_ua=ceiling)
    if refused:
        with pytest.raises(hand.HandError, match="ceiling"):
            hand.size(table, capped)
    else:
        assert hand.size(table, capped).sizes.current_ua == 115


def test_swing_out_of_reach_is_refused(table, plan):
    with pytest.raises(hand.HandError, match="cascode"):
        hand.size(table, replace(plan, y1_peak_fs=0.9))


def test_table_without_the_cold_corner_fails(table, plan):
    kept = [curve for curve in table.curves.values() if curve.corner != hand.COLD]
    with pytest.raises(gmid.GmidError, match="ss_cold"):
        hand.size(gmid.Table(kept), plan)


# ---- steps -------------------------------------------------------------------

@pytest.mark.parametrize("need, fingers", [(40 / 1.5, 16), (40.01 / 1.5, 20), (30 / 1.5, 12), (1.0, 4)])
def test_tail_comes_in_steps_of_four_fingers(need, fingers):
    assert hand.tail_fingers(need) == fingers


@pytest.mark.parametrize("value, even", [(19.2, 20), (20.0, 20), (20.01, 22), (1.0, 2)])
def test_even_up(value, even):
    assert hand.even_up(value) == even


def test_widest_pair_takes_the_most_fingers_in_its_share(table):
    curve = table.curve(hand.LVT, 0.5, hand.HOT)
    six = curve.at_density(20 / 12).cgg_ff_um * 12

    assert hand.widest_pair(table, 20, 2.0, 0.5, cin_ff=six)[0] == 6
    assert hand.widest_pair(table, 20, 2.0, 0.5, cin_ff=six - 0.01)[0] == 4
    with pytest.raises(hand.HandError, match="keeps its gate"):
        hand.widest_pair(table, 20, 2.0, 0.5, cin_ff=1.0)


@pytest.mark.parametrize("short_ro, long_ro, chosen", [(50.0, 100.0, 1.0), (100.0, 50.0, 0.5)])
def test_cascode_takes_the_length_of_higher_gain(monkeypatch, short_ro, long_ro, chosen):
    table = gmid.Table([flat_curve(hand.NMOS, 0.5, short_ro), flat_curve(hand.NMOS, 1.0, long_ro)])
    monkeypatch.setattr(hand, "diode", lambda *args: (4.0, 1.0, None))
    length, fingers, point, _ = hand.cascode(table, hand.NMOS, 30, 1.0, 0.2, 0.0, 0.17, 2.0)
    assert (length, fingers) == (chosen, 2)


def test_cascode_without_headroom_is_refused(monkeypatch):
    table = gmid.Table([flat_curve(hand.NMOS, 0.5, vdsat=0.3)])
    monkeypatch.setattr(hand, "diode", lambda *args: (4.0, 1.0, None))
    with pytest.raises(hand.HandError, match="vdsat within 200 mV"):
        hand.cascode(table, hand.NMOS, 30, 1.0, 0.2, 0.0, 0.17, 2.0)


@pytest.mark.parametrize("first, second, chosen", [(1.25, 0.87, 2.0), (0.87, 1.25, 1.0)])
def test_diode_takes_the_width_nearest_the_table(first, second, chosen):
    # At VGS 0.7 V, the third point, 5 uA needs first um at L=1 and second um at L=2
    curves = [flat_curve(hand.NMOS, length, densities=(0.1, 1.0, 5 / width, 10.0, 100.0))
              for length, width in ((1.0, first), (2.0, second))]
    length, width, point = hand.diode(gmid.Table(curves), hand.NMOS, 5.0, 1.0, 0.7)
    assert length == chosen
    assert width == (second if chosen == 2.0 else first)
    assert point.vgs == pytest.approx(0.7)


def test_diode_narrower_than_the_kit_allows_is_refused():
    curves = [flat_curve(hand.NMOS, 1.0, densities=(0.1, 1.0, 5 / 0.5, 20.0, 100.0))]
    with pytest.raises(hand.HandError, match="diode"):
        hand.diode(gmid.Table(curves), hand.NMOS, 5.0, 1.0, 0.7)
