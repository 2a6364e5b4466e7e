# ==============================================================================
# comp.py    hand sizing of the comparator avel_comp
# ==============================================================================

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from avel import sizing
from avel import kit
from avel.kit import NUMBER
from avel.tech import KitError
from avel.sizing import gmid

ROOT    = Path(__file__).resolve().parents[2]
SIZES   = ROOT / "sizing" / "comp.toml"
COMMAND = "python -m avel.sizing.comp"

KIT_FILE = "sky130A/libs.tech/ngspice/parameters/invariant.spice"
SLOPE    = "sky130_fd_pr__nfet_01v8_lvt__vth0_slope"

# ---- offset ------------------------------------------------------------------
# The four input devices carry equal current at a zero threshold, so their
# threshold mismatch adds as 2 * sigma(VT) on Y2. The target leaves 30 % of
# the stretch row for the other mismatch terms and the latch.

OFFSET_ROW_MV    = 10.0
OFFSET_TARGET_MV = 7.0
FINGER_W_UM      = 1.0
FINGER_L_UM      = 0.5
FINGER_STEP      = 4              # the pair primitive takes whole ABBA units
FINGER_LIMIT     = 64

# ---- regeneration ------------------------------------------------------------
# The table's shortest nfet_01v8 length (0.5 um) stands for the 0.15 um latch
# devices, so gm is low and the estimate errs slow.

DECISION_ROW_NS  = 1.5
OVERDRIVE_V      = 1e-3
LATCH_LENGTH_UM  = 0.5
JUNCTION_FF      = 8.0            # drains and wiring on LM or LP
DELAYS           = 3              # tail edge, buffer and SR latch, one tau each

# ---- input hold --------------------------------------------------------------
# The input switches open before the tail turns on, so the kick of each input
# device lands on its own held gate. At a threshold the signal and reference
# devices of a side sit at one voltage and take the same kick, which cancels.
# A held gate falls with the tail and loses drive, which cost 1.74 ns at
# ss_hot with estimated wiring. A small capacitor from each gate to CLKD lifts
# it back as the tail falls. Four hold units would do the same by weight, but
# OTA2 then drives over 1 pF on each output and missed its Y2 target by 30 %.

CAP_UM           = 2.0            # one small MIM square for both kinds, so one array holds them
HOLD_UNITS       = 3              # to VSS on each gate
NEUTRAL_UNITS    = 1              # to CLKD on each gate
O2_LOAD_LIMIT_FF = 500.0          # per o2 node, all eight comparators tracking
COMPARATORS      = 8

ROLES = {
    "input":     ("nfet_01v8_lvt", FINGER_W_UM, FINGER_L_UM, None),
    "switch_n":  ("nfet_01v8_lvt", 1.0, 0.15, 1),
    "switch_p":  ("pfet_01v8_lvt", 1.0, 0.35, 1),
    "hold":      ("cap_mim_m3_1", None, None, None),
    "neutral":   ("cap_mim_m3_1", CAP_UM, CAP_UM, NEUTRAL_UNITS),
    "clock_n":   ("nfet_01v8", 1.0, 0.15, 1),
    "clock_p":   ("pfet_01v8", 2.0, 0.15, 1),
    "delay_n":   ("nfet_01v8", 1.5, 0.15, 2),
    "delay_p":   ("pfet_01v8", 3.0, 0.15, 2),
    "tail":      ("nfet_01v8", 1.0, 0.15, 6),
    "latch_n":   ("nfet_01v8", 2.0, 0.15, 1),
    "latch_p":   ("pfet_01v8", 2.0, 0.15, 1),
    "precharge": ("pfet_01v8", 1.0, 0.15, 1),
    "buffer_n":  ("nfet_01v8", 1.0, 0.15, 1),
    "buffer_p":  ("pfet_01v8", 2.0, 0.15, 1),
    "sr_n":      ("nfet_01v8", 1.0, 0.15, 1),
    "sr_p":      ("pfet_01v8", 3.0, 0.15, 1),
}


class CompError(sizing.SizingError):
    pass


# ==============================================================================
# offset
# ==============================================================================

def vth_slope_mv_um(pdk_root):
    """Pelgrom coefficient of the LVT NMOS threshold from the kit, in mV x um."""
    path = Path(pdk_root) / KIT_FILE
    try:
        text = path.read_text()
    except OSError as error:
        raise CompError(f"cannot read {path}: {error.strerror or error}")
    found = re.findall(rf"^\+\s*{SLOPE}\s*=\s*({NUMBER})\s*$",
                       text, re.M)
    if len(found) != 1:
        raise CompError(f"{path} holds {len(found)} readable lines for {SLOPE}, not one")
    value = float(found[0]) * 1000
    if not (math.isfinite(value) and value > 0):
        raise CompError(f"{SLOPE} in {path} is {found[0]}")
    return value


def offset_sigma_mv(slope_mv_um, fingers, w_um=FINGER_W_UM, l_um=FINGER_L_UM):
    """Offset sigma on Y2 of two equal pairs, each device of fingers x w_um / l_um."""
    if fingers < 1 or w_um <= 0 or l_um <= 0:
        raise CompError(f"{fingers} fingers of {w_um}/{l_um} um is no device")
    return 2 * slope_mv_um / math.sqrt(fingers * w_um * l_um)


def input_fingers(slope_mv_um, target_mv=OFFSET_TARGET_MV):
    """Fewest fingers a side, in whole ABBA units, that meet the offset target."""
    for fingers in range(FINGER_STEP, FINGER_LIMIT + 1, FINGER_STEP):
        if offset_sigma_mv(slope_mv_um, fingers) <= target_mv:
            return fingers
    raise CompError(f"no pair of up to {FINGER_LIMIT} fingers meets {target_mv} mV")


# ==============================================================================
# regeneration
# ==============================================================================

@dataclass(frozen=True)
class Regeneration:
    gm_us:        float
    node_ff:      float
    tau_ns:       float
    start_mv:     float
    decision_ns:  float


def regeneration(table, vdd, corner="ss_hot"):
    """Time constant of the cross-coupled pair and the decision time at 1 mV."""
    latch_w = ROLES["latch_n"][1]
    latch_p_w = ROLES["latch_p"][1]
    buffer_w = ROLES["buffer_n"][1] + ROLES["buffer_p"][1]
    n = table.curve("nfet_01v8", LATCH_LENGTH_UM, corner).at_vgs(vdd / 2)
    p = table.curve("pfet_01v8", LATCH_LENGTH_UM, corner).at_vgs(vdd / 2)
    gm_us = n.gm_id * n.id_ua_um * latch_w + p.gm_id * p.id_ua_um * latch_p_w
    node_ff = n.cgg_ff_um * (latch_w + buffer_w / 2) + p.cgg_ff_um * (latch_p_w + buffer_w / 2) + JUNCTION_FF
    tau_ns = node_ff / gm_us

    # the input pairs integrate until the drains fall by a latch threshold
    pair = table.curve("nfet_01v8_lvt", FINGER_L_UM, corner).at_vgs(vdd / 2)
    start_mv = 1000 * OVERDRIVE_V * pair.gm_id * n.vth
    decision_ns = tau_ns * (DELAYS + math.log(vdd / 2 / (start_mv / 1000)))
    return Regeneration(gm_us, node_ff, tau_ns, start_mv, decision_ns)


# ==============================================================================
# input hold
# ==============================================================================

def gate_ff(table, fingers, corner, vdd):
    point = table.curve("nfet_01v8_lvt", FINGER_L_UM, corner).at_vgs(vdd / 2)
    return point.cgg_ff_um * fingers * FINGER_W_UM, vdd / 2 - point.vth


def gate_shift_v(table, hold_ff, neutral_ff, fingers, corner, vdd):
    """Move of a held gate as the tail falls from its precharge level and CLKD rises."""
    gate, swing = gate_ff(table, fingers, corner, vdd)
    return (neutral_ff * vdd - gate * swing) / (gate + hold_ff + neutral_ff)


def o2_load_ff(table, hold_ff, neutral_ff, fingers, corner="tt", vdd=1.8):
    """Capacitance that the tracking comparators put on one o2 node."""
    gate, _ = gate_ff(table, fingers, corner, vdd)
    return COMPARATORS * (gate + hold_ff + neutral_ff)


def check_hold(table, hold_ff, neutral_ff, fingers, vdd):
    shift = gate_shift_v(table, hold_ff, neutral_ff, fingers, "ss_hot", vdd)
    if shift < 0:
        raise CompError(f"the held gates fall {-shift:.3f} V at ss_hot")
    load = o2_load_ff(table, hold_ff, neutral_ff, fingers)
    if load > O2_LOAD_LIMIT_FF:
        raise CompError(f"the bank puts {load:.0f} fF on each o2 node, over {O2_LOAD_LIMIT_FF:g} fF")
    return shift, load


# ==============================================================================
# sizes file
# ==============================================================================

def sizes(fingers, hold):
    """Device, finger width and length, and finger count of every role; the hold role counts MIM units."""
    table = {}
    for role, (device, w_um, l_um, count) in ROLES.items():
        if role == "hold":
            table[role] = (device, CAP_UM, CAP_UM, hold)
        else:
            table[role] = (device, w_um, l_um, fingers if count is None else count)
    return table


def number(value):
    return f"{value:.2f}".rstrip("0").rstrip(".") if value != int(value) else f"{value:.1f}"


def sizes_text(fingers, hold):
    lines = [
        "# " + "=" * 78,
        "# comp.toml    device sizes of the comparator avel_comp",
        "# " + "=" * 78,
        f"# Generated by {COMMAND} (avel/sizing/comp.py). Do not edit.",
    ]
    for role, (device, w_um, l_um, count) in sizes(fingers, hold).items():
        lines += [
            "",
            f"[{role}]",
            f'device  = "{device}"',
            f"w_um    = {number(w_um)}",
            f"l_um    = {number(l_um)}",
            f"fingers = {count}",
        ]
    return "\n".join(lines) + "\n"


# ==============================================================================
# command
# ==============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="hand sizing of avel_comp")
    parser.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT", "/opt/pdk"))
    parser.add_argument("--out", default=str(SIZES), help="sizes file to write")
    args = parser.parse_args(argv)

    def show(name, value):
        print(f"{name} = {value:.6g}")

    try:
        slope = vth_slope_mv_um(args.pdk_root)
        fingers = input_fingers(slope)
        table = gmid.read_table()
        vdd = gmid.corner_of("ss_hot")["vdd"]
        regen = regeneration(table, vdd)
        params = kit.mim_parameters(args.pdk_root)
        square_ff = kit.mim_unit_ff(CAP_UM, params)
        neutral_ff = NEUTRAL_UNITS * square_ff
        shift, load = check_hold(table, HOLD_UNITS * square_ff, neutral_ff, fingers, vdd)
    except (sizing.SizingError, KitError, KeyError) as error:
        print(f"{COMMAND}: {error}", file=sys.stderr)
        return 1

    show("vth_slope_mv_um", slope)
    show("input_fingers", fingers)
    show("offset_sigma_mv", offset_sigma_mv(slope, fingers))
    show("latch_gm_us", regen.gm_us)
    show("latch_node_ff", regen.node_ff)
    show("tau_ns", regen.tau_ns)
    show("start_mv", regen.start_mv)
    show("decision_ns", regen.decision_ns)
    show("neutral_ff", neutral_ff)
    show("gate_shift_v", shift)
    show("o2_load_ff", load)
    Path(args.out).write_text(sizes_text(fingers, HOLD_UNITS))
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
