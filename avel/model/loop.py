# ==============================================================================
# loop.py    discrete-time model of the second-order incremental loop
# ==============================================================================

import argparse
import math
import sys
import time
import tomllib
from dataclasses import dataclass, field, fields, replace
from pathlib import Path

import numpy as np

from avel.model import dsp

ROOT   = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "modulator.limits.toml"

# ---- timing ------------------------------------------------------------------

PERIOD_S    = 160e-9
PHASE_S     = 76e-9
CLOCK_HZ    = 1 / PERIOD_S
DECISION_NS = 4.0

# ---- capacitors and quantizer ------------------------------------------------

UNIT_FF = 53.045                  # cap_mim_m3_1 of 5.0 x 5.0 um, typical model
GROUPS  = {"cs1": 8, "cf1": 8, "cx": 2, "cy": 2, "cyi": 2, "cf2": 4}
LEVELS  = 8

# ---- checks ------------------------------------------------------------------

SQNR_LIMITS_DB       = {32: (67.0, 69.0), 128: (90.5, 93.5)}
THERMAL_TOLERANCE_DB = 0.5
RAIL_MARGIN_V        = 0.35       # OTA outputs saturated this far from each rail
TONE_BIN             = 7
DBFS                 = -6.0


class LoopError(ValueError):
    pass


# ---- parameters --------------------------------------------------------------

@dataclass
class Ota:
    gain_db:       float = math.inf
    ugf_hz:        float = math.inf
    slew_v_per_us: float = math.inf
    swing_v:       float = math.inf
    input_ff:      float = 0.0


def ideal_thresholds(vdd):
    return tuple(level * vdd / 16 for level in (-7, -5, -3, -1, 1, 3, 5, 7))


@dataclass
class LoopParams:
    """Loop figures, as a bench measures them. Voltages are differential."""

    vdd:          float
    units:        dict
    ota1:         Ota   = field(default_factory=Ota)
    ota2:         Ota   = field(default_factory=Ota)
    decision_ns:  float = DECISION_NS
    thresholds_v: tuple = ()
    sampled_v2:   float = 0.0
    flicker_v2:   float = 0.0
    seed:         int   = 1

    @classmethod
    def ideal(cls, vdd=1.8, unit_ff=UNIT_FF):
        units = {group: ((unit_ff,) * count, (unit_ff,) * count) for group, count in GROUPS.items()}
        return cls(vdd=vdd, units=units, thresholds_v=ideal_thresholds(vdd))

    # ---- checks --------------------------------------------------------------

    def validate(self):
        finite(self.vdd, "vdd", low=0, open_low=True)
        if set(self.units) != set(GROUPS):
            raise LoopError(f"units must hold exactly the groups {', '.join(GROUPS)}")
        for group, count in GROUPS.items():
            sides = self.units[group]
            if len(sides) != 2:
                raise LoopError(f"units.{group} must be a pair of sides")
            for side, values in zip("pm", sides):
                if len(values) != count:
                    raise LoopError(f"units.{group} side {side} must hold {count} units, not {len(values)}")
                for value in values:
                    finite(value, f"units.{group} side {side}", low=0)
        for group in ("cf1", "cf2"):
            if min(sum(side) for side in self.units[group]) <= 0:
                raise LoopError(f"units.{group} leaves a side with no feedback capacitance")
        for name in ("ota1", "ota2"):
            ota = getattr(self, name)
            for key in ("gain_db", "ugf_hz", "slew_v_per_us", "swing_v"):
                value = getattr(ota, key)
                if not is_number(value) or math.isnan(value) or value <= 0:
                    raise LoopError(f"{name}.{key} must be positive or inf, not {value!r}")
            finite(ota.input_ff, f"{name}.input_ff", low=0)
        finite(self.decision_ns, "decision_ns", low=0)
        if self.decision_ns >= PHASE_S * 1e9:
            raise LoopError(f"decision_ns {self.decision_ns} leaves no settling time in f2")
        if len(self.thresholds_v) != LEVELS:
            raise LoopError(f"thresholds_v must hold {LEVELS} values, not {len(self.thresholds_v)}")
        for value in self.thresholds_v:
            finite(value, "thresholds_v")
        finite(self.sampled_v2, "sampled_v2", low=0)
        finite(self.flicker_v2, "flicker_v2", low=0)
        if isinstance(self.seed, bool) or not isinstance(self.seed, int) or self.seed < 0:
            raise LoopError(f"seed must be a whole number of at least 0, not {self.seed!r}")
        return self

    # ---- file ----------------------------------------------------------------

    def to_toml(self, path):
        def number(value):
            return repr(float(value))

        def row(values):
            return "[" + ", ".join(number(value) for value in values) + "]"

        lines = [
            f"vdd          = {number(self.vdd)}",
            f"decision_ns  = {number(self.decision_ns)}",
            f"thresholds_v = {row(self.thresholds_v)}",
            f"sampled_v2   = {number(self.sampled_v2)}",
            f"flicker_v2   = {number(self.flicker_v2)}",
            f"seed         = {self.seed}",
            "",
            "[units]",
        ]
        for group in GROUPS:
            side_p, side_m = self.units[group]
            lines.append(f"{group:<4} = [{row(side_p)}, {row(side_m)}]")
        for name in ("ota1", "ota2"):
            lines += ["", f"[{name}]"]
            ota = getattr(self, name)
            lines += [f"{item.name:<13} = {number(getattr(ota, item.name))}" for item in fields(Ota)]
        Path(path).write_text("\n".join(lines) + "\n")

    @classmethod
    def from_toml(cls, path):
        try:
            table = tomllib.loads(Path(path).read_text())
        except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
            raise LoopError(f"cannot read {path}: {error}")

        expected = {"vdd", "decision_ns", "thresholds_v", "sampled_v2", "flicker_v2", "seed",
                    "units", "ota1", "ota2"}
        exact_keys(table, expected, str(path))
        exact_keys(table["units"], set(GROUPS), "units")

        units = {}
        for group, count in GROUPS.items():
            sides = table["units"][group]
            if not isinstance(sides, list) or len(sides) != 2:
                raise LoopError(f"units.{group} must be a pair of lists")
            units[group] = tuple(numbers(side, f"units.{group}", count) for side in sides)

        otas = {}
        for name in ("ota1", "ota2"):
            exact_keys(table[name], {item.name for item in fields(Ota)}, name)
            otas[name] = Ota(**{key: read_number(table[name], key, name) for key in table[name]})

        seed = table["seed"]
        if isinstance(seed, bool) or not isinstance(seed, int):
            raise LoopError(f"seed must be a whole number, not {seed!r}")
        params = cls(
            vdd=read_number(table, "vdd", "file"),
            units=units,
            ota1=otas["ota1"],
            ota2=otas["ota2"],
            decision_ns=read_number(table, "decision_ns", "file"),
            thresholds_v=numbers(table["thresholds_v"], "thresholds_v", LEVELS),
            sampled_v2=read_number(table, "sampled_v2", "file"),
            flicker_v2=read_number(table, "flicker_v2", "file"),
            seed=seed,
        )
        return params.validate()


def is_number(value):
    return isinstance(value, (int, float, np.integer, np.floating)) and not isinstance(value, bool)


def finite(value, name, low=None, open_low=False):
    if not is_number(value) or not math.isfinite(value):
        raise LoopError(f"{name} must be a finite number, not {value!r}")
    if low is not None and (value < low or (open_low and value == low)):
        raise LoopError(f"{name} is {value}, below its least value {low}")


def exact_keys(table, expected, where):
    if not isinstance(table, dict):
        raise LoopError(f"{where} must be a table")
    missing = sorted(expected - set(table))
    unknown = sorted(set(table) - expected)
    if missing:
        raise LoopError(f"{where} has no {', '.join(missing)}")
    if unknown:
        raise LoopError(f"{where} has unknown fields {', '.join(unknown)}")


def read_number(table, key, where):
    value = table[key]
    if not is_number(value):
        raise LoopError(f"{where}: {key} is not a number: {value!r}")
    return float(value)


def numbers(values, where, count):
    if not isinstance(values, list) or len(values) != count:
        raise LoopError(f"{where} must be a list of {count} numbers")
    for value in values:
        if not is_number(value):
            raise LoopError(f"{where} holds {value!r}, which is not a number")
    return tuple(float(value) for value in values)


# ---- settling ----------------------------------------------------------------

def settling_error(step, window_s, tau_s, slew_v_per_s):
    """What is left of each step after window_s: one pole of tau_s behind a slew limit."""
    step = np.asarray(step, dtype=float)
    size = np.abs(step)
    sign = np.sign(step)

    def decay(duration):
        if tau_s == 0:
            return np.zeros_like(duration)
        return np.exp(-duration / tau_s)

    if math.isinf(slew_v_per_s):
        return step * decay(np.full_like(step, window_s))

    slewing = size / slew_v_per_s - tau_s
    linear = size <= slew_v_per_s * tau_s
    tail = ~linear & (slewing < window_s)
    stuck = ~linear & ~tail

    error = np.zeros_like(step)
    error[linear] = step[linear] * decay(np.full(linear.sum(), window_s))
    error[tail] = sign[tail] * slew_v_per_s * tau_s * decay(window_s - slewing[tail])
    error[stuck] = step[stuck] - sign[stuck] * slew_v_per_s * window_s
    return error


@dataclass
class Phase:
    window_s:     float
    tau_s:        float
    slew_v_per_s: float
    swing_v:      float

    def finish(self, target, start):
        """Output at the end of the phase, clipped, and the count of clipped outputs.

        The state keeps the value reached at the end of the window. The charge
        that did not move stays on the switched capacitor and is lost when it
        samples again.
        """
        reached = target - settling_error(target - start, self.window_s, self.tau_s, self.slew_v_per_s)
        clipped = np.abs(reached) > self.swing_v
        return np.clip(reached, -self.swing_v, self.swing_v), int(clipped.sum())


def inverse_gain(ota):
    return 0.0 if math.isinf(ota.gain_db) else 10 ** (-ota.gain_db / 20)


def time_constant(ota, beta):
    return 0.0 if math.isinf(ota.ugf_hz) else 1 / (2 * math.pi * ota.ugf_hz * beta)


# ---- integrators -------------------------------------------------------------
# Each side is a half circuit with signals relative to VCM, side m mirrored, and
# Y = y_p - y_m. The CMFB holds the output common mode, so each side starts a
# phase from +-Y/2. A unit reads as a plain number in fF, so an opened unit is 0.

SIDES = (1, -1)


class Integrators:
    def __init__(self, params):
        units = {group: np.array(params.units[group], dtype=float) for group in GROUPS}
        self.vdd = params.vdd
        self.thresholds = np.array(params.thresholds_v, dtype=float)

        # stage 1, side sums over the units
        self.cs1 = units["cs1"]
        self.cs1_total = self.cs1.sum(axis=1)
        self.cf1 = units["cf1"].sum(axis=1)
        loss, cp = inverse_gain(params.ota1), params.ota1.input_ff
        self.lead1 = 1 + (self.cf1 + cp) * loss / self.cf1
        self.divide1 = 1 + (self.cs1_total + self.cf1 + cp) * loss / self.cf1
        beta = self.cf1.sum() / (self.cf1.sum() + self.cs1_total.sum() + 2 * cp)
        self.phase1 = Phase(PHASE_S - params.decision_ns * 1e-9, time_constant(params.ota1, beta),
                            params.ota1.slew_v_per_us * 1e6, params.ota1.swing_v)

        # stage 2
        self.cx, self.cy, self.cyi, self.cf2 = (units[group].sum(axis=1) for group in ("cx", "cy", "cyi", "cf2"))
        loss, cp = inverse_gain(params.ota2), params.ota2.input_ff
        node = self.cx + self.cy + self.cyi + self.cf2 + cp
        self.lead2 = 1 + (node - self.cyi) * loss / self.cf2
        self.divide2 = 1 + node * loss / self.cf2
        beta = self.cf2.sum() / node.sum()
        self.phase2 = Phase(PHASE_S, time_constant(params.ota2, beta),
                            params.ota2.slew_v_per_us * 1e6, params.ota2.swing_v)

    def compare(self, y2):
        """Comparator i fires when Y2 is above threshold i, and drives DAC unit i."""
        return y2[:, None] > self.thresholds[None, :]

    def first(self, y1, x, fired):
        """Y1 after the f2 transfer of x through every Cs1 unit, settled fully."""
        total = np.zeros_like(y1)
        for side, sign in enumerate(SIDES):
            dac = sign * self.vdd / 2 * (2 * (fired @ self.cs1[side]) - self.cs1_total[side])
            charge = self.cs1_total[side] * sign * x / 2 - dac
            start = sign * y1 / 2
            total += sign * (charge / self.cf1[side] + start * self.lead1[side]) / self.divide1[side]
        return total

    def second(self, y2, x, held_x, y1, held_y1, sampled_y1):
        """Y2 after f1: Cx and Cy carry the change of X and Y1, Cyi dumps the Y1 it sampled."""
        total = np.zeros_like(y2)
        for side, sign in enumerate(SIDES):
            charge = (self.cx[side] * (x - held_x) + self.cy[side] * (y1 - held_y1)
                      + self.cyi[side] * sampled_y1) * sign / 2
            start = sign * y2 / 2
            total += sign * (charge / self.cf2[side] + start * self.lead2[side]) / self.divide2[side]
        return total


# ---- noise -------------------------------------------------------------------

def stream(seed, index):
    """Child stream of the seed: 0 for the sampled noise, 1 for the flicker sequence."""
    return np.random.SeedSequence(seed, spawn_key=(index,))


def flicker_input(params, count):
    """The 1/f sequence at the OTA1 input over count cycles in time order."""
    return dsp.flicker_sequence(count, params.flicker_v2, CLOCK_HZ, stream(params.seed, 1))


def input_noise(params, conversions, osr):
    noise = np.zeros((conversions, osr))
    if params.sampled_v2 > 0:
        rng = np.random.Generator(np.random.PCG64(stream(params.seed, 0)))
        events = rng.standard_normal((2, conversions, osr))
        noise += math.sqrt(params.sampled_v2 / 2) * events.sum(axis=0)
    if params.flicker_v2 > 0:
        noise += flicker_input(params, conversions * osr).reshape(conversions, osr)
    return noise


# ---- conversions -------------------------------------------------------------

@dataclass
class Conversion:
    """codes[c, n] is the code of cycle n, y1[c, n] is Y1(n) for n = 0 .. OSR and
    y2[c, n] is Y2(n) at the latch instant."""

    params:      LoopParams
    osr:         int
    inputs:      np.ndarray
    codes:       np.ndarray
    d:           np.ndarray
    estimate_fs: np.ndarray
    y1:          np.ndarray
    y2:          np.ndarray
    clips1:      int
    clips2:      int

    @property
    def clips(self):
        return self.clips1 + self.clips2

    @property
    def y1_peak_v(self):
        return float(np.abs(self.y1).max())

    @property
    def y2_peak_v(self):
        return float(np.abs(self.y2).max())

    @property
    def y1_peak_fs(self):
        return self.y1_peak_v / self.params.vdd

    @property
    def y2_peak_fs(self):
        return self.y2_peak_v / self.params.vdd


@dataclass
class ToneResult(Conversion):
    sinad_db: float = math.nan
    sfdr_db:  float = math.nan


def check_osr(osr):
    if isinstance(osr, bool) or not isinstance(osr, (int, np.integer)) or osr < 2:
        raise LoopError(f"OSR {osr!r} must be a whole number of at least 2")


def estimate(d, osr):
    """Input in FS from the decimated code, since X = sum of (N - n) V(n) over the N - 1 cycles after reset."""
    return (d - 2 * osr * (osr + 1)) / (2 * osr * (osr - 1))


def convert(params, osr, inputs):
    """Run conversions of osr cycles. inputs[c, n] is X in volts at the end of f1 of cycle n."""
    params.validate()
    check_osr(osr)
    inputs = np.asarray(inputs, dtype=float)
    if inputs.ndim != 2 or inputs.shape[1] != osr or inputs.shape[0] < 1:
        raise LoopError(f"inputs must be conversions x {osr}, not of shape {inputs.shape}")
    if not np.all(np.isfinite(inputs)):
        raise LoopError("an input is not finite")

    loop = Integrators(params)
    conversions = inputs.shape[0]
    noise = input_noise(params, conversions, osr)
    codes = np.empty((conversions, osr), dtype=np.int64)
    first = np.zeros((conversions, osr + 1))
    second = np.zeros((conversions, osr))
    clips1 = clips2 = 0

    y1 = np.zeros(conversions)
    y2 = np.zeros(conversions)
    for cycle in range(osr):
        x = inputs[:, cycle]

        # reset cycle
        # Cf1 and Cf2 are shorted for the whole cycle, so the f2 transfer is
        # lost, and the Cx input plates sit at VCM until rst falls.
        if cycle == 0:
            y1 = np.zeros(conversions)
            y2 = np.zeros(conversions)
            held_x = np.zeros(conversions)
            held_y1 = y1
            codes[:, 0] = loop.compare(y2).sum(axis=1)
            continue

        # f1, second stage and latch
        # The whole change of Y2 is taken to settle in f1, although the Cy
        # share of it starts in the f2 before.
        target = loop.second(y2, x, held_x, y1, held_y1, y1)
        held_x, held_y1 = x, y1
        y2, count = loop.phase2.finish(target, y2)
        clips2 += count
        second[:, cycle] = y2
        fired = loop.compare(y2)
        codes[:, cycle] = fired.sum(axis=1)

        # f2, first stage after the decision
        target = loop.first(y1, x + noise[:, cycle], fired)
        y1, count = loop.phase1.finish(target, y1)
        clips1 += count
        first[:, cycle + 1] = y1

    d = dsp.decimate(codes)
    return Conversion(params=params, osr=osr, inputs=inputs, codes=codes, d=d, estimate_fs=estimate(d, osr),
                      y1=first, y2=second, clips1=clips1, clips2=clips2)


def convert_dc(params, osr, levels_fs):
    """One conversion per DC level, each given as a share of FS."""
    levels = np.asarray(levels_fs, dtype=float).reshape(-1)
    return convert(params, osr, np.repeat(levels[:, None] * params.vdd, osr, axis=1))


def tone(params, osr, conversions, dbfs, tone_bin):
    """Coherent sine in tone_bin of the decimated samples, at the end of f1 of every cycle."""
    amplitude = 10 ** (dbfs / 20) * params.vdd
    frequency = tone_bin / (conversions * osr * PERIOD_S)
    instants = np.arange(conversions * osr).reshape(conversions, osr) * PERIOD_S + PHASE_S
    return amplitude * np.sin(2 * np.pi * frequency * instants)


def simulate(params, osr, conversions=dsp.POINTS, dbfs=DBFS, tone_bin=TONE_BIN):
    """The tone conversions with SINAD and SFDR of the decimated samples."""
    check_osr(osr)
    if conversions != dsp.POINTS:
        raise LoopError(f"the spectrum takes {dsp.POINTS} conversions, not {conversions}")
    result = convert(params, osr, tone(params, osr, conversions, dbfs, tone_bin))
    figures = dsp.spectrum(result.d, tone_bin)
    return ToneResult(**{item.name: getattr(result, item.name) for item in fields(Conversion)}, **figures)


# ---- hand figures and checks -------------------------------------------------

def decimator_weight(osr):
    """Share of white input noise left in the estimate, over the cycles 1 .. N - 1 that integrate."""
    check_osr(osr)
    weights = osr - np.arange(1, osr, dtype=float)
    return float(np.sum(weights ** 2) / np.sum(weights) ** 2)


def thermal_snr_db(params, osr, dbfs=DBFS):
    """Tone over the sampled noise after decimation, by hand."""
    if not (is_number(params.sampled_v2) and math.isfinite(params.sampled_v2) and params.sampled_v2 > 0):
        raise LoopError(f"sampled_v2 {params.sampled_v2!r} must be finite and positive")
    tone_power = (10 ** (dbfs / 20) * params.vdd) ** 2 / 2
    return 10 * math.log10(tone_power / (params.sampled_v2 * decimator_weight(osr)))


def thermal_agrees(sinad_db, params, osr, dbfs=DBFS, tolerance_db=THERMAL_TOLERANCE_DB):
    if not math.isfinite(sinad_db):
        raise LoopError(f"SINAD {sinad_db!r} is not finite")
    return abs(sinad_db - thermal_snr_db(params, osr, dbfs)) <= tolerance_db


def ideal_sqnr_holds(osr, sinad_db):
    """The ideal loop at -6 dBFS against the quantization budget of its OSR."""
    if osr not in SQNR_LIMITS_DB:
        raise LoopError(f"no SQNR budget for OSR {osr}")
    if not math.isfinite(sinad_db):
        raise LoopError(f"SINAD {sinad_db!r} is not finite")
    low, high = SQNR_LIMITS_DB[osr]
    return low <= sinad_db <= high


# ---- f2 step of OTA1 ---------------------------------------------------------

STEP_SHIFT_LSB = 0.25             # limit of quant_thresholds
STEP_OSRS      = (32, 128)


def shifted_thresholds(vdd, shift_lsb):
    """The ideal thresholds, each moved shift_lsb of the LSB VDD/8 towards zero."""
    finite(vdd, "vdd", low=0, open_low=True)
    finite(shift_lsb, "shift_lsb", low=0)
    if shift_lsb >= 0.5:
        raise LoopError(f"a shift of {shift_lsb} LSB would carry the inner thresholds across zero")
    return tuple(value - math.copysign(shift_lsb * vdd / 8, value) for value in ideal_thresholds(vdd))


def largest_step_fs(result):
    """Largest change of Y1 across one f2 of any conversion, as a share of FS."""
    y1 = np.asarray(result.y1, dtype=float)
    if y1.ndim != 2 or y1.shape[1] < 2 or y1.shape[0] < 1:
        raise LoopError(f"Y1 must be conversions x cycles, not of shape {y1.shape}")
    if not np.all(np.isfinite(y1)):
        raise LoopError("a Y1 value is not finite")
    return float(np.abs(np.diff(y1, axis=1)).max()) / result.params.vdd


def ota1_step_fs(vdd=1.8, shift_lsb=STEP_SHIFT_LSB, osrs=STEP_OSRS, dbfs=DBFS):
    """Largest f2 step of the tone with ideal blocks and shifted thresholds, over the OSRs."""
    if not osrs:
        raise LoopError("no OSR to run")
    params = replace(LoopParams.ideal(vdd=vdd), thresholds_v=shifted_thresholds(vdd, shift_lsb))
    return max(largest_step_fs(simulate(params, osr, dbfs=dbfs)) for osr in osrs)


# ---- command -----------------------------------------------------------------

def corner_vdd(name, limits=LIMITS):
    try:
        corners = tomllib.loads(Path(limits).read_text())["corner"]
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise LoopError(f"cannot read the corners of {limits}: {error}")
    for corner in corners:
        if corner.get("name") == name and is_number(corner.get("vdd")):
            return float(corner["vdd"])
    raise LoopError(f"{limits} has no corner {name} with a vdd")


def swing_limited(vdd):
    """Ideal blocks with both OTAs clipped RAIL_MARGIN_V from each rail."""
    swing = vdd - 2 * RAIL_MARGIN_V
    ota = Ota(swing_v=swing)
    return replace(LoopParams.ideal(vdd=vdd), ota1=ota, ota2=replace(ota))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m avel.model.loop", description="Figures of the loop model")
    parser.add_argument("--bench", action="store_true", help="also time 1024 conversions at each OSR")
    args = parser.parse_args(argv)

    def show(name, value):
        print(f"{name} = {value:.6g}")

    ideal = LoopParams.ideal()
    for osr in (32, 128):
        result = simulate(ideal, osr)
        show(f"ideal_sinad{osr}_db", result.sinad_db)
        show(f"ideal_sfdr{osr}_db", result.sfdr_db)
    show("ota1_step_fs", ota1_step_fs())

    vdd = corner_vdd("ss_hot")
    limited = swing_limited(vdd)
    show("ss_hot_vdd", vdd)
    show("swing_v", limited.ota1.swing_v)
    for dbfs in (-6.0, -3.0):
        for osr in (32, 128):
            result = simulate(limited, osr, dbfs=dbfs)
            label = f"swing_m{abs(dbfs):g}dbfs_osr{osr}"
            show(f"{label}_y1_peak_fs", result.y1_peak_fs)
            show(f"{label}_y2_peak_fs", result.y2_peak_fs)
            show(f"{label}_y1_peak_v", result.y1_peak_v)
            show(f"{label}_y2_peak_v", result.y2_peak_v)
            show(f"{label}_clips", result.clips)
            show(f"{label}_sinad_db", result.sinad_db)

    if args.bench:
        for osr in (32, 128):
            start = time.perf_counter()
            simulate(ideal, osr)
            show(f"bench_osr{osr}_s", time.perf_counter() - start)
    return 0


if __name__ == "__main__":
    sys.exit(main())
