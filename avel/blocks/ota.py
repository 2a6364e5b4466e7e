# ==============================================================================
# ota.py    folded-cascode OTA schematics with SC CMFB
# ==============================================================================

import argparse
import itertools
import math
import sys
import tomllib
from dataclasses import dataclass, fields, replace
from pathlib import Path

from avel import tech
from avel.blocks import compose
from avel.draw import Drawing
from avel.primitives.capunits import capunits, smallest_pitch, smallest_tracked
from avel.primitives.fet import fet
from avel.primitives.mirror import interdigitate
from avel.primitives.pair import pair
from avel.primitives.tgate import tgate

ROOT   = Path(__file__).resolve().parents[2]
SIZES  = ROOT / "sizing" / "ota.toml"
CELLS  = ROOT / "cells"
PORTS  = ("INP", "INM", "OUTP", "OUTM", "VCM", "VBP", "RST", "RSTB", "PH1", "PH1B", "PH2", "PH2B", "VDD", "VSS")

# Reference diode of avel_dsm on the ibias pin: pfet_01v8 at the sizes of the
# PMOS sources, so every PMOS finger on VBP mirrors REF_UA / REF_FINGERS.
REF_UA      = 10.0
REF_FINGERS = 4

# Bias branches of OTA1 take two PMOS fingers each
BIAS_FINGERS = 2

GRID_UM      = 0.005
MIM_LEAST_UM = 1.0

# Drain and source extension of a finger for the schematic's junction areas
EXTENSION_UM = 0.29

MODELS = {
    "nfet":    "sky130_fd_pr__nfet_01v8",
    "nfet_lvt": "sky130_fd_pr__nfet_01v8_lvt",
    "pfet":    "sky130_fd_pr__pfet_01v8",
    "pfet_lvt": "sky130_fd_pr__pfet_01v8_lvt",
    "mim":     "sky130_fd_pr__cap_mim_m3_1",
}


class OtaError(ValueError):
    pass


# ---- sizes -------------------------------------------------------------------

@dataclass(frozen=True)
class Sizes:
    """Finger widths and lengths in um, finger counts of OTA1."""

    w_in:     float
    l_in:     float
    nf_in:    int
    w_n:      float
    l_n:      float
    nf_tail:  int
    w_nc:     float
    l_nc:     float
    nf_nc:    int
    w_p:      float
    l_p:      float
    nf_top:   int
    w_pc:     float
    l_pc:     float
    nf_pc:    int
    w_nbias:  float
    l_nbias:  float
    w_pbias:  float
    l_pbias:  float
    cc_um:    float
    cs_um:    float
    w_sw:     float
    w_rst:    float

    @property
    def nf_sink(self):
        return self.nf_top - self.nf_tail // 2

    @property
    def unit_ua(self):
        return REF_UA / REF_FINGERS

    @property
    def tail_ua(self):
        return self.unit_ua * self.nf_tail

    @property
    def top_ua(self):
        return self.unit_ua * self.nf_top

    @property
    def bias_ua(self):
        return 3 * self.unit_ua * BIAS_FINGERS

    @property
    def current_ua(self):
        """Supply current of the cell, the reference diode left out."""
        return 2 * self.top_ua + self.bias_ua

    def validate(self):
        for item in fields(self):
            value = getattr(self, item.name)
            if item.type is int or item.type == "int":
                if isinstance(value, bool) or not isinstance(value, int) or value < 1:
                    raise OtaError(f"{item.name} must be a whole number of at least 1, not {value!r}")
            elif isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                    or value <= 0:
                raise OtaError(f"{item.name} must be a positive number, not {value!r}")
        for name in ("nf_in", "nf_tail", "nf_nc", "nf_top", "nf_pc"):
            if getattr(self, name) % 2:
                raise OtaError(f"{name} must be even, so that OTA2 can take half")
        if self.nf_tail % 4:
            raise OtaError("nf_tail must be a multiple of 4, so that OTA2's sinks stay whole")
        if self.nf_sink < 2:
            raise OtaError(f"the PMOS sources of {self.top_ua:g} uA leave no sink current beside half the tail")
        for name in ("cc_um", "cs_um"):
            if getattr(self, name) < MIM_LEAST_UM * math.sqrt(2):
                raise OtaError(f"{name} must be at least {MIM_LEAST_UM * math.sqrt(2):.3f} um, so that OTA2's "
                               f"half stays at {MIM_LEAST_UM:g} um")
        for name in ("w_in", "w_n", "w_nc", "w_p", "w_pc", "w_nbias", "w_pbias", "w_sw", "w_rst"):
            if getattr(self, name) < 0.84:
                raise OtaError(f"{name} must be at least 0.84 um, so that OTA2's half stays at 0.42 um")
        if min(self.l_in, self.l_n, self.l_nc, self.l_p, self.l_pc, self.l_nbias, self.l_pbias) < 0.15:
            raise OtaError("a length is below 0.15 um")
        return self


def read_sizes(path=SIZES):
    try:
        table = tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise OtaError(f"cannot read {path}: {error.strerror or error}")
    except (UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise OtaError(f"{path} is not TOML: {error}")
    return sizes_from(table.get("ota1"), str(path))


def sizes_from(table, where="sizes"):
    if not isinstance(table, dict):
        raise OtaError(f"{where} has no [ota1] table")
    names = {item.name for item in fields(Sizes)}
    missing = sorted(names - set(table))
    unknown = sorted(set(table) - names)
    if missing:
        raise OtaError(f"{where} has no {', '.join(missing)}")
    if unknown:
        raise OtaError(f"{where} has unknown sizes {', '.join(unknown)}")
    return Sizes(**{name: table[name] for name in names}).validate()


# ---- netlist -----------------------------------------------------------------

class Writer:
    def __init__(self, half):
        self.half = half
        self.lines = []

    def label(self, text):
        self.lines.append(f"* {text}")

    def count(self, nf):
        return nf // 2 if self.half else nf

    def width(self, w, nf):
        """Finger width: OTA2 halves the count where it can, else the width."""
        return w / 2 if self.half and nf == 1 else w

    def fet(self, name, kind, d, g, s, b, w, l, nf, halve=True):
        count = self.count(nf) if halve and nf > 1 else nf
        width = self.width(w, nf) if halve else w
        for index in range(count):
            area = width * EXTENSION_UM
            perimeter = 2 * (width + EXTENSION_UM)
            first, second = (d, s) if index % 2 == 0 else (s, d)
            self.lines.append(
                f"X{name}{index + 1} {first} {g} {second} {b} {MODELS[kind]} W={width:g} L={l:g} "
                f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}")

    def tgate(self, name, a, z, en, enb, w, l_n=0.15, l_p=0.35):
        width = w / 2 if self.half else w
        self.lines.append(f"X{name}N {a} {en} {z} VSS {MODELS['nfet_lvt']} W={width:g} L={l_n:g}")
        self.lines.append(f"X{name}P {a} {enb} {z} VDD {MODELS['pfet_lvt']} W={width:g} L={l_p:g}")

    def mim(self, name, top, bottom, size):
        side = mim_side(size, self.half)
        self.lines.append(f"X{name} {top} {bottom} {MODELS['mim']} W={side:.4g} L={side:.4g}")


def mim_side(size, half):
    """Side of a CMFB capacitor. OTA2 halves the area, down to the least unit capunits draws.

    A side keeps to twice the grid, so that the unit's centre lies on it.
    """
    step = 2 * GRID_UM
    if abs(round(size / step) * step - size) > 1e-9:
        raise OtaError(f"capacitor side {size} um is off the {step:g} um grid")
    if not half:
        return size
    return round(max(round(size / math.sqrt(2) / step) * step, smallest_tracked(1)), 3)


def pair_fold(w, nf):
    """Finger width and count of one side of the input pair, folded for the pair primitive.

    The pair places units of two fingers ABBA over BAAB, so each side takes a
    multiple of four fingers at the same total width.
    """
    fingers = 4 * math.ceil(nf / 4)
    width = w * nf / fingers
    if abs(round(width / GRID_UM) * GRID_UM - width) > 1e-9:
        raise OtaError(f"the pair's {w * nf:g} um a side does not fold into {fingers} fingers on the "
                       f"{GRID_UM} um grid")
    return round(width, 3), fingers


def netlist(name, sizes, half=False):
    """Subcircuit text of OTA1 at sizes, or of OTA2 with every width halved."""
    s = sizes.validate()
    out = Writer(half)

    out.label("input pair, INP drives OUTM")
    w_in, nf_in = pair_fold(s.w_in, out.count(s.nf_in))
    out.fet("MIP", "nfet_lvt", "FM", "INP", "TAIL", "VSS", w_in, s.l_in, nf_in, halve=False)
    out.fet("MIM", "nfet_lvt", "FP", "INM", "TAIL", "VSS", w_in, s.l_in, nf_in, halve=False)
    out.fet("MT", "nfet", "TAIL", "VBN", "VSS", "VSS", s.w_n, s.l_n, s.nf_tail)

    out.label("PMOS sources and cascodes")
    out.fet("MSP", "pfet", "FP", "VBP", "VDD", "VDD", s.w_p, s.l_p, s.nf_top)
    out.fet("MSM", "pfet", "FM", "VBP", "VDD", "VDD", s.w_p, s.l_p, s.nf_top)
    out.fet("MCP", "pfet", "OUTP", "VBPC", "FP", "VDD", s.w_pc, s.l_pc, s.nf_pc)
    out.fet("MCM", "pfet", "OUTM", "VBPC", "FM", "VDD", s.w_pc, s.l_pc, s.nf_pc)

    out.label("NMOS cascodes and CMFB sinks")
    out.fet("MNP", "nfet", "OUTP", "VBNC", "NP", "VSS", s.w_nc, s.l_nc, s.nf_nc)
    out.fet("MNM", "nfet", "OUTM", "VBNC", "NM", "VSS", s.w_nc, s.l_nc, s.nf_nc)
    out.fet("MKP", "nfet", "NP", "CMC", "VSS", "VSS", s.w_n, s.l_n, s.nf_sink)
    out.fet("MKM", "nfet", "NM", "CMC", "VSS", "VSS", s.w_n, s.l_n, s.nf_sink)

    out.label("bias from VBP")
    out.fet("MRN", "pfet", "VBN", "VBP", "VDD", "VDD", s.w_p, s.l_p, BIAS_FINGERS)
    out.fet("MDN", "nfet", "VBN", "VBN", "VSS", "VSS", s.w_n, s.l_n, BIAS_FINGERS)
    out.fet("MRC", "pfet", "VBNC", "VBP", "VDD", "VDD", s.w_p, s.l_p, BIAS_FINGERS)
    out.fet("MDC", "nfet", "VBNC", "VBNC", "VSS", "VSS", s.w_nbias, s.l_nbias, 1)
    out.fet("MSC", "nfet", "VBPC", "VBN", "VSS", "VSS", s.w_n, s.l_n, BIAS_FINGERS)
    out.fet("MDP", "pfet", "VBPC", "VBPC", "VDD", "VDD", s.w_pbias, s.l_pbias, 1)

    out.label("CMFB, CC across the outputs, CS refreshed in PH2 and joined in PH1")
    # CS is reset every period, so it loads each output like a resistor of a
    # period over CS. It is kept small, because that load lowers the gain.
    out.mim("CCP", "OUTP", "CMC", s.cc_um)
    out.mim("CCM", "OUTM", "CMC", s.cc_um)
    out.mim("CSP", "SOP", "SCP", s.cs_um)
    out.mim("CSM", "SOM", "SCM", s.cs_um)
    out.tgate("SW1", "OUTP", "SOP", "PH1", "PH1B", s.w_sw)
    out.tgate("SW2", "OUTM", "SOM", "PH1", "PH1B", s.w_sw)
    out.tgate("SW3", "CMC", "SCP", "PH1", "PH1B", s.w_sw)
    out.tgate("SW4", "CMC", "SCM", "PH1", "PH1B", s.w_sw)
    out.tgate("SW5", "VCM", "SOP", "PH2", "PH2B", s.w_sw)
    out.tgate("SW6", "VCM", "SOM", "PH2", "PH2B", s.w_sw)
    out.tgate("SW7", "VBN", "SCP", "PH2", "PH2B", s.w_sw)
    out.tgate("SW8", "VBN", "SCM", "PH2", "PH2B", s.w_sw)

    out.label("reset, each input to the opposite output")
    out.tgate("RS1", "INP", "OUTM", "RST", "RSTB", s.w_rst)
    out.tgate("RS2", "INM", "OUTP", "RST", "RSTB", s.w_rst)

    body = "\n".join(out.lines)
    return f".subckt {name} {' '.join(PORTS)}\n{body}\n.ends {name}\n"


def cell_text(name, sizes, half):
    title = "OTA2, OTA1 at half of every width" if half else "folded-cascode OTA, LVT pair, SC CMFB"
    rule = "* " + "=" * 78
    return "\n".join([
        rule,
        f"* {name}.spice    {title}",
        rule,
        "* Generated by python -m avel.blocks.ota from sizing/ota.toml. Do not edit.",
        "",
        netlist(name, sizes, half),
    ])


# ---- layout ------------------------------------------------------------------

DEVICE_NAMES = {"nfet": "nfet_01v8", "nfet_lvt": "nfet_01v8_lvt", "pfet": "pfet_01v8", "pfet_lvt": "pfet_01v8_lvt"}

PAIR_ROOM   = 3.4                 # inside the ring beside the pair, for its risers
CELL_GAP    = 0.6                 # lane band to the next cell
HALF_GAP    = 1.4                 # between mirrored halves, past the n-well and MIM plate spacings
PLATE_CLEARANCE = 1.6             # MIM cell edge to met3 outside it, past the plate's spacing
CHANNEL_GAP = 1.0                 # risers to the channel

# The layout is mirrored about a vertical axis. The nets of the left half
# run in the left channel, those of the right half in the right one, and the
# shared nets in both. Trunks are listed from the axis outwards, with the
# clocks outermost so that no clock lane runs beside a summing node.
HALVES = {"INP": "INM", "FM": "FP", "NM": "NP", "OUTM": "OUTP", "SOM": "SOP", "SCM": "SCP"}
TRUNK_ORDER = ["VSS", "VBN", "TAIL", "INP", "FM", "NM", "VBNC", "OUTM", "CMC", "SCM", "SOM", "VCM", "VBPC",
               "VBP", "VDD", "RST", "RSTB", "PH2", "PH2B", "PH1", "PH1B"]


@dataclass
class Device:
    name: str
    kind: str
    d: str
    g: str
    s: str
    b: str
    w: float
    l: float
    nf: int


def parsed(text):
    """Devices, tgates and capacitors of a netlist written by netlist()."""
    fets, caps = {}, []
    for line in text.splitlines():
        if not line.startswith("X"):
            continue
        words = line.split()
        values = dict(word.split("=", 1) for word in words if "=" in word)
        model = next(word for word in words if word.startswith("sky130_fd_pr__"))
        kind = next(key for key, value in MODELS.items() if value == model)
        if kind == "mim":
            caps.append((words[0][1:], words[1], words[2], float(values["W"])))
            continue
        name = words[0][1:]
        d, g, s, b = words[1:5]
        fets[name] = Device(name, kind, d, g, s, b, float(values["W"]), float(values["L"]), 1)
    return fets, caps


def grouped(fets):
    """Fingers of every device, keyed by its name without the finger number."""
    devices = {}
    for name, finger in fets.items():
        stem = name.rstrip("0123456789")
        if stem not in devices:
            devices[stem] = replace(finger, name=stem, nf=0)
            if finger.d == finger.s:
                raise OtaError(f"device {stem} has drain and source on one net")
        device = devices[stem]
        if {finger.d, finger.s} != {device.d, device.s} or finger.g != device.g:
            raise OtaError(f"fingers of {stem} are on different nets")
        device.nf += 1
    return devices


def arrangement(counts):
    """Device of every two-finger unit of a row, each device's units round the row's centre.

    Units that mirror about the centre come in pairs, and the one left over
    by each odd count goes to the middle, in the order that keeps the
    centroids of the larger devices closest to the centre.
    """
    halves = [count // 2 for count in counts]
    present = [index for index, half in enumerate(halves) if half]
    half = []
    if present:
        whole = interdigitate([2 * halves[index] for index in present])
        half = [present[index] for index in whole[:len(whole) // 2]]
    odd = [index for index, count in enumerate(counts) if count % 2]
    best = None
    for middle in itertools.permutations(odd):
        order = half + list(middle) + half[::-1]
        centre = (len(order) - 1) / 2
        error = max((abs(sum(place for place, device in enumerate(order) if device == index) / count - centre)
                     for index, count in enumerate(counts) if count > 1), default=0.0)
        if best is None or error < best[0] - 1e-12:
            best = (error, order)
    return best[1]


def row_cell(name, layout, devices, single=None):
    """One fet row of devices that share kind, size, gate, source and bulk.

    Every device puts its pairs of fingers on shared drains round the row's
    centre, and the device named single puts its odd finger at the right end.
    Returns the fet and its port-to-net map.
    """
    members = list(devices) + ([single] if single and single not in devices else [])
    first = members[0]
    for device in members:
        if (device.kind, device.w, device.l, device.g, device.s, device.b) != \
                (first.kind, first.w, first.l, first.g, first.s, first.b):
            raise OtaError(f"{device.name} cannot share a row with {first.name}")
    units = [device.nf // 2 for device in devices]
    if not all(units) and devices:
        raise OtaError(f"row {name}: a device of one finger can only be the single")
    nets = {"G": first.g, "S": first.s, "B": first.b}
    drains = [f"D{index + 1}" for index in range(len(members))]
    for local, device in zip(drains, members):
        nets[local] = device.d
    order = [drains[index] for index in arrangement(units)] if devices else []
    if single:
        order.append(drains[members.index(single)])
    fingers = 2 * len(order) - (1 if single else 0)
    ports = list(dict.fromkeys(order)) + ["G", "S", "B"]
    cell = fet(name, DEVICE_NAMES[first.kind], first.w, first.l, nf=fingers, dummies=True,
               drawing=Drawing(name, layout), gate_nets=["G"] * fingers, drain_nets=order, ports=ports,
               labels=False)
    return cell, {port: nets[port] for port in ports}


def departure_order(ports):
    """Ports of one side, nearest riser first.

    A met2 port leaves first, because every later one crosses its riser on
    another metal, and the higher of two met2 ports first. met1 ports go
    last, the tallest first, so that a thinner bar never runs past a cut pad
    wider than itself.
    """
    def key(item):
        name, (metal, (x0, y0, x1, y1)) = item
        rank = {"met2": 0, "met3": 1, "met4": 1, "met1": 2}[metal]
        return (rank, -y1 if rank < 2 else -(y1 - y0), name)
    return sorted(ports, key=key)


class Stack:
    """Bands stacked upwards about a vertical axis at x = 0, each with its lanes above it."""

    def __init__(self, block, halves):
        self.block = block
        self.halves = halves
        self.y = 0.0
        self.joined = set()

    def side_of(self, net):
        """The channels a net runs in: its half's, or both for a shared net."""
        if net in self.halves:
            return ["left"]
        if net in self.halves.values():
            return ["right"]
        return ["left", "right"]

    def centred(self, item, nets, claims=None, sources=None, inner=None):
        """A cell across the axis. Each port leaves towards the channels of its net.

        sources lists further (metal, box) places of the source net, such as
        the pair's second link, as {side: place}.
        """
        width = item.drawing.bbox().width()
        placed = self.block.add(item, tech.snap(-width / 2), self.y, nets=nets, claims=claims)
        nets = self.strapped(placed, nets)
        leaving = {"left": [], "right": []}
        for port, net in nets.items():
            place = placed.port(port)
            if len(self.side_of(net)) == 2:
                self.joined.add(net)
            for side in self.side_of(net):
                if sources and port == "S" and side in sources:
                    place = placed.moved(sources[side])
                leaving[side].append((port, net, place))
        cursors = {}
        for side, port in (inner or {}).items():
            _, (px0, _, px1, _) = placed.port(port)
            cursors[side] = px1 + compose.CLEARANCE if side == "right" else px0 - compose.CLEARANCE
        self.leave(placed, leaving, cursors)
        return placed

    def mirrored(self, item, left, right, claims=None, clearance=compose.CLEARANCE):
        """One cell on each side of the axis, the right one the left one's mirror image.

        left and right map the cell's ports to the nets of each half, and every
        port leaves towards its own half's channel.
        """
        return self.beside(item, left, item, right, claims, claims, clearance)

    def beside(self, first_item, left, second_item, right, first_claims=None, second_claims=None,
               clearance=compose.CLEARANCE):
        """A cell on each side of the axis, the right one turned left to right; each leaves to its own side."""
        y = self.y
        if any(not item.drawing.region("capm").is_empty() for item in (first_item, second_item)):
            y = tech.snap(y + PLATE_CLEARANCE)
        width = first_item.drawing.bbox().width()
        first = self.block.add(first_item, tech.snap(-HALF_GAP / 2 - width), y, nets=left, claims=first_claims)
        second = self.block.add(second_item, tech.snap(HALF_GAP / 2), y, flip=True, nets=right,
                                claims=second_claims)
        leaving = {"left": [], "right": []}
        boxes = []
        for placed, nets, side in ((first, left, "left"), (second, right, "right")):
            nets = self.strapped(placed, nets)
            leaving[side] += [(port, net, placed.port(port)) for port, net in nets.items()]
            boxes.append(placed.box)
        x0, x1 = boxes[0][0], boxes[1][2]
        self.leave_boxes(boxes, leaving, {"left": x0 - clearance, "right": x1 + clearance})
        return first, second

    def strapped(self, placed, nets):
        """A source on the bulk's net is strapped to the bulk rail, which leaves alone."""
        nets = dict(nets)
        if "S" in nets and nets.get("S") == nets.get("B"):
            strap(self.block, placed.port("S"), placed.port("B"))
            del nets["S"]
        return nets

    def leave(self, placed, leaving, inner=None):
        self.leave_boxes([placed.box], leaving, inner)

    def leave_boxes(self, boxes, leaving, inner=None):
        """Route every (port, net, place) of each side to its channel, risers outward from the cells."""
        x0 = min(box[0] for box in boxes)
        x1 = max(box[2] for box in boxes)
        top = max(box[3] for box in boxes)
        cursors = {"left": x0 - compose.CLEARANCE, "right": x1 + compose.CLEARANCE}
        cursors.update(inner or {})
        floor = tech.snap(top + compose.LANE_SPACE)
        highest = floor
        for side, ports in leaving.items():
            step = compose.RISER_PITCH if side == "right" else -compose.RISER_PITCH
            x = cursors[side]
            for key, place in departure_order([(f"{port} {net}", place) for port, net, place in ports]):
                net = key.split()[1]
                highest = max(highest, self.block.escape(net, place, tech.snap(x), floor, side))
                x += step
        self.y = tech.snap(highest + compose.LANE / 2 + CELL_GAP)

    def switches(self, gate, left, right, claims=None, plates=None):
        """Transmission gates in two mirrored rows, outwards from the axis.

        Each of left and right lists (A net, Z net, EN net, ENB net). A climbs
        straight up its own link and Z leaves into the gap after its gate. The
        clock tracks of neighbours that share a clock are joined, as are all
        rails, and each group's clocks and the rails leave after its last gate.

        plates is (cell, left nets, right nets) of a capacitor placed at the
        outer end of each row. The nets that only it and the gates share get
        trunks of their own between the gates and the capacitor, so that they
        stay short.
        """
        base = self.y
        floor = None
        rows = []
        width = gate.drawing.bbox().width()
        for side, members in (("left", left), ("right", right)):
            direction = 1 if side == "right" else -1
            starts, x = gate_run(width, members)
            placed = [self.block.add(gate, tech.snap(start if direction > 0 else -start - width), base,
                                     flip=direction < 0, claims=claims) for start in starts]
            plate = None
            if plates:
                cell, nets = plates[0], plates[1 if side == "left" else 2]
                local = [net for net in nets.values() if net in self.halves or net in self.halves.values()]
                trunk = x - compose.CLEARANCE
                for net in local:
                    self.block.local_trunk(side, net, direction * trunk)
                    trunk += compose.RISER_PITCH
                start = trunk + len(nets) * compose.RISER_PITCH + PLATE_CLEARANCE - compose.RISER_PITCH
                plate_width = cell.drawing.bbox().width()
                corner = start if direction > 0 else -start - plate_width
                plate = (self.block.add(cell, tech.snap(corner), tech.snap(base + PLATE_CLEARANCE),
                                        flip=direction < 0, nets=nets), nets)
                placed_boxes = placed + [plate[0]]
            else:
                placed_boxes = placed
            rows.append((side, direction, members, placed, plate))
            top = max(item.box[3] for item in placed_boxes)
            floor = max(floor or top, top)
        floor = tech.snap(floor + compose.LANE_SPACE)

        # Z and the capacitor take the lowest lanes, A the next, and the clocks
        # and rails the highest, one lane apart, so that no clock lane runs
        # beside the switched nodes of the CMFB or a summing node.
        escapes = [[], [], []]
        for side, direction, members, placed, plate in rows:
            for first, second in zip(placed, placed[1:]):
                for port in ("VDD", "VSS"):
                    join(self.block, first.port(port), second.port(port))
            for index in range(1, len(members)):
                if members[index - 1][2:] == members[index][2:]:
                    for port in ("EN", "ENB"):
                        join(self.block, placed[index - 1].port(port), placed[index].port(port))
            for index, (item, (a_net, z_net, en, enb)) in enumerate(zip(placed, members)):
                _, (ax0, _, ax1, _) = item.port("A")
                escapes[1].append((side, a_net, item.port("A"), tech.snap((ax0 + ax1) / 2), None))
                x0, _, x1, _ = item.box
                x = tech.snap(x1 + compose.CLEARANCE if direction > 0 else x0 - compose.CLEARANCE)
                _, (_, zy0, _, zy1) = item.port("Z")
                escapes[0].append((side, z_net, item.port("Z"), x, tech.snap((zy0 + zy1) / 2)))
                x = tech.snap(x + 2 * direction * compose.RISER_PITCH)
                leaving = []
                if index == len(members) - 1 or members[index + 1][2:] != (en, enb):
                    leaving += [("EN", en), ("ENB", enb)]
                if index == len(members) - 1:
                    leaving += [("VSS", "VSS"), ("VDD", "VDD")]
                for port, net in leaving:
                    escapes[2].append((side, net, item.port(port), x, None))
                    x = tech.snap(x + direction * compose.RISER_PITCH)
            if plate:
                item, nets = plate
                x0, _, x1, _ = item.box
                x = x0 - PLATE_CLEARANCE if direction > 0 else x1 + PLATE_CLEARANCE
                for port, place in departure_order([(port, item.port(port)) for port in nets]):
                    escapes[0].append((side, nets[port], place, tech.snap(x), None))
                    x -= direction * compose.RISER_PITCH

        highest = floor
        for group in escapes:
            for side, net, place, x, y in group:
                highest = max(highest, self.block.escape(net, place, x, floor, side, y=y))
            floor = tech.snap(highest + compose.LANE_PITCH)
        self.y = tech.snap(highest + compose.LANE / 2 + CELL_GAP)


def leavers(members, index):
    """Risers in the gap after gate index of a row: Z, a free place, then the clocks and rails that leave there."""
    count = 1
    if index == len(members) - 1 or members[index + 1][2:] != members[index][2:]:
        count += 3
    if index == len(members) - 1:
        count += 2
    return count


def single_bands(singles, halves):
    """Rows of one finger two to a band, none on the far side from a net of its half."""
    def half(nets):
        sides = {"left" for net in nets.values() if net in halves} | \
            {"right" for net in nets.values() if net in halves.values()}
        if len(sides) > 1:
            raise OtaError(f"a row of one finger has nets of both halves: {', '.join(sorted(nets.values()))}")
        return sides.pop() if sides else None
    pending = list(singles)
    bands = []
    while pending:
        left = next((row for row in pending if half(row[1]) == "left"), None) or \
            next((row for row in pending if half(row[1]) is None), None)
        if left:
            pending.remove(left)
        right = next((row for row in pending if half(row[1]) == "right"), None) or \
            next((row for row in pending if half(row[1]) is None), None)
        if right:
            pending.remove(right)
        bands.append([row for row in (left, right) if row])
    return bands


def gate_run(width, members):
    """Distance from the axis to the inner edge of each gate of a row, and to one pitch past its last riser."""
    x = HALF_GAP / 2
    starts = []
    for index in range(len(members)):
        starts.append(x)
        x = x + width + compose.CLEARANCE + leavers(members, index) * compose.RISER_PITCH
    return starts, x


def switch_reach(width, members):
    """Distance from the axis to the last riser of a row of switches, less one clearance."""
    return gate_run(width, members)[1] - compose.RISER_PITCH - compose.CLEARANCE


def riser_room(count):
    return count * compose.RISER_PITCH + compose.CLEARANCE


def strap(block, first, second):
    """met1 across the gap between two bars of one net that lie one above the other."""
    _, (ax0, ay0, ax1, ay1) = first
    _, (bx0, by0, bx1, by1) = second
    x0, x1 = max(ax0, bx0), min(ax1, bx1)
    if x1 - x0 < compose.STRIP["met1"]:
        raise compose.ComposeError("bars to strap do not overlap")
    block.drawing.box("met1", x0, min(ay0, by0), x1, max(ay1, by1))


def join(block, first, second):
    """Bridge two bars of one net and one height, side by side, on their metal."""
    metal, (ax0, ay0, ax1, ay1) = first
    other, (bx0, by0, bx1, by1) = second
    if metal != other or abs(ay0 - by0) > 1e-6 or abs(ay1 - by1) > 1e-6:
        raise compose.ComposeError("bars to join are not level on one metal")
    block.drawing.box(metal, min(ax1, bx1), ay0, max(ax0, bx0), ay1)


def layout(name, sizes, half=False):
    """Layout of OTA1, or of OTA2 with half of every width, from the same netlist as the schematic."""
    fets, caps = parsed(netlist(name, sizes, half))
    devices = grouped(fets)
    block = compose.Block(name)
    lay = block.drawing.layout

    def cell_name(part):
        return f"{name}_{part}"

    def rows(groups):
        built = []
        for part, members in groups:
            chosen = [devices[member] for member in members]
            paired = [device for device in chosen if device.nf > 1]
            odd = [device for device in chosen if device.nf % 2]
            built.append(row_cell(cell_name(part), lay, paired, single=odd[0] if odd else None))
            for device in odd[1:]:
                built.append(row_cell(cell_name(device.name.lower()), lay, [], single=device))
        return built

    # ---- cells ----------------------------------------------------------------
    shared_rows = {part: rows([(part, members)]) for part, members in
                   (("mdc", ["MDC"]), ("sink", ["MKP", "MKM"]), ("vbn", ["MT", "MDN", "MSC"]),
                    ("vbp", ["MSP", "MSM", "MRN", "MRC"]), ("mdp", ["MDP"]))}
    singles = [built for part in shared_rows for built in shared_rows[part] if built[0].nf == 1]
    for part in shared_rows:
        shared_rows[part] = [built for built in shared_rows[part] if built[0].nf > 1]

    cascodes = {}
    swapped = {**HALVES, **{right: left for left, right in HALVES.items()}}
    for part, right, left in (("ncas", "MNP", "MNM"), ("pcas", "MCP", "MCM")):
        (cell, nets), = rows([(part, [right])])
        mirror = {port: swapped.get(net, net) for port, net in nets.items()}
        twin = devices[left]
        model = devices[right]
        if (twin.d, twin.g, twin.s, twin.b, twin.kind, twin.w, twin.l, twin.nf) != \
                (*(swapped.get(net, net) for net in (model.d, model.g, model.s, model.b)),
                 model.kind, model.w, model.l, model.nf):
            raise OtaError(f"{left} is not the mirror image of {right}")
        cascodes[part] = (cell, mirror, nets)

    pair_side = devices["MIP"]
    input_pair = pair(cell_name("pair"), DEVICE_NAMES[pair_side.kind], pair_side.w, pair_side.l,
                      fingers=pair_side.nf, room=PAIR_ROOM, drawing=Drawing(cell_name("pair"), lay), labels=False)
    pair_nets = {"D1": "FM", "G1": "INP", "D2": "FP", "G2": "INM", "S": "TAIL", "B": "VSS"}

    sides = {cap[1]: cap[3] for cap in caps}
    plates = {}
    for part, top in (("cc", "OUTP"), ("cs", "SOP")):
        plates[part] = capunits(cell_name(part), {"T": ["C"]}, rows=1, columns=1, size=sides[top],
                                pitch=smallest_pitch(sides[top]), ring=False, reach=0.0,
                                drawing=Drawing(cell_name(part), lay), labels=False)

    switch_sizes = {(device.kind, device.w, device.l) for device in devices.values()
                    if device.name.startswith(("SW", "RS"))}
    if len(switch_sizes) != 2:
        raise OtaError("every switch must have the sizes of SW1, since one gate cell is drawn for all")
    n_switch, p_switch = devices["SW1N"], devices["SW1P"]
    gate = tgate(cell_name("switch"), DEVICE_NAMES[n_switch.kind], DEVICE_NAMES[p_switch.kind], n_switch.w,
                 n_switch.l, 1, p_switch.w, p_switch.l, 1, drawing=Drawing(cell_name("switch"), lay), labels=False)

    # ---- channels --------------------------------------------------------------
    # SOP and SCP leave nearest the trunks of their own beside CS, SOP the nearer
    switch_rows = [
        ([("INP", "OUTM", "RST", "RSTB")], [("INM", "OUTP", "RST", "RSTB")]),
        ([("CMC", "SCM", "PH1", "PH1B"), ("OUTM", "SOM", "PH1", "PH1B"),
          ("VBN", "SCM", "PH2", "PH2B"), ("VCM", "SOM", "PH2", "PH2B")],
         [("CMC", "SCP", "PH1", "PH1B"), ("OUTP", "SOP", "PH1", "PH1B"),
          ("VBN", "SCP", "PH2", "PH2B"), ("VCM", "SOP", "PH2", "PH2B")]),
    ]
    gate_width = gate.drawing.bbox().width()
    cs_plates = (plates["cs"], {"T": "SOM", "C": "SCM"}, {"T": "SOP", "C": "SCP"})
    cs_reach = (switch_reach(gate_width, switch_rows[1][1]) + 4 * compose.RISER_PITCH + PLATE_CLEARANCE
                + plates["cs"].drawing.bbox().width())
    widest = max([2 * switch_reach(gate_width, right) for _, right in switch_rows] + [2 * cs_reach] +
                 [cell.drawing.bbox().width() for built in shared_rows.values() for cell, _ in built] +
                 [2 * cell.drawing.bbox().width() + HALF_GAP for cell, _ in singles] +
                 [input_pair.drawing.bbox().width()] +
                 [2 * cell.drawing.bbox().width() + HALF_GAP for cell, _, _ in cascodes.values()])
    inner = tech.snap(widest / 2 + riser_room(6) + CHANNEL_GAP)
    for side in ("left", "right"):
        nets = [net if side == "left" else HALVES.get(net, net) for net in TRUNK_ORDER if net not in ("SOM", "SCM")]
        block.channel(side, nets, -inner if side == "left" else inner)

    # ---- bands, bottom up ---------------------------------------------------------
    stack = Stack(block, HALVES)
    for band in single_bands(singles, HALVES):
        if len(band) == 1:
            (cell, nets), = band
            stack.centred(cell, nets, claims={"B": nets["B"]})
        else:
            (first, left), (second, right) = band
            stack.beside(first, left, second, right, {"B": left["B"]}, {"B": right["B"]})
    cell, left, right = cascodes["ncas"]
    stack.mirrored(cell, left, right, claims={"B": "VSS"})
    for part in ("sink", "vbn"):
        for cell, nets in shared_rows[part]:
            stack.centred(cell, nets, claims={"B": nets["B"]})
    stack.centred(input_pair, pair_nets, claims={"B": "VSS"},
                  sources={"left": input_pair.sources[0], "right": input_pair.sources[1]},
                  inner={"left": "D1", "right": "D2"})
    stack.switches(gate, *switch_rows[0])
    stack.switches(gate, *switch_rows[1], plates=cs_plates)
    stack.mirrored(plates["cc"], {"T": "OUTM", "C": "CMC"}, {"T": "OUTP", "C": "CMC"}, clearance=PLATE_CLEARANCE)
    cell, left, right = cascodes["pcas"]
    stack.mirrored(cell, left, right, claims={"B": "VDD"})
    for cell, nets in shared_rows["vbp"]:
        stack.centred(cell, nets, claims={"B": nets["B"]})

    # shared nets that no cell across the axis joins cross over the top
    for net in TRUNK_ORDER:
        if net not in HALVES and net not in stack.joined:
            block.bridge(net, stack.y)

    block.draw_trunks(PORTS)
    return block


def write_cells(sizes, folder=CELLS):
    for name, half in (("avel_ota1", False), ("avel_ota2", True)):
        (Path(folder) / f"{name}.spice").write_text(cell_text(name, sizes, half))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m avel.blocks.ota", description="Write the OTA schematics")
    parser.add_argument("--sizes", default=str(SIZES))
    parser.add_argument("--out", default=str(CELLS))
    args = parser.parse_args(argv)
    try:
        write_cells(read_sizes(args.sizes), args.out)
    except OtaError as error:
        print(f"ota: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
