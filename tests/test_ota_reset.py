# ==============================================================================
# test_ota_reset.py    reset bench against OTAs with a set offset
# ==============================================================================

import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from avel import kit
from avel.checks.mirror_check import CheckError, assemble, deck_body, read_figures, simulate

ROOT    = Path(__file__).resolve().parent.parent
BENCH   = ROOT / "benches" / "ota_reset.sp"
LIMITS  = ROOT / "signoff" / "modulator.limits.toml"
UNITCAP = ROOT / "sizing" / "unit_cap.toml"
CASES   = ROOT / "tests" / "cases" / "ota_reset"
STANDIN = CASES / "offset_ota.spice"

FIGURES   = ("residual1_mv", "residual2_mv", "residual_mv", "o1_diff_v", "o2_diff_v")
TOLERANCE = 0.10
GAIN      = 1e4                   # gm x rload of the stand-in
UNITS     = {"cs1": 8, "cf1": 8, "cx": 2, "cy": 2, "cyi": 2, "cf2": 4}


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set, so the kit's models cannot be read")
    return root


def typical_corner():
    return kit.corner_named(LIMITS, "tt")


def residual_limit_mv():
    limits = tomllib.loads(LIMITS.read_text())
    return next(row["max"] for row in limits["spec"] if row["name"] == "reset_residual_mc")


def run_deck(folder, deck=BENCH, cells=(STANDIN,), names=FIGURES, **params):
    corner = typical_corner()
    text = assemble(deck_body(Path(deck).read_text()), kit.header(corner, pdk_root()), list(cells),
                    corner, params)
    return read_figures(simulate(text, folder), names)


def patched_bench(folder, patch):
    copy = folder / "copy"
    (copy / "benches").mkdir(parents=True)
    shutil.copy(BENCH, copy / "benches")
    result = subprocess.run(["patch", "-p1", "-d", str(copy), "-i", str(CASES / patch)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return copy / "benches" / "ota_reset.sp"


# ---- hand calculation --------------------------------------------------------
# In reset each OTA follows its own offset across the shorted feedback
# capacitor, so Y = A / (1 + A) x offset and the feedback capacitors hold no
# charge. After release nothing reaches OTA1 before the f2 edge, so Y1 keeps
# its reset value. In f1 Cyi brings Cf2 the Y1 that it sampled in the reset
# cycle. Its plate and the channel of its gate (Cch, from the second deck) also
# move from VCM onto the OTA2 inputs, which differ by -offset2, so
#   Y2 = offset2 (1 + (Cyi + Cch) / Cf2) + Y1 Cyi / Cf2.

def unit_ff():
    return kit.mim_unit_ff(3.5, kit.mim_parameters(pdk_root()))


def channel_ff(folder):
    figures = run_deck(folder, deck=CASES / "channel.sp", cells=(), names=("c_on_ff", "c_off_ff"))
    return figures["c_on_ff"] - figures["c_off_ff"]


def predicted(offset1, offset2, channel):
    follow = GAIN / (1 + GAIN)
    cyi, cf2 = UNITS["cyi"] * unit_ff(), UNITS["cf2"] * unit_ff()
    y1 = follow * offset1
    y2 = follow * offset2 * (1 + (cyi + channel) / cf2) + y1 * cyi / cf2
    return y1, y2


def agrees(expected, measured, tolerance=TOLERANCE):
    return (measured > 0) == (expected > 0) and abs(measured - expected) <= tolerance * abs(expected)


@pytest.fixture(scope="module")
def channel(tmp_path_factory):
    return channel_ff(tmp_path_factory.mktemp("channel"))


# ---- bench against the hand calculation --------------------------------------
# Offset in OTA1 alone gives Y1 > Y2, offset in OTA2 alone gives Y2 > Y1, so the
# larger is taken in both orders. The signs differ so that a lost sign fails.

CASES_BY_OFFSET = {
    "first":  (3e-3, 0.0),
    "second": (0.0, -3e-3),
}


@pytest.fixture(scope="module")
def standin_runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("standin")
    return {name: run_deck(folder / name, offset1=offset1, offset2=offset2)
            for name, (offset1, offset2) in CASES_BY_OFFSET.items()}


@pytest.mark.parametrize("name", CASES_BY_OFFSET)
def test_residual_follows_hand_calculation(standin_runs, channel, name):
    offset1, offset2 = CASES_BY_OFFSET[name]
    y1, y2 = predicted(offset1, offset2, channel)
    figures = standin_runs[name]
    print(f"{name}: Cch {channel:.2f} fF, Y1 {figures['o1_diff_v'] * 1e3:+.4f} mV against {y1 * 1e3:+.4f}, "
          f"Y2 {figures['o2_diff_v'] * 1e3:+.4f} mV against {y2 * 1e3:+.4f}")

    for expected, measured in ((y1, figures["o1_diff_v"]), (y2, figures["o2_diff_v"])):
        if expected == 0:
            assert abs(measured) <= 0.01 * max(abs(offset1), abs(offset2))
        else:
            assert agrees(expected, measured), (expected, measured)


def test_larger_residual_is_taken_in_both_orders(standin_runs):
    first, second = standin_runs["first"], standin_runs["second"]

    assert first["residual1_mv"] > first["residual2_mv"]
    assert first["residual_mv"] == first["residual1_mv"]
    assert second["residual2_mv"] > second["residual1_mv"]
    assert second["residual_mv"] == second["residual2_mv"]


def test_residuals_are_magnitudes_in_mv(standin_runs):
    for figures in standin_runs.values():
        assert figures["residual1_mv"] == pytest.approx(1e3 * abs(figures["o1_diff_v"]), rel=1e-6)
        assert figures["residual2_mv"] == pytest.approx(1e3 * abs(figures["o2_diff_v"]), rel=1e-6)


def test_channel_term_is_needed(standin_runs, channel):
    # Without Cch the prediction is about a quarter low. The band must reject
    # it, so that it would also reject a capacitor ratio that far off.
    y2 = predicted(0.0, -3e-3, 0.0)[1]

    assert not agrees(y2, standin_runs["second"]["o2_diff_v"])


# ---- limit -------------------------------------------------------------------

@pytest.mark.parametrize("offset, met", [(1.95e-3, True), (2.05e-3, False)], ids=["inside", "past"])
def test_offset_near_limit(tmp_path, offset, met):
    figures = run_deck(tmp_path, offset1=offset)

    assert (figures["residual_mv"] <= residual_limit_mv()) == met, figures["residual_mv"]


# ---- wrong instants ----------------------------------------------------------
# Deliberate bugs in copies of the bench, each read with offset2 alone.

@pytest.mark.parametrize("patch", ["measured_in_reset.patch", "measured_after_transfer.patch"])
def test_wrong_instant_disagrees(tmp_path, channel, patch):
    offset1, offset2 = CASES_BY_OFFSET["second"]
    y2 = predicted(offset1, offset2, channel)[1]
    figures = run_deck(tmp_path / "run", deck=patched_bench(tmp_path, patch), offset1=offset1,
                       offset2=offset2)
    print(f"{patch}: Y2 {figures['o2_diff_v'] * 1e3:+.4f} mV against {y2 * 1e3:+.4f}")

    assert not agrees(y2, figures["o2_diff_v"])


# ---- failing runs and logs ---------------------------------------------------

def test_missing_cells_fail(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text("* no cells\n")

    with pytest.raises(CheckError):
        run_deck(tmp_path / "run", cells=(empty,))


def test_short_transient_fails(tmp_path):
    deck = patched_bench(tmp_path, "short_transient.patch")

    with pytest.raises(CheckError, match="error"):
        run_deck(tmp_path / "run", deck=deck, offset1=3e-3)


def test_log_figures_are_read():
    figures = read_figures((CASES / "good.out").read_text(), FIGURES)

    assert figures["residual_mv"] == max(figures["residual1_mv"], figures["residual2_mv"])
    assert figures["residual_mv"] > residual_limit_mv()


@pytest.mark.parametrize("name, message", [
    ("no_residual.out", "has no residual_mv"),
    ("garbled.out",     "not a number"),
    ("nan.out",         "is nan"),
    ("twice.out",       "printed twice"),
    ("error.out",       "reported an error"),
])
def test_bad_log_fails(name, message):
    with pytest.raises(CheckError, match=message):
        read_figures((CASES / name).read_text(), FIGURES)


# ---- bench structure ---------------------------------------------------------

CAPACITORS = {"cs1": r"XCS[PM][HL]", "cf1": r"XCF1[PM]", "cx": r"XCX[PM]", "cy": r"XCY[PM]",
              "cyi": r"XCYI[PM]", "cf2": r"XCF2[PM]"}


def capacitor_units(text, pattern):
    units = 0
    for line in text.splitlines():
        if re.match(rf"{pattern}\s", line) and "cap_mim_m3_1" in line:
            count = re.search(r"\bm=(\d+)", line)
            mult = re.search(r"\bmult=(\d+)", line)
            assert count and mult and count[1] == mult[1], line
            units += int(count[1])
    return units


@pytest.mark.parametrize("name", UNITS)
def test_capacitors_are_the_plan(name):
    assert capacitor_units(BENCH.read_text(), CAPACITORS[name]) == 2 * UNITS[name]


def test_unit_is_the_study_unit():
    size = tomllib.loads(UNITCAP.read_text())["unit"]["size_um"]

    assert re.search(rf"^\.param unit\s+=\s+{size:g}\s*$", BENCH.read_text(), re.M)


def test_every_device_keeps_mult_with_m():
    for line in BENCH.read_text().splitlines():
        count = re.search(r"\bm=(\d+)", line)
        if line.startswith("X") and count:
            mult = re.search(r"\bmult=(\d+)", line)
            assert mult and mult[1] == count[1], line


def test_channel_deck_has_the_bench_gate():
    bench = {line.split()[0]: line.split()[5:] for line in BENCH.read_text().splitlines()
             if line.startswith(("XYMDN", "XYMDP"))}
    channel = {line.split()[0]: line.split()[5:] for line in (CASES / "channel.sp").read_text().splitlines()
               if line.startswith(("XONN", "XONP"))}

    assert bench["XYMDN"] == channel["XONN"]
    assert bench["XYMDP"] == channel["XONP"]
