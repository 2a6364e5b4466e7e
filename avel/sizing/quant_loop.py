# ==============================================================================
# quant_loop.py    measured quantizer thresholds in the loop model
# ==============================================================================

import argparse
import math
import re
import sys
from dataclasses import dataclass, replace
from pathlib import Path

from avel import kit, sizing
from avel.model import loop, noise
from avel.tech import KitError

ROOT    = Path(__file__).resolve().parents[2]
RUNS    = ROOT / "build" / "signoff" / "modulator" / "spec" / "quant_thresholds"
LIMITS  = ROOT / "signoff" / "modulator.limits.toml"
BENCH   = ROOT / "benches" / "ota1_step.sp"
LOG     = "run.log"
CORNERS = ("tt", "ss_hot", "ff_cold")
OSRS    = (32, 128)
SEED    = 1

CIRCUIT = tuple(f"threshold{index}_mv" for index in range(1, loop.LEVELS + 1))
SOURCE  = tuple(f"ideal_{name}" for name in CIRCUIT)
NUMBER  = re.compile(kit.NUMBER)


class QuantLoopError(Exception):
    pass


@dataclass
class Thresholds:
    circuit_v: tuple
    source_v:  tuple


@dataclass
class Figures:
    sinad_db: dict
    step_fs:  dict

    @property
    def largest_step_fs(self):
        if not self.step_fs:
            raise QuantLoopError("no OSR was run")
        return max(self.step_fs.values())


@dataclass
class Corner:
    name:       str
    vdd:        float
    temp_c:     float
    sampled_v2: float
    thresholds: Thresholds
    measured:   Figures
    reference:  Figures


# ---- run log -----------------------------------------------------------------

def read_figures(text, names):
    """{name: value} of the lines "name = number". A figure printed again must repeat its value."""
    figures = {}
    for line in text.splitlines():
        name, equals, value = line.partition("=")
        name = name.strip()
        if not equals or name not in names:
            continue

        value = value.strip()
        if not NUMBER.fullmatch(value):
            raise QuantLoopError(f"{name} is not a number: {value!r}")
        number = float(value)
        if not math.isfinite(number):
            raise QuantLoopError(f"{name} is {value}")
        if name in figures and figures[name] != number:
            raise QuantLoopError(f"{name} is printed as {figures[name]:g} and as {number:g}")
        figures[name] = number

    missing = [name for name in names if name not in figures]
    if missing:
        raise QuantLoopError(f"the log has no {', '.join(missing)}")
    return figures


def rising(values, what):
    for index in range(1, len(values)):
        if not values[index] > values[index - 1]:
            raise QuantLoopError(f"{what} {index + 1} at {1e3 * values[index]:g} mV is not above "
                                 f"{what} {index} at {1e3 * values[index - 1]:g} mV")
    return values


def read_log(path):
    """Thresholds in volts on Y2, comparator 1 lowest, from one quant_thresholds log."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise QuantLoopError(f"cannot read {path}: {getattr(error, 'strerror', None) or error}")
    figures = read_figures(text, CIRCUIT + SOURCE)
    circuit = tuple(1e-3 * figures[name] for name in CIRCUIT)
    source = tuple(1e-3 * figures[name] for name in SOURCE)
    return Thresholds(circuit_v=rising(circuit, "threshold"), source_v=rising(source, "ideal-source threshold"))


def log_path(runs, corner):
    return Path(runs) / corner / LOG


# ---- step of ota1_step -------------------------------------------------------

def bench_step_fs(bench=BENCH):
    """The large step of the ota1_step deck, as a share of FS."""
    try:
        text = Path(bench).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise QuantLoopError(f"cannot read {bench}: {getattr(error, 'strerror', None) or error}")
    found = re.findall(rf"(?im)^\.param\s+large\s*=\s*({kit.NUMBER})\s*$", text)
    if len(found) != 1:
        raise QuantLoopError(f"{bench} sets the parameter large {len(found)} times, not once")
    return float(found[0])


# ---- loop --------------------------------------------------------------------

def unit_ff(folder=sizing.FOLDER):
    try:
        value = sizing.read("unit_cap", ["unit.unit_ff"], folder)["unit.unit_ff"]
    except sizing.SizingError as error:
        raise QuantLoopError(str(error))
    if value <= 0:
        raise QuantLoopError(f"unit capacitance {value} fF is not positive")
    return value


def ktc_v2(temp_c, unit):
    """Sampled noise per cycle: kT/Cs1 for each of the two phases on each side."""
    return 4 * noise.BOLTZMANN * (temp_c + noise.KELVIN) / (loop.GROUPS["cs1"] * unit * 1e-15)


def corner_of(name, limits=LIMITS):
    """VDD and temperature of one corner of the limits file."""
    try:
        temp = kit.corner_named(limits, name)["temp"]
        vdd = loop.corner_vdd(name, limits)
    except (KitError, loop.LoopError) as error:
        raise QuantLoopError(str(error))
    return vdd, float(temp)


def base_params(vdd, sampled_v2, unit):
    return replace(loop.LoopParams.ideal(vdd=vdd, unit_ff=unit), sampled_v2=sampled_v2, seed=SEED)


def run_loop(params, osrs=OSRS):
    sinad, step = {}, {}
    for osr in osrs:
        result = loop.simulate(params, osr)
        sinad[osr] = result.sinad_db
        step[osr] = loop.largest_step_fs(result)
    return Figures(sinad_db=sinad, step_fs=step)


def study(name, thresholds, limits=LIMITS, unit=None, sampled_v2=None, osrs=OSRS):
    """The loop with the in-circuit thresholds of one corner, and with the ideal ones."""
    vdd, temp = corner_of(name, limits)
    unit = unit_ff() if unit is None else unit
    sampled = ktc_v2(temp, unit) if sampled_v2 is None else sampled_v2

    # Ladder taps lie between the rails
    outside = [value for value in thresholds.circuit_v if abs(value) >= vdd]
    if outside:
        raise QuantLoopError(f"{name}: threshold {1e3 * outside[0]:g} mV lies outside +-VDD at {vdd:g} V")

    base = base_params(vdd, sampled, unit)
    measured = replace(base, thresholds_v=tuple(thresholds.circuit_v))
    try:
        return Corner(name=name, vdd=vdd, temp_c=temp, sampled_v2=sampled, thresholds=thresholds,
                      measured=run_loop(measured, osrs), reference=run_loop(base, osrs))
    except loop.LoopError as error:
        raise QuantLoopError(f"{name}: {error}")


# ---- figures -----------------------------------------------------------------

def error_lsb(corner):
    """Largest distance of an in-circuit threshold from its ideal place, in LSB of VDD/8."""
    ideal = loop.ideal_thresholds(corner.vdd)
    return max(abs(value - place) for value, place in zip(corner.thresholds.circuit_v, ideal)) / (corner.vdd / 8)


def source_difference_mv(corner):
    """Largest difference between the in-circuit and the ideal-source threshold."""
    pairs = zip(corner.thresholds.circuit_v, corner.thresholds.source_v)
    return 1e3 * max(abs(circuit - source) for circuit, source in pairs)


def figure_lines(corner, step_fs):
    name, measured, reference = corner.name, corner.measured, corner.reference
    lines = [f"{name}_vdd = {corner.vdd:g}",
             f"{name}_temp_c = {corner.temp_c:g}",
             f"{name}_sampled_v2 = {corner.sampled_v2:.4e}",
             f"{name}_error_lsb = {error_lsb(corner):.4f}",
             f"{name}_source_difference_mv = {source_difference_mv(corner):.2f}"]
    for osr in measured.sinad_db:
        lines.append(f"{name}_sinad{osr}_db = {measured.sinad_db[osr]:.2f}")
    for osr in measured.step_fs:
        lines.append(f"{name}_step{osr}_fs = {measured.step_fs[osr]:.4f}")
    lines += [f"{name}_step_fs = {measured.largest_step_fs:.4f}",
              f"{name}_step_margin_fs = {step_fs - measured.largest_step_fs:.4f}"]
    for osr in reference.sinad_db:
        lines.append(f"{name}_ideal_sinad{osr}_db = {reference.sinad_db[osr]:.2f}")
    lines.append(f"{name}_ideal_step_fs = {reference.largest_step_fs:.4f}")
    return lines


def within_step(corner, step_fs):
    return corner.measured.largest_step_fs <= step_fs


def table(corners, step_fs, runs):
    """reStructuredText table of the corners at OSR 32 and 128."""
    header = ("Corner", "VDD (V)", "SINAD 32 (dB)", "SINAD 128 (dB)", "Step 32 (FS)", "Step 128 (FS)",
              "Ideal SINAD 32 (dB)", "Ideal SINAD 128 (dB)")
    rows = [(corner.name, f"{corner.vdd:.2f}",
             f"{corner.measured.sinad_db[32]:.2f}", f"{corner.measured.sinad_db[128]:.2f}",
             f"{corner.measured.step_fs[32]:.4f}", f"{corner.measured.step_fs[128]:.4f}",
             f"{corner.reference.sinad_db[32]:.2f}", f"{corner.reference.sinad_db[128]:.2f}")
            for corner in corners]
    widths = [max(len(cells[column]) for cells in (header, *rows)) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def line(cells):
        return "  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()

    text = [f".. Generated by python -m avel.sizing.quant_loop from {runs}.", "",
            "The table below gives the loop model with the thresholds of quant_thresholds, ideal OTAs",
            "and the kT/C noise of the typical unit at the temperature of each corner. The tone is at",
            f"-6 dBFS with seed {SEED}. The step is the largest change of Y1 in f2, against",
            f"{step_fs:g} FS in ota1_step. The ideal columns keep the thresholds at k * VDD/16.", "",
            rule, line(header), rule, *(line(row) for row in rows), rule]
    return "\n".join(text) + "\n"


# ---- command -----------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m avel.sizing.quant_loop",
                                     description="measured quantizer thresholds in the loop model")
    parser.add_argument("--runs", default=str(RUNS), help="folder holding <corner>/run.log of quant_thresholds")
    parser.add_argument("--corners", default=",".join(CORNERS), help="comma-separated corner names")
    parser.add_argument("--limits", default=str(LIMITS))
    parser.add_argument("--out", help="reStructuredText table to write")
    arguments = parser.parse_args(argv)

    names = [word.strip() for word in arguments.corners.split(",") if word.strip()]
    if not names:
        print("quant_loop: no corner is named")
        return 1
    try:
        step_fs = bench_step_fs()
        unit = unit_ff()
    except QuantLoopError as error:
        print(f"quant_loop: {error}")
        return 1

    corners, failed = [], []
    for name in names:
        try:
            thresholds = read_log(log_path(arguments.runs, name))
            corner = study(name, thresholds, arguments.limits, unit)
        except QuantLoopError as error:
            print(f"quant_loop: {name}: {error}")
            failed.append(name)
            continue
        corners.append(corner)
        print("\n".join(figure_lines(corner, step_fs)))

    print(f"ota1_step_fs = {step_fs:g}")
    print(f"unit_ff = {unit:g}")
    if failed:
        print(f"quant_loop: FAIL, no figures at {', '.join(failed)}")
        return 1

    # A table is written only when every corner ran, so a partial one never stands for the study
    if arguments.out:
        out = Path(arguments.out)
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(table(corners, step_fs, arguments.runs))

    over = [corner.name for corner in corners if not within_step(corner, step_fs)]
    if over:
        print(f"quant_loop: FAIL, the f2 step exceeds the {step_fs:g} FS of ota1_step at {', '.join(over)}")
        return 1
    print(f"quant_loop: the f2 step stays within the {step_fs:g} FS of ota1_step at every corner")
    return 0


if __name__ == "__main__":
    sys.exit(main())
