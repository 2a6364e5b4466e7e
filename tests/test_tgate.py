# ==============================================================================
# test_tgate.py    transmission gate primitive and its cell
# ==============================================================================

from pathlib import Path

import klayout.db as kdb
import pytest

from avel import tech
from avel.views.lef import abstract
from netlist import devices
from avel.primitives.tgate import PORTS, tgate

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "cells" / "avel_tgate_lvt.spice"

LVT = ("nfet_01v8_lvt", "pfet_01v8_lvt")


def labels(drawing):
    return {text.string: metal for metal in tech.METALS for text in drawing.texts(metal + "_label", nested=False)}


# ---- primitive ---------------------------------------------------------------

def test_ports_are_labelled_in_the_top_cell():
    result = tgate("t", *LVT, 1.0, 0.15, 2, 2.0, 0.35, 2)
    assert result.ports == PORTS == ["A", "Z", "EN", "ENB", "VDD", "VSS"]
    assert sorted(result.drawing.ports) == sorted(PORTS)
    assert sorted(labels(result.drawing)) == sorted(PORTS)
    for cell in (result.nmos.drawing, result.pmos.drawing):
        assert labels(cell) == {}


def test_unlabelled_gate_keeps_its_ports():
    result = tgate("t", *LVT, 1.0, 0.15, 2, 2.0, 0.35, 2, labels=False)
    assert sorted(result.drawing.ports) == sorted(PORTS)
    assert labels(result.drawing) == {}


@pytest.mark.parametrize("nf_n, nf_p, dummies", [(1, 1, False), (2, 3, False), (3, 2, True), (4, 8, True)])
def test_every_finger_is_drawn_and_listed(nf_n, nf_p, dummies):
    result = tgate("t", *LVT, 1.0, 0.15, nf_n, 0.5, 0.35, nf_p, dummies=dummies)
    extra = 2 if dummies else 0
    gates = result.drawing.region("poly") & result.drawing.region("diff")
    assert gates.count() == nf_n + nf_p + 2 * extra
    lines = devices(result.spice)
    assert sum(line[3] == "sky130_fd_pr__nfet_01v8_lvt" for line in lines) == nf_n + extra
    assert sum(line[3] == "sky130_fd_pr__pfet_01v8_lvt" for line in lines) == nf_p + extra
    switches = [line for line in lines if line[0] == ("A", "Z")]
    assert sorted(line[1:3] for line in switches) == sorted([("EN", "VSS")] * nf_n + [("ENB", "VDD")] * nf_p)


def test_pmos_sits_in_one_well_and_nmos_outside_it():
    result = tgate("t", *LVT, 1.0, 0.15, 2, 2.0, 0.35, 2)
    well = result.drawing.region("nwell")
    assert well.count() == 1
    n_diff = result.nmos.drawing.region("diff")
    assert (n_diff & well).is_empty()
    shift = result.drawing.ports["VDD"][1][1] - result.pmos.drawing.ports["B"][1][1]
    assert shift > 0


def test_ports_are_on_separate_nets(tmp_path):
    result = tgate("t", *LVT, 1.0, 0.15, 3, 2.0, 0.35, 2, dummies=True)
    result.drawing.close()
    path = tmp_path / "t.gds"
    result.drawing.write(path)
    text = abstract(path, "t", ports=PORTS)
    assert [line.split()[1] for line in text.splitlines() if line.strip().startswith("PIN ")] == PORTS


def test_dummy_claims_name_the_supply_of_their_row():
    result = tgate("t", *LVT, 1.0, 0.15, 2, 2.0, 0.35, 2, dummies=True)
    for drawing, net in ((result.nmos.drawing, "VSS"), (result.pmos.drawing, "VDD")):
        index = drawing.layout.find_layer(*tech.LAYERS["mark_dummy"])
        words = [text.text_string for text in drawing.cell.shapes(index).each(kdb.Shapes.STexts)]
        assert words == [f"dummy {net}"] * 2


# ---- refusals --------------------------------------------------------------------

def test_other_kit_is_refused():
    with pytest.raises(tech.KitError, match="nokit"):
        tgate("t", *LVT, 1.0, 0.15, 2, 2.0, 0.35, 2, kit="nokit")


@pytest.mark.parametrize("n_device, p_device", [("pfet_01v8_lvt", "pfet_01v8_lvt"),
                                                ("nfet_01v8_lvt", "nfet_01v8_lvt"),
                                                ("pfet_01v8_lvt", "nfet_01v8_lvt"),
                                                ("nfet_01v8_bogus", "pfet_01v8_lvt")])
def test_devices_of_the_wrong_kind_are_refused(n_device, p_device):
    with pytest.raises(tech.KitError, match="device"):
        tgate("t", n_device, p_device, 1.0, 0.35, 2, 2.0, 0.35, 2)


@pytest.mark.parametrize("sizes, words", [
    ((1.0, 0.15, 2, 2.0, 0.345, 2), "L "),
    ((1.0, 0.145, 2, 2.0, 0.35, 2), "L "),
    ((0.415, 0.15, 2, 2.0, 0.35, 2), "W per finger"),
    ((1.0, 0.15, 2, 0.415, 0.35, 2), "W per finger"),
    ((1.0, 0.15, 0, 2.0, 0.35, 2), "finger count"),
    ((1.0, 0.15, 2, 2.0, 0.35, 1.5), "finger count"),
    ((1.0, 0.152, 2, 2.0, 0.35, 2), "grid"),
])
def test_bad_sizes_are_refused(sizes, words):
    with pytest.raises(tech.KitError, match=words):
        tgate("t", *LVT, *sizes)
