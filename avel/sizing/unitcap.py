# ==============================================================================
# unitcap.py    unit capacitor study, hand sizing and Optuna search
# ==============================================================================

import argparse
import json
import math
import multiprocessing
import os
import resource
import subprocess
import sys
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from avel import kit
from avel.primitives import capunits
from avel.model import loop
from avel.model import noise
from avel.checks.mirror_check import CheckError
from avel.tech import KitError

ROOT   = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "modulator.limits.toml"
SIZING = ROOT / "sizing" / "unit_cap.toml"

# ---- study settings ----------------------------------------------------------

MARGIN_DB         = 6.0          # every sample this far over the OSR 32 row
THERMAL_DB        = 86.0         # thermal noise below the -6 dBFS tone at OSR 128, ss_hot
SAMPLES           = 40
THRESHOLD_SIGMA_V = 0.010        # comparator offset until the comparator exists
SEED              = 1
TRIALS            = 32
STARTUP           = 8
WORKERS           = 2
SIZE_LOW          = 2.0
SIZE_HIGH         = 12.0
SIZE_STEP         = 0.05
STRETCH_STEP      = 0.5
STRETCH_STEPS     = 40
DBFS              = -6.0
STUDY             = "unit_cap"

# Stage 1 holds Cs1 and Cf1 of both sides (32 units) in 6 x 6 places and
# stage 2 holds Cx, Cy, Cyi and Cf2 of both sides (20) in 5 x 4, each array
# inside a ring of dummies one pitch out.
ARRAYS = ((6, 6), (5, 4))


class StudyError(Exception):
    pass


# ---- limits ------------------------------------------------------------------

def row_min(name, limits=LIMITS):
    """The least value of one row of the locked limits file."""
    try:
        rows = tomllib.loads(Path(limits).read_text())["spec"]
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise StudyError(f"cannot read the rows of {limits}: {error}")
    for row in rows:
        if row.get("name") == name:
            value = row.get("min")
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise StudyError(f"row {name} of {limits} has no numeric min")
            return float(value)
    raise StudyError(f"{limits} has no row {name}")


# ---- hand equations ----------------------------------------------------------

def pitch(size):
    """Array pitch, keeping the gap between plates of the capunits primitive."""
    return round(size + capunits.PITCH - capunits.SIZE, 6)


def array_area(size):
    """Area of both capacitor arrays with their dummy rings, in um2."""
    places = sum((rows + 2) * (columns + 2) for rows, columns in ARRAYS)
    return places * pitch(size) ** 2


def hand_size(corner, mim, target_db=THERMAL_DB, osr=128, dbfs=DBFS, units=loop.GROUPS["cs1"]):
    """Smallest unit whose 4 kT/Cs1 a cycle stays target_db under the tone after decimation."""
    tone = (10 ** (dbfs / 20) * corner["vdd"]) ** 2 / 2
    allowed = tone / 10 ** (target_db / 10) / loop.decimator_weight(osr)
    array_f = 4 * noise.BOLTZMANN * (corner["temp"] + noise.KELVIN) / allowed
    unit_um2 = array_f / units / mim.ca
    return math.sqrt(unit_um2) - mim.dw


def snap(size):
    steps = round((size - SIZE_LOW) / SIZE_STEP)
    return round(min(max(SIZE_LOW + steps * SIZE_STEP, SIZE_LOW), SIZE_HIGH), 6)


# ---- mismatch samples --------------------------------------------------------

def draw_sample(base, unit_sigma, seed):
    """base with every unit and threshold drawn once from the sample's own seed."""
    rng = np.random.Generator(np.random.PCG64(seed))
    units = {}
    for group in loop.GROUPS:
        units[group] = tuple(
            tuple(float(value * (1 + unit_sigma * rng.standard_normal())) for value in side)
            for side in base.units[group])
    thresholds = tuple(float(value + THRESHOLD_SIGMA_V * rng.standard_normal())
                       for value in base.thresholds_v)
    return replace(base, units=units, thresholds_v=thresholds, seed=seed)


def worst(figures):
    """The least figure over the samples. A missing or non-finite one fails."""
    values = [float(value) for value in figures]
    if not values:
        raise StudyError("no samples")
    if not all(math.isfinite(value) for value in values):
        raise StudyError("a sample has no finite figure")
    return min(values)


def reaching(figures, limit):
    worst(figures)
    return sum(1 for value in figures if value >= limit)


# ---- one size ----------------------------------------------------------------

FIGURES = ("size_um", "unit_ff", "sigma_pct", "noise_tt_v2", "ktc_tt_v2", "noise_ss_hot_v2",
           "ktc_ss_hot_v2", "thermal_osr128_db", "osr32_db", "osr128_db", "cpu_s")


def evaluate(size, folder, pdk_root, limits=LIMITS):
    """Noise runs at tt and ss_hot, then the 40 samples of the loop at tt."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    before = resource.getrusage(resource.RUSAGE_SELF)
    typical_corner = kit.corner_named(limits, "tt")
    hot_corner = kit.corner_named(limits, "ss_hot")
    typical = noise.run(typical_corner, folder / "tt", pdk_root, unit_um=size)
    hot = noise.run(hot_corner, folder / "ss_hot", pdk_root, unit_um=size)
    units = loop.GROUPS["cs1"]

    heated = loop.LoopParams.ideal(vdd=hot_corner["vdd"], unit_ff=hot.array_ff / units)
    heated = replace(heated, sampled_v2=noise.cycle_noise_v2(hot))
    thermal = loop.thermal_snr_db(heated, 128, DBFS)

    sigma = kit.mim_sigma(size, kit.mim_parameters(pdk_root))
    base = loop.LoopParams.ideal(vdd=typical_corner["vdd"], unit_ff=typical.array_ff / units)
    base = replace(base, sampled_v2=noise.cycle_noise_v2(typical))
    osr32, osr128 = [], []
    for index in range(SAMPLES):
        sample = draw_sample(base, sigma, SEED + index)
        osr32.append(loop.simulate(sample, 32, dbfs=DBFS).sinad_db)
        osr128.append(loop.simulate(sample, 128, dbfs=DBFS).sinad_db)

    after = resource.getrusage(resource.RUSAGE_SELF)
    cpu = after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime
    figures = {
        "size_um": size, "unit_ff": typical.array_ff / units, "sigma_pct": 100 * sigma,
        "noise_tt_v2": typical.noise_v2, "ktc_tt_v2": typical.ktc_v2,
        "noise_ss_hot_v2": hot.noise_v2, "ktc_ss_hot_v2": hot.ktc_v2,
        "thermal_osr128_db": thermal, "osr32_db": osr32, "osr128_db": osr128,
        "cpu_s": cpu + typical.cpu_s + hot.cpu_s,
    }
    (folder / "figures.json").write_text(json.dumps(figures, indent=1) + "\n")
    return figures


def read_figures(path):
    """Figures of one size written by evaluate. A missing field or sample fails."""
    try:
        figures = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise StudyError(f"cannot read {path}: {error}")
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise StudyError(f"{path} has no {', '.join(missing)}")
    for name in ("osr32_db", "osr128_db"):
        if len(figures[name]) != SAMPLES:
            raise StudyError(f"{path} holds {len(figures[name])} samples of {name}, not {SAMPLES}")
    return figures


@dataclass
class Verdict:
    size_um: float
    area_um2: float
    worst_osr32_db: float
    worst_osr128_db: float
    thermal_osr128_db: float
    reach_osr128: int
    floor_osr32_db: float
    floor_thermal_db: float

    @property
    def constraints(self):
        """In Optuna's sense, each is met at zero or below."""
        return [self.floor_osr32_db - self.worst_osr32_db, self.floor_thermal_db - self.thermal_osr128_db]

    @property
    def feasible(self):
        return all(value <= 0 for value in self.constraints)

    @property
    def stretch_met(self):
        return self.reach_osr128 == SAMPLES


def judge(figures, limits=LIMITS):
    thermal = float(figures["thermal_osr128_db"])
    if not math.isfinite(thermal):
        raise StudyError("the thermal figure is not finite")
    return Verdict(
        size_um=float(figures["size_um"]), area_um2=array_area(float(figures["size_um"])),
        worst_osr32_db=worst(figures["osr32_db"]), worst_osr128_db=worst(figures["osr128_db"]),
        thermal_osr128_db=thermal,
        reach_osr128=reaching(figures["osr128_db"], row_min("sinad_osr128", limits)),
        floor_osr32_db=row_min("sinad_osr32", limits) + MARGIN_DB, floor_thermal_db=THERMAL_DB)


def figures_for(size, out, worker, pdk_root):
    """A size already run by any worker is read back, so every size runs once."""
    name = f"{size:.2f}"
    for path in sorted(Path(out).glob(f"worker*/{name}/figures.json")):
        return read_figures(path)
    return evaluate(size, Path(out) / f"worker{worker}" / name, pdk_root)


# ---- Optuna ------------------------------------------------------------------

def storage(out):
    return f"sqlite:///{Path(out).resolve() / 'study.db'}"


def objective(trial, out, worker, pdk_root):
    size = trial.suggest_float("size_um", SIZE_LOW, SIZE_HIGH, step=SIZE_STEP)
    verdict = judge(figures_for(round(size, 6), out, worker, pdk_root))
    for name, value in zip(("osr32", "thermal"), verdict.constraints):
        trial.set_constraint(name, value)
    trial.set_user_attr("worst_osr32_db", verdict.worst_osr32_db)
    trial.set_user_attr("thermal_osr128_db", verdict.thermal_osr128_db)
    trial.set_user_attr("reach_osr128", verdict.reach_osr128)
    return verdict.area_um2


def work(out, worker, trials, pdk_root):
    """One worker process: its own sampler seed and run folder, the shared storage."""
    import optuna

    optuna.logging.set_verbosity(optuna.logging.WARNING)
    sampler = optuna.samplers.TPESampler(seed=SEED + worker, n_startup_trials=STARTUP)
    study = optuna.load_study(study_name=STUDY, storage=storage(out), sampler=sampler)
    study.optimize(lambda trial: objective(trial, out, worker, pdk_root), n_trials=trials)


def search(out, pdk_root, workers=WORKERS, trials=TRIALS, limits=LIMITS):
    """Run the study to its fixed count of trials, resuming what the storage holds."""
    import optuna

    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    study = optuna.create_study(study_name=STUDY, storage=storage(out), direction="minimize",
                                load_if_exists=True)
    hot_corner = kit.corner_named(limits, "ss_hot")
    start = snap(hand_size(hot_corner, kit.mim_parameters(pdk_root, hot_corner.get("cap"))))
    if not study.trials:
        study.enqueue_trial({"size_um": start})

    done = [trial for trial in study.trials if trial.state == optuna.trial.TrialState.COMPLETE]
    left = trials - len(done)
    shares = [left // workers + (1 if index < left % workers else 0) for index in range(workers)]
    context = multiprocessing.get_context("spawn")
    processes = [context.Process(target=work, args=(out, index, share, pdk_root))
                 for index, share in enumerate(shares) if share > 0]
    for process in processes:
        process.start()
    for process in processes:
        process.join()
    failed = [process.exitcode for process in processes if process.exitcode != 0]
    if failed:
        raise StudyError(f"{len(failed)} worker(s) failed")

    study = optuna.load_study(study_name=STUDY, storage=storage(out))
    complete = [trial for trial in study.trials if trial.state == optuna.trial.TrialState.COMPLETE]
    if len(complete) < trials:
        raise StudyError(f"the study holds {len(complete)} complete trials, not {trials}")
    return start, complete


def choose(verdicts):
    """The feasible size of least area. With none feasible the study fails."""
    feasible = [verdict for verdict in verdicts if verdict.feasible]
    if not feasible:
        raise StudyError("no trial met both constraints")
    return min(feasible, key=lambda verdict: (verdict.area_um2, verdict.size_um))


def stretch_scan(chosen, out, pdk_root, limits=LIMITS):
    """Smallest size on a grid above the chosen one where all samples reach the OSR 128 row."""
    for step in range(STRETCH_STEPS + 1):
        size = round(chosen + step * STRETCH_STEP, 6)
        verdict = judge(figures_for(size, out, "stretch", pdk_root), limits)
        if verdict.stretch_met:
            return verdict
    return None


# ---- sizing file -------------------------------------------------------------

def commit():
    try:
        result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                                capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise StudyError(f"cannot name the commit: {error}")
    return result.stdout.strip()


def sizing_text(chosen, figures, start, trials, stretch, revision):
    def row(name, value):
        return f"{name:<18} = {value}"

    stretch_rows = ([row("size_um", f"{stretch.size_um:.2f}"), row("area_um2", f"{stretch.area_um2:.0f}"),
                     row("worst_osr128_db", f"{stretch.worst_osr128_db:.2f}")]
                    if stretch else [row("found", "false")])
    return "\n".join([
        "# " + "=" * 78,
        "# unit_cap.toml    DAC unit capacitor from the unit capacitor study",
        "# " + "=" * 78,
        f"# Generated by python -m avel.sizing.unitcap (avel/sizing/unitcap.py) at commit {revision}.",
        "# Do not edit. Run make study-unitcap to write it again.",
        "",
        "[unit]",
        row("size_um", f"{chosen.size_um:.2f}"),
        row("pitch_um", f"{pitch(chosen.size_um):.2f}"),
        row("unit_ff", f"{figures['unit_ff']:.3f}"),
        row("area_um2", f"{chosen.area_um2:.0f}"),
        "",
        "[study]",
        row("trials", trials),
        row("seed", SEED),
        row("samples", SAMPLES),
        row("hand_size_um", f"{start:.2f}"),
        row("worst_osr32_db", f"{chosen.worst_osr32_db:.2f}"),
        row("worst_osr128_db", f"{chosen.worst_osr128_db:.2f}"),
        row("reach_osr128", chosen.reach_osr128),
        row("thermal_osr128_db", f"{chosen.thermal_osr128_db:.2f}"),
        row("noise_tt_v2", f"{figures['noise_tt_v2']:.4e}"),
        row("ktc_tt_v2", f"{figures['ktc_tt_v2']:.4e}"),
        row("noise_ss_hot_v2", f"{figures['noise_ss_hot_v2']:.4e}"),
        row("ktc_ss_hot_v2", f"{figures['ktc_ss_hot_v2']:.4e}"),
        "",
        "[stretch]",
        *stretch_rows,
        "",
    ])


# ---- command -----------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m avel.sizing.unitcap",
                                     description="choose the DAC unit capacitor")
    parser.add_argument("--out", default=str(ROOT / "build" / "unitcap"))
    parser.add_argument("--workers", type=int, default=WORKERS)
    parser.add_argument("--sizing", default=str(SIZING))
    args = parser.parse_args(argv)

    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        print("unitcap: PDK_ROOT is not set")
        return 1
    if args.workers < 1:
        print("unitcap: at least one worker is needed")
        return 1

    try:
        start, trials = search(args.out, pdk_root, args.workers)
        verdicts = [judge(figures_for(round(trial.params["size_um"], 6), args.out, 0, pdk_root))
                    for trial in trials]
        chosen = choose(verdicts)
        figures = figures_for(chosen.size_um, args.out, 0, pdk_root)
        stretch = stretch_scan(chosen.size_um, args.out, pdk_root)
        Path(args.sizing).write_text(sizing_text(chosen, figures, start, len(trials), stretch, commit()))
    except (StudyError, CheckError, KitError, loop.LoopError) as error:
        print(f"unitcap: {error}")
        return 1

    cpu = sum(read_figures(path)["cpu_s"] for path in Path(args.out).glob("worker*/*/figures.json"))
    runs = 2 * len(list(Path(args.out).glob("worker*/*/figures.json")))
    print(f"hand_size_um = {start:.2f}")
    print(f"size_um = {chosen.size_um:.2f}")
    print(f"area_um2 = {chosen.area_um2:.0f}")
    print(f"worst_osr32_db = {chosen.worst_osr32_db:.2f}")
    print(f"reach_osr128 = {chosen.reach_osr128}")
    print(f"thermal_osr128_db = {chosen.thermal_osr128_db:.2f}")
    if stretch:
        print(f"stretch_size_um = {stretch.size_um:.2f}")
        print(f"stretch_area_um2 = {stretch.area_um2:.0f}")
    else:
        print(f"stretch_size_um = none up to {chosen.size_um + STRETCH_STEPS * STRETCH_STEP:.2f}")
    print(f"noise runs {runs}, CPU {cpu / 60:.1f} minutes")
    print(f"sizing written to {args.sizing}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
