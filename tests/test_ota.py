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
        if key[0] in ("XCSP", "XCSM"):
            # CS stops at the least unit that carries its top-plate track
            assert half[key] == pytest.approx(max(width / 2, ota.smallest_tracked(1) ** 2)), key
            continue
        # MIM sides sit on the 10 nm grid
        assert half[key] == pytest.approx(width / 2, rel=5e-3), key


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

def test_ac_bench_probes_a_copy_of_the_cell_with_every_switch_open():
    text = (ROOT / "benches" / "ota1_ac.sp").read_text()
    probe = re.search(r"^XPROBE\s+(.*)$", text, re.M)[1].split()
    ports = dict(zip(ota.PORTS, probe[:len(ota.PORTS)]))
    assert probe[len(ota.PORTS)] == "avel_ota1"
    for enable, disable in (("RST", "RSTB"), ("PH1", "PH1B"), ("PH2", "PH2B")):
        assert ports[enable] == "0" and ports[disable] == ports["VDD"], enable
    # the copy has its own supply, so the bench's current is the DUT's alone
    assert ports["VDD"] != "vdd"
    assert re.search(r"^VPLATE\s+xprobe\.sop\s", text, re.M)
    assert re.search(r"^VPSCP\s+xprobe\.scp\s", text, re.M)


# ---- layout ------------------------------------------------------------------

def test_pair_folds_into_fours_at_the_same_width():
    assert ota.pair_fold(2.0, 6) == (1.5, 8)
    assert ota.pair_fold(2.0, 3) == (1.5, 4)
    assert ota.pair_fold(1.5, 8) == (1.5, 8)
    with pytest.raises(ota.OtaError, match="grid"):
        ota.pair_fold(1.01, 6)


def test_capacitor_sides_stay_on_twice_the_grid():
    assert ota.mim_side(3.5, False) == 3.5
    assert ota.mim_side(3.5, True) == pytest.approx(2.47)
    # OTA2's CS stops at the least unit that still carries its track
    assert ota.mim_side(2.0, True) == pytest.approx(ota.smallest_tracked(1))
    with pytest.raises(ota.OtaError, match="off the 0.01 um grid"):
        ota.mim_side(3.505, False)


def centroid(order, device):
    places = [place for place, member in enumerate(order) if member == device]
    return sum(places) / len(places) - (len(order) - 1) / 2


@pytest.mark.parametrize("counts, worst", [([6, 1, 1], 0.0), ([2, 2], 0.0), ([5, 5, 1, 1], 0.1), ([3, 3], 0.5)])
def test_units_sit_round_the_row_centre(counts, worst):
    order = ota.arrangement(counts)
    assert [order.count(device) for device in range(len(counts))] == counts
    for device, count in enumerate(counts):
        if count > 1:
            assert abs(centroid(order, device)) <= worst + 1e-9, (counts, order)


def test_odd_units_go_to_the_middle_in_the_order_that_centres_the_large_devices():
    order = ota.arrangement([5, 5, 1, 1])
    assert abs(centroid(order, 0)) == pytest.approx(0.1)
    assert abs(centroid(order, 1)) == pytest.approx(0.1)
    assert ota.arrangement([1, 5, 5, 1]).count(0) == 1


def test_departure_order_puts_met2_first_higher_first_and_thin_met1_last():
    ports = [("B", ("met1", (0, 0, 5, 0.23))), ("S", ("met1", (0, 0.37, 5, 0.63))),
             ("LOW", ("met2", (0, 1, 5, 1.26))), ("HIGH", ("met2", (0, 3, 5, 3.26))),
             ("TRACK", ("met3", (0, 4, 5, 4.33)))]
    assert [name for name, _ in ota.departure_order(ports)] == ["HIGH", "LOW", "TRACK", "S", "B"]
    assert [name for name, _ in ota.departure_order(ports[::-1])] == ["HIGH", "LOW", "TRACK", "S", "B"]


def test_a_row_refuses_devices_of_another_size_or_source():
    from avel.draw import Drawing
    fets, _ = ota.parsed(ota.netlist("avel_ota1", sizes()))
    devices = ota.grouped(fets)
    layout = Drawing("scratch").layout
    with pytest.raises(ota.OtaError, match="cannot share a row"):
        ota.row_cell("mixed", layout, [devices["MT"], devices["MNP"]])
    with pytest.raises(ota.OtaError, match="cannot share a row"):
        ota.row_cell("sources", layout, [devices["MNP"], devices["MNM"]])


def test_a_single_finger_sits_at_the_row_end():
    from avel.draw import Drawing
    fets, _ = ota.parsed(ota.netlist("avel_ota2", sizes(), half=True))
    devices = ota.grouped(fets)
    assert devices["MSP"].nf % 2 == 1
    cell, nets = ota.row_cell("tops", Drawing("scratch").layout, [devices["MSP"], devices["MSM"]],
                              single=devices["MSP"])
    assert cell.nf == devices["MSP"].nf + devices["MSM"].nf - 1
    assert nets[cell.drain_nets[-1]] == "FP"


def test_grouped_fingers_add_up_to_the_schematic():
    fets, caps = ota.parsed(ota.netlist("avel_ota1", sizes()))
    devices = ota.grouped(fets)
    assert devices["MIP"].nf == 8 and devices["MIP"].w == 1.5
    assert devices["MT"].nf == sizes().nf_tail
    assert {cap[0] for cap in caps} == {"CCP", "CCM", "CSP", "CSM"}


@pytest.fixture(scope="module")
def ota1_block():
    return ota.layout("avel_ota1", ota.read_sizes())


def test_every_port_is_labelled_once_on_a_met4_pin(ota1_block):
    drawing = ota1_block.drawing
    labels = [text.string for text in drawing.texts("met4_label", nested=False)]
    for port in ota.PORTS:
        assert labels.count(port) == 1, port
        assert drawing.ports[port][0] == "met4"
    for inner in ("CMC", "VBN", "TAIL"):
        assert labels.count(inner) == 1, inner


def test_the_halves_mirror_each_other(ota1_block):
    trunks = ota1_block.trunks
    for left, right in ota.HALVES.items():
        assert trunks[("left", left)] == pytest.approx(-trunks[("right", right)])
        assert ota1_block.reach[("left", left)] == pytest.approx(ota1_block.reach[("right", right)])
    assert ("right", "INP") not in trunks and ("left", "INM") not in trunks


def test_rows_of_one_finger_pair_up_on_their_own_side():
    left_row = ("cell_left", {"D": "FM", "G": "VBP"})
    right_row = ("cell_right", {"D": "FP", "G": "VBP"})
    shared = [("cell_a", {"D": "VBN"}), ("cell_b", {"D": "VBNC"})]
    for rows in ([right_row, left_row], [left_row, right_row]):
        assert ota.single_bands(rows, ota.HALVES) == [[left_row, right_row]]
    assert ota.single_bands(shared + [right_row], ota.HALVES) == [[shared[0], right_row], [shared[1]]]
    with pytest.raises(ota.OtaError, match="both halves"):
        ota.single_bands([("cell", {"D": "FM", "G": "FP"})], ota.HALVES)
