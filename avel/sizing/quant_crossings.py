# ==============================================================================
# quant_crossings.py    comparator and quantizer thresholds at the crossings
# ==============================================================================

import argparse
import os
import resource
import shlex
import sys
from pathlib import Path

from avel import kit
from avel.checks.mirror_check import CheckError, read_figures, simulate
from avel.sizing import crossings
from avel.sizing.crossings import (ABORTED, CrossingError, committed, crossing_named, git, meets, shown,
                                   spec_limit, subcircuit)
from avel.tech import KitError

ROOT    = Path(__file__).resolve().parents[2]
BENCHES = ROOT / "benches"
LIMITS  = ROOT / "signoff" / "modulator.limits.toml"
OUT     = ROOT / "build" / "quant_crossings"
COMMAND = "python -m avel.sizing.quant_crossings"

CORNERS = ("ss_cold", "ff_hot_low")
WORKERS = 2
LEVELS  = 8

# ---- cells -------------------------------------------------------------------

PORTS = {
    "avel_comp":   ("INP", "INM", "REFP", "REFM", "CLK", "OUTP", "OUTM", "VDD", "VSS"),
    "avel_ladder": ("T9", "T11", "T13", "T15", "T17", "T19", "T21", "T23", "VCM", "VDD", "VSS"),
    "avel_ota2":   ("INP", "INM", "OUTP", "OUTM", "VCM", "VBP", "RST", "RSTB", "PH1", "PH1B", "PH2", "PH2B",
                    "VDD", "VSS"),
}
OPTIONS = {"avel_comp": "comp", "avel_ladder": "ladder", "avel_ota2": "ota2"}

# ---- benches -----------------------------------------------------------------

BENCH_CELLS = {
    "quant_thresholds": ("avel_comp", "avel_ladder", "avel_ota2"),
    "comp_decision":    ("avel_comp",),
}

DECISION   = ("decision_pos_ns", "decision_neg_ns", "decision_ns")
THRESHOLDS = tuple(f"threshold{index}_mv" for index in range(1, LEVELS + 1))
IDEAL      = tuple(f"ideal_{name}" for name in THRESHOLDS)
REQUIRED   = {
    "comp_decision":    DECISION,
    "quant_thresholds": THRESHOLDS + ("error_lsb", "o2_cm_mv", "cmfb_settle_mv"),
}
OPTIONAL   = IDEAL + ("ideal_error_lsb", "source_difference_mv")
UNITS      = {"ns": "ns", "mv": "mV", "lsb": "LSB"}

DONE         = "runs:"
IDEAL_LOST   = "a bracket of the ideal bank"
CIRCUIT_LOST = "a bracket of the bank on OTA2"
NOT_PRINTED  = "not printed"

# Row of the specification, its bench and figure
ROWS = (("comp_decision", "comp_decision", "decision_ns"),
        ("quant_thresholds", "quant_thresholds", "error_lsb"))

# Printed figures carry ten digits, so a recomputed figure must agree to well
# below the bench's own resolution of 0.004 LSB.
AGREEMENT_NS  = 1e-6
AGREEMENT_LSB = 1e-4
AGREEMENT_MV  = 1e-3


# ---- netlists ----------------------------------------------------------------

def read_text(path):
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CrossingError(f"cannot read {path}: {getattr(error, 'strerror', None) or error}")


def read_netlist(path, cell):
    """Text of a netlist, after checking it defines the cell once with the bench's ports."""
    text = read_text(path)
    try:
        ports, _ = subcircuit(text, cell)
    except CrossingError as error:
        raise CrossingError(f"{path}: {error}")
    if [port.upper() for port in ports] != list(PORTS[cell]):
        raise CrossingError(f"{path}: .subckt {cell} has the ports {' '.join(ports)}, "
                            f"not {' '.join(PORTS[cell])}")
    return text


def snapshot(netlists, out, benches=BENCHES):
    """Copy the netlists and benches into the run folder, and name them against HEAD.

    Every run reads the copies, so an edit to the working tree during the
    runs cannot mix two versions.
    """
    texts = {f"{cell}.spice": read_netlist(path, cell) for cell, path in netlists.items()}
    sources = {f"{cell}.spice": Path(path) for cell, path in netlists.items()}
    for bench in BENCH_CELLS:
        sources[f"{bench}.sp"] = Path(benches) / f"{bench}.sp"
        texts[f"{bench}.sp"] = read_text(sources[f"{bench}.sp"])

    folder = Path(out).resolve() / "inputs"
    folder.mkdir(parents=True, exist_ok=True)
    for name, text in texts.items():
        (folder / name).write_text(text)

    commit = git("rev-parse", "--short", "HEAD").strip()
    dirty = bool(git("status", "--porcelain", "--untracked-files=no").strip())
    states = {}
    for name, source in sources.items():
        held = committed("HEAD", source)
        states[name] = "not in commit" if held is None else ("changed" if held != texts[name] else "as committed")
    return folder, {"commit": commit, "dirty": dirty, "states": states,
                    "sources": {name: shown(source) for name, source in sources.items()},
                    "netlists": {cell: shown(path) for cell, path in netlists.items()}}


def input_lines(inputs):
    commit = inputs["commit"]
    lines = [f"commit = {commit}{' (working tree changed)' if inputs['dirty'] else ''}"]
    lines += [f"{cell} = {path}" for cell, path in inputs["netlists"].items()]
    for state, label in (("changed", f"changed since {commit}"), ("not in commit", f"not in {commit}")):
        names = [inputs["sources"][name] for name, held in inputs["states"].items() if held == state]
        if names:
            lines.append(f"{label} = {', '.join(names)}")
    return lines


# ---- run log -----------------------------------------------------------------

def lines_starting(log, start):
    return [line.strip() for line in log.splitlines() if line.strip().startswith(start)]


def runs_line(log):
    found = lines_starting(log, DONE)
    if len(found) != 1:
        raise CheckError(f"the log holds {len(found)} lines starting {DONE!r}, not one")
    return found[0][len(DONE):].strip()


def ideal_figures(log):
    """Ideal-source figures, or {} where the bench says a bracket of the ideal bank failed."""
    named = {line.partition("=")[0].strip() for line in log.splitlines() if "=" in line}
    lost = bool(lines_starting(log, IDEAL_LOST))
    if not named & set(OPTIONAL):
        if not lost:
            raise CheckError(f"the log has no ideal-source figures and no line '{IDEAL_LOST} ...'")
        return {}
    if lost:
        raise CheckError(f"the log has ideal-source figures and also says '{IDEAL_LOST} ...'")
    return read_figures(log, OPTIONAL)


def ideal_thresholds_mv(vdd):
    """Ideal thresholds on Y2, k VDD/16 for k = -7, -5, ... 7."""
    return [1000 * (2 * index - 7) * vdd / 16 for index in range(LEVELS)]


def threshold_error_lsb(thresholds_mv, vdd):
    """Largest distance of a threshold from its ideal place, in LSB of VDD/8."""
    places = ideal_thresholds_mv(vdd)
    return max(abs(value - place) for value, place in zip(thresholds_mv, places)) / (1000 * vdd / 8)


def check_figure(name, printed, expected, tolerance):
    if abs(printed - expected) > tolerance:
        raise CheckError(f"{name} is printed as {printed:.6g}, but the other figures give {expected:.6g}")


def check_decision(figures):
    later = max(figures["decision_pos_ns"], figures["decision_neg_ns"])
    check_figure("decision_ns", figures["decision_ns"], later, AGREEMENT_NS)


def check_thresholds(figures, vdd):
    """Each error figure against the thresholds printed with it."""
    circuit = [figures[name] for name in THRESHOLDS]
    check_figure("error_lsb", figures["error_lsb"], threshold_error_lsb(circuit, vdd), AGREEMENT_LSB)
    if "ideal_error_lsb" not in figures:
        return
    ideal = [figures[name] for name in IDEAL]
    check_figure("ideal_error_lsb", figures["ideal_error_lsb"], threshold_error_lsb(ideal, vdd), AGREEMENT_LSB)
    difference = max(abs(value - other) for value, other in zip(circuit, ideal))
    check_figure("source_difference_mv", figures["source_difference_mv"], difference, AGREEMENT_MV)


def read_log(bench, log, vdd):
    """Figures and the runs line of one log, after checking the run reached its end."""
    stopped = [line.strip() for line in log.splitlines() if ABORTED.search(line)]
    if stopped:
        raise CheckError(f"ngspice stopped an analysis: {stopped[0][:120]}")
    lost = lines_starting(log, CIRCUIT_LOST)
    if bench == "quant_thresholds" and lost:
        raise CheckError(lost[0][:120])

    figures = read_figures(log, REQUIRED[bench])
    runs = runs_line(log)
    if bench == "comp_decision":
        check_decision(figures)
    else:
        figures |= ideal_figures(log)
        check_thresholds(figures, vdd)
    return figures, runs


# ---- runs --------------------------------------------------------------------

def run_one(job):
    """One deck in its own folder: the log and CPU seconds, or the reason it failed."""
    key, text, folder = job
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        log = simulate(text, folder)
    except CheckError as error:
        return key, None, str(error), 0.0
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return key, log, None, (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


def run_all(jobs, workers=WORKERS):
    return crossings.run_all(jobs, workers, run_one)


def jobs_for(pdk_root, inputs, out):
    """Every run, the long threshold searches first so the workers end together."""
    out = Path(out).resolve()
    jobs = []
    for bench, cells in BENCH_CELLS.items():
        deck = read_text(Path(inputs) / f"{bench}.sp")
        netlists = [Path(inputs) / f"{cell}.spice" for cell in cells]
        for name in CORNERS:
            text = kit.corner_deck(deck, crossing_named(name), pdk_root, netlists)
            jobs.append(((name, bench), text, out / name / bench))
    return jobs


def collect(results):
    """{crossing: {bench: (figures, runs, cpu)}} and the lines of the runs that failed."""
    found, failed = {name: {} for name in CORNERS}, []
    for (name, bench), log, error, cpu in results:
        if error is None:
            try:
                figures, runs = read_log(bench, log, crossing_named(name)["vdd"])
                found[name][bench] = (figures, runs, cpu)
                continue
            except CheckError as reason:
                error = str(reason)

        # A failed run still names its CPU time and, where the log got that far, its runs line
        failed.append(f"quant_crossings: {name} {bench}: {error}")
        failed.append(f"{name}_{bench}_cpu_s = {cpu:.1f}")
        done = lines_starting(log or "", DONE)
        if len(done) == 1:
            failed.append(f"{name}_{bench}_runs = {done[0][len(DONE):].strip()}")
    return found, failed


# ---- verdicts ----------------------------------------------------------------

def worst(values, sense):
    """(value, crossing) nearest to breaking a bound of this sense."""
    if not values:
        raise CrossingError("no crossing was run")
    pick = min if sense == "min" else max
    return pick(values, key=lambda pair: pair[0])


def judged(found, limits=LIMITS):
    """Per row: (row, figure, bound, sense, worst value, its crossing, crossings that miss)."""
    rows = []
    for row, bench, figure in ROWS:
        bound, sense = spec_limit(limits, row)
        values = [(runs[bench][0][figure], name) for name, runs in found.items() if bench in runs]
        value, name = worst(values, sense)
        missed = [crossing for number, crossing in values if not meets(number, bound, sense)]
        rows.append((row, figure, bound, sense, value, name, missed))
    return rows


def verdicts(found, limits=LIMITS):
    """Lines naming the worst crossing of each row, and whether every row holds."""
    lines, holds = [], True
    for row, _, bound, sense, value, name, missed in judged(found, limits):
        if missed:
            holds = False
            lines.append(f"{row}: MISSED at {', '.join(missed)}, worst {value:.6g} at {name} "
                         f"against {sense} {bound:g}")
        else:
            lines.append(f"{row}: met at every crossing, worst {value:.6g} at {name} against {sense} {bound:g}")
    return lines, holds


# ---- output ------------------------------------------------------------------

def shown_value(figures, name):
    return f"{figures[name]:.6g}" if name in figures else NOT_PRINTED


def figure_lines(name, runs):
    lines = []
    for bench in BENCH_CELLS:
        if bench not in runs:
            continue
        figures, text, cpu = runs[bench]
        names = REQUIRED[bench] + (OPTIONAL if bench == "quant_thresholds" else ())
        lines += [f"{name}_{figure} = {shown_value(figures, figure)}" for figure in names]
        lines += [f"{name}_{bench}_cpu_s = {cpu:.1f}", f"{name}_{bench}_runs = {text}"]
    return lines


def unit_of(figure):
    return UNITS[figure.rsplit("_", 1)[1]]


def table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines


def title(text, rule):
    return [text, rule * len(text), ""]


def verdict_sentence(judgement):
    row, figure, bound, sense, value, name, missed = judgement
    unit = unit_of(figure)
    bound_text = f"at {'least' if sense == 'min' else 'most'} {bound:g} {unit}"
    if missed:
        return (f"The row ``{row}`` ({bound_text}) is missed at {' and '.join(missed)}, "
                f"with the worst ``{figure}`` of {value:.6g} {unit} at {name}.")
    return f"The row ``{row}`` ({bound_text}) is met at both crossings, with the worst ``{figure}`` of " \
           f"{value:.6g} {unit} at {name}."


def report(found, inputs, argv, limits=LIMITS):
    """The rst report of one complete run."""
    commit = inputs["commit"]
    tree = ", with the working tree changed since" if inputs["dirty"] else ""
    lines = [".. Generated by python -m avel.sizing.quant_crossings. Do not edit.", "",
             "=" * 30, "Quantizer at the crossing runs", "=" * 30, ""]

    lines += title("1. Design", "=")
    lines += ["The quantizer is eight comparators (``avel_comp``) on the taps of the threshold ladder "
              "(``avel_ladder``), driven by OTA2 (``avel_ota2``), and the comparators latch as f1 falls. "
              "The specification bounds the decision time and the threshold error in the rows "
              "``comp_decision`` and ``quant_thresholds``, and its corners are tt, ss_hot and ff_cold. The "
              "runs below are made outside CI at the two transistor crossings of the OTA1 study, which keep "
              "the passives of the signed-off corner of the same process while temperature and supply move "
              "away from it.", ""]

    lines += title("2. Crossings", "=")
    lines += ["The two crossings are listed below.", ""]
    rows = []
    for name in CORNERS:
        corner = crossing_named(name)
        rows.append([name, corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}", corner["res"],
                     corner["cap"]])
    lines += table(["Crossing", "Transistors", "VDD (V)", "Temp (C)", "res", "cap"], rows) + [""]

    lines += title("3. Inputs", "=")
    lines += [f"The runs were made at commit {commit}{tree}, on the netlists and benches listed below.", ""]
    states = {"as committed": f"as in {commit}", "changed": f"changed since {commit}",
              "not in commit": f"not in {commit}"}
    rows = [[f"``{cell}``", f"``{path}``", states[inputs["states"][f"{cell}.spice"]]]
            for cell, path in inputs["netlists"].items()]
    rows += [[f"``{bench}`` bench", f"``{inputs['sources'][f'{bench}.sp']}``", states[inputs["states"][f"{bench}.sp"]]]
             for bench in BENCH_CELLS]
    lines += table(["Input", "File", "State"], rows) + [""]

    lines += title("4. Results", "=")
    lines += ["The decision time is ``decision_ns`` of the ``comp_decision`` bench, the later of the two "
              "signs at 1 mV overdrive. The threshold error is ``error_lsb`` of the ``quant_thresholds`` "
              "bench, the largest distance of a threshold on Y2 from its ideal place, in LSB of VDD/8. The "
              "ideal-source figures come from a second bank on ideal sources in the same runs. The figures "
              "are listed below.", ""]
    rows = []
    for bench in BENCH_CELLS:
        names = REQUIRED[bench] + (OPTIONAL if bench == "quant_thresholds" else ())
        for figure in names:
            rows.append([f"``{figure}``", unit_of(figure),
                         *[shown_value(found[name][bench][0], figure) for name in CORNERS]])
    for bench in BENCH_CELLS:
        rows.append([f"CPU, ``{bench}``", "s", *[f"{found[name][bench][2]:.1f}" for name in CORNERS]])
    lines += table(["Figure", "Unit", *CORNERS], rows) + [""]

    lines += [" ".join(verdict_sentence(judgement) for judgement in judged(found, limits))]
    lost = [name for name in CORNERS if "ideal_error_lsb" not in found[name]["quant_thresholds"][0]]
    if lost:
        lines[-1] += (f" The ideal-source figures were not printed at {' and '.join(lost)}, because the "
                      "bench found that a bracket of the ideal bank gave a wrong decision.")
    lines += [""]

    lines += title("5. Method", "=")
    total = sum(runs[bench][2] for runs in found.values() for bench in runs)
    lines += ["The figures were printed by the command below. Each deck is composed with the kit section of "
              "its process, the resistor and capacitor files of its passive words, ``.option seed=1``, its "
              "temperature and supply, and is run by ngspice in batch mode in its own folder with one "
              f"thread. The four runs took {total:.1f} CPU seconds of ngspice.", "",
              ".. code-block:: sh", "", f"   {COMMAND} {shlex.join(argv)}".rstrip(), "",
              "The runs lines of the logs are listed below.", ""]
    rows = [[name, f"``{bench}``", found[name][bench][1]] for name in CORNERS for bench in BENCH_CELLS]
    lines += table(["Crossing", "Bench", "Runs"], rows)
    return "\n".join(lines) + "\n"


# ---- command -----------------------------------------------------------------

def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(prog=COMMAND,
                                     description="comparator decision and quantizer thresholds at the crossings")
    for cell, option in OPTIONS.items():
        parser.add_argument(f"--{option}", default=str(ROOT / "cells" / f"{cell}.spice"),
                            help=f"netlist holding .subckt {cell}")
    parser.add_argument("--limits", default=str(LIMITS))
    parser.add_argument("--out", default=str(OUT))
    parser.add_argument("--report", help="rst report to write")
    parser.add_argument("--workers", type=int, default=WORKERS)
    arguments = parser.parse_args(argv)

    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        print("quant_crossings: PDK_ROOT is not set")
        return 2

    try:
        for row, _, _ in ROWS:
            spec_limit(arguments.limits, row)
        netlists = {cell: getattr(arguments, option) for cell, option in OPTIONS.items()}
        folder, inputs = snapshot(netlists, arguments.out)
        print("\n".join(input_lines(inputs)))
        jobs = jobs_for(pdk_root, folder, arguments.out)
        results = run_all(jobs, arguments.workers)
    except (CrossingError, CheckError, KitError) as error:
        print(f"quant_crossings: {error}")
        return 2

    found, failed = collect(results)
    for name in CORNERS:
        print("\n".join(figure_lines(name, found[name])))
    print(f"cpu_s = {sum(cpu for *_, cpu in results):.1f}")

    if failed:
        print("\n".join(failed))
        count = sum(line.startswith("quant_crossings: ") for line in failed)
        print(f"quant_crossings: FAIL, {count} of {len(jobs)} runs gave no figures"
              + (", so no report was written" if arguments.report else ""))
        return 2

    lines, holds = verdicts(found, arguments.limits)
    print("\n".join(lines))
    if arguments.report:
        path = Path(arguments.report)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(report(found, inputs, argv, arguments.limits))
        print(f"report = {shown(path)}")
    if not holds:
        print("quant_crossings: FAIL, a figure misses its row at a crossing")
        return 1
    print("quant_crossings: every figure within its row at every crossing")
    return 0


if __name__ == "__main__":
    sys.exit(main())
