# ==============================================================================
# gate.py    fail CI on sign-off reports with errors
# ==============================================================================

import argparse
import json
import sys
from pathlib import Path

PASSING_VERDICTS = {"PASS", "OPEN", "PARTIAL"}
FAILING_VERDICTS = {"FAIL", "ERROR"}
TOOL_PREFIX = "tool:"


class ReportError(Exception):
    pass


# ---- reading -----------------------------------------------------------------

def load(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror or error}")
    try:
        report = json.loads(text)
    except ValueError as error:
        raise ReportError(f"{path} is not JSON: {error}")
    if not isinstance(report, dict):
        raise ReportError(f"{path} holds no JSON object")
    for key in ("verdict", "checks"):
        if key not in report:
            raise ReportError(f"{path} has no \"{key}\"")
    if not isinstance(report["verdict"], str):
        raise ReportError(f"{path} has a verdict that is not a string")
    if not isinstance(report["checks"], dict) or not report["checks"]:
        raise ReportError(f"{path} has no checks")
    return report


def report_name(report, path):
    name = report.get("name") if isinstance(report, dict) else None
    if isinstance(name, str) and name:
        return name
    return Path(path).parent.name or str(path)


# ---- judging -----------------------------------------------------------------

def judge(report):
    """Return the item count and the failures of one report."""
    failures = []
    count = 0

    verdict = report["verdict"]
    if verdict in FAILING_VERDICTS:
        failures.append(f"verdict {verdict}")
    elif verdict not in PASSING_VERDICTS:
        failures.append(f"verdict {verdict!r} is not one signoff writes")

    for check, body in report["checks"].items():
        if not isinstance(body, dict):
            failures.append(f"{check}: check is not an object")
            continue
        status = body.get("status")
        if not isinstance(status, str):
            failures.append(f"{check}: check has no status")
        elif status == "error":
            failures.append(f"{check}: check status error")

        items = body.get("items")
        if not isinstance(items, list):
            failures.append(f"{check}: check has no item list")
            continue
        for index, item in enumerate(items):
            count += 1
            failures.extend(judge_item(check, index, item))

    return count, failures


def judge_item(check, index, item):
    if not isinstance(item, dict):
        return [f"{check}/#{index}: item is not an object"]
    name = item.get("name")
    label = f"{check}/{name}" if isinstance(name, str) and name else f"{check}/#{index}"

    status = item.get("status")
    if not isinstance(status, str):
        return [f"{label}: item has no status"]
    pending = item.get("pending")
    if pending is not None and not isinstance(pending, str):
        return [f"{label}: pending reason is not a string"]
    if status != "error":
        return []

    # A tool: row says signoff itself cannot serve this item, and only that
    # excuses an error. Every other pending reason covers a failing figure,
    # never a bench that did not run.
    if pending is not None and pending.startswith(TOOL_PREFIX):
        return []
    text = item.get("text", "")
    if pending is None:
        return [f"{label}: error: {text}"]
    return [f"{label}: error under pending row ({pending}): {text}"]


# ---- command -----------------------------------------------------------------

def gate(path, out=None):
    out = out or sys.stdout
    try:
        report = load(path)
    except ReportError as error:
        print(f"gate fail {path}: {error}", file=out)
        return False

    name = report_name(report, path)
    count, failures = judge(report)
    if failures:
        for failure in failures:
            print(f"gate fail {name}: {failure}", file=out)
        return False
    print(f"gate pass {name}: {count} items, verdict {report['verdict']}", file=out)
    return True


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m avel.checks.gate",
                                     description="fail on sign-off reports with errors")
    parser.add_argument("reports", nargs="+", help="build/signoff/NAME/report.json")
    args = parser.parse_args(argv)

    results = [gate(path) for path in args.reports]
    return 0 if all(results) else 1


if __name__ == "__main__":
    sys.exit(main())
