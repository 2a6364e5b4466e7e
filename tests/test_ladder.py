# ==============================================================================
# test_ladder.py    ladder block against its unit counts
# ==============================================================================

from collections import Counter
from pathlib import Path

import pytest

from avel import sizing
from avel.blocks import ladder
from avel.checks.rules import check
from avel.draw import new_layout
from avel.views.symbol import read_ports
from netlist import devices

ROOT = Path(__file__).resolve().parent.parent
MIM  = "sky130_fd_pr__cap_mim_m3_1"
ODD  = [f"T{tap}" for tap in range(9, 24, 2)]


def capacitors(text):
    """(top, bottom) of every active MIM line and of every dummy line, counted."""
    active, dummies = Counter(), Counter()
    for line in text.splitlines():
        words = line.split()
        if not line.startswith("X") or MIM not in words:
            continue
        (dummies if words[0].startswith("XCD") else active)[(words[1], words[2])] += 1
    return active, dummies


def ring(per_tap, on_vcm):
    grid = ladder.array("scratch", new_layout(), per_tap, on_vcm).grid
    rows, columns = len(grid), len(grid[0])
    return (rows + 2) * (columns + 2) - rows * columns


# ---- ports and schematic -----------------------------------------------------

def test_ports_in_order():
    expected = ODD + ["VCM", "VDD", "VSS"]
    assert list(ladder.PORTS) == expected
    assert ladder.netlist().splitlines()[0].split()[2:] == expected
    assert read_ports(ROOT / "cells" / "avel_ladder.spice", "avel_ladder") == expected


def test_every_port_has_a_trunk_in_the_layout():
    assert sorted(ladder.layout().drawing.ports) == sorted(ladder.PORTS)


def test_committed_schematic_is_what_the_generator_writes(tmp_path):
    committed = (ROOT / "cells" / "avel_ladder.spice").read_text()
    assert committed == ladder.cell_text()
    assert ladder.main(["--out", str(tmp_path)]) == 0
    assert (tmp_path / "avel_ladder.spice").read_text() == committed


# ---- unit counts -------------------------------------------------------------

def test_unit_counts_per_net_follow_the_module_constants():
    active, dummies = capacitors(ladder.netlist())
    expected = {(net, "VSS"): ladder.UNITS_PER_TAP for net in ODD}
    expected[("VCM", "VSS")] = ladder.UNITS_ON_VCM
    assert dict(active) == expected
    assert dict(dummies) == {("VSS", "VSS"): ring(ladder.UNITS_PER_TAP, ladder.UNITS_ON_VCM)}


def test_other_counts_regenerate_schematic_and_layout(tmp_path):
    per_tap, on_vcm = 2, 6
    active, dummies = capacitors(ladder.netlist(per_tap=per_tap, on_vcm=on_vcm))
    assert sum(active.values()) == 8 * per_tap + on_vcm
    assert active[("T9", "VSS")] == per_tap and active[("VCM", "VSS")] == on_vcm

    block = ladder.layout(per_tap=per_tap, on_vcm=on_vcm)
    assert block.drawing.region("capm").count() == sum(active.values()) + sum(dummies.values())
    block.drawing.close()
    path = tmp_path / "avel_ladder.gds"
    block.drawing.write(path)
    _, claims = check(path)
    assert claims and [claim.text for claim in claims if not claim.passed] == []


@pytest.mark.parametrize("per_tap, on_vcm", [(0, 8), (-1, 8), (4, 0), (4, -2), (2.5, 8), (True, 8)])
def test_bad_count_is_refused(per_tap, on_vcm):
    with pytest.raises(ladder.LadderError, match="at least 1"):
        ladder.netlist(per_tap=per_tap, on_vcm=on_vcm)
    with pytest.raises(ladder.LadderError, match="at least 1"):
        ladder.layout(per_tap=per_tap, on_vcm=on_vcm)


def test_odd_counts_without_a_common_centroid_are_refused():
    # eight odd groups cannot share the centre of an even block
    with pytest.raises(ladder.LadderError, match="fit no block"):
        ladder.netlist(per_tap=3, on_vcm=8)


# ---- device lines against the primitives --------------------------------------

def test_resistor_lines_are_the_ladder_cell_on_the_block_nets():
    cell = (ROOT / "cells" / "avel_res_ladder.spice").read_text()
    nets = {"T0": "VSS", "T16": "VCM", "T32": "VDD", "B": "VSS"}
    expected = devices("\n".join(ladder.renamed(cell, nets)))
    drawn = devices("\n".join(line for line in ladder.netlist().splitlines() if "res_xhigh" in line))
    assert drawn == expected
    assert len(drawn) == 34


def test_unit_is_the_study_unit():
    size = sizing.read("unit_cap", ["unit.size_um"])["unit.size_um"]
    mims = [entry for entry in devices(ladder.netlist()) if entry[1] == MIM]
    assert mims and {(entry[2], entry[3]) for entry in mims} == {(size, size)}


def test_renamed_keeps_names_and_sizes():
    line = "XC1 TA A1 sky130_fd_pr__cap_mim_m3_1 W=3.5 L=3.5"
    assert ladder.renamed(line, {"TA": "VCM", "A1": "VSS"}) == \
        ["XC1 VCM VSS sky130_fd_pr__cap_mim_m3_1 W=3.5 L=3.5"]
