# ==============================================================================
# test_gate.py    report gate beside the sign-off verdict
# ==============================================================================

import json
import subprocess
import sys
from pathlib import Path

import pytest

from avel.checks.gate import main

CASES = Path(__file__).parent / "cases" / "gate"


def run(capsys, *names):
    paths = [str(name if isinstance(name, Path) else CASES / name) for name in names]
    status = main(paths)
    return status, capsys.readouterr().out.splitlines()


def variant(tmp_path, name, change):
    report = json.loads((CASES / name).read_text())
    change(report)
    path = tmp_path / "bias" / "report.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(report))
    return path


def spec_item(report):
    return report["checks"]["spec"]["items"][0]


# ---- errors under pending rows -----------------------------------------------

def test_error_under_ordinary_pending_row_fails(capsys):
    status, lines = run(capsys, "open_error_under_pending.json")
    assert status == 1
    assert lines == [line for line in lines if line.startswith("gate fail bias: ")]
    assert any("spec/bias_startup" in line and "pending row" in line for line in lines)


def test_error_under_tool_row_passes(capsys):
    status, lines = run(capsys, "open_error_under_tool_row.json")
    assert status == 0
    assert lines == ["gate pass bias: 4 items, verdict OPEN"]


def test_error_without_pending_fails(capsys):
    status, lines = run(capsys, "open_error_without_pending.json")
    assert status == 1
    assert any("spec/bias_startup: error:" in line for line in lines)


def test_plain_fail_under_pending_row_passes(capsys):
    status, lines = run(capsys, "open_fail_under_pending.json")
    assert status == 0
    assert lines == ["gate pass bias: 4 items, verdict OPEN"]


@pytest.mark.parametrize("reason", [
    "tools: signoff cannot serve this bench",
    "tool signoff cannot serve this bench",
    " tool: signoff cannot serve this bench",
    "Tool: signoff cannot serve this bench",
    "the bench is not built yet, tool: later",
    "",
])
def test_reason_just_short_of_tool_prefix_fails(capsys, tmp_path, reason):
    def change(report):
        spec_item(report)["pending"] = reason
    path = variant(tmp_path, "open_error_under_tool_row.json", change)
    status, lines = run(capsys, path)
    assert status == 1
    assert any("spec/bias_startup" in line for line in lines)


def test_pending_reason_that_is_not_text_fails(capsys, tmp_path):
    def change(report):
        spec_item(report)["pending"] = ["tool: signoff cannot serve this bench"]
    status, lines = run(capsys, variant(tmp_path, "open_error_under_tool_row.json", change))
    assert status == 1


# ---- check status and verdict ------------------------------------------------

def test_check_status_error_fails(capsys):
    status, lines = run(capsys, "check_error.json")
    assert status == 1
    assert "gate fail bias: spec: check status error" in lines


def test_check_status_error_fails_even_under_tool_row(capsys):
    status, lines = run(capsys, "check_error_under_tool_row.json")
    assert status == 1
    assert "gate fail bias: spec: check status error" in lines
    assert not any("spec/bias_startup" in line for line in lines)


def test_verdict_fail_fails(capsys):
    status, lines = run(capsys, "verdict_fail.json")
    assert status == 1
    assert "gate fail bias: verdict FAIL" in lines


@pytest.mark.parametrize("verdict, expected", [
    ("PASS", 0), ("OPEN", 0), ("PARTIAL", 0),
    ("FAIL", 1), ("ERROR", 1), ("pass", 1), ("SIGNOFF OPEN", 1), ("", 1),
])
def test_verdicts(capsys, tmp_path, verdict, expected):
    def change(report):
        report["verdict"] = verdict
    status, lines = run(capsys, variant(tmp_path, "open_fail_under_pending.json", change))
    assert status == expected


# ---- unreadable reports ------------------------------------------------------

def test_missing_report_fails(capsys, tmp_path):
    path = tmp_path / "bias" / "report.json"
    status, lines = run(capsys, path)
    assert status == 1
    assert lines[0].startswith(f"gate fail {path}: cannot read")


def test_garbled_report_fails(capsys):
    status, lines = run(capsys, "garbled.json")
    assert status == 1
    assert "is not JSON" in lines[0]


def test_report_without_checks_fails(capsys):
    status, lines = run(capsys, "no_checks.json")
    assert status == 1
    assert 'has no "checks"' in lines[0]


def test_report_without_verdict_fails(capsys):
    status, lines = run(capsys, "no_verdict.json")
    assert status == 1
    assert 'has no "verdict"' in lines[0]


def test_item_without_status_fails(capsys):
    status, lines = run(capsys, "item_without_status.json")
    assert status == 1
    assert "gate fail bias: spec/bias_startup: item has no status" in lines


@pytest.mark.parametrize("change", [
    lambda report: report.update(checks={}),
    lambda report: report.update(checks=[]),
    lambda report: report["checks"].update(spec="open"),
    lambda report: report["checks"]["spec"].pop("status"),
    lambda report: report["checks"]["spec"].pop("items"),
    lambda report: report["checks"]["spec"]["items"].append("bias_dc"),
], ids=["empty", "list", "check_text", "check_status", "check_items", "item_text"])
def test_malformed_sections_fail(capsys, tmp_path, change):
    status, lines = run(capsys, variant(tmp_path, "open_fail_under_pending.json", change))
    assert status == 1


def test_report_that_is_not_an_object_fails(capsys, tmp_path):
    path = tmp_path / "report.json"
    path.write_text("[]")
    status, lines = run(capsys, path)
    assert status == 1


# ---- several reports ---------------------------------------------------------

@pytest.mark.parametrize("order", [
    ("open_fail_under_pending.json", "open_error_under_pending.json"),
    ("open_error_under_pending.json", "open_fail_under_pending.json"),
], ids=["bad_second", "bad_first"])
def test_one_bad_report_of_two_fails(capsys, order):
    status, lines = run(capsys, *order)
    assert status == 1
    assert "gate pass bias: 4 items, verdict OPEN" in lines
    assert any(line.startswith("gate fail bias: spec/bias_startup") for line in lines)


def test_two_good_reports_pass(capsys):
    status, lines = run(capsys, "open_fail_under_pending.json", "open_error_under_tool_row.json")
    assert status == 0
    assert len(lines) == 2


def test_command_line_exit_status():
    command = [sys.executable, "-m", "avel.checks.gate",
               str(CASES / "open_fail_under_pending.json"), str(CASES / "verdict_fail.json")]
    result = subprocess.run(command, capture_output=True, text=True,
                            cwd=Path(__file__).parent.parent)
    assert result.returncode == 1
    assert "gate fail bias: verdict FAIL" in result.stdout


def test_command_line_without_reports_fails():
    result = subprocess.run([sys.executable, "-m", "avel.checks.gate"], capture_output=True, text=True,
                            cwd=Path(__file__).parent.parent)
    assert result.returncode != 0
