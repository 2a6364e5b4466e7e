# ==============================================================================
# noise.py    sampled noise of the first integrator against kT/C
# ==============================================================================

import argparse
import math
import os
import resource
import sys
from dataclasses import dataclass
from pathlib import Path

from avel import kit
from avel.checks.mirror_check import CheckError, read_run, simulate
from avel.tech import KitError

ROOT   = Path(__file__).resolve().parents[2]
DECK   = ROOT / "benches" / "sampling_noise.sp"
CELLS  = [ROOT / "cells" / f"{name}.spice" for name in ("avel_bootstrap", "avel_tgate_lvt", "avel_capunits_dac")]
LIMITS = ROOT / "signoff" / "modulator.limits.toml"

BOLTZMANN = 1.380649e-23
KELVIN    = 273.15
UNIT_UM   = 5.0
CIN       = 60e-15
TOLERANCE = 0.10

# The decade-wider sweep may move the integral by this much at most
CONVERGENCE = 0.01

# The gate of XMS1 must sit within this of VIN + VDD, or the switch is not on
BOOST_MARGIN = 0.05

FIGURES = ("vin_v", "gate_v", "array_ff", "noise_v2", "noise_points",
           "noise_wide_v2", "noise_wide_points")
DONE    = "sampling_noise done"

# Points of the two sweeps in the deck, 20 a decade
SWEEPS = {"noise_points": 20 * 10 + 1, "noise_wide_points": 20 * 12 + 1}


@dataclass
class SamplingNoise:
    corner: str
    temperature_k: float
    unit_um: float
    array_ff: float
    noise_v2: float
    noise_wide_v2: float
    ktc_v2: float
    ratio: float
    vdd: float
    vin_v: float
    gate_v: float
    cpu_s: float = 0.0
    runs: int = 1


# ---- run deck ----------------------------------------------------------------

def compose(deck, corner, pdk_root, params=None, cells=CELLS):
    """Run deck at a corner with its passives: models, corner, cells, bench, overrides."""
    return kit.corner_deck(deck, corner, pdk_root, cells, params)


def read_result(log, corner, unit_um):
    """Figures of one run, after checking that every analysis ran to its end."""
    figures = read_run(log, FIGURES, DONE)
    for name, points in SWEEPS.items():
        if figures[name] != points:
            raise CheckError(f"{name} is {figures[name]:g}, so the noise sweep stopped short of {points}")
    for name in ("array_ff", "noise_v2", "noise_wide_v2"):
        if not figures[name] > 0:
            raise CheckError(f"{name} is {figures[name]:g}, not positive")

    temperature = KELVIN + corner["temp"]
    ktc = BOLTZMANN * temperature / (figures["array_ff"] * 1e-15)
    return SamplingNoise(corner=corner["name"], temperature_k=temperature, unit_um=unit_um,
                         array_ff=figures["array_ff"], noise_v2=figures["noise_v2"],
                         noise_wide_v2=figures["noise_wide_v2"], ktc_v2=ktc,
                         ratio=figures["noise_v2"] / ktc, vdd=corner["vdd"],
                         vin_v=figures["vin_v"], gate_v=figures["gate_v"])


def run(corner, folder, pdk_root, unit_um=UNIT_UM, cin=CIN, params=None, deck=DECK):
    """One static sampling run at one corner, in its own folder."""
    if not (math.isfinite(unit_um) and unit_um > 0):
        raise CheckError(f"unit side {unit_um} um is not a positive size")
    try:
        deck_text = Path(deck).read_text()
    except OSError as error:
        raise CheckError(f"cannot read {deck}: {error.strerror or error}")
    settings = {"unit": unit_um, "cin": f"{cin:g}", **(params or {})}
    text = compose(deck_text, corner, pdk_root, settings)

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = simulate(text, folder)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)

    result = read_result(log, corner, unit_um)
    result.cpu_s = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return result


# ---- judgement ---------------------------------------------------------------

def check_run(result):
    """Raise unless the switch is on and the sweep converged."""
    values = (result.noise_v2, result.noise_wide_v2, result.ktc_v2, result.ratio, result.gate_v,
              result.vin_v, result.vdd)
    if not all(math.isfinite(value) for value in values):
        raise CheckError("a figure is not finite")

    boost = result.gate_v - result.vin_v
    if abs(boost - result.vdd) > BOOST_MARGIN:
        raise CheckError(f"the switch gate is {boost:.4f} V above VIN, "
                         f"not within {BOOST_MARGIN} V of VDD = {result.vdd} V")

    widened = result.noise_wide_v2 / result.noise_v2 - 1
    if abs(widened) > CONVERGENCE:
        raise CheckError(f"a decade more at each end moves the integral by "
                         f"{100 * widened:+.2f} %")
    return result


def check(result, tolerance=TOLERANCE):
    """Raise unless the run is sound and its noise matches kT/C."""
    check_run(result)
    if abs(result.ratio - 1) > tolerance:
        raise CheckError(f"noise {result.noise_v2:.4e} V2 against kT/C "
                         f"{result.ktc_v2:.4e} V2, ratio {result.ratio:.4f}, "
                         f"outside 1 +- {tolerance}")
    return result


def cycle_noise_v2(result):
    """Input-referred differential variance per cycle for the loop model."""
    # The kit's channel noise at zero drain-source voltage reads about a quarter
    # below kT/C, which no network at equilibrium can do, so the larger of the
    # run's two figures is taken. The f2 transfer is taken to add the same
    # variance as the f1 sample, until the DAC switches and OTA1 exist.
    check_run(result)
    events, sides = 2, 2
    return events * sides * max(result.noise_v2, result.ktc_v2)


# ---- command -----------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m avel.model.noise",
                                     description="sampled noise of one Cs1 side against kT/C")
    parser.add_argument("--unit", type=float, default=UNIT_UM, help="drawn side of one Cs1 unit, um")
    parser.add_argument("--corners", default="tt", help="comma-separated corner names")
    parser.add_argument("--limits", default=str(LIMITS))
    parser.add_argument("--out", default=str(ROOT / "build" / "noise"))
    arguments = parser.parse_args(argv)

    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        print("noise: PDK_ROOT is not set")
        return 1

    names = [word.strip() for word in arguments.corners.split(",") if word.strip()]
    if not names:
        print("noise: no corner is named")
        return 1

    failed = []
    for name in names:
        try:
            corner = kit.corner_named(arguments.limits, name)
            result = run(corner, Path(arguments.out) / name, pdk_root, unit_um=arguments.unit)
            print(f"{name:8s} noise_v2 {result.noise_v2:.4e} V2   ktc_v2 {result.ktc_v2:.4e} V2   "
                  f"ratio {result.ratio:.4f}   array_ff {result.array_ff:.2f}   "
                  f"cpu {result.cpu_s:.2f} s in {result.runs} run")
            check(result)
        except (CheckError, KitError) as error:
            print(f"noise: {name}: {error}")
            failed.append(name)

    if failed:
        print(f"noise: FAIL ({', '.join(failed)})")
        return 1
    print("noise: every corner within kT/C")
    return 0


if __name__ == "__main__":
    sys.exit(main())
