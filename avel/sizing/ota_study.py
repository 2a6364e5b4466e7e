# ==============================================================================
# ota_study.py    Optuna sizing study of OTA1
# ==============================================================================

import argparse
import math
import multiprocessing
import os
import resource
import subprocess
import sys
from dataclasses import asdict, dataclass, fields
from pathlib import Path

from avel import kit
from avel.blocks import ota
from avel.checks.mirror_check import CheckError, read_run, simulate
from avel.sizing import SizingError, gmid, hand
from avel.tech import KitError

ROOT    = Path(__file__).resolve().parents[2]
LIMITS  = ROOT / "signoff" / "modulator.limits.toml"
SIZING  = ROOT / "sizing" / "ota.toml"
BENCHES = ROOT / "benches"

# ---- study settings ----------------------------------------------------------
# Margins of the sizing over the binding rows: 1 dB of gain and 20 % of the
# settling error at the weakest corner.

GAIN_DB      = 61.0
ERROR_PCT    = 0.08
CURRENT_UA   = 120.0
CM_ERROR_V   = 0.010
MARGIN_V     = 0.0
CORNERS      = ("tt", "ss_hot", "ff_cold")

# The tail of the LVT pair has least room at ss, -40 C and 1.62 V, where the
# input common mode is 0.81 V, so the swing deck also runs there.
CROSSING = {"name": "ss_cold", "process": "ss", "vdd": 1.62, "temp": -40, "res": "high", "cap": "high"}
SEED         = 1
TRIALS       = 48
STARTUP      = 12
WORKERS      = 4
STUDY        = "ota1"

# Fixed sizes: the PMOS unit is the ibias reference diode's, and the CMFB
# capacitors CC are one unit of the capacitor primitive. CS is smaller, because
# its reset each period loads the outputs.
FIXED = {"w_p": 3.0, "l_p": 1.0, "cc_um": 3.5, "cs_um": 2.0, "w_sw": 1.0, "w_rst": 1.0}

CHOICES = {
    "w_in":    [1.0, 1.5, 2.0, 3.0, 4.0],
    "l_in":    [0.5, 0.75, 1.0],
    "nf_in":   [4, 6, 8, 10, 12, 16],
    "w_n":     [1.0, 1.5, 2.0],
    "l_n":     [0.5, 1.0, 2.0],
    "nf_tail": [8, 12, 16, 20],
    "nf_sink": [4, 6, 8, 10, 12, 14],
    "w_nc":    [1.0, 2.0, 3.0],
    "l_nc":    [0.5, 1.0],
    "nf_nc":   [2, 4, 6, 8],
    "w_pc":    [2.0, 3.0, 4.0, 5.0],
    "l_pc":    [0.5, 1.0, 2.0],
    "nf_pc":   [4, 6, 8, 10, 12, 16],
    "w_nbias": [0.84, 1.0, 1.5],
    "l_nbias": [1.0, 2.0, 4.0, 8.0],
    "w_pbias": [0.84, 1.0, 1.5],
    "l_pbias": [1.0, 2.0, 4.0],
}

DECKS = {
    "ota1_ac":    ("gain_db", "ugf_hz", "cm_error", "idd_ua"),
    "ota1_swing": tuple(f"margin_{group}_{side}" for group in ("pair", "tail", "top", "pcas", "ncas", "sink")
                        for side in ("pos", "mid", "neg")) + ("gm_finger_us", "idd_ua"),
    "ota1_step":  ("large_error_pct", "quarter_error_pct", "error_pct", "large_step_v", "quarter_step_v",
                   "slew_v_per_us"),
}


# Every OTA deck ends its control block with its run count
DONE = "runs:"


class StudyError(Exception):
    pass


# ---- sizes -------------------------------------------------------------------

def sizes_of(params):
    """Sizes from the searched parameters, the sink count turned into the source count."""
    values = dict(FIXED)
    values.update({name: value for name, value in params.items() if name != "nf_sink"})
    values["nf_top"] = params["nf_tail"] // 2 + params["nf_sink"]
    try:
        return ota.Sizes(**values).validate()
    except (TypeError, ota.OtaError) as error:
        raise StudyError(f"parameters {params} give no valid sizes: {error}")


def params_of(sizes):
    params = {name: getattr(sizes, name) for name in CHOICES if name != "nf_sink"}
    params["nf_sink"] = sizes.nf_sink
    return params


def gate_area_um2(sizes):
    """Gate area of every transistor finger of OTA1, from its netlist."""
    total = 0.0
    for line in ota.netlist("avel_ota1", sizes).splitlines():
        if line.startswith("X") and "fet_01v8" in line:
            words = dict(word.split("=", 1) for word in line.split() if "=" in word)
            total += float(words["W"]) * float(words["L"])
    return total


# ---- evaluation --------------------------------------------------------------

@dataclass
class Corner:
    gain_db:      float
    ugf_hz:       float
    cm_error_v:   float
    current_ua:   float
    gm_us:        float
    margin_v:     float
    margin_group: str
    error_pct:    float
    large_pct:    float
    quarter_pct:  float
    slew_v_us:    float
    cpu_s:        float


@dataclass
class Crossing:
    margin_v:     float
    margin_group: str
    cpu_s:        float


def run_deck(name, cell, corner, folder, pdk_root):
    deck = (BENCHES / f"{name}.sp").read_text()
    text = kit.corner_deck(deck, corner, pdk_root, [cell])
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = simulate(text, folder)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return read_run(log, DECKS[name], DONE), cpu


def evaluate_corner(sizes, corner, folder, pdk_root):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    cell = folder / "avel_ota1.spice"
    cell.write_text(ota.cell_text("avel_ota1", sizes, False))

    ac, cpu_ac = run_deck("ota1_ac", cell, corner, folder / "ota1_ac", pdk_root)
    swing, cpu_swing = run_deck("ota1_swing", cell, corner, folder / "ota1_swing", pdk_root)
    step, cpu_step = run_deck("ota1_step", cell, corner, folder / "ota1_step", pdk_root)

    margins = {name: value for name, value in swing.items() if name.startswith("margin_")}
    worst = min(margins, key=margins.get)
    return Corner(
        gain_db=ac["gain_db"], ugf_hz=ac["ugf_hz"], cm_error_v=ac["cm_error"], current_ua=ac["idd_ua"],
        gm_us=swing["gm_finger_us"] * 1e6 * sizes.nf_in, margin_v=margins[worst],
        margin_group=worst.removeprefix("margin_"), error_pct=step["error_pct"],
        large_pct=step["large_error_pct"], quarter_pct=step["quarter_error_pct"], slew_v_us=step["slew_v_per_us"],
        cpu_s=cpu_ac + cpu_swing + cpu_step)


def crossing_margin(sizes, folder, pdk_root, corner=CROSSING):
    """Least saturation margin of the swing deck at the cold crossing, and its group."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    cell = folder / "avel_ota1.spice"
    cell.write_text(ota.cell_text("avel_ota1", sizes, False))
    swing, cpu = run_deck("ota1_swing", cell, corner, folder / "ota1_swing", pdk_root)
    margins = {name: value for name, value in swing.items() if name.startswith("margin_")}
    worst = min(margins, key=margins.get)
    return margins[worst], worst.removeprefix("margin_"), cpu


def evaluate(sizes, folder, pdk_root, limits=LIMITS, corners=CORNERS):
    result = {}
    for name in corners:
        corner = kit.corner_named(limits, name)
        result[name] = evaluate_corner(sizes, corner, Path(folder) / name, pdk_root)
    margin, group, cpu = crossing_margin(sizes, Path(folder) / CROSSING["name"], pdk_root)
    result[CROSSING["name"]] = Crossing(margin_v=margin, margin_group=group, cpu_s=cpu)
    return result


# ---- verdict -----------------------------------------------------------------

CONSTRAINTS = ("gain", "settling", "saturation", "current", "common_mode")


def constraints(figures):
    """Values that are at most zero when every corner meets its margin."""
    corners = [corner for corner in figures.values() if isinstance(corner, Corner)]
    if not corners:
        raise StudyError("no corner was evaluated")
    return [
        GAIN_DB - min(corner.gain_db for corner in corners),
        max(corner.error_pct for corner in corners) - ERROR_PCT,
        MARGIN_V - min(corner.margin_v for corner in figures.values()),
        max(corner.current_ua for corner in corners) - CURRENT_UA,
        max(abs(corner.cm_error_v) for corner in corners) - CM_ERROR_V,
    ]


def feasible(figures):
    return all(value <= 0 for value in constraints(figures))


# ---- search ------------------------------------------------------------------

def storage(out):
    return f"sqlite:///{Path(out).resolve() / 'study.db'}"


def choices_with(starts):
    """The search grid with every starting value added, so an enqueued start is on it."""
    grid = {name: set(values) for name, values in CHOICES.items()}
    for start in starts:
        for name, value in params_of(start).items():
            grid[name].add(value)
    return {name: sorted(values) for name, values in grid.items()}


def suggest(trial, grid):
    return {name: trial.suggest_categorical(name, choices) for name, choices in grid.items()}


def record(trial, values):
    trial.set_user_attr("constraints", values)
    for name, value in zip(CONSTRAINTS, values):
        trial.set_constraint(name, value)


def objective(trial, out, worker, pdk_root, grid):
    params = suggest(trial, grid)
    try:
        sizes = sizes_of(params)
    except StudyError:
        record(trial, [1.0] * len(CONSTRAINTS))
        return math.inf
    folder = Path(out).resolve() / f"worker{worker}" / f"trial{trial.number}"
    try:
        figures = evaluate(sizes, folder, pdk_root)
    except CheckError as error:
        # A run that fails is an infeasible point, never a pass: the trial
        # keeps the reason.
        trial.set_user_attr("error", str(error))
        record(trial, [1.0] * len(CONSTRAINTS))
        return math.inf
    trial.set_user_attr("figures", {name: asdict(corner) for name, corner in figures.items()})
    record(trial, constraints(figures))
    return gate_area_um2(sizes)


def constraints_of(trial):
    return trial.user_attrs.get("constraints", [1.0] * len(CONSTRAINTS))


def work(out, worker, trials, pdk_root, grid):
    import optuna

    optuna.logging.set_verbosity(optuna.logging.WARNING)
    sampler = optuna.samplers.TPESampler(seed=SEED + worker, n_startup_trials=STARTUP)
    study = optuna.load_study(study_name=STUDY, storage=storage(out), sampler=sampler)
    study.optimize(lambda trial: objective(trial, out, worker, pdk_root, grid), n_trials=trials)


def search(out, pdk_root, starts, workers=WORKERS, trials=TRIALS):
    """Run the study to its fixed count of trials, resuming what the storage holds."""
    import optuna

    optuna.logging.set_verbosity(optuna.logging.WARNING)
    Path(out).mkdir(parents=True, exist_ok=True)
    study = optuna.create_study(study_name=STUDY, storage=storage(out), direction="minimize",
                                load_if_exists=True)
    if not study.trials:
        for start in starts:
            study.enqueue_trial(params_of(start))

    done = [trial for trial in study.trials if trial.state == optuna.trial.TrialState.COMPLETE]
    left = trials - len(done)
    shares = [left // workers + (1 if index < left % workers else 0) for index in range(workers)]
    context = multiprocessing.get_context("spawn")
    grid = choices_with(starts)
    processes = [context.Process(target=work, args=(out, index, share, pdk_root, grid))
                 for index, share in enumerate(shares) if share > 0]
    for process in processes:
        process.start()
    for process in processes:
        process.join()
    if any(process.exitcode != 0 for process in processes):
        raise StudyError("a worker failed")

    study = optuna.load_study(study_name=STUDY, storage=storage(out))
    complete = [trial for trial in study.trials if trial.state == optuna.trial.TrialState.COMPLETE]
    if len(complete) < trials:
        raise StudyError(f"the study holds {len(complete)} complete trials, not {trials}")
    return complete


def choose(trials):
    """The feasible trial of least gate area. With none feasible the study fails."""
    candidates = [trial for trial in trials
                  if math.isfinite(trial.value) and all(value <= 0 for value in constraints_of(trial))]
    if not candidates:
        raise StudyError("no trial met every constraint")
    return min(candidates, key=lambda trial: (trial.value, trial.number))


# ---- sizing file -------------------------------------------------------------

def commit():
    try:
        result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                                capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise StudyError(f"cannot name the commit: {error}")
    return result.stdout.strip()


def sizing_text(sizes, figures, hand, trials, revision):
    def row(name, value):
        if isinstance(value, float):
            value = f"{value:.6g}"
        elif isinstance(value, str):
            value = f'"{value}"'
        return f"{name:<13} = {value}"

    lines = [
        "# " + "=" * 78,
        "# ota.toml    OTA1 sizes from the Optuna study",
        "# " + "=" * 78,
        f"# Generated by python -m avel.sizing.ota_study (avel/sizing/ota_study.py) at commit {revision}.",
        "# Do not edit. Run make study-ota to write it again, then python -m avel.blocks.ota.",
        "",
        "[ota1]",
        *[row(item.name, getattr(sizes, item.name)) for item in fields(ota.Sizes)],
        "",
        "[study]",
        row("trials", trials),
        row("seed", SEED),
        row("gate_um2", gate_area_um2(sizes)),
        row("hand_gate_um2", gate_area_um2(hand)),
        row("current_ua", sizes.current_ua),
    ]
    for name, corner in figures.items():
        lines += ["", f"[corner.{name}]"]
        lines += [row(item.name, getattr(corner, item.name)) for item in fields(corner) if item.name != "cpu_s"]
    return "\n".join(lines) + "\n"


def read_start(path):
    """Starting sizes from a TOML file with an [ota1] table."""
    try:
        return ota.read_sizes(path)
    except ota.OtaError as error:
        raise StudyError(f"starting sizes: {error}")


def hand_sizes(pdk_root):
    try:
        return hand.size(gmid.read_table(), hand.budget(pdk_root)).sizes
    except (SizingError, KitError, ota.OtaError) as error:
        raise StudyError(f"hand sizing: {error}")


# ---- command -----------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m avel.sizing.ota_study", description="size OTA1")
    parser.add_argument("--out", default=str(ROOT / "build" / "ota_study"))
    parser.add_argument("--workers", type=int, default=WORKERS)
    parser.add_argument("--trials", type=int, default=TRIALS)
    parser.add_argument("--start", action="append", default=[], help="more starting sizes, an [ota1] table")
    parser.add_argument("--sizing", default=str(SIZING))
    args = parser.parse_args(argv)

    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        print("ota_study: PDK_ROOT is not set")
        return 1
    if args.workers < 1 or args.trials < 1:
        print("ota_study: at least one worker and one trial are needed")
        return 1

    try:
        hand = hand_sizes(pdk_root)
        starts = [hand] + [read_start(path) for path in args.start]
        trials = search(args.out, pdk_root, starts, args.workers, args.trials)
        chosen = choose(trials)
        sizes = sizes_of(chosen.params)
        figures = {name: (Corner if "gain_db" in values else Crossing)(**values)
                   for name, values in chosen.user_attrs["figures"].items()}
        Path(args.sizing).write_text(sizing_text(sizes, figures, hand, len(trials), commit()))
    except (StudyError, CheckError, KitError) as error:
        print(f"ota_study: {error}")
        return 1

    cpu = sum(sum(values["cpu_s"] for values in trial.user_attrs.get("figures", {}).values())
              for trial in trials)
    feasible_count = sum(1 for trial in trials if all(value <= 0 for value in constraints_of(trial)))
    print(f"trials = {len(trials)}")
    print(f"feasible = {feasible_count}")
    print(f"hand_gate_um2 = {gate_area_um2(hand):.2f}")
    print(f"gate_um2 = {chosen.value:.2f}")
    print(f"chosen_trial = {chosen.number}")
    for name, corner in figures.items():
        for item in fields(corner):
            value = getattr(corner, item.name)
            print(f"{name}_{item.name} = {value if isinstance(value, str) else f'{value:.6g}'}")
    print(f"cpu_minutes = {cpu / 60:.1f}")
    print(f"sizing written to {args.sizing}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
