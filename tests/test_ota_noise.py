# ==============================================================================
# test_ota_noise.py    OTA1 noise fit, conversion and deck
# ==============================================================================

import math
import os
import re
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from avel import kit
from avel.checks.mirror_check import CheckError, read_figures, simulate
from avel.model import dsp, loop, ota_noise

ROOT   = Path(__file__).resolve().parent.parent
CASES  = ROOT / "tests" / "cases" / "ota_noise"
LIMITS = ROOT / "signoff" / "modulator.limits.toml"
GOOD   = (CASES / "good.out").read_text()

BOLTZMANN = 1.380649e-23

# synthetic spectrum
K_V2     = 1.5e-10
WHITE_V2 = 5.0e-16


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set, so the kit's models cannot be read")
    return root


def corner(name):
    return kit.corner_named(LIMITS, name)


def synthetic(k_v2=K_V2, white_v2=WHITE_V2):
    frequency = ota_noise.decade_grid(ota_noise.SPECTRUM_SPAN)
    return frequency, k_v2 / frequency + white_v2


def spectrum_text(frequency, density):
    rows = [f" {f:.10e}  {s:.10e} " for f, s in zip(frequency, density)]
    return "\n".join([" frequency         density          ", *rows]) + "\n"


def written(tmp_path, text):
    path = tmp_path / "spectrum.txt"
    path.write_text(text)
    return path


# ---- fit ---------------------------------------------------------------------

def test_fit_recovers_k_and_white():
    result = ota_noise.fit(*synthetic())

    assert result.k_v2 == pytest.approx(K_V2, rel=0.01)
    assert result.white_v2 == pytest.approx(WHITE_V2, rel=0.01)
    assert result.corner_hz == pytest.approx(K_V2 / WHITE_V2, rel=0.02)
    assert result.worst < 0.01


def test_fit_reads_back_a_written_spectrum(tmp_path):
    path = written(tmp_path, spectrum_text(*synthetic()))
    result = ota_noise.fit(*ota_noise.read_spectrum(path))

    assert result.k_v2 == pytest.approx(K_V2, rel=0.01)
    assert result.white_v2 == pytest.approx(WHITE_V2, rel=0.01)


@pytest.mark.parametrize("k_v2, white_v2", [(3e-10, 2e-16), (2e-16 * 1e5, 3e-16)])
def test_fit_holds_for_other_corners(k_v2, white_v2):
    result = ota_noise.fit(*synthetic(k_v2, white_v2))

    assert result.k_v2 == pytest.approx(k_v2, rel=0.01)
    assert result.white_v2 == pytest.approx(white_v2, rel=0.01)


def test_fit_does_not_depend_on_the_order_of_the_bands():
    frequency, density = synthetic()
    density = density * (1 + 0.05 * np.sin(np.log(frequency)))
    forward = ota_noise.fit(frequency, density, (ota_noise.FLICKER_BAND, ota_noise.WHITE_BAND))
    backward = ota_noise.fit(frequency, density, (ota_noise.WHITE_BAND, ota_noise.FLICKER_BAND))

    assert forward.k_v2 == pytest.approx(backward.k_v2, rel=1e-12)
    assert forward.white_v2 == pytest.approx(backward.white_v2, rel=1e-12)
    assert forward.worst == pytest.approx(backward.worst, rel=1e-12)


def bumped(factor):
    frequency, density = synthetic()
    point = int(np.argmin(np.abs(frequency - 1e3)))
    density = density.copy()
    density[point] *= factor
    return frequency, density


@pytest.mark.parametrize("factor", [1.8, 0.6])
def test_fit_residual_just_inside_limit_passes(factor):
    frequency, density = bumped(factor)
    worst = ota_noise.fit(frequency, density, residual=math.inf).worst

    assert ota_noise.fit(frequency, density, residual=worst * (1 + 1e-6)).worst == worst


@pytest.mark.parametrize("factor", [1.8, 0.6])
def test_fit_residual_just_past_limit_fails(factor):
    frequency, density = bumped(factor)
    worst = ota_noise.fit(frequency, density, residual=math.inf).worst

    with pytest.raises(CheckError, match="misses a point"):
        ota_noise.fit(frequency, density, residual=worst * (1 - 1e-6))


def test_fit_of_a_rising_spectrum_fails():
    frequency, _ = synthetic()
    with pytest.raises(CheckError, match="not both positive"):
        ota_noise.fit(frequency, WHITE_V2 * (1 + frequency / 1e9), residual=math.inf)


@pytest.mark.parametrize("bands", [
    ((1e5, 1e2), ota_noise.WHITE_BAND),
    ((1e2, 1e2), ota_noise.WHITE_BAND),
    ((math.nan, 1e5), ota_noise.WHITE_BAND),
    ((0, 1e5), ota_noise.WHITE_BAND),
    ((1e2, 1.05e2), ota_noise.WHITE_BAND),
])
def test_garbled_band_fails(bands):
    with pytest.raises(CheckError, match="band"):
        ota_noise.fit(*synthetic(), bands=bands)


# ---- spectrum file -----------------------------------------------------------

GOOD_SPECTRUM = spectrum_text(*synthetic())


def garbled(old, new, count=1):
    assert old in GOOD_SPECTRUM
    return GOOD_SPECTRUM.replace(old, new, count)


def line(index):
    return GOOD_SPECTRUM.splitlines()[index]


def swapped(first, second):
    lines = GOOD_SPECTRUM.splitlines()
    lines[first], lines[second] = lines[second], lines[first]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("text, message", [
    ("",                                                           "header"),
    (GOOD_SPECTRUM.split("\n", 1)[1],                              "header"),
    (garbled(line(5) + "\n", ""),                                  "200 points, not 201"),
    (GOOD_SPECTRUM + line(5) + "\n",                               "202 points, not 201"),
    (garbled(line(5), line(5) + " 1.0e-16"),                       "holds 3 fields"),
    (garbled(line(5), line(5).split()[0]),                         "holds 1 fields"),
    (garbled(line(5), line(5).replace("e", "E", 1).replace("0", "O", 1)), "not a pair of numbers"),
    (garbled(line(5), line(5).split()[0] + "  nan"),               "not finite and positive"),
    (garbled(line(5), line(5).split()[0] + "  -1.0e-12"),          "not finite and positive"),
    (swapped(5, 6),                                                "point 4 is at"),
    (garbled(line(5), line(5).replace(line(5).split()[0], "1.2e+00")), "point 4 is at 1.2 Hz"),
    (GOOD_SPECTRUM.replace("\n", "\n\n", 3),                       "holds 0 fields"),
])
def test_garbled_spectrum_fails(tmp_path, text, message):
    with pytest.raises(CheckError, match=message):
        ota_noise.read_spectrum(written(tmp_path, text))


def test_missing_spectrum_fails(tmp_path):
    with pytest.raises(CheckError, match="cannot read"):
        ota_noise.read_spectrum(tmp_path / "absent.txt")


# ---- log ---------------------------------------------------------------------

def test_good_log_is_read():
    figures = ota_noise.read_log(GOOD)

    assert figures["summing_v2"] == 8.1606124868e-08
    assert figures["ugf_hz"] == 1.725085e+08
    assert figures["noise_points"] == 201
    ota_noise.judge(figures)


def replaced(old, new):
    assert old in GOOD
    return GOOD.replace(old, new)


@pytest.mark.parametrize("log, message", [
    (replaced("summing_v2 = 8.1606124868e-08\n", ""),                          "has no summing_v2"),
    (replaced("beta = 4.4937778291e-01", "beta = 4.49377782g1e-01"),           "not a number"),
    (replaced("noise_points = 2.0100000000e+02", "noise_points = 1.2100000000e+02"), "stopped short"),
    (replaced("summing_points = 1.4100000000e+02", "summing_points = 1.4000000000e+02"), "stopped short"),
    (replaced("ota1_noise done\n", ""),                                         "stopped before the end"),
    (replaced("ota1_noise done", "doAnalyses: Too many iterations without convergence\n"
              "noise simulation(s) aborted\nota1_noise done"),                 "stopped an analysis"),
    (replaced("ugf_hz              =  1.725085e+08", "ugf_hz = -1.725085e+08"),  "not positive"),
    (replaced("ota1_noise done", "Error: no such vector inoise_spectrum"),     "reported an error"),
    ("",                                                                         "has no"),
])
def test_bad_log_fails(log, message):
    with pytest.raises(CheckError, match=message):
        ota_noise.read_log(log)


def judged(**changes):
    figures = dict(ota_noise.read_log(GOOD), **changes)
    return ota_noise.judge(figures)


@pytest.mark.parametrize("name", ["cm_error", "f2_cm_error"])
@pytest.mark.parametrize("value", [0.0199, -0.0199])
def test_common_mode_just_inside_limit_passes(name, value):
    judged(**{name: value})


@pytest.mark.parametrize("name", ["cm_error", "f2_cm_error"])
@pytest.mark.parametrize("value", [0.0201, -0.0201])
def test_common_mode_just_past_limit_fails(name, value):
    with pytest.raises(CheckError, match=name):
        judged(**{name: value})


@pytest.mark.parametrize("widened", [0.0199, -0.0199])
def test_f2_integral_just_inside_convergence_passes(widened):
    judged(summing_v2=1e-7, summing_wide_v2=1e-7 * (1 + widened))


@pytest.mark.parametrize("widened", [0.0201, -0.0201])
def test_f2_integral_just_past_convergence_fails(widened):
    with pytest.raises(CheckError, match="a decade more"):
        judged(summing_v2=1e-7, summing_wide_v2=1e-7 * (1 + widened))


# ---- in-band flicker and the loop's convention -------------------------------
# ngspice's densities are one-sided, and so is dsp.flicker_sequence: bin k of a
# record holds K / k, the one-sided K / f over the bin's width. The tone band
# from half a bin up therefore holds K ln(1024) by the integral and K times the
# harmonic number of 512 in the loop's sequence, 1.7 % less.

@pytest.mark.parametrize("osr", [32, 128])
def test_inband_flicker_is_k_log_1024(osr):
    assert ota_noise.flicker_inband_v2(K_V2, osr) == pytest.approx(K_V2 * math.log(1024), rel=1e-12)


@pytest.mark.parametrize("osr", [32, 128])
def test_inband_flicker_matches_the_loop_sequence(osr):
    sequence = dsp.flicker_sequence(dsp.POINTS * osr, K_V2, loop.CLOCK_HZ, 7)
    band = dsp.band_power(sequence, loop.CLOCK_HZ, loop.CLOCK_HZ / (2 * osr))

    assert band == pytest.approx(K_V2 * sum(1 / k for k in range(1, 513)), rel=1e-9)
    assert ota_noise.flicker_inband_v2(K_V2, osr) / band == pytest.approx(1, abs=0.02)


@pytest.mark.parametrize("osr", [32, 128])
def test_inband_from_spectrum_matches_integral(osr):
    frequency, density = synthetic()
    inband = ota_noise.spectrum_inband_v2(frequency, density, WHITE_V2, osr)

    assert inband == pytest.approx(ota_noise.flicker_inband_v2(K_V2, osr), rel=1e-3)


def test_inband_outside_the_spectrum_fails():
    frequency, density = synthetic()
    with pytest.raises(CheckError, match="does not cover"):
        ota_noise.spectrum_inband_v2(frequency[40:], density[40:], WHITE_V2, 128)


def test_flicker_just_past_100_uv_gives_76_db():
    osr = 128
    target = (101e-6) ** 2
    frequency, density = synthetic(k_v2=target / math.log(1024))
    result = ota_noise.fit(frequency, density)
    assert ota_noise.flicker_inband_v2(result.k_v2, osr) == pytest.approx(target, rel=0.01)

    ideal = loop.LoopParams.ideal()
    unit = dsp.band_power(loop.flicker_input(replace(ideal, flicker_v2=1.0), dsp.POINTS * osr),
                          loop.CLOCK_HZ, loop.CLOCK_HZ / (2 * osr))
    reference = loop.simulate(replace(ideal, flicker_v2=(100e-6) ** 2 / unit), osr).sinad_db
    fitted = loop.simulate(replace(ideal, flicker_v2=result.k_v2), osr).sinad_db

    assert abs(fitted - 76) <= 1, fitted
    assert fitted < reference, (fitted, reference)


# ---- f2 sample ---------------------------------------------------------------

def test_one_pole_is_pi_over_two_of_the_closed_loop_bandwidth():
    assert ota_noise.one_pole_v2(4e-16, 150e6, 0.45) == pytest.approx(4e-16 * math.pi / 2 * 0.45 * 150e6)


@pytest.mark.parametrize("args", [(0, 1e8, 0.45), (4e-16, -1e8, 0.45), (4e-16, 1e8, 1.0),
                                  (4e-16, 1e8, math.nan), (math.inf, 1e8, 0.45)])
def test_one_pole_refuses_bad_figures(args):
    with pytest.raises(CheckError):
        ota_noise.one_pole_v2(*args)


def test_summing_white_takes_off_the_flicker():
    flicker = K_V2 * math.log(1e7)
    assert ota_noise.summing_white_v2(1e-7, K_V2) == pytest.approx(1e-7 - flicker)


def test_summing_white_of_flicker_alone_fails():
    with pytest.raises(CheckError, match="no more than its flicker"):
        ota_noise.summing_white_v2(K_V2 * math.log(1e7), K_V2)


def test_loop_params_add_ota_noise():
    figures = ota_noise.read_log(GOOD)
    result = ota_noise.evaluate(corner("tt"), 26.645, figures, *synthetic())
    base = replace(loop.LoopParams.ideal(), sampled_v2=7.8e-8)
    params = ota_noise.loop_params(result, base)

    assert params.flicker_v2 == result.fit.k_v2
    assert params.sampled_v2 == pytest.approx(7.8e-8 + result.ota_sampled_v2)
    assert result.ota_sampled_v2 == pytest.approx(figures["summing_v2"] - result.fit.k_v2 * math.log(1e7))


# ---- deck at tt --------------------------------------------------------------

@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    return ota_noise.run(corner("tt"), tmp_path_factory.mktemp("ota_noise"), pdk_root())


def fingers(prefix):
    text = (ROOT / "cells" / "avel_ota1.spice").read_text()
    return len(re.findall(rf"^{prefix}\d+ ", text, re.M))


def size(text, name):
    found = re.search(rf"^{name}\s.*?(W=\S+ L=\S+)", text, re.M)
    assert found, f"no {name}"
    return found[1]


DEVICES = ("ota_pair_gm", "ota_top_gm", "ota_sink_gm", "pair_gm", "top_gm", "sink_gm",
           "pair_a2", "top_a2", "sink_a2")


@pytest.fixture(scope="module")
def devices(tmp_path_factory):
    deck = (CASES / "devices.sp").read_text()
    cell = (ROOT / "cells" / "avel_ota1.spice").read_text()
    for single, finger in (("XPAIR", "XMIP1"), ("XTOP", "XMSP1"), ("XSINK", "XMKP1")):
        assert size(deck, single) == size(cell, finger), f"{single} is not drawn like {finger}"
    text = ota_noise.compose(deck, corner("tt"), pdk_root())
    return read_figures(simulate(text, tmp_path_factory.mktemp("devices")), DEVICES)


def test_single_fingers_sit_at_the_ota_bias(devices):
    for name in ("pair", "top", "sink"):
        assert devices[f"{name}_gm"] == pytest.approx(devices[f"ota_{name}_gm"], rel=1e-3)


def test_white_density_matches_the_folded_cascode_sum(typical, devices):
    # Every finger's drain noise of one side reaches its output at once, the
    # pair's through the fold, so the differential input-referred density is
    # twice the side's sum over the pair's gm squared. The kit's thermal noise
    # is not 8kT/3 gm (see the figures printed below), so each finger's density
    # is taken from its own .noise run.
    pair, top, sink = fingers("XMIP"), fingers("XMSP"), fingers("XMKP")
    assert min(pair, top, sink) >= 1
    side_a2 = pair * devices["pair_a2"] + top * devices["top_a2"] + sink * devices["sink_a2"]
    hand = 2 * side_a2 / (pair * devices["pair_gm"]) ** 2

    four_kt = 4 * BOLTZMANN * (273.15 + 27)
    gammas = {name: devices[f"{name}_a2"] / (four_kt * devices[f"{name}_gm"]) for name in ("pair", "top", "sink")}
    print(f"hand {hand:.4e} V2/Hz, fit {typical.fit.white_v2:.4e} V2/Hz, gamma "
          + ", ".join(f"{name} {value:.3f}" for name, value in gammas.items()))

    assert typical.fit.white_v2 == pytest.approx(hand, rel=0.15)


def test_summing_noise_matches_the_spectrum_through_one_pole(typical):
    # The input-referred density rises above a few hundred MHz, so the flat
    # one-pole figure falls short. Weighted with the one-pole closed loop, the
    # deck's own spectrum gives the summing-node figure within 25 %, which still
    # catches a factor of 2. The closed loop of the studied sizes is not one
    # pole (its second pole peaks the summing node), so it read 17 % apart.
    frequency, density = typical.frequency, typical.density
    low, high = ota_noise.SUMMING_SPAN
    inside = (frequency >= low) & (frequency <= high)
    bandwidth = typical.beta * typical.ugf_hz
    white = density[inside] - typical.fit.k_v2 / frequency[inside]
    hand = np.trapezoid(white / (1 + (frequency[inside] / bandwidth) ** 2), frequency[inside])
    print(f"summing {typical.ota_sampled_v2:.4e} V2, spectrum through one pole {hand:.4e} V2, "
          f"flat one pole {typical.one_pole_v2:.4e} V2")

    assert typical.ota_sampled_v2 == pytest.approx(hand, rel=0.25)
    assert 1.0 <= typical.ota_sampled_v2 / typical.one_pole_v2 < 2.0


def test_deck_loads_the_f2_side(typical):
    figures = typical.figures
    beta = 8 / (8 + 8 + figures["cin_ff"] / typical.unit_ff)

    assert figures["beta"] == pytest.approx(beta, rel=1e-4)
    assert figures["cload_ff"] == pytest.approx(4 * typical.unit_ff + (1 - beta) * 8 * typical.unit_ff, rel=1e-4)
    assert 20 <= figures["cin_ff"] <= 100


def test_pair_fingers_are_counted(tmp_path):
    assert ota_noise.pair_fingers() == fingers("XMIP")
    empty = tmp_path / "empty.spice"
    empty.write_text(".subckt avel_ota1 INP INM\n.ends\n")

    with pytest.raises(CheckError, match="no input pair"):
        ota_noise.pair_fingers(empty)
    with pytest.raises(CheckError, match="cannot read"):
        ota_noise.pair_fingers(tmp_path / "absent.spice")


def test_deck_without_spectrum_fails(tmp_path):
    deck = ota_noise.DECK.read_text().replace("wrdata spectrum.txt density\n", "")
    path = tmp_path / "deck.sp"
    path.write_text(deck)

    with pytest.raises(CheckError, match="cannot read"):
        ota_noise.run(corner("tt"), tmp_path / "run", pdk_root(), deck=path)


# ---- command -----------------------------------------------------------------

def test_command_prints_each_corner_and_fails_on_any(tmp_path, capsys):
    code = ota_noise.main(["--corners", "tt,nokit", "--out", str(tmp_path)])
    output = capsys.readouterr().out

    assert code == 1
    names = {line.partition(" = ")[0] for line in output.splitlines() if " = " in line}
    for name in ("k_v2", "white_v2", "corner_khz", "flicker_osr128_uv", "flicker_osr32_uv",
                 "ota_sampled_v2", "sinad32_ktc_db", "sinad32_ota_db", "sinad128_ktc_db", "sinad128_ota_db"):
        assert f"tt_{name}" in names
    assert "ota_noise: nokit:" in output


def test_command_without_corners_fails(tmp_path, capsys):
    assert ota_noise.main(["--corners", " , ", "--out", str(tmp_path)]) == 1
    assert "no corner" in capsys.readouterr().out


@pytest.mark.parametrize("unit", [0, -3.5, math.nan])
def test_bad_unit_fails(tmp_path, unit):
    with pytest.raises(CheckError, match="not a positive size"):
        ota_noise.run(corner("tt"), tmp_path, pdk_root(), unit_um=unit)
