# ==============================================================================
# test_compose.py    placement and routing of blocks by net
# ==============================================================================

import klayout.db as kdb
import pytest

from avel import tech
from avel.blocks import compose
from avel.blocks.compose import Block, ComposeError
from avel.draw import Drawing


def block_with_trunks(nets=("A", "B")):
    block = Block("tiny")
    block.channel("right", list(nets), 10.0)
    block.channel("left", list(nets), -10.0)
    return block


def bar(metal, x0, y0, x1, y1):
    return metal, (x0, y0, x1, y1)


def shapes(block, layer):
    index = block.drawing.layout.find_layer(*tech.LAYERS[layer])
    return kdb.Region(block.drawing.cell.begin_shapes_rec(index)).merged()


# ---- trunks ----------------------------------------------------------------------

def test_trunks_step_outwards_from_the_centre():
    block = Block("tiny")
    right_edge = block.channel("right", ["A", "B"], 10.0)
    left_edge = block.channel("left", ["A", "B"], -10.0)
    assert block.trunks[("right", "A")] == pytest.approx(10.0 + compose.TRUNK / 2)
    assert block.trunks[("right", "B")] > block.trunks[("right", "A")]
    assert block.trunks[("left", "B")] < block.trunks[("left", "A")] < -10.0
    assert right_edge == pytest.approx(-left_edge)


def test_a_net_has_one_trunk_a_side():
    block = Block("tiny")
    block.channel("right", ["A"], 10.0)
    with pytest.raises(ComposeError, match="two trunks"):
        block.channel("right", ["A"], 20.0)


def test_a_net_without_a_trunk_cannot_leave():
    block = block_with_trunks()
    with pytest.raises(ComposeError, match="no trunk"):
        block.escape("C", bar("met1", 0, 0, 4, 0.26), 5.0, 1.0, "right")


def test_a_trunk_without_a_lane_fails():
    block = block_with_trunks(["A"])
    block.escape("A", bar("met1", 0, 0, 4, 0.26), 5.0, 1.0, "right")
    with pytest.raises(ComposeError, match="no lane in the left channel"):
        block.draw_trunks(["A"])


def test_a_port_without_a_trunk_fails():
    block = block_with_trunks(["A"])
    block.escape("A", bar("met1", 0, 0, 4, 0.26), 5.0, 1.0, "right")
    block.escape("A", bar("met1", 0, 0, 4, 0.26), -1.0, 1.0, "left")
    with pytest.raises(ComposeError, match="port Z has no trunk"):
        block.draw_trunks(["A", "Z"])


# ---- escapes -----------------------------------------------------------------------

def test_an_escape_joins_the_port_to_its_trunk():
    block = block_with_trunks(["A"])
    port = bar("met1", 0, 0, 4, 0.26)
    lane = block.escape("A", port, 5.0, 1.0, "right")
    assert lane >= 1.0
    block.escape("A", port, -1.0, 1.0, "left")
    block.draw_trunks(["A"])
    for layer in ("met1", "met2", "met3", "met4"):
        assert not shapes(block, layer).is_empty(), layer
    # the port, riser, lane and trunk are one piece of each metal up the stack
    trunk = block.trunks[("right", "A")]
    assert not shapes(block, "via3").interacting(kdb.Region(kdb.DBox(trunk - 0.1, lane - 0.1, trunk + 0.1,
                                                                    lane + 0.1).to_itype(0.001))).is_empty()


def test_lanes_of_two_nets_take_two_slots():
    block = block_with_trunks()
    first = block.escape("A", bar("met1", 0, 0, 4, 0.26), 5.0, 1.0, "right")
    second = block.escape("B", bar("met1", 0, 0.6, 4, 0.86), 5.8, 1.0, "right")
    assert second - first == pytest.approx(compose.LANE_PITCH)


def test_lanes_of_one_net_share_a_slot():
    block = block_with_trunks()
    first = block.escape("A", bar("met1", 0, 0, 4, 0.26), 5.0, 1.0, "right")
    second = block.escape("A", bar("met1", 0, 0.6, 4, 0.86), 5.8, 1.0, "right")
    assert second == pytest.approx(first)


def test_lanes_on_opposite_sides_share_a_slot():
    block = block_with_trunks()
    right = block.escape("A", bar("met1", 0, 0, 4, 0.26), 5.0, 1.0, "right")
    left = block.escape("B", bar("met1", 0, 0.6, 4, 0.86), -1.0, 1.0, "left")
    assert left == pytest.approx(right)


def test_lanes_stay_above_their_port_and_floor():
    block = block_with_trunks(["A"])
    lane = block.escape("A", bar("met1", 0, 5.0, 4, 5.26), 5.0, 1.0, "right")
    assert lane > 5.26


def test_risers_of_two_nets_too_close_fail():
    block = block_with_trunks()
    block.escape("A", bar("met1", 0, 0, 4, 0.26), 5.0, 1.0, "right")
    with pytest.raises(ComposeError, match="runs beside the riser of A"):
        block.escape("B", bar("met1", 0, 0.6, 4, 0.86), 5.0 + compose.RISER_PITCH / 2, 1.0, "right")


def test_a_tall_port_leaves_inside_itself():
    block = block_with_trunks(["A"])
    with pytest.raises(ComposeError, match="outside it"):
        block.escape("A", bar("met2", 0, 0, 0.3, 3.0), 1.0, 4.0, "right", y=3.5)


def test_a_port_on_li_cannot_leave():
    block = block_with_trunks(["A"])
    with pytest.raises(ComposeError, match="cannot be routed"):
        block.escape("A", bar("li", 0, 0, 4, 0.26), 5.0, 1.0, "right")


def test_a_pad_between_two_cuts_keeps_the_least_area():
    block = Block("tiny")
    block.stack(0.0, 0.0, "met2", "met4")
    met3 = shapes(block, "met3")
    assert met3.area() * 1e-6 >= tech.RULES["met3_area"] - 1e-9


def test_a_bridge_joins_the_two_trunks_of_a_net():
    block = block_with_trunks(["A"])
    lane = block.bridge("A", 3.0)
    assert lane >= 3.0
    assert block.reach[("left", "A")][0] < lane < block.reach[("right", "A")][1]


# ---- placement ---------------------------------------------------------------------

def test_a_flipped_cell_keeps_its_corner_and_mirrors_its_ports():
    block = Block("tiny")
    part = Drawing("part", block.drawing.layout)
    part.box("met1", 0, 0, 2, 0.26)
    part.box("met1", 0, 1, 0.5, 1.26)
    part.port("P", "met1", 0, 1, 0.5, 1.26, label=False)
    plain = block.add(part, 10.0, 0.0)
    flipped = block.add(part, 10.0, 5.0, flip=True)
    assert plain.box == pytest.approx((10.0, 0.0, 12.0, 1.26))
    assert flipped.box == pytest.approx((10.0, 5.0, 12.0, 6.26))
    assert plain.port("P")[1] == pytest.approx((10.0, 1.0, 10.5, 1.26))
    assert flipped.port("P")[1] == pytest.approx((11.5, 6.0, 12.0, 6.26))


def test_an_unknown_port_fails():
    block = Block("tiny")
    part = Drawing("part", block.drawing.layout)
    part.box("met1", 0, 0, 2, 0.26)
    placed = block.add(part, 0.0, 0.0)
    with pytest.raises(ComposeError, match="has no port Q"):
        placed.port("Q")


def test_a_local_trunk_takes_its_lanes_and_refuses_a_second():
    block = Block("tiny")
    block.local_trunk("right", "A", 6.0)
    lane = block.escape("A", bar("met1", 0, 0, 4, 0.26), 5.0, 1.0, "right")
    assert block.reach[("right", "A")][0] < lane
    with pytest.raises(ComposeError, match="two trunks"):
        block.local_trunk("right", "A", 7.0)
