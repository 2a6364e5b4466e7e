# ==============================================================================
# test_cmfb_ramp.py    OTA1 AC gain against a ramp on the clocked CMFB
# ==============================================================================

import math
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from avel import kit
from avel.checks import cmfb_ramp
from avel.checks.mirror_check import CheckError, read_figures

ROOT      = Path(__file__).resolve().parent.parent
CASES     = ROOT / "tests" / "cases" / "cmfb_ramp"
LIMITS    = ROOT / "signoff" / "modulator.limits.toml"
IDEAL     = CASES / "ideal_ota.spice"
GOOD_AC   = (CASES / "good_ac.out").read_text()
GOOD_RAMP = (CASES / "good_ramp.out").read_text()

# Gain of the behavioural OTA in the hand check
KNOWN_DB  = 60.0
HAND_DB   = 0.2
IDEAL_GM  = 500e-6
PERIOD_S  = 160e-9


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set, so the kit's models cannot be read")
    return root


def typical():
    return kit.corner_named(LIMITS, "tt")


def patched(folder, source, relative, patch):
    """A copy of source at its path under folder, with a test patch applied."""
    copy = folder / "copy"
    target = copy / relative
    target.parent.mkdir(parents=True, exist_ok=True)
    shutil.copy(source, target)
    result = subprocess.run(["patch", "-p1", "-d", str(copy), "-i", str(CASES / patch)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return target


# ---- hand check with a behavioural OTA ---------------------------------------
# Each output of the behavioural cell carries gm/2 times the input difference
# into gain/gm, so v(outp, outm) / v(inp, inm) = gain exactly at DC. Both
# benches must read it within 0.2 dB, which a halved output or a reversed sign
# would miss by 6 dB or by the whole reading.

@pytest.mark.parametrize("gain_db", [KNOWN_DB, KNOWN_DB + 10])
def test_both_benches_read_a_known_gain(tmp_path, gain_db):
    gain = 10 ** (gain_db / 20)
    result = cmfb_ramp.run(typical(), tmp_path, pdk_root(), params={"ideal_gain": gain}, cells=[IDEAL])

    # The AC bench adds a period over CS from each output to VCM, which the
    # behavioural cell has no CS to match, so its own output resistance is
    # shared with that load.
    cs_ff = read_figures((tmp_path / "ac" / "run.log").read_text(), ["cs_ff"])["cs_ff"]
    output_ohm = gain / IDEAL_GM
    load_ohm = PERIOD_S / (cs_ff * 1e-15)
    loaded_db = 20 * math.log10(IDEAL_GM * output_ohm * load_ohm / (output_ohm + load_ohm))

    assert result.ac_gain_db == pytest.approx(loaded_db, abs=HAND_DB)
    assert result.ramp_gain_db == pytest.approx(gain_db, abs=HAND_DB)
    assert result.ramp_gain > 0
    assert abs(result.cm_last_v) < 1e-9


def test_half_output_reads_six_db_low(tmp_path):
    deck = patched(tmp_path, cmfb_ramp.RAMP_DECK, "benches/ota1_ramp.sp", "half_output.patch")
    result = cmfb_ramp.run(typical(), tmp_path / "run", pdk_root(), cells=[IDEAL], ramp_deck=deck)

    assert result.ramp_gain_db == pytest.approx(KNOWN_DB - 20 * math.log10(2), abs=HAND_DB)
    with pytest.raises(CheckError, match="outside 1 dB"):
        cmfb_ramp.compare([result])


def test_reversed_outputs_give_no_gain(tmp_path):
    cell = patched(tmp_path, IDEAL, "tests/cases/cmfb_ramp/ideal_ota.spice", "swapped_outputs.patch")

    with pytest.raises(CheckError, match="ngspice reported an error"):
        cmfb_ramp.run(typical(), tmp_path / "run", pdk_root(), cells=[cell])


# ---- OTA1 schematic ----------------------------------------------------------
# With the CS reset in the AC bench, both benches must agree on the schematic.

def test_schematic_agrees_at_tt(tmp_path):
    result = cmfb_ramp.run(typical(), tmp_path, pdk_root())

    assert abs(result.settling_db) <= cmfb_ramp.SETTLING_DB
    cmfb_ramp.compare([result])


# ---- judgement on constructed results ----------------------------------------

def constructed(corner="tt", ac_db=68.0, difference=-0.5, late=0.0, cm=0.005, input_error=0.0):
    ramp_gain = 10 ** ((ac_db + difference) / 20)
    return cmfb_ramp.Crosscheck(corner=corner, ac_gain_db=ac_db, ac_cm_error_v=cm, ramp_gain=ramp_gain,
                                late_gain=ramp_gain * 10 ** (late / 20), input_error=input_error,
                                cm_first_v=0.02, cm_last_v=0.02, cm_ripple_v=0.02)


@pytest.mark.parametrize("difference", [0.999, -0.999, 0.0])
def test_difference_inside_limit_passes(difference):
    assert cmfb_ramp.compare([constructed(difference=difference)]).corner == "tt"


@pytest.mark.parametrize("difference", [1.001, -1.001])
def test_difference_just_past_limit_fails(difference):
    with pytest.raises(CheckError, match="tt: .* outside 1 dB"):
        cmfb_ramp.compare([constructed(difference=difference)])


@pytest.mark.parametrize("order", [("tt", "ss_hot"), ("ss_hot", "tt")])
def test_worst_corner_whichever_order(order):
    differences = {"tt": -0.3, "ss_hot": -0.8}
    results = [constructed(name, difference=differences[name]) for name in order]

    assert cmfb_ramp.worst(results).corner == "ss_hot"


@pytest.mark.parametrize("order", [(0.4, -0.9), (-0.9, 0.4)])
def test_worst_corner_by_size_not_sign(order):
    results = [constructed(f"corner_{index}", difference=value) for index, value in enumerate(order)]

    assert cmfb_ramp.worst(results).difference_db == pytest.approx(-0.9)


@pytest.mark.parametrize("order", [(-0.2, -1.2), (-1.2, -0.2)])
def test_one_corner_past_limit_fails_in_either_place(order):
    results = [constructed(f"corner_{index}", difference=value) for index, value in enumerate(order)]

    with pytest.raises(CheckError, match=f"corner_{order.index(-1.2)}: .* -1.20 dB apart"):
        cmfb_ramp.compare(results)


def test_no_result_fails():
    with pytest.raises(CheckError, match="no corner"):
        cmfb_ramp.compare([])


@pytest.mark.parametrize("cm", [0.0099, -0.0099])
def test_ac_common_mode_inside_window_passes(cm):
    cmfb_ramp.compare([constructed(cm=cm)])


@pytest.mark.parametrize("cm", [0.0101, -0.0101])
def test_ac_common_mode_past_window_fails(cm):
    with pytest.raises(CheckError, match="output common mode"):
        cmfb_ramp.compare([constructed(cm=cm)])


@pytest.mark.parametrize("late", [0.199, -0.199])
def test_settling_inside_limit_passes(late):
    cmfb_ramp.compare([constructed(late=late)])


@pytest.mark.parametrize("late", [0.201, -0.201])
def test_settling_past_limit_fails(late):
    with pytest.raises(CheckError, match="later half"):
        cmfb_ramp.compare([constructed(late=late)])


@pytest.mark.parametrize("error", [0.00099, -0.00099])
def test_input_error_inside_limit_passes(error):
    cmfb_ramp.compare([constructed(input_error=error)])


@pytest.mark.parametrize("error", [0.00101, -0.00101])
def test_input_error_past_limit_fails(error):
    with pytest.raises(CheckError, match="not open"):
        cmfb_ramp.compare([constructed(input_error=error)])


@pytest.mark.parametrize("gain", [0.0, -1147.0])
def test_ramp_gain_not_positive_fails(gain):
    result = constructed()
    result.ramp_gain = gain

    with pytest.raises(CheckError, match="not positive"):
        cmfb_ramp.compare([result])


def test_late_gain_not_positive_fails():
    result = constructed()
    result.late_gain = -result.ramp_gain

    with pytest.raises(CheckError, match="late ramp gain"):
        cmfb_ramp.compare([result])


@pytest.mark.parametrize("field", ["ac_gain_db", "ramp_gain", "input_error", "cm_ripple_v"])
def test_figure_not_finite_fails(field):
    result = constructed()
    setattr(result, field, math.nan)

    with pytest.raises(CheckError, match="not finite"):
        cmfb_ramp.compare([result])


# ---- log reader --------------------------------------------------------------

def edited(log, old, new):
    assert old in log
    return log.replace(old, new)


def test_good_logs_are_read():
    ac = cmfb_ramp.read_ac(GOOD_AC)
    ramp = cmfb_ramp.read_ramp(GOOD_RAMP)

    assert ac["gain_db"] == pytest.approx(68.40955)
    assert ac["cm_error"] == pytest.approx(5.0615124095e-03)
    assert ramp["ramp_gain"] == pytest.approx(1147.1211017)
    assert ramp["late_gain"] == pytest.approx(1150.765)
    assert ramp["cm_ripple_v"] == pytest.approx(1.9968193e-02)


@pytest.mark.parametrize("reader, log, line", [
    (cmfb_ramp.read_ac, GOOD_AC, "gain_db             =  6.840955e+01\n"),
    (cmfb_ramp.read_ac, GOOD_AC, "cm_error = 5.0615124095e-03\n"),
    (cmfb_ramp.read_ramp, GOOD_RAMP, "ramp_gain = 1.1471211017e+03\n"),
    (cmfb_ramp.read_ramp, GOOD_RAMP, "input_error = 0.0000000000e+00\n"),
])
def test_missing_figure_fails(reader, log, line):
    with pytest.raises(CheckError, match="the log has no"):
        reader(edited(log, line, ""))


@pytest.mark.parametrize("reader, log, old, new", [
    (cmfb_ramp.read_ac, GOOD_AC, "6.840955e+01", "6.84O955e+01"),
    (cmfb_ramp.read_ramp, GOOD_RAMP, "1.1471211017e+03", "1.1471211017e+0x"),
    (cmfb_ramp.read_ramp, GOOD_RAMP, "late_gain = 1.1507650000e+03", "late_gain = nan"),
])
def test_garbled_figure_fails(reader, log, old, new):
    with pytest.raises(CheckError, match="not a number|is nan"):
        reader(edited(log, old, new))


def test_figure_printed_twice_fails():
    line = "ramp_gain = 1.1471211017e+03\n"

    with pytest.raises(CheckError, match="printed twice"):
        cmfb_ramp.read_ramp(edited(GOOD_RAMP, line, line + line))


@pytest.mark.parametrize("warning", ["Warning: singular matrix:  check node xdut.cmc",
                                     "Error: timestep too small; time = 1.2e-06",
                                     "tran simulation(s) aborted"])
def test_stopped_run_fails(warning):
    log = edited(GOOD_RAMP, "runs: one transient", f"{warning}\nruns: one transient")

    with pytest.raises(CheckError):
        cmfb_ramp.read_ramp(log)


def test_singular_ac_operating_point_fails():
    log = edited(GOOD_AC, "No. of Data Rows : 1\n", "Warning: singular matrix:  check node xdut.cmc\n"
                                                     "No. of Data Rows : 1\n")

    with pytest.raises(CheckError, match="singular"):
        cmfb_ramp.read_ac(log)


@pytest.mark.parametrize("reader, log, marker", [
    (cmfb_ramp.read_ac, GOOD_AC, "runs: one operating point"),
    (cmfb_ramp.read_ramp, GOOD_RAMP, "runs: one transient"),
])
def test_run_without_its_end_fails(reader, log, marker):
    with pytest.raises(CheckError, match="stopped before the end"):
        reader(edited(log, marker, "runs cut short"))


def test_missing_deck_fails(tmp_path):
    with pytest.raises(CheckError, match="cannot read"):
        cmfb_ramp.run(typical(), tmp_path, pdk_root(), ramp_deck=tmp_path / "absent.sp")


# ---- command -----------------------------------------------------------------

def fake_runs(monkeypatch, differences):
    def run(corner, folder, pdk_root, **_):
        if corner["name"] not in differences:
            raise CheckError("the log has no ramp_gain")
        return constructed(corner["name"], difference=differences[corner["name"]])
    monkeypatch.setattr(cmfb_ramp, "run", run)


def test_command_passes_when_every_corner_agrees(tmp_path, monkeypatch, capsys):
    fake_runs(monkeypatch, {"tt": -0.2, "ss_hot": -0.9, "ff_cold": 0.3})

    assert cmfb_ramp.main(["--out", str(tmp_path)]) == 0
    output = capsys.readouterr().out
    for name in cmfb_ramp.CORNERS:
        for figure in ("ac_gain_db", "ramp_gain_db", "difference_db"):
            assert f"{name}.{figure} = " in output
    assert "ss_hot.difference_db = -0.900" in output
    assert "worst ss_hot" in output


def test_command_runs_the_netlist_it_is_given(tmp_path, monkeypatch):
    seen = []

    def run(corner, folder, pdk_root, cells=None, **_):
        seen.append(cells)
        return constructed(corner["name"], difference=0.1)
    monkeypatch.setattr(cmfb_ramp, "run", run)

    assert cmfb_ramp.main(["--corners", "tt", "--out", str(tmp_path)]) == 0
    assert cmfb_ramp.main(["--corners", "tt", "--out", str(tmp_path), "--netlist", "extracted.spice"]) == 0
    assert seen == [cmfb_ramp.CELLS, [Path("extracted.spice").resolve()]]


def test_command_fails_on_one_corner_past_limit(tmp_path, monkeypatch, capsys):
    fake_runs(monkeypatch, {"tt": -0.2, "ss_hot": -1.1, "ff_cold": 0.3})

    assert cmfb_ramp.main(["--out", str(tmp_path)]) == 1
    assert "FAIL, ss_hot" in capsys.readouterr().out


def test_command_fails_on_a_failed_run(tmp_path, monkeypatch, capsys):
    fake_runs(monkeypatch, {"tt": -0.2, "ff_cold": 0.3})

    assert cmfb_ramp.main(["--out", str(tmp_path)]) == 1
    output = capsys.readouterr().out
    assert "cmfb_ramp: ss_hot: the log has no ramp_gain" in output
    assert "no figures from ss_hot" in output


def test_command_fails_on_unknown_corner(tmp_path, capsys):
    assert cmfb_ramp.main(["--corners", "nokit", "--out", str(tmp_path)]) == 1
    assert "cmfb_ramp: nokit:" in capsys.readouterr().out


def test_command_without_corners_fails(tmp_path, capsys):
    assert cmfb_ramp.main(["--corners", " , ", "--out", str(tmp_path)]) == 1
    assert "no corner" in capsys.readouterr().out


def test_command_without_kit_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("PDK_ROOT", raising=False)

    assert cmfb_ramp.main(["--out", str(tmp_path)]) == 1
    assert "PDK_ROOT" in capsys.readouterr().out


def test_negative_gain_is_printed_linear():
    result = constructed()
    result.ramp_gain = -1147.0

    lines = cmfb_ramp.figure_lines(result)
    assert "tt.ramp_gain = -1147" in lines
    assert not any("ramp_gain_db" in line for line in lines)
