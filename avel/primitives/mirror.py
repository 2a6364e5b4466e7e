# ==============================================================================
# mirror.py    interdigitated current mirror from the fet row
# ==============================================================================

from avel import tech
from avel.primitives.fet import fet

UNIT_FINGERS = 2


def interdigitate(counts):
    """Unit order of a row in which the units of every device share one centroid.

    counts[i] is the number of units of device i. The row is built as one half,
    the device with an odd count in the middle, and the half mirrored. Counts
    with more than one odd member are refused, although some of them have a
    common centroid that this mirrored form cannot reach (3, 3, 1 as 0112001).
    """
    if not counts or any(not isinstance(count, int) or isinstance(count, bool) or count < 1 for count in counts):
        raise tech.KitError(f"unit counts {counts!r} must be whole numbers of at least 1")
    odd = [index for index, count in enumerate(counts) if count % 2]
    if len(odd) > 1:
        raise tech.KitError(f"unit counts {counts!r} have more than one odd count, which the mirrored row cannot place")

    halves = [count // 2 for count in counts]
    total = sum(halves)
    placed = [0] * len(counts)
    half = []
    for position in range(total):
        share = [(position + 1) * halves[index] / total - placed[index] for index in range(len(counts))]
        chosen = max(range(len(counts)), key=lambda index: (share[index], -index))
        placed[chosen] += 1
        half.append(chosen)
    return half + odd + half[::-1]


def mirror(name, device, w, l, ratios=(1, 4), drains=("DREF", "DOUT"), gate="G", dummies=True,
           kit=tech.KIT, drawing=None, labels=True):
    """Draw a mirror whose devices share gate and source, one drain each.

    ratios gives each device's size in units of two fingers that share a
    drain column, the reference first.
    """
    if len(drains) != len(ratios) or len(set(drains)) != len(drains):
        raise tech.KitError(f"drains {drains!r} must name each of the {len(ratios)} devices once")
    order = interdigitate(list(ratios))
    fingers = UNIT_FINGERS * len(order)
    return fet(name, device, w, l, nf=fingers, dummies=dummies, kit=kit, drawing=drawing,
               gate_nets=[gate] * fingers, drain_nets=[drains[index] for index in order],
               ports=[*drains, gate, "S", "B"], labels=labels)
