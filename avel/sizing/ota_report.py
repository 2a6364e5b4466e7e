# ==============================================================================
# ota_report.py    figures of the committed OTA1 sizes
# ==============================================================================

import argparse
import os
import sys
from dataclasses import fields, replace
from pathlib import Path

from avel import kit
from avel.blocks import ota
from avel.checks.mirror_check import CheckError, read_run, simulate
from avel.model import loop, ota_noise
from avel.sizing import ota_study as study
from avel.tech import KitError

ROOT   = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "modulator.limits.toml"

# Swing search, as a share of FS differential
SWING_LOW   = 0.05
SWING_HIGH  = 0.95
SWING_STEPS = 10

# Largest f2 step with 30 mV of comparator offset beside the threshold limit
OFFSET_STEP_FS = 0.88

# Tones of the loop run with the measured swing at ss_hot
SWING_TONES_DBFS = (-6.0, -4.5, -3.0)


class ReportError(Exception):
    pass


# ---- swing -------------------------------------------------------------------

def largest_passing(passes, low=SWING_LOW, high=SWING_HIGH, steps=SWING_STEPS):
    """Greatest value in [low, high] for which passes() holds, by bisection.

    passes must hold at low. At high it is tried first, and a pass there
    returns high.
    """
    if not passes(low):
        raise ReportError(f"no swing passes, not even {low:g}")
    if passes(high):
        return high
    for _ in range(steps):
        middle = (low + high) / 2
        if passes(middle):
            low = middle
        else:
            high = middle
    return low


def swing_margin(cell, corner, swing_fs, folder, pdk_root):
    deck = (study.BENCHES / "ota1_swing.sp").read_text()
    text = kit.corner_deck(deck, corner, pdk_root, [cell], {"swing_fs": swing_fs})
    figures = read_run(simulate(text, folder), study.DECKS["ota1_swing"], study.DONE)
    return min(value for name, value in figures.items() if name.startswith("margin_"))


def swing_limit_fs(sizes, corner, folder, pdk_root):
    """Largest differential output, as a share of FS, with every device saturated."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    cell = folder / "avel_ota1.spice"
    cell.write_text(ota.cell_text("avel_ota1", sizes, False))
    runs = iter(range(1000))
    return largest_passing(lambda share: swing_margin(cell, corner, share, folder / f"swing{next(runs)}",
                                                      pdk_root) >= study.MARGIN_V)


def clipped_loop(vdd, swing_fs, dbfs, osr=32):
    """The ideal loop with both OTAs clipped at the measured swing."""
    ota_figures = loop.Ota(swing_v=swing_fs * vdd)
    params = replace(loop.LoopParams.ideal(vdd=vdd), ota1=ota_figures, ota2=replace(ota_figures))
    return loop.simulate(params, osr, dbfs=dbfs)


# ---- offset step -------------------------------------------------------------

def offset_step_error(sizes, corner, folder, pdk_root, share=OFFSET_STEP_FS):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    cell = folder / "avel_ota1.spice"
    cell.write_text(ota.cell_text("avel_ota1", sizes, False))
    deck = (study.BENCHES / "ota1_step.sp").read_text()
    text = kit.corner_deck(deck, corner, pdk_root, [cell], {"large": share})
    return read_run(simulate(text, folder / "ota1_step"), study.DECKS["ota1_step"], study.DONE)


# ---- command -----------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m avel.sizing.ota_report", description="figures of OTA1")
    parser.add_argument("--out", default=str(ROOT / "build" / "ota_report"))
    args = parser.parse_args(argv)

    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        print("ota_report: PDK_ROOT is not set")
        return 1

    try:
        sizes = ota.read_sizes()
        figures = study.evaluate(sizes, Path(args.out) / "corners", pdk_root)
        for name, corner in figures.items():
            for item in fields(corner):
                value = getattr(corner, item.name)
                print(f"{name}_{item.name} = {value if isinstance(value, str) else f'{value:.6g}'}")
        limits = {}
        for name in study.CORNERS:
            corner = kit.corner_named(LIMITS, name)
            limits[name] = swing_limit_fs(sizes, corner, Path(args.out) / "swing" / name, pdk_root)
            print(f"{name}_swing_fs = {limits[name]:.4f}")
            print(f"{name}_swing_v = {limits[name] * corner['vdd']:.4f}")
        hot_vdd = kit.corner_named(LIMITS, "ss_hot")["vdd"]
        for dbfs in SWING_TONES_DBFS:
            result = clipped_loop(hot_vdd, limits["ss_hot"], dbfs)
            label = f"ss_hot_clipped_m{abs(dbfs):g}dbfs"
            print(f"{label}_y2_peak_fs = {result.y2_peak_fs:.4f}")
            print(f"{label}_clips = {result.clips}")
            print(f"{label}_sinad32_db = {result.sinad_db:.2f}")
        for name in ("tt", "ss_hot"):
            noise = ota_noise.run(kit.corner_named(LIMITS, name), Path(args.out) / "noise" / name, pdk_root)
            inband = ota_noise.flicker_inband_v2(noise.fit.k_v2, 128)
            print(f"{name}_flicker_osr128_uv = {1e6 * inband ** 0.5:.2f}")
        hot = kit.corner_named(LIMITS, "ss_hot")
        step = offset_step_error(sizes, hot, Path(args.out) / "offset_step", pdk_root)
        print(f"ss_hot_offset_step_fs = {OFFSET_STEP_FS}")
        print(f"ss_hot_offset_step_error_pct = {step['large_error_pct']:.4g}")
        print(f"ss_hot_offset_step_v = {step['large_step_v']:.4f}")
        print(f"gate_um2 = {study.gate_area_um2(sizes):.2f}")
        print(f"current_ua = {sizes.current_ua:.1f}")
        print(f"constraints = {', '.join(f'{value:.4g}' for value in study.constraints(figures))}")
    except (ReportError, study.StudyError, CheckError, KitError, ota.OtaError) as error:
        print(f"ota_report: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
