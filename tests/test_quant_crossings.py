# ==============================================================================
# test_quant_crossings.py    quantizer crossing runs outside CI
# ==============================================================================

import os
import re
from pathlib import Path

import pytest

from avel.checks.mirror_check import CheckError
from avel.sizing import quant_crossings as quant
from avel.sizing.crossings import CrossingError

ROOT     = Path(__file__).resolve().parent.parent
CASES    = ROOT / "tests" / "cases" / "quant_crossings"
LIMITS   = ROOT / "signoff" / "modulator.limits.toml"
DECISION = (CASES / "comp_decision.out").read_text()
GOOD     = (CASES / "quant_thresholds.out").read_text()
LOST     = (CASES / "quant_thresholds_ideal_lost.out").read_text()
SILENT   = (CASES / "quant_thresholds_ideal_silent.out").read_text()
VDD      = 1.62

COMP = ".subckt avel_comp INP INM REFP REFM CLK OUTP OUTM VDD VSS"


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set, so the kit's models cannot be read")
    return root


def edited(log, *pairs):
    for old, new in pairs:
        assert old in log
        log = log.replace(old, new)
    return log


def decision_log(pos, neg):
    """The good comparator log with other decision times, decision_ns the later."""
    return edited(DECISION, ("decision_pos_ns = 1.1140000000e+00", f"decision_pos_ns = {pos!r}"),
                  ("decision_neg_ns = 1.1630000000e+00", f"decision_neg_ns = {neg!r}"),
                  ("decision_ns = 1.1630000000e+00", f"decision_ns = {max(pos, neg)!r}"))


def threshold_log(top_mv, error_lsb):
    """The log without ideal figures, with threshold 8 moved and error_lsb to match."""
    return edited(LOST, ("threshold8_mv = 7.1220000000e+02", f"threshold8_mv = {top_mv!r}"),
                  ("error_lsb = 3.7283950617e-02", f"error_lsb = {error_lsb!r}"))


# ---- comparator log ----------------------------------------------------------

def test_decision_log_is_read():
    figures, runs = quant.read_log("comp_decision", DECISION, VDD)

    assert figures == {"decision_pos_ns": 1.114, "decision_neg_ns": 1.163, "decision_ns": 1.163}
    assert runs == "two transients of 40 ns"


@pytest.mark.parametrize("pos, neg", [(1.21, 1.09), (1.09, 1.21)])
def test_decision_is_the_later_sign_either_way(pos, neg):
    figures, _ = quant.read_log("comp_decision", decision_log(pos, neg), VDD)

    assert figures["decision_ns"] == 1.21


@pytest.mark.parametrize("line", ["decision_ns = 1.1140000000e+00", "decision_ns = 2.3260000000e+00"])
def test_decision_that_is_not_the_later_sign_fails(line):
    log = edited(DECISION, ("decision_ns = 1.1630000000e+00", line))

    with pytest.raises(CheckError, match="decision_ns is printed as"):
        quant.read_log("comp_decision", log, VDD)


# ---- threshold log -----------------------------------------------------------

def test_threshold_log_with_ideal_figures_is_read():
    figures, runs = quant.read_log("quant_thresholds", GOOD, VDD)

    assert [figures[name] for name in quant.THRESHOLDS] == [-716.3, -512.1, -307.4, -103.9, 99.6, 302.8,
                                                             506.9, 712.2]
    assert [figures[name] for name in quant.IDEAL] == [-709.2, -506.6, -304.1, -101.6, 100.9, 303.4,
                                                        505.9, 708.4]
    assert figures["error_lsb"] == pytest.approx(0.037283950617)
    assert figures["ideal_error_lsb"] == pytest.approx(0.0022222222222)
    assert figures["source_difference_mv"] == 7.1
    assert figures["o2_cm_mv"] == -1.3518
    assert figures["cmfb_settle_mv"] == 0.0846
    assert runs == "74 transients, a warm-up of 12 periods and decisions of 84 ns"


def test_ideal_figures_lost_with_the_bracket_line_are_not_printed():
    figures, _ = quant.read_log("quant_thresholds", LOST, VDD)

    assert not set(quant.OPTIONAL) & set(figures)
    assert figures["error_lsb"] == pytest.approx(0.037283950617)
    lines = quant.figure_lines("ss_cold", {"quant_thresholds": (figures, "74 transients", 391.0)})
    assert "ss_cold_ideal_error_lsb = not printed" in lines
    assert "ss_cold_ideal_threshold8_mv = not printed" in lines
    assert "ss_cold_source_difference_mv = not printed" in lines
    assert "ss_cold_threshold8_mv = 712.2" in lines


def test_ideal_figures_lost_without_the_bracket_line_fail():
    with pytest.raises(CheckError, match="no ideal-source figures and no line 'a bracket of the ideal bank"):
        quant.read_log("quant_thresholds", SILENT, VDD)


def test_ideal_figures_beside_the_bracket_line_fail():
    log = edited(GOOD, ("o2_cm_mv =", "a bracket of the ideal bank gave a wrong decision\no2_cm_mv ="))

    with pytest.raises(CheckError, match="also says"):
        quant.read_log("quant_thresholds", log, VDD)


def test_part_of_the_ideal_figures_fails():
    log = edited(GOOD, ("ideal_threshold5_mv = 1.0090000000e+02\n", ""))

    with pytest.raises(CheckError, match="the log has no ideal_threshold5_mv"):
        quant.read_log("quant_thresholds", log, VDD)


def test_wrong_code_of_the_bank_on_ota2_fails():
    log = "\n".join(line for line in LOST.splitlines()
                    if not line.startswith(("threshold", "error_lsb")))
    log = edited(log, ("o2_cm_mv =", "a bracket of the bank on OTA2 gave a wrong code, so error_lsb is not "
                                     "printed\no2_cm_mv ="))

    with pytest.raises(CheckError, match="bank on OTA2 gave a wrong code"):
        quant.read_log("quant_thresholds", log, VDD)


# ---- figures against the thresholds ------------------------------------------
# At 1.62 V an LSB is 202.5 mV and the ideal thresholds are odd multiples of
# 101.25 mV, so threshold 1 of the good log sits 7.55 mV low, 0.03728 LSB.

def test_error_by_hand():
    assert quant.ideal_thresholds_mv(VDD) == pytest.approx([-708.75, -506.25, -303.75, -101.25, 101.25,
                                                            303.75, 506.25, 708.75])
    thresholds = [-716.3, -512.1, -307.4, -103.9, 99.6, 302.8, 506.9, 712.2]
    assert quant.threshold_error_lsb(thresholds, VDD) == pytest.approx(7.55 / 202.5)


@pytest.mark.parametrize("old, new, name", [
    ("error_lsb = 3.7283950617e-02", "error_lsb = 7.4567901234e-02", "error_lsb"),
    ("error_lsb = 3.7283950617e-02", "error_lsb = 1.8641975309e-02", "error_lsb"),
    ("ideal_error_lsb = 2.2222222222e-03", "ideal_error_lsb = 1.7283950617e-02", "ideal_error_lsb"),
    ("source_difference_mv = 7.1000000000e+00", "source_difference_mv = 3.5500000000e+00",
     "source_difference_mv"),
])
def test_figure_against_its_thresholds_fails(old, new, name):
    with pytest.raises(CheckError, match=f"{name} is printed as"):
        quant.read_log("quant_thresholds", edited(GOOD, (old, new)), VDD)


def test_thresholds_read_at_another_supply_fail():
    with pytest.raises(CheckError, match="error_lsb is printed as"):
        quant.read_log("quant_thresholds", GOOD, 1.8)


# ---- broken logs -------------------------------------------------------------

@pytest.mark.parametrize("bench, log, old, new, message", [
    ("comp_decision", DECISION, "decision_ns = 1.1630000000e+00", "decision_ns = 1,163", "not a number"),
    ("comp_decision", DECISION, "decision_neg_ns = 1.1630000000e+00", "decision_neg_ns = nan", "is nan"),
    ("quant_thresholds", GOOD, "threshold3_mv = -3.0740000000e+02", "threshold3_mv = -3.07.4e+02",
     "not a number"),
    ("quant_thresholds", GOOD, "ideal_error_lsb = 2.2222222222e-03", "ideal_error_lsb = 2.2e-03x",
     "not a number"),
    ("quant_thresholds", GOOD, "cmfb_settle_mv = 8.4600000000e-02\n", "", "the log has no cmfb_settle_mv"),
    ("quant_thresholds", GOOD, "o2_cm_mv = -1.3518000000e+00", "o2_cm_mv = -1.35\no2_cm_mv = -1.35",
     "printed twice"),
    ("comp_decision", DECISION, "runs: two transients of 40 ns\n", "", "0 lines starting 'runs:'"),
    ("quant_thresholds", GOOD, "runs: 74", "runs: 74\nruns: 74", "2 lines starting 'runs:'"),
    ("comp_decision", DECISION, "No. of Data Rows : 4032\nclock_edge", "Error: no such vector outp\nclock_edge",
     "ngspice reported an error"),
    ("quant_thresholds", GOOD, "No. of Data Rows : 172", "doAnalyses: TRAN:  Timestep too small",
     "stopped an analysis"),
])
def test_broken_log_fails(bench, log, old, new, message):
    with pytest.raises(CheckError, match=message):
        quant.read_log(bench, edited(log, (old, new)), VDD)


# ---- netlists ----------------------------------------------------------------

def test_committed_schematics_hold_their_cells():
    for cell in quant.PORTS:
        text = quant.read_netlist(ROOT / "cells" / f"{cell}.spice", cell)
        assert f".subckt {cell}" in text


def test_netlist_without_its_cell_fails():
    with pytest.raises(CrossingError, match="wrong_cell.spice: the netlist holds no .subckt avel_comp"):
        quant.read_netlist(CASES / "wrong_cell.spice", "avel_comp")


def test_netlist_of_another_cell_fails():
    with pytest.raises(CrossingError, match="no .subckt avel_ladder"):
        quant.read_netlist(ROOT / "cells" / "avel_ota2.spice", "avel_ladder")


def test_swapped_ports_fail(tmp_path):
    netlist = tmp_path / "swapped.spice"
    netlist.write_text(f"{COMP.replace('OUTP OUTM', 'OUTM OUTP')}\n.ends avel_comp\n")

    with pytest.raises(CrossingError, match="has the ports"):
        quant.read_netlist(netlist, "avel_comp")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(CrossingError, match="cannot read"):
        quant.read_netlist(tmp_path / "absent.spice", "avel_comp")


# ---- decks -------------------------------------------------------------------

def test_each_bench_gets_its_cells_and_crossing(tmp_path):
    netlists = {cell: ROOT / "cells" / f"{cell}.spice" for cell in quant.PORTS}
    folder, _ = quant.snapshot(netlists, tmp_path)

    jobs = {key: (text, run) for key, text, run in quant.jobs_for(pdk_root(), folder, tmp_path)}
    assert list(jobs) == [("ss_cold", "quant_thresholds"), ("ff_hot_low", "quant_thresholds"),
                          ("ss_cold", "comp_decision"), ("ff_hot_low", "comp_decision")]
    for (name, bench), (text, run) in jobs.items():
        included = re.findall(r"(?m)^\.include (.*/inputs/\S+)$", text)
        assert included == [str(folder / f"{cell}.spice") for cell in quant.BENCH_CELLS[bench]]
        assert run == tmp_path.resolve() / name / bench
    assert jobs["ss_cold", "comp_decision"][0].startswith("* run at ss, 1.62 V, -40 C, res high, cap high\n")
    assert jobs["ff_hot_low", "quant_thresholds"][0].startswith("* run at ff, 1.62 V, 85 C, res low, cap low\n")
    assert "rescap/res_low__cap_low.spice" in jobs["ff_hot_low", "comp_decision"][0]


# ---- verdicts ----------------------------------------------------------------

def found_with(decisions, errors):
    found = {}
    for name in decisions:
        found[name] = {"comp_decision": ({"decision_ns": decisions[name]}, "two transients", 0.6),
                       "quant_thresholds": ({"error_lsb": errors[name]}, "74 transients", 390.0)}
    return found


def test_rows_are_the_specifications():
    assert [quant.spec_limit(LIMITS, row) for row, _, _ in quant.ROWS] == [(1.5, "max"), (0.25, "max")]


@pytest.mark.parametrize("decision, error, holds", [(1.49, 0.24, True), (1.5, 0.25, True),
                                                    (1.51, 0.24, False), (1.49, 0.26, False)])
def test_limit_just_past(decision, error, holds):
    found = found_with({"ss_cold": 1.2, "ff_hot_low": decision}, {"ss_cold": 0.1, "ff_hot_low": error})

    lines, result = quant.verdicts(found, LIMITS)
    assert result is holds, lines


@pytest.mark.parametrize("order", [("ss_cold", "ff_hot_low"), ("ff_hot_low", "ss_cold")])
def test_worst_crossing_whichever_order(order):
    decisions = {"ss_cold": 1.31, "ff_hot_low": 0.94}
    errors = {"ss_cold": 0.08, "ff_hot_low": 0.27}
    found = found_with({name: decisions[name] for name in order}, errors)

    lines, holds = quant.verdicts(found, LIMITS)
    assert not holds
    assert lines == ["comp_decision: met at every crossing, worst 1.31 at ss_cold against max 1.5",
                     "quant_thresholds: MISSED at ff_hot_low, worst 0.27 at ff_hot_low against max 0.25"]


def test_no_crossing_fails():
    with pytest.raises(CrossingError, match="no crossing was run"):
        quant.verdicts({}, LIMITS)


# ---- command -----------------------------------------------------------------

def fake_runs(logs, fail=None):
    """run_all that hands each job its log, or fails the given job."""
    def run_all(jobs, workers=2):
        results = []
        for key, text, folder in jobs:
            assert text.startswith("* run at ")
            if key == fail:
                results.append((key, None, "ngspice exited with 1, see run.log", 0.0))
            else:
                results.append((key, logs.get(key, {"comp_decision": DECISION,
                                                    "quant_thresholds": GOOD}[key[1]]), None, 2.5))
        return results
    return run_all


def run_command(tmp_path, monkeypatch, logs=None, fail=None, arguments=()):
    monkeypatch.setenv("PDK_ROOT", pdk_root())
    monkeypatch.setattr(quant, "run_all", fake_runs(logs or {}, fail))
    return quant.main(["--out", str(tmp_path / "runs"), "--report", str(tmp_path / "report.rst"), *arguments])


def test_command_prints_both_crossings(tmp_path, monkeypatch, capsys):
    assert run_command(tmp_path, monkeypatch) == 0

    output = capsys.readouterr().out
    for name in quant.CORNERS:
        assert f"{name}_decision_ns = 1.163" in output
        assert f"{name}_error_lsb = 0.037284" in output
        assert f"{name}_ideal_threshold1_mv = -709.2" in output
        assert f"{name}_quant_thresholds_cpu_s = 2.5" in output
        assert f"{name}_quant_thresholds_runs = 74 transients, a warm-up of 12 periods" in output
    assert re.search(r"(?m)^commit = [0-9a-f]{7,}( \(working tree changed\))?$", output)
    assert "avel_comp = cells/avel_comp.spice" in output
    assert "comp_decision: met at every crossing, worst 1.163 at ss_cold against max 1.5" in output
    assert "cpu_s = 10.0" in output


def test_report_names_commit_and_netlists(tmp_path, monkeypatch, capsys):
    assert run_command(tmp_path, monkeypatch, logs={("ff_hot_low", "quant_thresholds"): LOST}) == 0

    report = (tmp_path / "report.rst").read_text()
    commit = quant.git("rev-parse", "--short", "HEAD").strip()
    assert f"The runs were made at commit {commit}" in report
    assert "``avel_ladder``\n     - ``cells/avel_ladder.spice``" in report
    assert re.search(r"\* - ``ideal_error_lsb``\n     - LSB\n     - 0\.00222222\n     - not printed\n", report)
    assert "The ideal-source figures were not printed at ff_hot_low" in report
    assert "is met at both crossings, with the worst ``decision_ns`` of 1.163 ns at ss_cold." in report
    assert "   python -m avel.sizing.quant_crossings --out " in report


def test_command_fails_on_a_missed_row(tmp_path, monkeypatch, capsys):
    logs = {("ff_hot_low", "comp_decision"): decision_log(1.51, 1.2)}

    assert run_command(tmp_path, monkeypatch, logs) == 1
    output = capsys.readouterr().out
    assert "comp_decision: MISSED at ff_hot_low, worst 1.51 at ff_hot_low against max 1.5" in output
    assert "is missed at ff_hot_low" in (tmp_path / "report.rst").read_text()


@pytest.mark.parametrize("top_mv, error_lsb, result", [(761.4, 0.26, 1), (757.35, 0.24, 0)])
def test_command_judges_the_threshold_error(tmp_path, monkeypatch, capsys, top_mv, error_lsb, result):
    logs = {("ss_cold", "quant_thresholds"): threshold_log(top_mv, error_lsb)}

    assert run_command(tmp_path, monkeypatch, logs) == result
    assert f"ss_cold_error_lsb = {error_lsb:g}" in capsys.readouterr().out


def test_command_fails_on_a_failed_run(tmp_path, monkeypatch, capsys):
    assert run_command(tmp_path, monkeypatch, fail=("ss_cold", "quant_thresholds")) == 2

    output = capsys.readouterr().out
    assert "quant_crossings: ss_cold quant_thresholds: ngspice exited with 1" in output
    assert "ss_cold_quant_thresholds_cpu_s = 0.0" in output
    assert "FAIL, 1 of 4 runs gave no figures, so no report was written" in output
    assert "ss_cold_decision_ns = 1.163" in output
    assert not (tmp_path / "report.rst").exists()


@pytest.mark.parametrize("log", [SILENT, edited(GOOD, ("error_lsb = 3.7283950617e-02", "error_lsb = 0.03x"))])
def test_command_fails_on_a_log_it_cannot_read(tmp_path, monkeypatch, capsys, log):
    assert run_command(tmp_path, monkeypatch, logs={("ff_hot_low", "quant_thresholds"): log}) == 2
    output = capsys.readouterr().out
    assert "quant_crossings: ff_hot_low quant_thresholds: " in output
    assert "ff_hot_low_quant_thresholds_cpu_s = 2.5" in output
    assert "ff_hot_low_quant_thresholds_runs = 74 transients" in output
    assert "FAIL, 1 of 4 runs gave no figures" in output


@pytest.mark.parametrize("arguments, message", [
    (["--comp", str(CASES / "wrong_cell.spice")], "no .subckt avel_comp"),
    (["--ota2", str(ROOT / "cells" / "avel_ladder.spice")], "no .subckt avel_ota2"),
    (["--ladder", "absent.spice"], "cannot read absent.spice"),
])
def test_command_refuses_bad_inputs(tmp_path, monkeypatch, capsys, arguments, message):
    def run_all(jobs, workers=2):
        pytest.fail("a run was started on a bad input")

    monkeypatch.setenv("PDK_ROOT", pdk_root())
    monkeypatch.setattr(quant, "run_all", run_all)
    assert quant.main(["--out", str(tmp_path), *arguments]) == 2
    assert message in capsys.readouterr().out


@pytest.mark.parametrize("workers", [0, 3])
def test_workers_outside_the_share_fail(workers):
    with pytest.raises(CrossingError, match="workers must be 1 to 2"):
        quant.run_all([], workers)


def test_command_without_kit_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("PDK_ROOT", raising=False)

    assert quant.main(["--out", str(tmp_path)]) == 2
    assert "PDK_ROOT" in capsys.readouterr().out
