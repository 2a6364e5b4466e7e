# ==============================================================================
# test_comp_sizing.py    hand sizing of the comparator
# ==============================================================================

import math
import os
from pathlib import Path

import pytest

from avel import kit, sizing
from avel.sizing import comp, gmid

ROOT = Path(__file__).resolve().parent.parent


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set, so the kit's parameters cannot be read")
    return root


def kit_copy(tmp_path, text):
    path = tmp_path / comp.KIT_FILE
    path.parent.mkdir(parents=True)
    path.write_text(text)
    return tmp_path


# ---- offset ------------------------------------------------------------------

def test_slope_is_read_from_the_kit():
    assert comp.vth_slope_mv_um(pdk_root()) == pytest.approx(5.456)


@pytest.mark.parametrize("text", [
    "",
    f"+ {comp.SLOPE} = 0.005456\n+ {comp.SLOPE} = 0.005456\n",
    f"+ {comp.SLOPE} = five\n",
    f"+ {comp.SLOPE} = 0\n",
])
def test_a_missing_or_garbled_slope_fails(tmp_path, text):
    with pytest.raises(comp.CompError):
        comp.vth_slope_mv_um(kit_copy(tmp_path, text))


def test_a_missing_kit_fails(tmp_path):
    with pytest.raises(comp.CompError, match="cannot read"):
        comp.vth_slope_mv_um(tmp_path)


def test_offset_sigma_by_hand():
    # four devices of 8 um2 x 0.5 um: 2 x 5.456 / sqrt(4)
    assert comp.offset_sigma_mv(5.456, 8) == pytest.approx(5.456)
    assert comp.offset_sigma_mv(5.456, 4) == pytest.approx(2 * 5.456 / math.sqrt(2))


def test_fingers_step_just_past_the_target():
    sigma = comp.offset_sigma_mv(5.456, 8)
    assert comp.input_fingers(5.456, target_mv=sigma + 1e-6) == 8
    assert comp.input_fingers(5.456, target_mv=sigma - 1e-6) == 12


def test_an_unreachable_target_fails():
    with pytest.raises(comp.CompError):
        comp.input_fingers(5.456, target_mv=0.1)


# ---- hold and regeneration -----------------------------------------------------

def squares():
    params = kit.mim_parameters(pdk_root())
    return kit.mim_unit_ff(comp.CAP_UM, params)


def test_the_committed_hold_lifts_the_gates_within_the_load():
    table = gmid.read_table()
    square = squares()
    shift, load = comp.check_hold(table, comp.HOLD_UNITS * square, comp.NEUTRAL_UNITS * square, 8, 1.62)
    assert shift > 0
    assert load <= comp.O2_LOAD_LIMIT_FF


def test_a_hold_without_the_clock_square_lets_the_gates_fall():
    table = gmid.read_table()
    with pytest.raises(comp.CompError, match="fall"):
        comp.check_hold(table, 3 * squares(), 0.0, 8, 1.62)


def test_a_load_just_past_the_limit_fails():
    table = gmid.read_table()
    gate, _ = comp.gate_ff(table, 8, "tt", 1.8)
    neutral = squares()
    hold = comp.O2_LOAD_LIMIT_FF / comp.COMPARATORS - gate - neutral
    comp.check_hold(table, hold - 0.01, neutral, 8, 1.62)
    with pytest.raises(comp.CompError, match="over"):
        comp.check_hold(table, hold + 0.01, neutral, 8, 1.62)


def test_regeneration_is_a_time_constant_of_picoseconds():
    table = gmid.read_table()
    found = comp.regeneration(table, 1.62)
    assert found.tau_ns == pytest.approx(found.node_ff / found.gm_us)
    assert 0.02 < found.tau_ns < 0.5
    assert found.decision_ns < comp.DECISION_ROW_NS


# ---- sizes file ------------------------------------------------------------------

def test_committed_sizes_are_the_generator_output(tmp_path):
    out = tmp_path / "comp.toml"
    assert comp.main(["--pdk-root", pdk_root(), "--out", str(out)]) == 0
    assert out.read_text() == (ROOT / "sizing" / "comp.toml").read_text()
