# ==============================================================================
# cmfb_ramp.py    OTA1 AC gain against a ramp on the clocked CMFB
# ==============================================================================

import argparse
import math
import os
import re
import resource
import sys
from dataclasses import dataclass
from pathlib import Path

from avel import kit
from avel.checks.mirror_check import CheckError, read_run, simulate
from avel.tech import KitError

ROOT      = Path(__file__).resolve().parents[2]
AC_DECK   = ROOT / "benches" / "ota1_ac.sp"
RAMP_DECK = ROOT / "benches" / "ota1_ramp.sp"
CELLS     = [ROOT / "cells" / "avel_ota1.spice"]
LIMITS    = ROOT / "signoff" / "modulator.limits.toml"
CORNERS   = ("tt", "ss_hot", "ff_cold")

AGREEMENT_DB = 1.0

# The AC operating point must hold the output common mode this close to VDD/2
CM_WINDOW_V = 0.010

# The chord over the later half of the ramp may differ from the whole chord by
# this much at most, or the open-loop pole has not settled to the ramp
SETTLING_DB = 0.2

# The inputs must follow the ramp sources this closely, or the 1 GH paths
# still feed the outputs back within the run
INPUT_ERROR = 1e-3

AC_FIGURES   = ("cm_error", "gain_db")
RAMP_FIGURES = ("ramp_gain", "late_gain", "input_error", "cm_first_v", "cm_last_v", "cm_ripple_v")
AC_DONE      = "runs: one operating point and one AC sweep"
RAMP_DONE    = "runs: one transient of"
ABORTED      = re.compile(r"simulation\(s\) aborted|interrupted due to error|doanalyses:|"
                          r"timestep too small|singular", re.I)


@dataclass
class Crosscheck:
    corner: str
    ac_gain_db: float
    ac_cm_error_v: float
    ramp_gain: float
    late_gain: float
    input_error: float
    cm_first_v: float
    cm_last_v: float
    cm_ripple_v: float
    cpu_s: float = 0.0

    @property
    def ramp_gain_db(self):
        if not self.ramp_gain > 0:
            raise CheckError(f"{self.corner}: ramp gain is {self.ramp_gain:g}, not positive")
        return 20 * math.log10(self.ramp_gain)

    @property
    def settling_db(self):
        if not self.late_gain > 0:
            raise CheckError(f"{self.corner}: late ramp gain is {self.late_gain:g}, not positive")
        return 20 * math.log10(self.late_gain) - self.ramp_gain_db

    @property
    def difference_db(self):
        return self.ramp_gain_db - self.ac_gain_db


# ---- run decks ---------------------------------------------------------------

def compose(deck, corner, pdk_root, params=None, cells=CELLS):
    """Deck text at a corner with its passives: models, corner, cells, bench, overrides."""
    return kit.corner_deck(deck, corner, pdk_root, cells, params)


def read_log(log, names, done):
    """Figures of one run, after checking that every analysis ran to its end."""
    return read_run(log, names, done, ABORTED)


def read_ac(log):
    return read_log(log, AC_FIGURES, AC_DONE)


def read_ramp(log):
    return read_log(log, RAMP_FIGURES, RAMP_DONE)


def read_deck(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise CheckError(f"cannot read {path}: {error.strerror or error}")


def simulate_timed(text, folder):
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = simulate(text, folder)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return log, (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


def run(corner, folder, pdk_root, params=None, cells=CELLS, ac_deck=AC_DECK, ramp_deck=RAMP_DECK):
    """The AC and the ramp bench at one corner, each in its own folder."""
    folder = Path(folder)
    ac_text = compose(read_deck(ac_deck), corner, pdk_root, params, cells)
    ramp_text = compose(read_deck(ramp_deck), corner, pdk_root, params, cells)

    ac_log, ac_cpu = simulate_timed(ac_text, folder / "ac")
    ac = read_ac(ac_log)
    ramp_log, ramp_cpu = simulate_timed(ramp_text, folder / "ramp")
    ramp = read_ramp(ramp_log)

    return Crosscheck(corner=corner["name"], ac_gain_db=ac["gain_db"], ac_cm_error_v=ac["cm_error"],
                      cpu_s=ac_cpu + ramp_cpu, **ramp)


# ---- judgement ---------------------------------------------------------------

def check_run(result):
    """Raise unless both runs are sound enough to compare."""
    values = (result.ac_gain_db, result.ac_cm_error_v, result.ramp_gain, result.late_gain,
              result.input_error, result.cm_first_v, result.cm_last_v, result.cm_ripple_v)
    if not all(math.isfinite(value) for value in values):
        raise CheckError(f"{result.corner}: a figure is not finite")

    if abs(result.ac_cm_error_v) > CM_WINDOW_V:
        raise CheckError(f"{result.corner}: the AC operating point holds the output common mode "
                         f"{1000 * result.ac_cm_error_v:+.2f} mV from VDD/2, "
                         f"outside {1000 * CM_WINDOW_V:g} mV")
    if abs(result.input_error) > INPUT_ERROR:
        raise CheckError(f"{result.corner}: the inputs move {result.input_error:+.2e} apart from "
                         f"the ramp, so the DC feedback is not open")
    if abs(result.settling_db) > SETTLING_DB:
        raise CheckError(f"{result.corner}: the later half of the ramp reads "
                         f"{result.settling_db:+.3f} dB from the whole, "
                         f"outside {SETTLING_DB:g} dB")
    return result


def worst(results):
    """The result whose ramp and AC gains differ most."""
    if not results:
        raise CheckError("no corner was run")
    return max(results, key=lambda result: abs(result.difference_db))


def compare(results, limit=AGREEMENT_DB):
    """Raise unless every run is sound and the worst corner agrees within limit."""
    for result in results:
        check_run(result)
    result = worst(results)
    if abs(result.difference_db) > limit:
        raise CheckError(f"{result.corner}: ramp gain {result.ramp_gain_db:.2f} dB against AC gain "
                         f"{result.ac_gain_db:.2f} dB, {result.difference_db:+.2f} dB apart, "
                         f"outside {limit:g} dB")
    return result


def figure_lines(result):
    """Lines "corner.name = value" of one corner, as far as they can be read."""
    lines = [f"{result.corner}.ac_gain_db = {result.ac_gain_db:.3f}",
             f"{result.corner}.ac_cm_error_v = {result.ac_cm_error_v:.5f}"]
    try:
        lines.append(f"{result.corner}.ramp_gain_db = {result.ramp_gain_db:.3f}")
        lines.append(f"{result.corner}.difference_db = {result.difference_db:.3f}")
        lines.append(f"{result.corner}.settling_db = {result.settling_db:.3f}")
    except CheckError:
        lines.append(f"{result.corner}.ramp_gain = {result.ramp_gain:g}")
    lines += [f"{result.corner}.ramp_cm_error_v = {result.cm_last_v:.5f}",
              f"{result.corner}.ramp_cm_ripple_v = {result.cm_ripple_v:.5f}",
              f"{result.corner}.input_error = {result.input_error:.2e}",
              f"{result.corner}.cpu_s = {result.cpu_s:.2f}"]
    return lines


# ---- command -----------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m avel.checks.cmfb_ramp",
                                     description="OTA1 AC gain against a ramp on the clocked CMFB")
    parser.add_argument("--corners", default=",".join(CORNERS), help="comma-separated corner names")
    parser.add_argument("--limits", default=str(LIMITS))
    parser.add_argument("--out", default=str(ROOT / "build" / "cmfb_ramp"))
    parser.add_argument("--netlist", default=str(CELLS[0]), help="netlist holding .subckt avel_ota1")
    arguments = parser.parse_args(argv)

    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        print("cmfb_ramp: PDK_ROOT is not set")
        return 1

    names = [word.strip() for word in arguments.corners.split(",") if word.strip()]
    if not names:
        print("cmfb_ramp: no corner is named")
        return 1

    results, failed = [], []
    for name in names:
        try:
            corner = kit.corner_named(arguments.limits, name)
            result = run(corner, Path(arguments.out) / name, pdk_root, cells=[Path(arguments.netlist).resolve()])
        except (CheckError, KitError) as error:
            print(f"cmfb_ramp: {name}: {error}")
            failed.append(name)
            continue
        print("\n".join(figure_lines(result)))
        results.append(result)

    if failed:
        print(f"cmfb_ramp: FAIL, no figures from {', '.join(failed)}")
        return 1
    try:
        result = compare(results)
    except CheckError as error:
        print(f"cmfb_ramp: FAIL, {error}")
        return 1
    print(f"cmfb_ramp: every corner within {AGREEMENT_DB:g} dB, "
          f"worst {result.corner} at {result.difference_db:+.3f} dB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
