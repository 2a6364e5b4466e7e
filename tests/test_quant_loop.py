# ==============================================================================
# test_quant_loop.py    measured quantizer thresholds in the loop model
# ==============================================================================

import math
from dataclasses import replace
from pathlib import Path

import pytest

from avel.model import loop
from avel.sizing import quant_loop

ROOT  = Path(__file__).resolve().parent.parent
CASES   = ROOT / "tests" / "cases" / "quant_loop"
GOOD    = CASES / "tt.out"
CORNERS = ("tt", "ss_hot", "ff_cold")
UNIT    = 26.645

TT_CIRCUIT_MV = (-758.125, -540.2, -318.7, -96.4, 128.9, 352.6, 576.3, 812.5)
TT_SOURCE_MV  = (-786.2, -561.9, -336.8, -111.7, 113.1, 338.0, 563.4, 788.1)


def write_log(folder, circuit_v, source_v=None):
    """A log in the form of the bench, with the thresholds given in volts."""
    source_v = circuit_v if source_v is None else source_v
    lines = ["* quant_thresholds log written by the test", "",
             "Circuit: * run at tt, 1.8 v, 27 c",
             "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
             "No. of Data Rows : 1642"]
    lines += [f"threshold{index}_mv = {1e3 * value!r}" for index, value in enumerate(circuit_v, 1)]
    lines += [f"ideal_threshold{index}_mv = {1e3 * value!r}" for index, value in enumerate(source_v, 1)]
    lines += ["runs: eight searches in circuit and eight with an ideal source"]
    path = quant_loop.log_path(folder, "tt")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def runs_of(folder, corners=CORNERS, case=None):
    """Run folders in the layout of the sign-off run, each log copied from its case."""
    for corner in corners:
        path = quant_loop.log_path(folder, corner)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text((CASES / f"{case or corner}.out").read_text())
    return folder


def edited(tmp_path, old, new, source=GOOD):
    text = source.read_text()
    assert old in text
    path = tmp_path / "run.log"
    path.write_text(text.replace(old, new))
    return path


def ktc_tt():
    return quant_loop.ktc_v2(27.0, UNIT)


# ---- run log -----------------------------------------------------------------

def test_good_log_is_read():
    thresholds = quant_loop.read_log(GOOD)

    assert thresholds.circuit_v == pytest.approx([1e-3 * value for value in TT_CIRCUIT_MV], rel=1e-12)
    assert thresholds.source_v == pytest.approx([1e-3 * value for value in TT_SOURCE_MV], rel=1e-12)


def test_repeat_with_the_same_value_is_read():
    text = GOOD.read_text()

    assert "threshold8_mv = 812.5" in text and "threshold8_mv = 8.125000e+02" in text
    assert quant_loop.read_log(GOOD).circuit_v[7] == pytest.approx(0.8125, rel=1e-12)


def test_missing_file_fails(tmp_path):
    with pytest.raises(quant_loop.QuantLoopError, match="cannot read"):
        quant_loop.read_log(quant_loop.log_path(tmp_path, "tt"))


def test_missing_threshold_fails():
    with pytest.raises(quant_loop.QuantLoopError, match="the log has no threshold6_mv$"):
        quant_loop.read_log(CASES / "missing_threshold.out")


def test_missing_source_threshold_fails(tmp_path):
    path = edited(tmp_path, "ideal_threshold2_mv = -5.619000e+02\n", "")

    with pytest.raises(quant_loop.QuantLoopError, match="the log has no ideal_threshold2_mv$"):
        quant_loop.read_log(path)


def test_garbled_number_fails():
    with pytest.raises(quant_loop.QuantLoopError, match="threshold4_mv is not a number"):
        quant_loop.read_log(CASES / "garbled.out")


@pytest.mark.parametrize("value", ["nan", "inf", "-9_6.4", "-96.4 mV", "", "1.2.3", "0x10"])
def test_garbled_forms_fail(tmp_path, value):
    path = edited(tmp_path, "threshold4_mv = -9.640000e+01", f"threshold4_mv = {value}")

    with pytest.raises(quant_loop.QuantLoopError, match="threshold4_mv is not a number"):
        quant_loop.read_log(path)


def test_overflowing_number_fails(tmp_path):
    path = edited(tmp_path, "threshold4_mv = -9.640000e+01", "threshold4_mv = -1e999")

    with pytest.raises(quant_loop.QuantLoopError, match="threshold4_mv is -1e999"):
        quant_loop.read_log(path)


def test_duplicate_with_different_value_fails():
    with pytest.raises(quant_loop.QuantLoopError, match="threshold8_mv is printed as 812.5 and as 813.5"):
        quant_loop.read_log(CASES / "duplicate.out")


def test_out_of_order_fails():
    with pytest.raises(quant_loop.QuantLoopError, match="threshold 5 at -96.4 mV is not above threshold 4"):
        quant_loop.read_log(CASES / "out_of_order.out")


def test_equal_neighbours_fail(tmp_path):
    path = edited(tmp_path, "threshold7_mv = 5.763000e+02", "threshold7_mv = 3.526000e+02")

    with pytest.raises(quant_loop.QuantLoopError, match="threshold 7 at 352.6 mV is not above threshold 6"):
        quant_loop.read_log(path)


def test_neighbours_a_microvolt_apart_are_read(tmp_path):
    path = edited(tmp_path, "threshold7_mv = 5.763000e+02", "threshold7_mv = 3.526010e+02")

    circuit = quant_loop.read_log(path).circuit_v

    assert circuit[6] - circuit[5] == pytest.approx(1e-6, rel=1e-6)


def test_turned_over_bank_fails(tmp_path):
    ideal = loop.ideal_thresholds(1.8)
    path = write_log(tmp_path, tuple(-value for value in ideal), ideal)

    with pytest.raises(quant_loop.QuantLoopError, match="threshold 2 .* is not above threshold 1"):
        quant_loop.read_log(path)


def test_source_out_of_order_fails(tmp_path):
    path = edited(tmp_path, "ideal_threshold3_mv = -3.368000e+02", "ideal_threshold3_mv = -5.700000e+02")

    with pytest.raises(quant_loop.QuantLoopError, match="ideal-source threshold 3 .* is not above"):
        quant_loop.read_log(path)


def test_other_figures_are_ignored(tmp_path):
    extra = "threshold9_mv = garbled\nmax_threshold1_mv = 1e3\nthreshold1_mv_old = x\ny2 = -7.0e+02 mV\n"
    path = edited(tmp_path, "largest_difference_mv", extra + "largest_difference_mv")

    assert quant_loop.read_log(path) == quant_loop.read_log(GOOD)


# ---- step of ota1_step -------------------------------------------------------

def test_bench_step_is_read():
    assert 0.5 < quant_loop.bench_step_fs() < 1.0


@pytest.mark.parametrize("deck, message", [
    ("title\n.param quarter = 0.25\n.end\n", "0 times"),
    ("title\n.param large = 0.73\n.param large = 0.71\n.end\n", "2 times"),
    ("title\n.param large = 0.7x\n.end\n", "0 times"),
], ids=["missing", "twice", "garbled"])
def test_bench_without_one_step_fails(tmp_path, deck, message):
    path = tmp_path / "ota1_step.sp"
    path.write_text(deck)

    with pytest.raises(quant_loop.QuantLoopError, match=message):
        quant_loop.bench_step_fs(path)


def test_missing_bench_fails(tmp_path):
    with pytest.raises(quant_loop.QuantLoopError, match="cannot read"):
        quant_loop.bench_step_fs(tmp_path / "ota1_step.sp")


# ---- noise and corners -------------------------------------------------------

def test_ktc_noise_by_hand():
    # 4 kT/Cs1 at 300.15 K over 8 units of 26.645 fF, the 7.8e-8 V2 of the noise budget
    assert ktc_tt() == pytest.approx(4 * 1.380649e-23 * 300.15 / 213.16e-15, rel=1e-9)
    assert ktc_tt() == pytest.approx(7.776e-8, rel=1e-3)
    assert quant_loop.ktc_v2(85.0, UNIT) / ktc_tt() == pytest.approx(358.15 / 300.15, rel=1e-12)


def test_corners_of_the_limits_file():
    assert quant_loop.corner_of("tt") == (1.8, 27.0)
    assert quant_loop.corner_of("ss_hot") == (1.62, 85.0)
    assert quant_loop.corner_of("ff_cold") == (1.98, -40.0)


def test_unknown_corner_fails():
    with pytest.raises(quant_loop.QuantLoopError, match="no corner"):
        quant_loop.corner_of("warm")


def test_missing_sizing_file_fails(tmp_path):
    with pytest.raises(quant_loop.QuantLoopError, match="cannot read"):
        quant_loop.unit_ff(tmp_path)


def test_garbled_sizing_file_fails(tmp_path):
    (tmp_path / "unit_cap.toml").write_text('[unit]\nunit_ff = "26.6"\n')

    with pytest.raises(quant_loop.QuantLoopError, match="not a finite number"):
        quant_loop.unit_ff(tmp_path)


# ---- loop --------------------------------------------------------------------

def test_ideal_thresholds_give_the_ideal_loop(tmp_path):
    ideal = loop.ideal_thresholds(1.8)
    corner = quant_loop.study("tt", quant_loop.read_log(write_log(tmp_path, ideal)), unit=UNIT)
    params = replace(loop.LoopParams.ideal(vdd=1.8), sampled_v2=ktc_tt())

    for osr in (32, 128):
        direct = loop.simulate(params, osr).sinad_db
        print(f"OSR {osr}: {corner.measured.sinad_db[osr]:.4f} dB read from the log, {direct:.4f} dB direct")
        assert corner.measured.sinad_db[osr] == pytest.approx(direct, abs=0.01)
        assert corner.reference.sinad_db[osr] == pytest.approx(direct, abs=0.01)


def test_thresholds_at_seven_tenths_cost_several_db(tmp_path):
    # The quantizer section of the architecture quotes 7.3 dB, to 60.7 dB
    shrunk = tuple(0.7 * value for value in loop.ideal_thresholds(1.8))
    corner = quant_loop.study("tt", quant_loop.read_log(write_log(tmp_path, shrunk)), unit=UNIT, osrs=(32,))
    drop = corner.reference.sinad_db[32] - corner.measured.sinad_db[32]

    print(f"OSR 32: {corner.reference.sinad_db[32]:.2f} dB ideal, {corner.measured.sinad_db[32]:.2f} dB "
          f"at 0.7, drop {drop:.2f} dB")
    assert 5.0 < drop < 10.0


def test_quarter_lsb_towards_zero_gives_the_step_of_the_loop(tmp_path):
    shifted = loop.shifted_thresholds(1.8, 0.25)
    thresholds = quant_loop.read_log(write_log(tmp_path, shifted))
    quiet = quant_loop.study("tt", thresholds, unit=UNIT, sampled_v2=0.0)
    noisy = quant_loop.study("tt", thresholds, unit=UNIT)
    expected = loop.ota1_step_fs(vdd=1.8)

    print(f"largest step {expected:.4f} FS from ota1_step_fs, {quiet.measured.largest_step_fs:.4f} FS "
          f"without noise, {noisy.measured.largest_step_fs:.4f} FS with kT/C "
          f"({noisy.measured.step_fs[32]:.4f} at OSR 32, {noisy.measured.step_fs[128]:.4f} at OSR 128)")
    assert quiet.measured.largest_step_fs == pytest.approx(expected, abs=1e-9)
    assert noisy.measured.largest_step_fs == pytest.approx(expected, abs=0.02)
    assert noisy.measured.largest_step_fs > noisy.reference.largest_step_fs + 0.2


def test_threshold_outside_the_supply_fails(tmp_path):
    wide = (-1.8,) + loop.ideal_thresholds(1.8)[1:]

    with pytest.raises(quant_loop.QuantLoopError, match="outside"):
        quant_loop.study("tt", quant_loop.read_log(write_log(tmp_path, wide)), unit=UNIT)


# ---- figures -----------------------------------------------------------------

@pytest.mark.parametrize("steps", [{32: 0.70, 128: 0.72}, {32: 0.72, 128: 0.70}])
def test_larger_step_of_either_osr(steps):
    assert quant_loop.Figures(sinad_db={}, step_fs=steps).largest_step_fs == 0.72


def test_no_step_fails():
    with pytest.raises(quant_loop.QuantLoopError):
        quant_loop.Figures(sinad_db={}, step_fs={}).largest_step_fs


@pytest.mark.parametrize("step, within", [(0.73, True), (0.73 + 1e-6, False), (0.70, True)])
def test_step_just_past_the_bench(step, within):
    figures = quant_loop.Figures(sinad_db={}, step_fs={32: step})
    corner = quant_loop.Corner(name="tt", vdd=1.8, temp_c=27.0, sampled_v2=0.0, thresholds=None,
                               measured=figures, reference=figures)

    assert quant_loop.within_step(corner, 0.73) is within


def corner_with(circuit_v, source_v=None):
    thresholds = quant_loop.Thresholds(circuit_v=circuit_v, source_v=source_v or circuit_v)
    return quant_loop.Corner(name="tt", vdd=1.8, temp_c=27.0, sampled_v2=0.0, thresholds=thresholds,
                             measured=None, reference=None)


@pytest.mark.parametrize("index, other", [(0, 7), (7, 0)])
def test_largest_error_of_either_end(index, other):
    moved = list(loop.ideal_thresholds(1.8))
    moved[index] += 0.045
    moved[other] -= 0.0225

    assert quant_loop.error_lsb(corner_with(tuple(moved))) == pytest.approx(0.2, rel=1e-9)


@pytest.mark.parametrize("index, other", [(2, 5), (5, 2)])
def test_largest_source_difference_of_either_order(index, other):
    ideal = loop.ideal_thresholds(1.8)
    source = list(ideal)
    source[index] += 0.030
    source[other] -= 0.010

    assert quant_loop.source_difference_mv(corner_with(ideal, tuple(source))) == pytest.approx(30.0, rel=1e-9)


# ---- command -----------------------------------------------------------------

def figures_of(text):
    found = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            found[name] = float(value)
    return found


def test_command_on_the_good_runs(tmp_path, capsys):
    out = tmp_path / "table" / "quant_loop.rst"
    code = quant_loop.main(["--runs", str(runs_of(tmp_path / "runs")), "--out", str(out)])
    printed = capsys.readouterr().out
    figures = figures_of(printed)
    step = quant_loop.bench_step_fs()
    print(printed)

    for corner, vdd in zip(CORNERS, (1.8, 1.62, 1.98)):
        assert figures[f"{corner}_vdd"] == vdd
        assert figures[f"{corner}_step_fs"] == max(figures[f"{corner}_step32_fs"], figures[f"{corner}_step128_fs"])
        assert figures[f"{corner}_step_margin_fs"] == pytest.approx(step - figures[f"{corner}_step_fs"], abs=2e-4)
        for osr in (32, 128):
            assert math.isfinite(figures[f"{corner}_sinad{osr}_db"])
            assert math.isfinite(figures[f"{corner}_ideal_sinad{osr}_db"])
    assert figures["tt_error_lsb"] == pytest.approx(0.1306, abs=1e-4)
    assert figures["tt_source_difference_mv"] == pytest.approx(28.075, abs=0.006)
    assert code == 0
    rows = [line for line in out.read_text().splitlines() if line.split()[:1] in ([name] for name in CORNERS)]
    assert len(rows) == 3
    assert rows[0].split()[1:4] == ["1.80", f"{figures['tt_sinad32_db']:.2f}", f"{figures['tt_sinad128_db']:.2f}"]


def test_command_with_a_missing_corner_fails(tmp_path, capsys):
    runs, out = runs_of(tmp_path / "runs", ("tt",)), tmp_path / "quant_loop.rst"
    code = quant_loop.main(["--runs", str(runs), "--corners", "tt,ss_hot", "--out", str(out)])
    printed = capsys.readouterr().out

    assert code == 1
    assert "tt_sinad32_db = " in printed
    assert "quant_loop: ss_hot: cannot read" in printed and "FAIL, no figures at ss_hot" in printed
    assert not out.exists()


def test_command_with_a_bad_log_fails(tmp_path, capsys):
    runs = runs_of(tmp_path / "runs", ("tt",), "duplicate")
    code = quant_loop.main(["--runs", str(runs), "--corners", "tt"])

    assert code == 1
    assert "printed as 812.5 and as 813.5" in capsys.readouterr().out
