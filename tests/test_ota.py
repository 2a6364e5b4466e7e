# ==============================================================================
# test_ota.py    OTA schematics against their sizes
# ==============================================================================

import re
from collections import Counter
from dataclasses import replace
from pathlib import Path

import pytest

from avel.blocks import ota

ROOT = Path(__file__).resolve().parent.parent


def sizes():
    return ota.read_sizes()


def devices(text):
    """(name prefix, model, W, L) of every device line, fingers counted."""
    found = Counter()
    for line in text.splitlines():
        if not line.startswith("X"):
            continue
        words = line.split()
        model = next(word for word in words if word.startswith("sky130_fd_pr__"))
        values = dict(word.split("=", 1) for word in words if "=" in word)
        prefix = re.sub(r"\d+$", "", words[0])
        found[(prefix, model, float(values["W"]), float(values["L"]))] += 1
    return found


# ---- committed cells ---------------------------------------------------------

@pytest.mark.parametrize("name, half", [("avel_ota1", False), ("avel_ota2", True)])
def test_committed_cell_is_what_the_sizes_give(name, half):
    assert (ROOT / "cells" / f"{name}.spice").read_text() == ota.cell_text(name, sizes(), half)


def test_ports_in_order():
    first = ota.netlist("avel_ota1", sizes()).splitlines()[0]
    assert first.split()[2:] == list(ota.PORTS)


# ---- OTA2 at half of every width ---------------------------------------------

def test_ota2_has_half_of_every_width_at_the_same_lengths():
    one = devices(ota.netlist("avel_ota1", sizes()))
    two = devices(ota.netlist("avel_ota2", sizes(), half=True))

    # a MIM unit keeps its square, so its area halves
    def widths(found):
        total = Counter()
        for (prefix, model, width, length), count in found.items():
            if model.endswith("cap_mim_m3_1"):
                total[(prefix, model, None)] += width * length * count
            else:
                total[(prefix, model, length)] += width * count
        return total

    full, half = widths(one), widths(two)
    assert set(full) == set(half)
    for key, width in full.items():
        # MIM sides sit on the 5 nm grid
        assert half[key] == pytest.approx(width / 2, rel=2e-3), key


def test_mirror_fingers_keep_their_width():
    # The kit bins a model by the width of a finger, so OTA2 halves counts, not widths
    one = devices(ota.netlist("avel_ota1", sizes()))
    two = devices(ota.netlist("avel_ota2", sizes(), half=True))
    for prefix in ("XMIP", "XMT", "XMSP", "XMCP", "XMNP", "XMKP", "XMRN", "XMDN"):
        assert {key[2] for key in one if key[0] == prefix} == {key[2] for key in two if key[0] == prefix}


# ---- currents by hand --------------------------------------------------------

def test_currents_of_the_finger_counts():
    s = sizes()
    count = devices(ota.netlist("avel_ota1", s))
    fingers = {prefix: sum(n for key, n in count.items() if key[0] == prefix) for prefix in
               ("XMT", "XMSP", "XMKP", "XMRN", "XMRC", "XMSC")}
    assert fingers["XMT"] * s.unit_ua == pytest.approx(s.tail_ua)
    assert fingers["XMSP"] * s.unit_ua == pytest.approx(s.top_ua)
    # each sink takes what its source leaves beside half the tail
    assert fingers["XMKP"] * s.unit_ua == pytest.approx(s.top_ua - s.tail_ua / 2)
    assert (fingers["XMRN"] + fingers["XMRC"] + fingers["XMSC"]) * s.unit_ua == pytest.approx(s.bias_ua)
    assert s.current_ua == pytest.approx(2 * s.top_ua + s.bias_ua)


# ---- sizes file --------------------------------------------------------------

def test_sizes_refused(tmp_path):
    good = sizes()
    with pytest.raises(ota.OtaError, match="even"):
        replace(good, nf_in=7).validate()
    with pytest.raises(ota.OtaError, match="multiple of 4"):
        replace(good, nf_tail=10).validate()
    with pytest.raises(ota.OtaError, match="no sink current"):
        replace(good, nf_top=good.nf_tail // 2).validate()
    with pytest.raises(ota.OtaError, match="0.84"):
        replace(good, w_nc=0.6).validate()
    with pytest.raises(ota.OtaError, match="positive"):
        replace(good, l_in=float("nan")).validate()


def test_sizes_file_missing_or_garbled(tmp_path):
    with pytest.raises(ota.OtaError, match="cannot read"):
        ota.read_sizes(tmp_path / "none.toml")
    bad = tmp_path / "bad.toml"
    bad.write_text("[ota1]\nw_in = = 2\n")
    with pytest.raises(ota.OtaError, match="not TOML"):
        ota.read_sizes(bad)
    text = (ROOT / "sizing" / "ota.toml").read_text()
    short = tmp_path / "short.toml"
    short.write_text(re.sub(r"^w_in .*\n", "", text, flags=re.M))
    with pytest.raises(ota.OtaError, match="has no w_in"):
        ota.read_sizes(short)
    extra = tmp_path / "extra.toml"
    extra.write_text(text.replace("[ota1]\n", "[ota1]\nw_out = 1.0\n"))
    with pytest.raises(ota.OtaError, match="unknown sizes w_out"):
        ota.read_sizes(extra)
    text_width = tmp_path / "text.toml"
    text_width.write_text(re.sub(r"^w_in .*$", 'w_in = "two"', text, flags=re.M))
    with pytest.raises(ota.OtaError, match="w_in"):
        ota.read_sizes(text_width)


def test_command_writes_both_cells(tmp_path):
    assert ota.main(["--out", str(tmp_path)]) == 0
    assert (tmp_path / "avel_ota1.spice").read_text() == (ROOT / "cells" / "avel_ota1.spice").read_text()
    assert (tmp_path / "avel_ota2.spice").is_file()
    assert ota.main(["--sizes", str(tmp_path / "none.toml"), "--out", str(tmp_path)]) == 1


# ---- benches -----------------------------------------------------------------

def test_ac_bench_replica_has_the_cell_sizes():
    text = (ROOT / "benches" / "ota1_ac.sp").read_text()
    params = dict(re.findall(r"^\.param\s+(\w+)\s*=\s*(\S+)", text, re.M))
    s = sizes()
    assert float(params["cs_um"]) == s.cs_um
    assert float(params["w_sw"]) == s.w_sw
