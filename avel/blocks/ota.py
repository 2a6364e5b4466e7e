# ==============================================================================
# ota.py    folded-cascode OTA schematics with SC CMFB
# ==============================================================================

import argparse
import math
import sys
import tomllib
from dataclasses import dataclass, fields
from pathlib import Path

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
        side = round(size / math.sqrt(2) / GRID_UM) * GRID_UM if self.half else size
        self.lines.append(f"X{name} {top} {bottom} {MODELS['mim']} W={side:.4g} L={side:.4g}")


def netlist(name, sizes, half=False):
    """Subcircuit text of OTA1 at sizes, or of OTA2 with every width halved."""
    s = sizes.validate()
    out = Writer(half)

    out.label("input pair, INP drives OUTM")
    out.fet("MIP", "nfet_lvt", "FM", "INP", "TAIL", "VSS", s.w_in, s.l_in, s.nf_in)
    out.fet("MIM", "nfet_lvt", "FP", "INM", "TAIL", "VSS", s.w_in, s.l_in, s.nf_in)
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
