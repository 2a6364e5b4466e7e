# ==============================================================================
# gmid.py    gm/ID table of the OTA devices
# ==============================================================================

import argparse
import bisect
import math
import os
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

from avel import kit
from avel.checks.mirror_check import CheckError, assemble, simulate
from avel.sizing import SizingError
from avel.tech import KitError

ROOT      = Path(__file__).resolve().parents[2]
LIMITS    = ROOT / "signoff" / "modulator.limits.toml"
TABLE     = ROOT / "sizing" / "gmid.toml"
COMMAND   = "python -m avel.sizing.gmid"
EXTENSION = 0.29                 # drain and source extension, as in the OTA schematic

# Headroom corner of the input pair and its tail. It is no sign-off corner, so
# it is written here rather than read from the limits file.
SS_COLD = {"name": "ss_cold", "process": "ss", "vdd": 1.62, "temp": -40}

# ---- devices and sweep -------------------------------------------------------

@dataclass(frozen=True)
class Device:
    model:     str
    kind:      str               # n or p
    w_um:      float
    lengths:   tuple
    corners:   tuple
    vgs_start: float


# The PMOS threshold is near 1 V, so its sweep starts higher. Length 4 um is
# there for the cascode bias diodes.
DEVICES = {
    "nfet_01v8_lvt": Device("sky130_fd_pr__nfet_01v8_lvt", "n", 2.0, (0.5, 1.0, 2.0),
                            ("tt", "ss_hot", "ss_cold"), 0.20),
    "pfet_01v8":     Device("sky130_fd_pr__pfet_01v8", "p", 3.0, (0.5, 1.0, 2.0, 4.0),
                            ("tt", "ss_hot"), 0.60),
    "nfet_01v8":     Device("sky130_fd_pr__nfet_01v8", "n", 1.0, (0.5, 1.0, 2.0, 4.0),
                            ("tt", "ss_hot", "ss_cold"), 0.30),
}

VGS_STEP   = 0.05
VGS_POINTS = 20

FIELDS         = ("vgs", "id_ua_um", "gm_id", "gm_ro", "vdsat", "vth", "cgg_ff_um")
PARTS          = ("id", "gm", "gds", "vdsat", "vth", "cgg")
MINIMUM_POINTS = 5


class GmidError(SizingError):
    pass


def grid(device):
    return [round(device.vgs_start + index * VGS_STEP, 6) for index in range(VGS_POINTS)]


def last_vgs(device):
    return grid(device)[-1]


def corner_of(name, limits=LIMITS):
    if name == SS_COLD["name"]:
        return dict(SS_COLD)
    return kit.corner_named(limits, name)


# ---- sweep deck --------------------------------------------------------------

def probe(index, device, part):
    return f"@m.xm{index}.m{device.model}[{part}]"


def deck_body(device):
    """Bench of every length of one device, VGS (or VSG) swept at VDS = VDD/2."""
    lines = ["VSUPPLY s 0 {vdd}" if device.kind == "p" else "VSUPPLY s 0 0"]
    if device.kind == "p":
        lines.append(f"VG s g {device.vgs_start}")
    else:
        lines.append(f"VG g s {device.vgs_start}")

    saved, written = ["v(g)"], []
    for index, length in enumerate(device.lengths, 1):
        area = device.w_um * EXTENSION
        perimeter = 2 * (device.w_um + EXTENSION)
        lines.append(f"VD{index} d{index} 0 {{vdd/2}}")
        lines.append(f"XM{index} d{index} g s s {device.model} W={device.w_um:g} L={length:g} "
                     f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}")
        names = [probe(index, device, part) for part in PARTS]
        saved += names
        written += names

    lines += [
        ".save " + " ".join(saved),
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"dc vg {device.vgs_start} {last_vgs(device)} {VGS_STEP}",
        "wrdata sweep.txt " + " ".join(written),
        "echo gmid sweep done",
        ".endc",
    ]
    return lines


def read_sweep(text, device, vds):
    """Curves of every length from the wrdata file of one deck."""
    rows = [line.split() for line in text.splitlines() if line.strip()]
    points = grid(device)
    if len(rows) != len(points) + 1:
        raise GmidError(f"the sweep holds {max(len(rows) - 1, 0)} points, not {len(points)}")
    header, rows = rows[0], rows[1:]
    names = [probe(index, device, part) for index in range(1, len(device.lengths) + 1) for part in PARTS]
    if [name.lower() for name in header[1:]] != names:
        raise GmidError("the sweep does not name the device quantities in the order written")
    if any(len(row) != len(header) for row in rows):
        raise GmidError(f"the sweep has rows of other than {len(header)} columns")
    try:
        values = [[float(item) for item in row] for row in rows]
    except ValueError as error:
        raise GmidError(f"the sweep holds a garbled number: {error}")
    if any(abs(row[0] - vgs) > 1e-9 for row, vgs in zip(values, points)):
        raise GmidError("the sweep does not hold the VGS grid")

    curves = []
    for index, length in enumerate(device.lengths):
        first = 1 + index * len(PARTS)
        column = {part: [row[first + offset] for row in values] for offset, part in enumerate(PARTS)}
        drain = [abs(value) for value in column["id"]]
        curves.append({
            "l_um":      length,
            "vds":       vds,
            "vgs":       points,
            "id_ua_um":  [1e6 * value / device.w_um for value in drain],
            "gm_id":     [gm / current if current > 0 else math.nan for gm, current in zip(column["gm"], drain)],
            "gm_ro":     [gm / gds if gds > 0 else math.nan for gm, gds in zip(column["gm"], column["gds"])],
            "vdsat":     [abs(value) for value in column["vdsat"]],
            "vth":       [abs(value) for value in column["vth"]],
            "cgg_ff_um": [1e15 * value / device.w_um for value in column["cgg"]],
        })
    return curves


def sweep(name, corner, folder, pdk_root):
    """Run the deck of one device at one corner and return its curves."""
    device = DEVICES[name]
    text = assemble(deck_body(device), kit.header(corner, pdk_root), [], corner)
    folder = Path(folder)
    log = simulate(text, folder)
    errors = [line.strip() for line in log.splitlines() if line.strip().lower().startswith("error")]
    if errors:
        raise GmidError(f"ngspice reported an error for {name} at {corner['name']}: {errors[0]}")
    if "gmid sweep done" not in log:
        raise GmidError(f"the sweep of {name} at {corner['name']} did not finish, see {folder / 'run.log'}")
    try:
        data = (folder / "sweep.txt").read_text()
    except OSError as error:
        raise GmidError(f"cannot read the sweep of {name} at {corner['name']}: {error.strerror or error}")
    return read_sweep(data, device, corner["vdd"] / 2)


# ---- table file --------------------------------------------------------------

def number(value):
    return f"{value:.5g}"


def row(values):
    return "[" + ", ".join(number(value) for value in values) + "]"


def table_text(curves, version):
    lines = [
        "# " + "=" * 78,
        "# gmid.toml    gm/ID table of the OTA devices",
        "# " + "=" * 78,
        f"# Generated by {COMMAND} (avel/sizing/gmid.py) with {version}.",
        f"# Do not edit. Run {COMMAND} to write it again.",
        "#",
        "# Source and body on their rail, drain at VDD/2, gate swept. For the PMOS",
        "# vgs is VSG and vdsat and vth are magnitudes. id_ua_um is the drain current",
        "# per um of width, gm_ro is gm/gds and cgg_ff_um the gate capacitance per um.",
        "# Corner ss_cold is ss at 1.62 V and -40 C.",
    ]
    for curve in curves:
        lines += [
            "",
            "[[curve]]",
            f'device    = "{curve["device"]}"',
            f'corner    = "{curve["corner"]}"',
            f"w_um      = {curve['w_um']:g}",
            f"l_um      = {curve['l_um']:g}",
            f"vds       = {curve['vds']:g}",
        ]
        lines += [f"{field:<9} = {row(curve[field])}" for field in FIELDS]
    return "\n".join(lines) + "\n"


def ngspice_version(ngspice="ngspice"):
    try:
        result = subprocess.run([ngspice, "-v"], capture_output=True, text=True)
    except OSError as error:
        raise GmidError(f"cannot run {ngspice}: {error.strerror or error}")
    found = re.search(r"ngspice-\S+", result.stdout)
    if not found:
        raise GmidError(f"{ngspice} -v names no version")
    return found[0]


def build(folder, pdk_root, limits=LIMITS):
    curves = []
    for name, device in DEVICES.items():
        for corner_name in device.corners:
            corner = corner_of(corner_name, limits)
            for curve in sweep(name, corner, Path(folder) / f"{name}_{corner_name}", pdk_root):
                curves.append(dict(curve, device=name, corner=corner_name, w_um=device.w_um))
    return curves


# ---- reader ------------------------------------------------------------------

@dataclass(frozen=True)
class Point:
    vgs:       float
    id_ua_um:  float
    gm_id:     float
    gm_ro:     float
    vdsat:     float
    vth:       float
    cgg_ff_um: float


def segment(xs, x):
    """Index of the lower neighbour of x in the increasing xs, and x's share of the step."""
    if not math.isfinite(x) or x < xs[0] or x > xs[-1]:
        raise GmidError(f"{x:g} lies outside the table, {xs[0]:g} to {xs[-1]:g}")
    upper = min(max(bisect.bisect_right(xs, x), 1), len(xs) - 1)
    lower = upper - 1
    return lower, (x - xs[lower]) / (xs[upper] - xs[lower])


@dataclass(frozen=True)
class Curve:
    device: str
    corner: str
    w_um:   float
    l_um:   float
    vds:    float
    points: tuple                # Points in rising VGS

    def column(self, field):
        return [getattr(point, field) for point in self.points]

    def blend(self, lower, share):
        """Point a share of the way from point lower to the next, the current taken as exponential."""
        low, high = self.points[lower], self.points[lower + 1]
        values = {field: getattr(low, field) + share * (getattr(high, field) - getattr(low, field))
                  for field in FIELDS}
        values["id_ua_um"] = low.id_ua_um * (high.id_ua_um / low.id_ua_um) ** share
        return Point(**values)

    def at_density(self, id_ua_um):
        """Every field at a drain current per um."""
        if isinstance(id_ua_um, bool) or not isinstance(id_ua_um, (int, float)) or not id_ua_um > 0:
            raise GmidError(f"a current density of {id_ua_um!r} uA/um is not positive")
        logs = [math.log(value) for value in self.column("id_ua_um")]
        point = self.blend(*segment(logs, math.log(id_ua_um)))
        return replace(point, id_ua_um=float(id_ua_um))

    def at_vgs(self, vgs):
        point = self.blend(*segment(self.column("vgs"), vgs))
        return replace(point, vgs=float(vgs))


def curve_from(entry, where):
    if not isinstance(entry, dict):
        raise GmidError(f"{where} is not a table")
    heads = {"device": str, "corner": str, "w_um": (int, float), "l_um": (int, float), "vds": (int, float)}
    for field, kind in heads.items():
        value = entry.get(field)
        if value is None:
            raise GmidError(f"{where} has no {field}")
        if isinstance(value, bool) or not isinstance(value, kind):
            raise GmidError(f"{where} has a {field} of the wrong type: {value!r}")
        if kind is not str and not (math.isfinite(value) and value > 0):
            raise GmidError(f"{where} has a {field} of {value!r}")
    where = f"{where} ({entry['device']} L={entry['l_um']:g} at {entry['corner']})"

    columns = {}
    for field in FIELDS:
        values = entry.get(field)
        if not isinstance(values, list):
            raise GmidError(f"{where} has no list {field}")
        for value in values:
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise GmidError(f"{where}: {field} holds {value!r}, not a finite number")
        columns[field] = [float(value) for value in values]
    lengths = {len(values) for values in columns.values()}
    if len(lengths) != 1 or lengths.pop() < MINIMUM_POINTS:
        raise GmidError(f"{where} has lists of unequal length or fewer than {MINIMUM_POINTS} points")

    # Points may come in either order of VGS
    order = sorted(range(len(columns["vgs"])), key=lambda index: columns["vgs"][index])
    points = tuple(Point(**{field: columns[field][index] for field in FIELDS}) for index in order)
    for low, high in zip(points, points[1:]):
        if high.vgs <= low.vgs:
            raise GmidError(f"{where} holds VGS {high.vgs:g} twice")
        if high.id_ua_um <= low.id_ua_um:
            raise GmidError(f"{where}: the current does not rise from VGS {low.vgs:g} to {high.vgs:g}")
    for point in points:
        if min(point.id_ua_um, point.gm_id, point.gm_ro, point.vdsat, point.cgg_ff_um) <= 0:
            raise GmidError(f"{where} holds a value that is not positive at VGS {point.vgs:g}")
    return Curve(entry["device"], entry["corner"], float(entry["w_um"]), float(entry["l_um"]),
                 float(entry["vds"]), points)


class Table:
    def __init__(self, curves, where="table"):
        self.where = where
        self.curves = {}
        for curve in curves:
            key = (curve.device, round(curve.l_um, 6), curve.corner)
            if key in self.curves:
                raise GmidError(f"{where} holds {curve.device} L={curve.l_um:g} at {curve.corner} twice")
            self.curves[key] = curve

    def curve(self, device, l_um, corner):
        found = self.curves.get((device, round(l_um, 6), corner))
        if found is None:
            raise GmidError(f"{self.where} has no {device} L={l_um:g} at {corner}")
        return found

    def lengths(self, device):
        return sorted({key[1] for key in self.curves if key[0] == device})


def read_table(path=TABLE, devices=DEVICES):
    """The committed table, with every device, length and corner of devices present."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise GmidError(f"cannot read {path}: {error.strerror or error}")
    except (UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise GmidError(f"{path} is not TOML: {error}")

    entries = data.get("curve")
    if not isinstance(entries, list) or not entries:
        raise GmidError(f"{path} has no [[curve]] tables")
    table = Table([curve_from(entry, f"curve {index} of {path}") for index, entry in enumerate(entries, 1)],
                  str(path))
    for name, device in devices.items():
        for length in device.lengths:
            for corner in device.corners:
                found = table.curve(name, length, corner)
                if abs(found.w_um - device.w_um) > 1e-9:
                    raise GmidError(f"{path} holds {name} at W={found.w_um:g}, not {device.w_um:g}")
    return table


# ---- command -----------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="write the gm/ID table of the OTA devices")
    parser.add_argument("--out", default=str(ROOT / "build" / "gmid"), help="run folder of the sweeps")
    parser.add_argument("--table", default=str(TABLE))
    args = parser.parse_args(argv)

    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        print("gmid: PDK_ROOT is not set")
        return 1
    # The new table replaces the old one only once it reads back whole
    table_path = Path(args.table)
    fresh = table_path.with_name(table_path.name + ".new")
    try:
        version = ngspice_version()
        fresh.write_text(table_text(build(args.out, pdk_root), version))
        table = read_table(fresh)
        fresh.replace(table_path)
    except (GmidError, CheckError, KitError) as error:
        print(f"gmid: {error}")
        return 1

    print(f"curves = {len(table.curves)}")
    print(f"points = {sum(len(curve.points) for curve in table.curves.values())}")
    print(f"table written to {args.table}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
