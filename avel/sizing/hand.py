# ==============================================================================
# hand.py    hand sizing of OTA1 from the gm/ID table
# ==============================================================================

import argparse
import math
import os
import sys
from dataclasses import dataclass, fields
from pathlib import Path

from avel import kit, sizing
from avel.blocks import ota
from avel.checks.mirror_check import CheckError, assemble, deck_body, read_figures, simulate
from avel.model import loop
from avel.sizing import gmid
from avel.sizing import SizingError
from avel.tech import KitError

ROOT   = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "modulator.limits.toml"
BENCH  = ROOT / "benches" / "ota1_ac.sp"

LVT, NMOS, PMOS = "nfet_01v8_lvt", "nfet_01v8", "pfet_01v8"
HOT, COLD       = "ss_hot", "ss_cold"

# ---- design rules ------------------------------------------------------------

SLEW_MARGIN     = 1.5            # tail over the slew need, 40 uA at 340 fF
FOLD_RATIO      = 1.2            # PMOS sources over the tail
PAIR_CIN_FF     = 30.0           # pair's share of the 40 fF input capacitance
FOLD_POLE_RATIO = 2.0            # cascode pole over the closed-loop bandwidth, 63 degrees
MOST_FINGERS    = 24

# The sources and sinks sit this far above the kit's vdsat, because they leave
# saturation gradually. A first pass with 50 mV put them within 10 mV of it in
# ota1_ac at ss_hot, where the PMOS source had seven times the gds it has 0.12 V
# above, and the gain fell to 54 dB.
BIAS_MARGIN_V   = 0.12

# The cascodes' sources sit about 0.3 V off their body, which the table's
# curves do not, and this raised their VGS by about 60 mV at ss_hot in the
# operating point of ota1_ac.
BODY_V          = 0.06

# ---- sizes kept by hand ------------------------------------------------------

L_IN       = 0.5                 # least gate capacitance for the gm
L_N        = 1.0                 # tail and sinks
W_P        = 3.0                 # PMOS unit of the ibias reference diode
L_P        = 1.0
WIDTH_STEP = 0.01

# Kept from the first cut, since no budget here sets them
W_SW  = 1.0
CS_UM = 2.0
W_RST = 1.0

BIAS_FINGERS = ota.BIAS_FINGERS
UNIT_UA      = ota.REF_UA / ota.REF_FINGERS


class HandError(SizingError):
    pass


# ---- budget ------------------------------------------------------------------

@dataclass(frozen=True)
class Budget:
    vdd:         float
    unit_um:     float
    unit_ff:     float
    cs1_units:   int   = loop.GROUPS["cs1"]
    cf1_units:   int   = loop.GROUPS["cf1"]
    load_units:  int   = loop.GROUPS["cy"] + loop.GROUPS["cyi"]
    cin_ff:      float = 40.0
    cmfb_ff:     float = 70.0    # CMFB capacitors and wiring on each output
    phase_ns:    float = loop.PHASE_S * 1e9
    decision_ns: float = loop.DECISION_NS
    slew_ns:     float = 15.0
    error:       float = 1e-3
    step_fs:     float = 0.71
    y1_peak_fs:  float = 0.37    # with the thresholds at the limit of their row
    current_ua:  float = 120.0   # ceiling of OTA1's supply current

    @property
    def cs1_ff(self):
        return self.cs1_units * self.unit_ff

    @property
    def cf1_ff(self):
        return self.cf1_units * self.unit_ff

    @property
    def beta(self):
        return self.cf1_ff / (self.cf1_ff + self.cs1_ff + self.cin_ff)

    @property
    def load_ff(self):
        return self.load_units * self.unit_ff + self.cmfb_ff + (1 - self.beta) * self.cf1_ff

    @property
    def window_ns(self):
        return self.phase_ns - self.decision_ns - self.slew_ns

    @property
    def tau_ns(self):
        if self.window_ns <= 0 or not 0 < self.error < 1:
            raise HandError("the settling window or error leaves no time constant")
        return self.window_ns / math.log(1 / self.error)

    @property
    def gm_needed_us(self):
        return self.load_ff / (self.beta * self.tau_ns)

    @property
    def swing_v(self):
        """Distance from each rail at which the outputs must still be saturated."""
        return self.vdd / 2 * (1 - self.y1_peak_fs)

    @property
    def output_step_v(self):
        return self.step_fs * self.vdd / 2

    @property
    def slew_ua(self):
        """Current into each output that slews its share of the step in time."""
        return self.load_ff * self.output_step_v / self.slew_ns

    @property
    def tail_needed_ua(self):
        # Each output gets half the tail while the pair is steered
        return 2 * self.slew_ua


def budget(pdk_root, limits=LIMITS, unit_um=None):
    """Budget at ss_hot, with the kit's MIM unit at that corner's capacitor setting."""
    corner = kit.corner_named(limits, HOT)
    size = sizing.unit_size() if unit_um is None else unit_um
    mim = kit.mim_parameters(pdk_root, corner.get("cap"))
    return Budget(vdd=corner["vdd"], unit_um=size, unit_ff=kit.mim_unit_ff(size, mim))


# ---- steps -------------------------------------------------------------------

def even_up(value):
    return 2 * math.ceil(value / 2 - 1e-9)


def tail_fingers(need):
    """Tail fingers in steps of 4 carrying the slew need times the margin."""
    return 4 * math.ceil(need * SLEW_MARGIN / (4 * UNIT_UA) - 1e-9)


def widest_pair(table, side_ua, w_in, l_in, cin_ff=PAIR_CIN_FF):
    """Most fingers a side whose gate capacitance at ss_hot fits the pair's share."""
    curve = table.curve(LVT, l_in, HOT)
    best = None
    for fingers in range(2, MOST_FINGERS + 1, 2):
        point = curve.at_density(side_ua / (fingers * w_in))
        if point.cgg_ff_um * w_in * fingers <= cin_ff:
            best = (fingers, point)
    if best is None:
        raise HandError(f"no pair of L={l_in:g} um keeps its gate within {cin_ff:g} fF")
    return best


def cascode(table, device, current_ua, width, headroom_v, least_mhz, source_vdsat, most_vgs):
    """Cascode and its bias diode: at each length the fewest fingers whose vdsat fits
    and whose diode can be drawn within most_vgs, then the length of highest gm*ro.

    The cascode's own gate capacitance stands for that of its source node, so
    its pole, which must reach least_mhz, is on the high side.
    """
    found = []
    for length in table.lengths(device):
        curve = table.curve(device, length, HOT)
        for fingers in range(2, MOST_FINGERS + 1, 2):
            try:
                point = curve.at_density(current_ua / (fingers * width))
            except gmid.GmidError:
                continue
            if point.vdsat > headroom_v or pole_mhz(point, current_ua, width * fingers) < least_mhz:
                continue
            target = point.vgs + BODY_V + source_vdsat + BIAS_MARGIN_V
            if target > most_vgs:
                continue
            try:
                bias = diode(table, device, BIAS_FINGERS * UNIT_UA, width, target)
            except HandError:
                continue
            found.append((point.gm_ro, -fingers, length, fingers, point, bias))
            break
    if not found:
        raise HandError(f"no {device} cascode of up to {MOST_FINGERS} fingers has a vdsat within "
                        f"{headroom_v * 1e3:.0f} mV, a pole above {least_mhz:.0f} MHz and a bias diode")
    return max(found, key=lambda item: item[:3])[2:]


def pole_mhz(point, current_ua, width):
    return point.gm_id * current_ua / (2 * math.pi * point.cgg_ff_um * width) * 1e3


def diode(table, device, current_ua, width, target_v):
    """Length and width of a one-finger diode at target VGS, width nearest the table's."""
    found = []
    for length in table.lengths(device):
        curve = table.curve(device, length, HOT)
        try:
            density = curve.at_vgs(target_v).id_ua_um
        except gmid.GmidError:
            continue
        drawn = round(math.ceil(current_ua / density / WIDTH_STEP - 1e-9) * WIDTH_STEP, 6)
        if drawn < 0.84:
            continue
        try:
            point = curve.at_density(current_ua / drawn)
        except gmid.GmidError:
            continue
        found.append((abs(math.log(drawn / width)), length, drawn, point))
    if not found:
        raise HandError(f"no {device} diode of {current_ua:g} uA reaches VGS {target_v:.3f} V")
    _, length, drawn, point = min(found, key=lambda item: item[:2])
    return length, drawn, point


# ---- sizing ------------------------------------------------------------------

@dataclass(frozen=True)
class Hand:
    sizes:   ota.Sizes
    figures: dict


def size(table, plan):
    """Starting sizes of OTA1 and the figures they are judged by, all at ss_hot."""
    w_in = gmid.DEVICES[LVT].w_um
    w_n = gmid.DEVICES[NMOS].w_um
    w_p = gmid.DEVICES[PMOS].w_um
    if w_p != W_P:
        raise HandError(f"the table holds the PMOS at W={w_p:g} um, not the unit's {W_P:g} um")
    gm_needed = plan.gm_needed_us

    # currents
    nf_tail = tail_fingers(plan.tail_needed_ua)
    nf_top = even_up(FOLD_RATIO * nf_tail)
    tail_ua = nf_tail * UNIT_UA
    top_ua = nf_top * UNIT_UA
    side_ua = tail_ua / 2
    cascode_ua = top_ua - side_ua

    # input pair
    nf_in, pair = widest_pair(table, side_ua, w_in, L_IN)
    gm = pair.gm_id * side_ua
    if gm < gm_needed:
        raise HandError(f"the widest pair gives {gm:.0f} uS, and the load needs {gm_needed:.0f} uS")

    # tail at the cold corner
    cold_pair = table.curve(LVT, L_IN, COLD).at_density(side_ua / (nf_in * w_in))
    cold_tail = table.curve(NMOS, L_N, COLD).at_density(UNIT_UA / w_n)
    tail_margin = gmid.SS_COLD["vdd"] / 2 - cold_pair.vgs - cold_tail.vdsat

    # current sources
    sink = table.curve(NMOS, L_N, HOT).at_density(UNIT_UA / w_n)
    source = table.curve(PMOS, L_P, HOT).at_density(UNIT_UA / W_P)

    # cascodes
    closed_mhz = plan.beta * gm / (2 * math.pi * plan.load_ff) * 1e3
    least_mhz = FOLD_POLE_RATIO * closed_mhz
    # The diode of one cascode's gate hangs from a bias source of the other kind
    l_nc, nf_nc, ncas, (l_nbias, w_nbias, nbias) = cascode(
        table, NMOS, cascode_ua, w_n, plan.swing_v - sink.vdsat - BIAS_MARGIN_V, least_mhz,
        sink.vdsat, plan.vdd - source.vdsat)
    l_pc, nf_pc, pcas, (l_pbias, w_pbias, pbias) = cascode(
        table, PMOS, cascode_ua, w_p, plan.swing_v - source.vdsat - BIAS_MARGIN_V, least_mhz,
        source.vdsat, plan.vdd - sink.vdsat)
    sink_vds = nbias.vgs - ncas.vgs - BODY_V
    source_vsd = pbias.vgs - pcas.vgs - BODY_V

    sizes = ota.Sizes(
        w_in=w_in, l_in=L_IN, nf_in=nf_in, w_n=w_n, l_n=L_N, nf_tail=nf_tail,
        w_nc=w_n, l_nc=l_nc, nf_nc=nf_nc, w_p=W_P, l_p=L_P, nf_top=nf_top,
        w_pc=w_p, l_pc=l_pc, nf_pc=nf_pc, w_nbias=w_nbias, l_nbias=l_nbias,
        w_pbias=w_pbias, l_pbias=l_pbias, cc_um=plan.unit_um, cs_um=CS_UM, w_sw=W_SW, w_rst=W_RST)
    try:
        sizes.validate()
    except ota.OtaError as error:
        raise HandError(f"the hand sizes are not drawable: {error}")

    tau = plan.load_ff / (plan.beta * gm)
    low_swing = sink_vds + ncas.vdsat
    high_swing = source_vsd + pcas.vdsat

    margins = {
        "tail_margin_cold_v":  tail_margin,
        "sink_margin_v":       sink_vds - sink.vdsat,
        "source_margin_v":     source_vsd - source.vdsat,
        "low_swing_margin_v":  plan.swing_v - low_swing,
        "high_swing_margin_v": plan.swing_v - high_swing,
        "vbpc_margin_v":       plan.vdd - pbias.vgs - sink.vdsat,
        "vbnc_margin_v":       plan.vdd - nbias.vgs - source.vdsat,
    }
    figures = {
        "unit_ff":            plan.unit_ff,
        "beta":               plan.beta,
        "load_ff":            plan.load_ff,
        "tau_needed_ns":      plan.tau_ns,
        "gm_needed_us":       gm_needed,
        "slew_needed_ua":     plan.slew_ua,
        "tail_needed_ua":     plan.tail_needed_ua,
        "tail_ua":            tail_ua,
        "top_ua":             top_ua,
        "cascode_ua":         cascode_ua,
        "current_ua":         sizes.current_ua,
        "pair_density_ua_um": side_ua / (nf_in * w_in),
        "pair_gm_id":         pair.gm_id,
        "gm_us":              gm,
        "pair_cgg_ff":        pair.cgg_ff_um * w_in * nf_in,
        "pair_vgs_v":         pair.vgs,
        "pair_vgs_cold_v":    cold_pair.vgs,
        "tail_vdsat_cold_v":  cold_tail.vdsat,
        "sink_vdsat_v":       sink.vdsat,
        "source_vdsat_v":     source.vdsat,
        "ncas_vdsat_v":       ncas.vdsat,
        "pcas_vdsat_v":       pcas.vdsat,
        "sink_vds_v":         sink_vds,
        "source_vsd_v":       source_vsd,
        "vbnc_v":             nbias.vgs,
        "vbpc_v":             plan.vdd - pbias.vgs,
        "swing_needed_v":     plan.swing_v,
        "low_swing_v":        low_swing,
        "high_swing_v":       high_swing,
        "rail_margin_v":      loop.RAIL_MARGIN_V - max(low_swing, high_swing),
        "tau_ns":             tau,
        "linear_error_pct":   100 * math.exp(-plan.window_ns / tau),
        "slew_time_ns":       plan.load_ff * plan.output_step_v / side_ua,
        "closed_loop_mhz":    closed_mhz,
        "fold_pole_mhz":      pole_mhz(pcas, cascode_ua, w_p * nf_pc),
        "ncas_pole_mhz":      pole_mhz(ncas, cascode_ua, w_n * nf_nc),
        **margins,
    }

    # budgets
    if tail_ua < plan.tail_needed_ua:
        raise HandError(f"a tail of {tail_ua:g} uA cannot slew the step, {plan.tail_needed_ua:.1f} uA needed")
    if sizes.current_ua > plan.current_ua:
        raise HandError(f"OTA1 would draw {sizes.current_ua:g} uA, over the {plan.current_ua:g} uA ceiling")
    short = [name for name, value in margins.items() if value < 0]
    if short:
        raise HandError(f"headroom short at {', '.join(short)}")
    return Hand(sizes, figures)


# ---- AC check ----------------------------------------------------------------

AC_FIGURES = ("gain_db", "ugf_hz", "cm_error", "idd_ua")


def ac_check(sizes, corner, folder, pdk_root, bench=BENCH):
    """ota1_ac on the schematic of sizes at one corner."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cell = folder / "avel_ota1.spice"
    cell.write_text(ota.cell_text("avel_ota1", sizes, False))
    try:
        body = deck_body(Path(bench).read_text())
    except OSError as error:
        raise HandError(f"cannot read {bench}: {error.strerror or error}")
    text = assemble(body, kit.header(corner, pdk_root), [cell], corner)
    return read_figures(simulate(text, folder), AC_FIGURES)


def sizes_text(sizes):
    rows = [f"{item.name:<7} = {getattr(sizes, item.name)!r}" for item in fields(ota.Sizes)]
    return "[ota1]\n" + "\n".join(rows) + "\n"


# ---- command -----------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m avel.sizing.hand", description="hand sizing of OTA1")
    parser.add_argument("--table", default=str(gmid.TABLE))
    parser.add_argument("--write", help="write the sizes as an [ota1] table to this file")
    parser.add_argument("--ac", nargs="*", default=[], metavar="CORNER", help="run ota1_ac at these corners")
    parser.add_argument("--out", default=str(ROOT / "build" / "hand"), help="run folder of the AC checks")
    args = parser.parse_args(argv)

    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        print("hand: PDK_ROOT is not set")
        return 1
    try:
        hand = size(gmid.read_table(args.table), budget(pdk_root))
        for item in fields(ota.Sizes):
            print(f"{item.name} = {getattr(hand.sizes, item.name)}")
        for name, value in hand.figures.items():
            print(f"{name} = {value:.4g}")
        if args.write:
            Path(args.write).write_text(sizes_text(hand.sizes))
        for name in args.ac:
            figures = ac_check(hand.sizes, kit.corner_named(LIMITS, name), Path(args.out) / name, pdk_root)
            for figure in AC_FIGURES:
                print(f"{name}.{figure} = {figures[figure]:.4g}")
    except (SizingError, CheckError, KitError, ota.OtaError) as error:
        print(f"hand: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
