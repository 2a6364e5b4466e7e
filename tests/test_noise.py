# ==============================================================================
# test_noise.py    sampled noise of the first integrator against kT/C
# ==============================================================================

import math
import os
from pathlib import Path

import pytest

from avel import kit
from avel.model import noise
from avel.checks.mirror_check import CheckError, read_figures, simulate

ROOT   = Path(__file__).resolve().parent.parent
CASES  = ROOT / "tests" / "cases" / "noise"
LIMITS = ROOT / "signoff" / "modulator.limits.toml"
GOOD   = (CASES / "good.out").read_text()

BOLTZMANN = 1.380649e-23


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set, so the kit's models cannot be read")
    return root


def corner(name):
    return kit.corner_named(LIMITS, name)


@pytest.fixture(scope="module")
def results(tmp_path_factory):
    folder = tmp_path_factory.mktemp("noise")
    return {name: noise.run(corner(name), folder / name, pdk_root()) for name in ("tt", "ss_hot")}


def side_by_side(result):
    return (f"{result.corner}: noise_v2 {result.noise_v2:.4e} V2, ktc_v2 {result.ktc_v2:.4e} V2, "
            f"ratio {result.ratio:.4f}, array_ff {result.array_ff:.2f}, "
            f"gate {result.gate_v:.4f} V at VIN {result.vin_v:.4f} V")


# ---- static sampling case ----------------------------------------------------

@pytest.mark.parametrize("name", ["tt", "ss_hot"])
def test_switch_is_on(results, name):
    result = results[name]

    assert abs(result.gate_v - result.vin_v - result.vdd) <= noise.BOOST_MARGIN, side_by_side(result)


@pytest.mark.parametrize("name", ["tt", "ss_hot"])
def test_sweep_has_converged(results, name):
    result = results[name]

    assert result.noise_wide_v2 / result.noise_v2 - 1 == pytest.approx(0, abs=noise.CONVERGENCE)


@pytest.mark.parametrize("name, cap", [("tt", None), ("ss_hot", "high")])
def test_array_is_eight_kit_units(results, name, cap):
    unit_ff = kit.mim_unit_ff(5, kit.mim_parameters(pdk_root(), cap))

    assert results[name].array_ff == pytest.approx(8 * unit_ff, rel=1e-3)


# Listed miss: the kit's MOS channel noise at zero drain-source voltage is below
# 4kT gds (see the single-switch cases below), so .noise reads about 0.76 of
# kT/C at tt and 0.78 at ss_hot. The cases stay in and are expected to fail
# until the figure fed to the loop model is settled.

@pytest.mark.xfail(strict=True, reason="listed miss: kit MOS channel noise at VDS = 0 is below Nyquist")
@pytest.mark.parametrize("name", ["tt", "ss_hot"])
def test_noise_matches_ktc(results, name):
    result = results[name]

    assert abs(result.ratio - 1) <= noise.TOLERANCE, side_by_side(result)
    noise.check(result)


def test_double_area_halves_noise(results, tmp_path):
    params = kit.mim_parameters(pdk_root())
    side = math.sqrt(2) * (5 + params.dw) - params.dw
    double = noise.run(corner("tt"), tmp_path, pdk_root(), unit_um=side)
    single = results["tt"]

    assert double.array_ff == pytest.approx(2 * single.array_ff, rel=1e-3)
    assert single.noise_v2 / double.noise_v2 == pytest.approx(2, rel=0.05), (side_by_side(single),
                                                                             side_by_side(double))


def test_hold_resistor_adds_no_noise(results, tmp_path):
    stronger = noise.run(corner("tt"), tmp_path, pdk_root(), params={"hold": 1e6})

    assert stronger.noise_v2 == pytest.approx(results["tt"].noise_v2, rel=0.01)
    assert abs(stronger.gate_v - stronger.vin_v - stronger.vdd) <= noise.BOOST_MARGIN


def test_weak_hold_lets_the_switch_sag(tmp_path):
    result = noise.run(corner("tt"), tmp_path, pdk_root(), params={"hold": 1e12})

    with pytest.raises(CheckError, match="switch gate"):
        noise.check(result)


def test_cycle_noise_is_four_events(results):
    result = results["tt"]

    assert noise.cycle_noise_v2(result) == pytest.approx(4 * max(result.noise_v2, result.ktc_v2))


@pytest.mark.parametrize("ratio", [0.76, 1.2])
def test_cycle_noise_takes_the_larger_figure(ratio):
    result = constructed(ratio)

    assert noise.cycle_noise_v2(result) == pytest.approx(4 * max(ratio, 1.0) * result.ktc_v2)


def test_cycle_noise_refuses_an_unsound_run():
    with pytest.raises(CheckError, match="switch gate"):
        noise.cycle_noise_v2(constructed(1.0, boost=0.2))


# ---- single switches into 1 pF -----------------------------------------------
# A resistor into 1 pF checks that ngspice's onoise_total is in V, so that its
# square is the variance. The kit switches at zero drain-source voltage are in
# equilibrium too and should give kT/C, which they do not (listed miss).

SWITCHES = ("resistor_v2", "nfet_v2", "pfet_v2", "switch_v2")


@pytest.fixture(scope="module")
def switches(tmp_path_factory):
    typical = corner("tt")
    text = noise.compose((CASES / "single_switch.sp").read_text(), typical, pdk_root())
    figures = read_figures(simulate(text, tmp_path_factory.mktemp("switches")), SWITCHES)
    ktc = BOLTZMANN * (noise.KELVIN + typical["temp"]) / 1e-12
    return {name: value / ktc for name, value in figures.items()}


def test_resistor_gives_ktc(switches):
    assert switches["resistor_v2"] == pytest.approx(1, abs=0.01)


@pytest.mark.xfail(strict=True, reason="listed miss: kit MOS channel noise at VDS = 0 is below Nyquist")
@pytest.mark.parametrize("name", ["nfet_v2", "pfet_v2", "switch_v2"])
def test_kit_switch_gives_ktc(switches, name):
    assert switches[name] == pytest.approx(1, abs=0.10), switches


# ---- judgement on constructed results ----------------------------------------

def constructed(ratio, boost=0.0, widened=0.0, vdd=1.8):
    ktc = 1e-8
    return noise.SamplingNoise(corner="constructed", temperature_k=300.15, unit_um=5, array_ff=414.0,
                               noise_v2=ratio * ktc, noise_wide_v2=ratio * ktc * (1 + widened),
                               ktc_v2=ktc, ratio=ratio, vdd=vdd, vin_v=vdd / 2,
                               gate_v=vdd / 2 + vdd + boost)


@pytest.mark.parametrize("ratio", [1.099, 0.901, 1.0])
def test_ratio_inside_band_passes(ratio):
    noise.check(constructed(ratio))


@pytest.mark.parametrize("ratio", [1.101, 0.899])
def test_ratio_just_past_band_fails(ratio):
    with pytest.raises(CheckError, match="outside 1 \\+- 0.1"):
        noise.check(constructed(ratio))


@pytest.mark.parametrize("boost", [0.049, -0.049])
def test_gate_just_inside_margin_passes(boost):
    noise.check(constructed(1.0, boost=boost))


@pytest.mark.parametrize("boost", [0.051, -0.051])
def test_gate_just_past_margin_fails(boost):
    with pytest.raises(CheckError, match="switch gate"):
        noise.check(constructed(1.0, boost=boost))


@pytest.mark.parametrize("widened", [0.009, -0.009])
def test_sweep_just_inside_convergence_passes(widened):
    noise.check(constructed(1.0, widened=widened))


@pytest.mark.parametrize("widened", [0.011, -0.011])
def test_sweep_just_past_convergence_fails(widened):
    with pytest.raises(CheckError, match="a decade more"):
        noise.check(constructed(1.0, widened=widened))


def test_figure_not_finite_fails():
    with pytest.raises(CheckError, match="not finite"):
        noise.check(constructed(math.nan))


# ---- reading the log ---------------------------------------------------------

def test_good_log_is_read():
    result = noise.read_result(GOOD, corner("tt"), 5)

    assert result.noise_v2 == 7.3907391321e-09
    assert result.array_ff == 424.36
    assert result.ktc_v2 == pytest.approx(BOLTZMANN * 300.15 / 424.36e-15)
    assert result.ratio == pytest.approx(result.noise_v2 / result.ktc_v2)


def replaced(old, new):
    assert old in GOOD
    return GOOD.replace(old, new)


def stopped_after(marker):
    return GOOD[:GOOD.index(marker)]


@pytest.mark.parametrize("log, message", [
    (replaced("noise_v2 = 7.3907391321e-09\n", ""),                            "has no noise_v2"),
    (replaced("noise_v2 = 7.3907391321e-09", "noise_v2 = 7.39O7391321e-09"),    "not a number"),
    (replaced("noise_v2 = 7.3907391321e-09", "noise_v2 = nan"),                 "is nan"),
    (replaced("noise_v2 = 7.3907391321e-09", "noise_v2 = 7.39e-09\nnoise_v2 = 7.39e-09"), "printed twice"),
    (stopped_after("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n\nUsing SPARSE 1.3 as Direct "
                   "Linear Solver\n\nNo. of Data Rows : 201"),                 "has no noise_v2"),
    (replaced("noise_points = 2.0100000000e+02", "noise_points = 1.2100000000e+02"), "stopped short"),
    (replaced("No. of Data Rows : 241", "doAnalyses: Too many iterations without convergence\n"
              "noise simulation(s) aborted"),                                 "stopped an analysis"),
    (replaced("sampling_noise done\n", ""),                                     "stopped before the end"),
    (replaced("sampling_noise done", "Error: no such vector onoise_total"),     "reported an error"),
    (replaced("noise_v2 = 7.3907391321e-09", "noise_v2 = -7.3907391321e-09"),   "not positive"),
    ("",                                                                         "has no"),
])
def test_bad_log_fails(log, message):
    with pytest.raises(CheckError, match=message):
        noise.read_result(log, corner("tt"), 5)


# ---- run deck ----------------------------------------------------------------

def test_run_deck_order():
    text = noise.compose(noise.DECK.read_text(), corner("ss_hot"), pdk_root(), {"unit": 5, "cin": "6e-14"})
    lines = text.splitlines()
    instance = next(index for index, line in enumerate(lines) if line.startswith("XSW"))

    assert lines[0] == "* run at ss, 1.62 V, 85 C, res high, cap high"
    assert noise.DECK.read_text().splitlines()[0] not in lines
    assert all(lines.index(f".include {path}") < instance for path in noise.CELLS)
    assert instance < lines.index(".param unit=5") < lines.index(".param cin=6e-14")
    assert lines[-1] == ".end"
    assert any(line.endswith("parameters_cap_high.spice") for line in lines)


def test_deck_without_end_fails():
    with pytest.raises(CheckError, match=".end"):
        noise.compose("title\nV1 a 0 1\n", corner("tt"), pdk_root())


def test_deck_with_own_cells_fails():
    with pytest.raises(CheckError, match="own models or cells"):
        noise.compose("title\n.include cells.spice\n.end\n", corner("tt"), pdk_root())


# ---- command -----------------------------------------------------------------

def test_command_prints_each_corner_and_fails_on_any(tmp_path, capsys):
    code = noise.main(["--corners", "tt,nokit", "--out", str(tmp_path)])
    output = capsys.readouterr().out

    assert code == 1
    line = next(line for line in output.splitlines() if line.startswith("tt "))
    for word in ("noise_v2", "ktc_v2", "ratio", "array_ff", "cpu", "1 run"):
        assert word in line
    assert "noise: nokit:" in output
    assert (tmp_path / "tt" / "run.log").is_file()


def test_command_without_corners_fails(tmp_path, capsys):
    assert noise.main(["--corners", " , ", "--out", str(tmp_path)]) == 1
    assert "no corner" in capsys.readouterr().out


@pytest.mark.parametrize("unit", [0, -5, math.nan])
def test_bad_unit_fails(tmp_path, unit):
    with pytest.raises(CheckError, match="not a positive size"):
        noise.run(corner("tt"), tmp_path, pdk_root(), unit_um=unit)


def test_missing_deck_fails(tmp_path):
    with pytest.raises(CheckError, match="cannot read"):
        noise.run(corner("tt"), tmp_path, pdk_root(), deck=tmp_path / "absent.sp")
