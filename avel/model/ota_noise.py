# ==============================================================================
# ota_noise.py    OTA1 flicker and thermal noise for the loop model
# ==============================================================================

import argparse
import math
import os
import re
import resource
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from avel import kit, sizing
from avel.checks.mirror_check import CheckError, read_run, simulate
from avel.model import dsp, loop, noise
from avel.model.loop import LoopError
from avel.sizing import SizingError
from avel.tech import KitError

ROOT     = Path(__file__).resolve().parents[2]
DECK     = ROOT / "benches" / "ota1_noise.sp"
CELLS    = [ROOT / "cells" / "avel_ota1.spice"]
LIMITS   = ROOT / "signoff" / "modulator.limits.toml"
SPECTRUM = "spectrum.txt"

# ---- sweeps ------------------------------------------------------------------

HEADER         = ("frequency", "density")
SPECTRUM_SPAN  = (1.0, 10e9)
PER_DECADE     = 20
SUMMING_SPAN   = (1e3, 10e9)
SWEEPS         = {"noise_points": 201, "summing_points": 141}
FREQUENCY_OFF  = 1e-6             # relative, against the decade grid

# ---- bands -------------------------------------------------------------------
# The flicker band reaches from half a bin of the 1024-point record at OSR 128,
# which the DC bin takes, to the tone band of OSR 32, so it holds the tone
# band of both ratios.

OSRS         = (32, 128)
FLICKER_BAND = (loop.CLOCK_HZ / (2 * dsp.POINTS * max(OSRS)), loop.CLOCK_HZ / (2 * min(OSRS)))
WHITE_BAND   = (10e6, 100e6)

# ---- limits ------------------------------------------------------------------

CM_LIMIT     = 0.02               # output common mode off VCM, V
CONVERGENCE  = 0.02               # a decade more may move the f2 integral this much
FIT_RESIDUAL = 0.5                # worst relative miss of the fit in its bands

# ---- capacitors --------------------------------------------------------------

CS1_UNITS  = loop.GROUPS["cs1"]
CF1_UNITS  = loop.GROUPS["cf1"]
NEXT_UNITS = loop.GROUPS["cy"] + loop.GROUPS["cyi"]

FIGURES = ("cm_error", "f2_cm_error", "gm_finger_us", "cin_ff", "beta", "cload_ff", "gain_db", "ugf_hz",
           "density_10hz_nv", "density_1khz_nv", "density_100khz_nv", "density_10mhz_nv",
           "density_100mhz_nv", "noise_points", "summing_v2", "summing_points", "summing_wide_v2")
DONE    = "ota1_noise done"


# ---- spectrum ----------------------------------------------------------------

def decade_grid(span, per_decade=PER_DECADE):
    low, high = span
    count = round(per_decade * math.log10(high / low)) + 1
    return low * 10 ** (np.arange(count) / per_decade)


def read_spectrum(path, span=SPECTRUM_SPAN):
    """Frequency (Hz) and input-referred density (V^2/Hz) written by the deck."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"cannot read {path}: {error}")

    if not lines or tuple(lines[0].split()) != HEADER:
        raise CheckError(f"{path} does not start with the header {' '.join(HEADER)}")

    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != 2:
            raise CheckError(f"{path} line {number} holds {len(words)} fields, not 2: {line.strip()!r}")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise CheckError(f"{path} line {number} is not a pair of numbers: {line.strip()!r}")
        if not all(math.isfinite(value) and value > 0 for value in row):
            raise CheckError(f"{path} line {number} holds a value that is not finite and positive")
        rows.append(row)

    grid = decade_grid(span)
    if len(rows) != grid.size:
        raise CheckError(f"{path} holds {len(rows)} points, not {grid.size}")
    frequency, density = np.array(rows).T
    off = np.abs(frequency / grid - 1)
    if off.max() > FREQUENCY_OFF:
        point = int(off.argmax())
        raise CheckError(f"{path} point {point} is at {frequency[point]:g} Hz, not {grid[point]:g} Hz")
    return frequency, density


# ---- fit ---------------------------------------------------------------------

@dataclass
class Fit:
    k_v2:     float
    white_v2: float
    worst:    float

    @property
    def corner_hz(self):
        return self.k_v2 / self.white_v2


def in_bands(frequency, bands):
    chosen = np.zeros(frequency.size, dtype=bool)
    for band in bands:
        low, high = band
        if not (math.isfinite(low) and math.isfinite(high) and 0 < low < high):
            raise CheckError(f"band {band} is not a rising pair of positive frequencies")
        inside = (frequency >= low) & (frequency <= high)
        if inside.sum() < 2:
            raise CheckError(f"band {low:g} to {high:g} Hz holds fewer than two points")
        chosen |= inside
    return chosen


def fit(frequency, density, bands=(FLICKER_BAND, WHITE_BAND), residual=FIT_RESIDUAL):
    """K (V^2) and S_white (V^2/Hz) of S(f) = K / f + S_white over the points in bands."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    chosen = in_bands(frequency, bands)
    f, s = frequency[chosen], density[chosen]

    # Each point is weighted by its own density, so the fit holds relative
    # error and the flicker band is not swamped by the white one.
    design = np.stack([1 / (f * s), 1 / s], axis=1)
    (k, white), *_ = np.linalg.lstsq(design, np.ones(f.size), rcond=None)
    if not (k > 0 and white > 0):
        raise CheckError(f"the fit gives K = {k:.4g} V2 and S_white = {white:.4g} V2/Hz, "
                         f"which are not both positive")

    worst = float(np.abs((k / f + white) / s - 1).max())
    if worst > residual:
        raise CheckError(f"the fit misses a point in its bands by {100 * worst:.1f} %, "
                         f"more than {100 * residual:g} %")
    return Fit(k_v2=float(k), white_v2=float(white), worst=worst)


# ---- in-band flicker ---------------------------------------------------------

def tone_band(osr, clock_hz=loop.CLOCK_HZ, points=dsp.POINTS):
    """Half a bin of the record, which the DC bin takes, to the edge of the tone band."""
    loop.check_osr(osr)
    return clock_hz / (2 * points * osr), clock_hz / (2 * osr)


def flicker_inband_v2(k_v2, osr):
    low, high = tone_band(osr)
    return k_v2 * math.log(high / low)


def spectrum_inband_v2(frequency, density, white_v2, osr, steps=4000):
    """What the spectrum holds over the white floor in the tone band, by log interpolation."""
    low, high = tone_band(osr)
    frequency = np.asarray(frequency, dtype=float)
    if low < frequency[0] or high > frequency[-1]:
        raise CheckError(f"the spectrum does not cover {low:g} to {high:g} Hz")
    grid = np.geomspace(low, high, steps)
    level = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(density)))
    return float(np.trapezoid(level - white_v2, grid))


# ---- f2 sample ---------------------------------------------------------------
# The summing node ends f2 with the OTA noise v of a one-pole loop, of variance
# S_white * pi/2 * beta * UGF. Cs1 leaves with its share Cs1 * v, so Cf1 keeps
# -Cs1 * v, and the next output holds Cs1/Cf1 * v, which refers to X as v
# itself. The output at the end of f2 carries v / beta, of which only
# Cs1/Cf1 * v stays once Cs1 lets go. The loop takes the variance of the deck's
# f2 copy, which also holds the rise of the density above the one-pole band,
# and one_pole_v2 is its hand check.

def one_pole_v2(white_v2, ugf_hz, beta):
    for name, value in (("S_white", white_v2), ("UGF", ugf_hz), ("beta", beta)):
        if not (math.isfinite(value) and value > 0):
            raise CheckError(f"{name} {value!r} is not finite and positive")
    if beta >= 1:
        raise CheckError(f"beta {beta} is not below 1")
    return white_v2 * math.pi / 2 * beta * ugf_hz


def summing_white_v2(summing_v2, k_v2, span=SUMMING_SPAN):
    """The f2 copy's summing-node variance less the flicker, which the loop draws apart."""
    white = summing_v2 - k_v2 * math.log(span[1] / span[0])
    if not white > 0:
        raise CheckError(f"the summing-node variance {summing_v2:.4g} V2 holds no more than its flicker")
    return white


# ---- run deck ----------------------------------------------------------------

@dataclass
class OtaNoise:
    corner:          str
    vdd:             float
    unit_ff:         float
    figures:         dict
    frequency:       np.ndarray
    density:         np.ndarray
    fit:             Fit
    one_pole_v2:     float
    ota_sampled_v2:  float
    cpu_s:           float = 0.0

    @property
    def ugf_hz(self):
        return self.figures["ugf_hz"]

    @property
    def beta(self):
        return self.figures["beta"]


def pair_fingers(cell=CELLS[0]):
    """Fingers of one side of the input pair in the OTA1 netlist."""
    try:
        text = Path(cell).read_text()
    except OSError as error:
        raise CheckError(f"cannot read {cell}: {error.strerror or error}")
    count = len(re.findall(r"^XMIP\d+\s", text, re.M))
    if count < 1:
        raise CheckError(f"{cell} has no input pair fingers XMIP")
    return count


def compose(deck, corner, pdk_root, params=None):
    return noise.compose(deck, corner, pdk_root, params, cells=CELLS)


def deck_capacitors(corner, pdk_root, unit_um):
    """Cs1, Cf1 and Cy + Cyi of one side from the kit's unit at the corner, in F."""
    unit_ff = kit.mim_unit_ff(unit_um, kit.mim_parameters(pdk_root, corner.get("cap")))
    return unit_ff, {"cs1": f"{CS1_UNITS * unit_ff:.6g}f", "cf1": f"{CF1_UNITS * unit_ff:.6g}f",
                     "cnext": f"{NEXT_UNITS * unit_ff:.6g}f"}


def read_log(log):
    """Figures of one run, after checking that every analysis ran to its end."""
    figures = read_run(log, FIGURES, DONE)
    for name, points in SWEEPS.items():
        if figures[name] != points:
            raise CheckError(f"{name} is {figures[name]:g}, so a sweep stopped short of {points}")
    for name in ("gm_finger_us", "cin_ff", "beta", "cload_ff", "ugf_hz", "summing_v2", "summing_wide_v2"):
        if not figures[name] > 0:
            raise CheckError(f"{name} is {figures[name]:g}, not positive")
    return figures


def judge(figures):
    """Raise unless both copies sit at VCM and the f2 integral has converged."""
    for name in ("cm_error", "f2_cm_error"):
        if abs(figures[name]) > CM_LIMIT:
            raise CheckError(f"{name} is {1e3 * figures[name]:+.2f} mV, beyond {1e3 * CM_LIMIT:g} mV")
    widened = figures["summing_wide_v2"] / figures["summing_v2"] - 1
    if abs(widened) > CONVERGENCE:
        raise CheckError(f"a decade more moves the summing-node variance by {100 * widened:+.2f} %")
    return figures


def evaluate(corner, unit_ff, figures, frequency, density):
    judge(figures)
    result = fit(frequency, density)
    return OtaNoise(corner=corner["name"], vdd=corner["vdd"], unit_ff=unit_ff, figures=figures,
                    frequency=frequency, density=density, fit=result,
                    one_pole_v2=one_pole_v2(result.white_v2, figures["ugf_hz"], figures["beta"]),
                    ota_sampled_v2=summing_white_v2(figures["summing_v2"], result.k_v2))


def run(corner, folder, pdk_root, unit_um=None, deck=DECK):
    """The noise deck at one corner in its own folder, read and fitted."""
    folder = Path(folder)
    if unit_um is None:
        unit_um = sizing.unit_size()
    if not (math.isfinite(unit_um) and unit_um > 0):
        raise CheckError(f"unit side {unit_um} um is not a positive size")
    try:
        deck_text = Path(deck).read_text()
    except OSError as error:
        raise CheckError(f"cannot read {deck}: {error.strerror or error}")
    unit_ff, params = deck_capacitors(corner, pdk_root, unit_um)
    text = compose(deck_text, corner, pdk_root, params)

    # A spectrum left by an earlier run would pass for this one's
    (folder / SPECTRUM).unlink(missing_ok=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = simulate(text, folder)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)

    figures = read_log(log)
    frequency, density = read_spectrum(folder / SPECTRUM)
    result = evaluate(corner, unit_ff, figures, frequency, density)
    result.cpu_s = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return result


# ---- loop --------------------------------------------------------------------

def loop_params(result, base):
    """base with the OTA1 flicker sequence and the thermal share of each f2 transfer."""
    return replace(base, flicker_v2=result.fit.k_v2, sampled_v2=base.sampled_v2 + result.ota_sampled_v2)


def sinad(params, osrs=OSRS):
    return {osr: loop.simulate(params, osr).sinad_db for osr in osrs}


# ---- command -----------------------------------------------------------------

def corner_lines(result, sampling, base_sinad, ota_sinad):
    figures = result.figures
    fitted = result.fit
    lines = {
        "unit_ff":               result.unit_ff,
        "gm_in_us":              pair_fingers() * figures["gm_finger_us"],
        "cin_ff":                figures["cin_ff"],
        "beta":                  figures["beta"],
        "cload_ff":              figures["cload_ff"],
        "gain_db":               figures["gain_db"],
        "ugf_mhz":               figures["ugf_hz"] / 1e6,
        "cm_error_mv":           figures["cm_error"] * 1e3,
        "density_10hz_nv":       figures["density_10hz_nv"],
        "density_1khz_nv":       figures["density_1khz_nv"],
        "density_100khz_nv":     figures["density_100khz_nv"],
        "density_10mhz_nv":      figures["density_10mhz_nv"],
        "density_100mhz_nv":     figures["density_100mhz_nv"],
        "k_v2":                  fitted.k_v2,
        "white_v2":              fitted.white_v2,
        "white_nv":              math.sqrt(fitted.white_v2) * 1e9,
        "corner_khz":            fitted.corner_hz / 1e3,
        "fit_worst_pct":         100 * fitted.worst,
    }
    for osr in sorted(OSRS, reverse=True):
        lines[f"flicker_osr{osr}_uv"] = math.sqrt(flicker_inband_v2(fitted.k_v2, osr)) * 1e6
        inband = spectrum_inband_v2(result.frequency, result.density, fitted.white_v2, osr)
        lines[f"flicker_osr{osr}_spectrum_uv"] = math.sqrt(inband) * 1e6
    lines.update({
        "summing_v2":            figures["summing_v2"],
        "one_pole_v2":           result.one_pole_v2,
        "ota_sampled_v2":        result.ota_sampled_v2,
        "ota_over_one_pole":     result.ota_sampled_v2 / result.one_pole_v2,
        "array_ff":              sampling.array_ff,
        "ktc_sampled_v2":        noise.cycle_noise_v2(sampling),
        "flicker_v2":            fitted.k_v2,
    })
    for osr in OSRS:
        lines[f"sinad{osr}_ktc_db"] = base_sinad[osr]
        lines[f"sinad{osr}_ota_db"] = ota_sinad[osr]
    return lines


def corner_figures(name, limits, out, pdk_root, unit_um):
    corner = kit.corner_named(limits, name)
    result = run(corner, Path(out) / name / "ota1_noise", pdk_root, unit_um)
    sampling = noise.run(corner, Path(out) / name / "sampling", pdk_root, unit_um=unit_um,
                         cin=result.figures["cin_ff"] * 1e-15)
    base = loop.LoopParams.ideal(vdd=corner["vdd"], unit_ff=sampling.array_ff / CS1_UNITS)
    base = replace(base, sampled_v2=noise.cycle_noise_v2(sampling))
    return corner_lines(result, sampling, sinad(base), sinad(loop_params(result, base)))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m avel.model.ota_noise",
                                     description="OTA1 noise from .noise and its effect on the loop")
    parser.add_argument("--corners", default="tt,ss_hot", help="comma-separated corner names")
    parser.add_argument("--limits", default=str(LIMITS))
    parser.add_argument("--out", default=str(ROOT / "build" / "ota_noise"))
    arguments = parser.parse_args(argv)

    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        print("ota_noise: PDK_ROOT is not set")
        return 1
    names = [word.strip() for word in arguments.corners.split(",") if word.strip()]
    if not names:
        print("ota_noise: no corner is named")
        return 1
    try:
        unit_um = sizing.unit_size()
    except SizingError as error:
        print(f"ota_noise: {error}")
        return 1

    failed = []
    for name in names:
        try:
            lines = corner_figures(name, arguments.limits, arguments.out, pdk_root, unit_um)
        except (CheckError, KitError, LoopError, ValueError) as error:
            print(f"ota_noise: {name}: {error}")
            failed.append(name)
            continue
        for key, value in lines.items():
            print(f"{name}_{key} = {value:.6g}")

    if failed:
        print(f"ota_noise: FAIL ({', '.join(failed)})")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
