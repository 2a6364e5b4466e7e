# ==============================================================================
# test_kit.py    corners, model headers and MIM parameters
# ==============================================================================

import os
import shutil
from pathlib import Path

import pytest

from avel import kit
from avel.checks.mirror_check import KIT_LIBRARY, kit_section
from avel.tech import KitError

ROOT   = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "modulator.limits.toml"

GOOD_CORNERS = """
[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.8
temp    = 27

[[corner]]
name    = "ss_hot"
process = "ss"
vdd     = 1.62
temp    = 85
res     = "high"
cap     = "high"
"""


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set, so the kit's models cannot be read")
    return root


def write(folder, text, name="corners.toml"):
    path = folder / name
    path.write_text(text)
    return path


def corner(name):
    return kit.corner_named(LIMITS, name)


# ---- corners -----------------------------------------------------------------

def test_corners_of_the_modulator():
    found = {entry["name"]: entry for entry in kit.corners(LIMITS)}

    assert {"tt", "ss_hot", "ff_cold"} <= set(found)
    assert "res" not in found["tt"] and "cap" not in found["tt"]
    assert all({"res", "cap"} <= set(entry) for name, entry in found.items() if name != "tt")


def test_corners_read_every_field(tmp_path):
    found = kit.corners(write(tmp_path, GOOD_CORNERS))

    assert found == [{"name": "tt", "process": "tt", "vdd": 1.8, "temp": 27},
                     {"name": "ss_hot", "process": "ss", "vdd": 1.62, "temp": 85,
                      "res": "high", "cap": "high"}]


@pytest.mark.parametrize("field", ["name", "process", "vdd", "temp"])
def test_corner_missing_a_field_fails(tmp_path, field):
    text = "\n".join(line for line in GOOD_CORNERS.splitlines() if not line.startswith(f"{field} "))

    with pytest.raises(KitError, match=f"no {field}"):
        kit.corners(write(tmp_path, text))


@pytest.mark.parametrize("text, message", [
    (GOOD_CORNERS.replace('cap     = "high"\n', ""), "without the other passive"),
    (GOOD_CORNERS.replace("vdd     = 1.62", 'vdd     = "1.62"'), "wrong type"),
    (GOOD_CORNERS.replace('name    = "ss_hot"', 'name    = "tt"'), "names a corner twice"),
    ("kind = \"analog\"\n", "no \\[\\[corner\\]\\]"),
    ("corner = [1, 2]\n", "not a table"),
    (GOOD_CORNERS.replace("temp    = 85", "temp    = 85 C"), "not a TOML file"),
])
def test_bad_corner_file_fails(tmp_path, text, message):
    with pytest.raises(KitError, match=message):
        kit.corners(write(tmp_path, text))


def test_missing_corner_file_fails(tmp_path):
    with pytest.raises(KitError, match="cannot read"):
        kit.corners(tmp_path / "absent.toml")


def test_unknown_corner_name_fails():
    with pytest.raises(KitError, match="no corner nokit"):
        kit.corner_named(LIMITS, "nokit")


# ---- model header ------------------------------------------------------------

def included(lines):
    return [line.split()[1].split("combined/")[1] for line in lines if line.startswith(".include ")]


def test_typical_header_is_the_kit_section():
    assert kit.header(corner("tt"), pdk_root()) == kit_section(pdk_root(), "tt")


def test_hot_header_takes_the_high_passives():
    lines = kit.header(corner("ss_hot"), pdk_root())
    files = included(lines)

    assert lines[:5] == kit_section(pdk_root(), "ss")[:5]
    assert "continuous/parameters_fet_ss.spice" in files
    assert files[1:3] == ["continuous/parameters_res_high.spice", "continuous/parameters_cap_high.spice"]
    assert files[-2:] == ["rescap/res_high__cap_high.spice", "rescap/res_high__cap_high__lin.spice"]
    assert not any("_nom" in name or "typical" in name for name in files)
    assert len(lines) == len(kit_section(pdk_root(), "ss"))


def test_cold_header_takes_the_low_passives():
    files = included(kit.header(corner("ff_cold"), pdk_root()))

    assert files[1:3] == ["continuous/parameters_res_low.spice", "continuous/parameters_cap_low.spice"]
    assert files[-2:] == ["rescap/res_low__cap_low.spice", "rescap/res_low__cap_low__lin.spice"]


def test_mismatch_header_switches_mismatch_on():
    lines = kit.header(corner("ss_hot"), pdk_root(), mismatch=True)

    assert ".param MC_MM_SWITCH=1" in lines
    assert ".param MC_MM_SWITCH=0" not in lines
    assert "continuous/parameters_cap_high.spice" in included(lines)


@pytest.mark.parametrize("field", ["res", "cap"])
def test_garbage_passive_fails(field):
    with pytest.raises(KitError, match=f"{field} 'nokit'"):
        kit.header(dict(corner("ss_hot"), **{field: "nokit"}), pdk_root())


def test_unknown_process_fails():
    with pytest.raises(KitError, match="no section nokit"):
        kit.header(dict(corner("tt"), process="nokit"), pdk_root())


def copied_kit(folder, leave_out):
    """A kit tree holding the combined library and empty model files."""
    library = Path(pdk_root()) / KIT_LIBRARY
    copy = folder / KIT_LIBRARY
    copy.parent.mkdir(parents=True)
    shutil.copy(library, copy)
    for part in ("continuous", "corners", "rescap"):
        for path in (library.parent / part).rglob("*.spice"):
            target = copy.parent / path.relative_to(library.parent)
            if target.name != leave_out:
                target.parent.mkdir(parents=True, exist_ok=True)
                target.write_text("")
    return folder


def test_missing_substituted_file_fails(tmp_path):
    root = copied_kit(tmp_path, "res_high__cap_high__lin.spice")

    assert included(kit.header(corner("tt"), root))
    with pytest.raises(KitError, match="res_high__cap_high__lin.spice, which does not exist"):
        kit.header(corner("ss_hot"), root)


def test_section_without_nominal_passives_fails(tmp_path):
    root = copied_kit(tmp_path, "")
    library = root / KIT_LIBRARY
    library.write_text(library.read_text().replace("parameters_cap_nom.spice", "parameters_cap_high.spice"))

    with pytest.raises(KitError, match="does not include continuous/parameters_cap_nom.spice"):
        kit.header(corner("ss_hot"), root)


# ---- MIM capacitor -----------------------------------------------------------

def test_five_micron_unit():
    params = kit.mim_parameters(pdk_root())

    assert kit.mim_unit_ff(5, params) == pytest.approx(53.045, abs=5e-4)
    assert 100 * kit.mim_sigma(5, params) == pytest.approx(0.0912, abs=1e-4)


def test_high_corner_unit_is_larger():
    nominal = kit.mim_unit_ff(5, kit.mim_parameters(pdk_root()))
    high = kit.mim_unit_ff(5, kit.mim_parameters(pdk_root(), "high"))
    low = kit.mim_unit_ff(5, kit.mim_parameters(pdk_root(), "low"))

    assert low < nominal < high
    assert high == pytest.approx(61.3, abs=0.1)


def test_unit_by_hand():
    params = kit.Mim(ca=2e-15, dw=0.15, cmim=4.7e-3)

    assert kit.mim_unit_ff(10, params) == pytest.approx(2e-15 * 10.15 ** 2 * 1e15)
    assert kit.mim_sigma(10, params) == pytest.approx(4.7e-3 / 10.15)


def fake_kit(folder, cap_text, global_text):
    continuous = folder / Path(KIT_LIBRARY).parent / "continuous"
    continuous.mkdir(parents=True)
    (continuous / "parameters_cap_nom.spice").write_text(cap_text)
    (continuous / "models_global.spice").write_text(global_text)
    return folder


CAP_TEXT = (".param sw_cap_mim_ca = {2e-15+corner_factor*0.0} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.027,1)\n"
            ".param sw_cap_mim_dw = {1.5e-07+corner_factor*0.0} + process_mc_factor*MC_PR_SWITCH*AGAUSS(0,2.4e-08,1)\n")
GLOBAL_TEXT = ".param\n+ sw_mm_cmim = 4.700e-03 ;  MIM capacitor\n"


def test_fake_kit_reads_like_the_kit(tmp_path):
    params = kit.mim_parameters(fake_kit(tmp_path, CAP_TEXT, GLOBAL_TEXT))

    assert params == kit.Mim(ca=2e-15, dw=pytest.approx(0.15), cmim=4.7e-3)


@pytest.mark.parametrize("cap_text, global_text, message", [
    (CAP_TEXT.replace("2e-15+", "2e-15x+"), GLOBAL_TEXT, "sw_cap_mim_ca"),
    (CAP_TEXT.splitlines()[0] + "\n", GLOBAL_TEXT, "sw_cap_mim_dw"),
    (CAP_TEXT + CAP_TEXT.splitlines()[0] + "\n", GLOBAL_TEXT, "2 readable lines for sw_cap_mim_ca"),
    (CAP_TEXT, GLOBAL_TEXT.replace("4.700e-03", "four"), "sw_mm_cmim"),
    (CAP_TEXT, "", "sw_mm_cmim"),
    (CAP_TEXT.replace("{2e-15+corner_factor*0.0}", "{-2e-15+corner_factor*0.0}"), GLOBAL_TEXT, "is -2e-15"),
])
def test_garbled_mim_parameter_fails(tmp_path, cap_text, global_text, message):
    with pytest.raises(KitError, match=message):
        kit.mim_parameters(fake_kit(tmp_path, cap_text, global_text))


def test_missing_mim_file_fails(tmp_path):
    with pytest.raises(KitError, match="cannot read"):
        kit.mim_parameters(tmp_path)


def test_unknown_cap_corner_fails():
    with pytest.raises(KitError, match="'nokit'"):
        kit.mim_parameters(pdk_root(), "nokit")
