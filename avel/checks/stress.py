# ==============================================================================
# stress.py    device-voltage check of the bootstrapped switch
# ==============================================================================

"""Device voltages of the bootstrapped switch against the specification's limits.

Every MOS device of the schematic is judged at every point of one transient.
Gate-source, gate-drain and drain-source voltages and the reverse voltage of
every source and drain junction must stay at or below exactly 1.98 V, with no
resolution and no allowance for short excursions.

Two terms have the definitions below.

A junction counts as reverse-biased while its forward voltage is at most
0.1 V. At -40 C that passes about a hundred times the junction's saturation
current and injects nothing into the substrate.

Gate-to-body voltage is judged only at points where the channel has been off
for at least 1 ns. The channel is off while both VGS and VGD (VSG and VDG for
a pmos) are below the threshold that ngspice reports for the device at that
point. The time is counted from the last point with the channel on, so it is
never shorter than the true time since turn-off. While the channel is on,
the field across the oxide is set by the gate-to-channel voltage, which VGS
and VGD already bound, and a gate sweeping through threshold at an edge still
has its channel.
"""

import argparse
import math
import os
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from avel import tech
from avel.checks.mirror_check import CheckError, kit_section, simulate

ROOT      = Path(__file__).resolve().parents[2]
CELL      = "avel_bootstrap"
SCHEMATIC = ROOT / "cells" / f"{CELL}.spice"
DECK      = ROOT / "benches" / "bootstrap_stress.sp"
LIMITS    = ROOT / "signoff" / "primitives.limits.toml"
CORNER    = "ff_cold"
FOLDER    = ROOT / "build" / "stress"
RAW_NAME  = "stress.raw"
SUBSTRATE = "VSS"

# ---- limits ------------------------------------------------------------------
# The well limit is the 5.5 V rating in the names of the kit's diffusion-to-well
# diodes (sky130_fd_pr__diode_pd2nw_05v5, sky130_fd_pr__diode_pw2nd_05v5). The
# well-to-substrate and p-well-to-deep-n-well diodes carry no rating in their
# names, and their breakdown voltages in the kit's models exceed 16 V.

DEVICE_LIMIT = 1.98
WELL_LIMIT   = 5.5
FORWARD      = 0.1
SWEEP_TIME   = 1e-9

MOS_MODELS = {tech.model_name(name): spec["type"] for name, spec in tech.DEVICES.items()}
CAP_MODELS = {"sky130_fd_pr__cap_mim_m3_1"}
DEEP_WELL  = re.compile(r"^\*\s*deep n-well\s+(\S+)\s*:\s*(.*?)\s*$", re.I)

PASS, FAIL, BROKEN = 0, 1, 2


class StressError(Exception):
    """A check that cannot run."""


# ---- schematic ---------------------------------------------------------------

@dataclass
class Mos:
    name: str
    model: str
    kind: str
    drain: str
    gate: str
    source: str
    body: str


@dataclass
class Schematic:
    ports: list
    devices: list
    deep_wells: dict = field(default_factory=dict)

    def nets(self):
        names = set()
        for device in self.devices:
            names.update((device.drain, device.gate, device.source, device.body))
        names.update(self.deep_wells.values())
        return names


def parse_parameters(tokens, line):
    for token in tokens:
        key, equals, value = token.partition("=")
        if not equals or not key:
            raise StressError(f"unparsed netlist line: {line}")
        try:
            number = float(value)
        except ValueError:
            raise StressError(f"unparsed netlist line: {line}")
        if not math.isfinite(number) or number <= 0:
            raise StressError(f"unparsed netlist line: {line}")


def parse_schematic(text, cell=CELL):
    """The MOS devices of one subcircuit, with the deep n-well of every isolated p-well."""
    ports = None
    ended = False
    devices = []
    wells = {}

    for raw in text.splitlines():
        line = raw.strip()
        if not line:
            continue
        if line.startswith("*"):
            match = DEEP_WELL.match(line)
            if match:
                for name in match[2].split():
                    if name.upper() in wells:
                        raise StressError(f"{name} is named in two deep n-well lines")
                    wells[name.upper()] = match[1].upper()
            continue

        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            if ports is not None or len(tokens) < 2 or tokens[1] != cell:
                raise StressError(f"unparsed netlist line: {line}")
            ports = [token.upper() for token in tokens[2:]]
            continue
        if keyword == ".ends":
            if ports is None or ended or tokens[1:] not in ([], [cell]):
                raise StressError(f"unparsed netlist line: {line}")
            ended = True
            continue
        if ports is None or ended or not keyword.startswith("x"):
            raise StressError(f"unparsed netlist line: {line}")

        parameters = [token for token in tokens[1:] if "=" in token]
        positional = [token for token in tokens[1:] if "=" not in token]
        if tokens[1 + len(positional):] != parameters or not positional:
            raise StressError(f"unparsed netlist line: {line}")
        parse_parameters(parameters, line)
        *nets, model = positional
        nets = [net.upper() for net in nets]
        if model in MOS_MODELS and len(nets) == 4:
            devices.append(Mos(tokens[0].upper(), model, MOS_MODELS[model], *nets))
        elif model in CAP_MODELS and len(nets) == 2:
            continue
        else:
            raise StressError(f"unparsed netlist line: {line}")

    if ports is None:
        raise StressError(f"the netlist has no subcircuit {cell}")
    if not ended:
        raise StressError(f"the subcircuit {cell} has no .ends")
    if SUBSTRATE not in ports:
        raise StressError(f"the subcircuit {cell} has no port {SUBSTRATE}")
    if not devices:
        raise StressError(f"the subcircuit {cell} holds no MOS device")

    names = [device.name for device in devices]
    if len(set(names)) != len(names):
        raise StressError("two devices share a name")
    for name in wells:
        if name not in names:
            raise StressError(f"a deep n-well line names {name}, which is not a device")
    for device in devices:
        isolated = device.name in wells
        if device.kind == "p" and (isolated or device.body == SUBSTRATE):
            raise StressError(f"{device.name} is a pmos whose body is not an n-well")
        if device.kind == "n" and isolated == (device.body == SUBSTRATE):
            raise StressError(f"{device.name} has body {device.body}, so it needs exactly one of "
                              f"the substrate or a deep n-well line")
    return Schematic(ports, devices, wells)


# ---- testbench instance ------------------------------------------------------

def instance(deck_text, cell=CELL):
    """Instance name and port-to-net map of the one instance of cell in a deck."""
    found = []
    for line in deck_text.splitlines():
        tokens = [token for token in line.split() if "=" not in token]
        if len(tokens) >= 2 and tokens[0][:1].lower() == "x" and tokens[-1] == cell:
            found.append((tokens[0].lower(), [net.lower() for net in tokens[1:-1]]))
    if len(found) != 1:
        raise StressError(f"the deck holds {len(found)} instances of {cell}, not one")
    return found[0]


def vector_names(schematic, deck_text):
    """The raw-file name of every net the check reads, and of every device's threshold."""
    name, nets = instance(deck_text)
    if len(nets) != len(schematic.ports):
        raise StressError(f"{name} connects {len(nets)} nets to {len(schematic.ports)} ports")
    outside = dict(zip(schematic.ports, nets))

    voltages = {}
    for net in sorted(schematic.nets()):
        if net in outside:
            top = outside[net]
            voltages[net] = None if top in ("0", "gnd") else f"v({top})"
        else:
            voltages[net] = f"v({name}.{net.lower()})"
    thresholds = {device.name: f"v(@m.{name}.{device.name.lower()}.m{device.model}[vth])"
                  for device in schematic.devices}
    return voltages, thresholds


# ---- waveform ----------------------------------------------------------------

def read_raw(path):
    """Time and every vector of an ngspice ASCII raw file of one real analysis."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise StressError(f"cannot read {path}: {error.strerror or error}")
    except UnicodeDecodeError:
        raise StressError(f"{path} is not text")

    header = {}
    index = 0
    while index < len(lines) and lines[index] != "Variables:":
        key, colon, value = lines[index].partition(":")
        if not colon:
            raise StressError(f"{path}: unreadable header line {lines[index]!r}")
        header[key.strip()] = value.strip()
        index += 1
    if header.get("Flags") != "real":
        raise StressError(f"{path}: flags {header.get('Flags')!r}, not real")
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise StressError(f"{path}: no variable or point count")
    if count < 2 or points < 2:
        raise StressError(f"{path}: {count} variables and {points} points are too few")

    names = []
    for offset in range(count):
        line = lines[index + 1 + offset] if index + 1 + offset < len(lines) else ""
        fields = line.split()
        if len(fields) != 3 or fields[0] != str(offset):
            raise StressError(f"{path}: unreadable variable line {line!r}")
        names.append(fields[1].lower())
    if names[0] != "time" or len(set(names)) != count:
        raise StressError(f"{path}: the first variable is not time, or a name repeats")
    index += 1 + count
    if index >= len(lines) or lines[index] != "Values:":
        raise StressError(f"{path}: no Values: line after the variables")

    values = [line for line in lines[index + 1:] if line.strip()]
    if len(values) != count * points:
        raise StressError(f"{path}: {len(values)} values where {count} x {points} were announced")
    columns = [[] for _ in range(count)]
    for point in range(points):
        first = values[point * count].split()
        if len(first) != 2 or first[0] != str(point):
            raise StressError(f"{path}: point {point} does not start with its index")
        row = [first[1]] + [values[point * count + offset].strip() for offset in range(1, count)]
        for column, text in zip(columns, row):
            try:
                number = float(text)
            except ValueError:
                raise StressError(f"{path}: point {point} holds {text!r}, not a number")
            if not math.isfinite(number):
                raise StressError(f"{path}: point {point} holds {text}")
            column.append(number)

    time = columns[0]
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise StressError(f"{path}: time does not rise")
    return time, dict(zip(names[1:], columns[1:]))


# ---- checks ------------------------------------------------------------------

@dataclass
class Result:
    check: str
    limit: float
    value: float = -math.inf
    where: str = ""
    time: float = 0.0
    broken: list = field(default_factory=list)

    @property
    def held(self):
        return not self.broken

    def judge(self, value, where, time):
        if value > self.value:
            self.value, self.where, self.time = value, where, time
        if value > self.limit:
            self.broken.append((value, where, time))


CHECKS = (
    ("gate-source",       DEVICE_LIMIT),
    ("gate-drain",        DEVICE_LIMIT),
    ("drain-source",      DEVICE_LIMIT),
    ("diffusion reverse", DEVICE_LIMIT),
    ("diffusion forward", FORWARD),
    ("well reverse",      WELL_LIMIT),
    ("well forward",      FORWARD),
    ("gate-body off",     DEVICE_LIMIT),
)


def wells(schematic):
    """Every well junction as (name, n side, p side)."""
    junctions = {}
    for device in schematic.devices:
        if device.kind == "p":
            junctions[f"n-well {device.body}"] = (device.body, SUBSTRATE)
    for device in schematic.devices:
        deep = schematic.deep_wells.get(device.name)
        if deep:
            junctions[f"deep n-well {deep}"] = (deep, SUBSTRATE)
            junctions[f"p-well {device.body} in deep n-well {deep}"] = (deep, device.body)
    return junctions


def evaluate(schematic, deck_text, time, vectors):
    """Every check over every device and point of the waveform."""
    voltages, thresholds = vector_names(schematic, deck_text)
    for vector in [name for name in voltages.values() if name] + list(thresholds.values()):
        if vector not in vectors:
            raise StressError(f"the waveform has no {vector}")
    zero = [0.0] * len(time)
    wave = {net: vectors[name] if name else zero for net, name in voltages.items()}

    results = {name: Result(name, limit) for name, limit in CHECKS}
    junctions = wells(schematic)
    off = {device.name: [] for device in schematic.devices}
    body_stress = {device.name: [] for device in schematic.devices}

    for point, moment in enumerate(time):
        volt = {net: column[point] for net, column in wave.items()}
        for device in schematic.devices:
            drain, gate = volt[device.drain], volt[device.gate]
            source, body = volt[device.source], volt[device.body]
            results["gate-source"].judge(abs(gate - source), device.name, moment)
            results["gate-drain"].judge(abs(gate - drain), device.name, moment)
            results["drain-source"].judge(abs(drain - source), device.name, moment)

            sign = 1 if device.kind == "n" else -1
            for terminal, level in (("drain", drain), ("source", source)):
                where = f"{device.name} {terminal}"
                reverse = sign * (level - body)
                results["diffusion reverse"].judge(reverse, where, moment)
                results["diffusion forward"].judge(-reverse, where, moment)

            # off: the gate below threshold from the lower diffusion (nmos) or
            # above it from the higher one (pmos), vth as ngspice reports it
            threshold = vectors[thresholds[device.name]][point]
            if device.kind == "n":
                overdrive = gate - min(drain, source)
            else:
                overdrive = max(drain, source) - gate
            off[device.name].append(overdrive < threshold)
            body_stress[device.name].append(abs(gate - body))

        for name, (n_side, p_side) in junctions.items():
            reverse = volt[n_side] - volt[p_side]
            results["well reverse"].judge(reverse, name, moment)
            results["well forward"].judge(-reverse, name, moment)

    for device in schematic.devices:
        for point in settled_off(time, off[device.name]):
            results["gate-body off"].judge(body_stress[device.name][point], device.name, time[point])
    return [results[name] for name, _ in CHECKS]


def settled_off(time, off):
    """Points at which the channel has been off for at least SWEEP_TIME."""
    points = []
    begin = -math.inf
    for point, moment in enumerate(time):
        if not off[point]:
            begin = moment
        elif moment - begin >= SWEEP_TIME:
            points.append(point)
    return points


def report(results):
    lines = []
    for result in results:
        if result.value == -math.inf:
            lines.append(f"{result.check:<18} no point to judge{'':<51}pass")
            continue
        verdict = "pass" if result.held else "FAIL"
        lines.append(f"{result.check:<18} {result.value:8.4f} V  limit {result.limit:5.2f} V  "
                     f"{result.where:<26} at {result.time * 1e9:9.3f} ns  {verdict}")
        if result.broken:
            points = len({time for _, _, time in result.broken})
            devices = sorted({where for _, where, _ in result.broken})
            lines.append(f"{'':<18} broken at {points} time points on {', '.join(devices)}")
    return lines


# ---- transient ---------------------------------------------------------------

def corner(name=CORNER, limits=LIMITS):
    try:
        table = tomllib.loads(Path(limits).read_text())
    except (OSError, ValueError) as error:
        raise StressError(f"cannot read the corners of {limits}: {error}")
    for entry in table.get("corner", []):
        if entry.get("name") == name:
            return entry
    raise StressError(f"{limits} has no corner {name}")


def compose(deck_text, schematic_path, voltages, thresholds, pdk_root, conditions):
    """Run deck: kit models, corner, the schematic under test and the unit gate, testbench, saves."""
    lines = deck_text.splitlines()[1:]
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines or lines[-1].strip().lower() != ".end":
        raise StressError("the deck does not end in .end")
    for line in lines:
        if re.match(r"\s*\.(include|lib|subckt)\b", line, re.I):
            raise StressError(f"the deck brings its own models or cells: {line.strip()}")

    saves = sorted({name for name in voltages.values() if name} | set(thresholds.values()))
    saves = [name[2:-1] if name.startswith("v(@") else name for name in saves]

    # The kit's process sections hold nominal capacitors. The corner's low
    # capacitors would lower the boost and with it every stress.
    try:
        models = kit_section(pdk_root, conditions["process"])
    except CheckError as error:
        raise StressError(str(error))
    return "\n".join([
        f"* device voltages at {conditions['process']}, {conditions['vdd']} V, {conditions['temp']} C",
        *models,
        f".temp {conditions['temp']}",
        f".param vdd={conditions['vdd']}",
        f".include {Path(schematic_path).resolve()}",
        f".include {ROOT / 'cells' / 'avel_tgate_lvt.spice'}",
        *lines[:-1],
        ".save " + " ".join(saves),
        ".end",
    ]) + "\n"


def run_transient(schematic_path, deck_path, folder, pdk_root, conditions):
    schematic = parse_schematic(read_text(schematic_path))
    deck_text = read_text(deck_path)
    voltages, thresholds = vector_names(schematic, deck_text)
    text = compose(deck_text, schematic_path, voltages, thresholds, pdk_root, conditions)
    raw = Path(folder) / RAW_NAME
    if raw.exists():
        raw.unlink()
    try:
        simulate(text, folder)
    except CheckError as error:
        raise StressError(str(error))
    return raw


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise StressError(f"cannot read {path}: {error.strerror or error}")


# ---- command -----------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m avel.checks.stress",
                                     description="device voltages of the bootstrapped switch")
    parser.add_argument("--schematic", default=str(SCHEMATIC))
    parser.add_argument("--deck", default=str(DECK))
    parser.add_argument("--waveform", help="judge this raw file instead of running the deck")
    parser.add_argument("--folder", default=str(FOLDER), help="run folder of the transient")
    parser.add_argument("--corner", default=CORNER)
    arguments = parser.parse_args(argv)

    try:
        schematic = parse_schematic(read_text(arguments.schematic))
        deck_text = read_text(arguments.deck)
        raw = arguments.waveform
        if raw is None:
            pdk_root = os.environ.get("PDK_ROOT")
            if not pdk_root:
                raise StressError("PDK_ROOT is not set")
            conditions = corner(arguments.corner)
            print(f"transient at {conditions['process']}, {conditions['vdd']} V, {conditions['temp']} C "
                  f"in {arguments.folder}")
            raw = run_transient(arguments.schematic, arguments.deck, arguments.folder, pdk_root, conditions)
        time, vectors = read_raw(raw)
        results = evaluate(schematic, deck_text, time, vectors)
    except StressError as error:
        print(f"stress: cannot judge: {error}")
        return BROKEN

    for line in report(results):
        print(line)
    broken = [result.check for result in results if not result.held]
    if broken:
        print(f"stress: FAIL ({', '.join(broken)})")
        return FAIL
    print("stress: every device within its limits")
    return PASS


if __name__ == "__main__":
    sys.exit(main())
