# ==============================================================================
# crossings.py    OTA1 gain, settling and tail margin at the crossings
# ==============================================================================

import argparse
import math
import multiprocessing
import os
import re
import resource
import subprocess
import sys
import tomllib
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from avel import kit
from avel.checks.mirror_check import CheckError, read_run, simulate
from avel.tech import KitError
from avel.views.symbol import SymbolError, logical_lines

ROOT    = Path(__file__).resolve().parents[2]
BENCHES = ROOT / "benches"
LIMITS  = ROOT / "signoff" / "modulator.limits.toml"
NETLIST = ROOT / "cells" / "avel_ota1.spice"

CELL    = "avel_ota1"
PORTS   = ("INP", "INM", "OUTP", "OUTM", "VCM", "VBP", "RST", "RSTB", "PH1", "PH1B", "PH2", "PH2B", "VDD", "VSS")
WORKERS = 2

# ---- crossings ---------------------------------------------------------------
# The two transistor crossings keep the passives that the signed-off corner of
# the same process uses, so only temperature and supply move. The two passive
# crossings take the signed-off ss_hot and ff_cold and turn the passives over.

CROSSINGS = (
    {"name": "ss_cold",         "process": "ss", "vdd": 1.62, "temp": -40, "res": "high", "cap": "high"},
    {"name": "ff_hot_low",      "process": "ff", "vdd": 1.62, "temp": 85,  "res": "low",  "cap": "low"},
    {"name": "ss_hot_rc_low",   "process": "ss", "vdd": 1.62, "temp": 85,  "res": "low",  "cap": "low"},
    {"name": "ff_cold_rc_high", "process": "ff", "vdd": 1.98, "temp": -40, "res": "high", "cap": "high"},
)

# Tail margin at the cold crossing, where the input common mode is 0.81 V
TAIL_CROSSING = "ss_cold"
TAIL_INPUT_V  = 0.81
TAIL_MARGIN_V = 0.0

# ---- benches -----------------------------------------------------------------

FIGURES = {
    "ota1_ac":   ("gain_db", "cm_error"),
    "ota1_step": ("error_pct", "large_error_pct", "quarter_error_pct"),
}
ROWS    = (("ota1_gain", "gain_db"), ("ota1_settling", "error_pct"))
DONE    = "runs:"
ABORTED = re.compile(r"simulation\(s\) aborted|interrupted due to error|doanalyses:|"
                     r"timestep too small|singular", re.I)

# The probed vds must match the TAIL node and the inputs the intended common
# mode, or the wrong device or operating point was measured. The vds window
# leaves room for the wiring drop of an extracted netlist.
TAIL_WINDOW_V  = 5e-3
INPUT_WINDOW_V = 1e-3

TAIL_MODEL = "sky130_fd_pr__nfet_01v8"


class CrossingError(Exception):
    pass


@dataclass
class Crossing:
    corner:      str
    gain_db:     float
    cm_error_v:  float
    error_pct:   float
    large_pct:   float
    quarter_pct: float
    cpu_s:       float


@dataclass
class Tail:
    corner:     str
    device:     str
    margin_v:   float
    vds_v:      float
    vdsat_v:    float
    input_cm_v: float
    cpu_s:      float


def crossing_named(name):
    found = [corner for corner in CROSSINGS if corner["name"] == name]
    if not found:
        raise CrossingError(f"there is no crossing {name}")
    return dict(found[0])


# ---- netlist -----------------------------------------------------------------

def subcircuit(text, name=CELL):
    """Ports and element lines of one .subckt of a netlist."""
    found, body, inside = [], [], False
    try:
        lines = logical_lines(text)
    except SymbolError as error:
        raise CrossingError(str(error))
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name:
            found.append([word for word in words[2:] if "=" not in word])
            inside = True
        elif inside and keyword == ".ends":
            inside = False
        elif inside:
            body.append(line)

    if not found:
        raise CrossingError(f"the netlist holds no .subckt {name}")
    if len(found) > 1:
        raise CrossingError(f"the netlist holds .subckt {name} {len(found)} times")
    if inside:
        raise CrossingError(f".subckt {name} has no .ends")
    return found[0], body


def check_ports(ports):
    if [port.upper() for port in ports] != list(PORTS):
        raise CrossingError(f".subckt {CELL} has the ports {' '.join(ports)}, not {' '.join(PORTS)}")


def net_of(node):
    """Net of a node, with the piece that a resistance extraction adds cut off."""
    return node.split("__")[0].upper()


def tail_devices(body):
    """Fingers of the tail NMOS, gate on VBN between TAIL and VSS, each with the sign of its vds.

    An extraction may list either end of a finger first, and ngspice then
    reports vds turned over, so a finger with its source on TAIL gets -1.
    """
    found = []
    for line in body:
        words = [word for word in line.split() if "=" not in word]
        if not words[0].upper().startswith("X") or len(words) != 6 or words[-1].lower() != TAIL_MODEL:
            continue
        drain, gate, source, _ = (net_of(node) for node in words[1:5])
        if gate == "VBN" and (drain, source) == ("TAIL", "VSS"):
            found.append((words[0].lower(), 1))
        elif gate == "VBN" and (drain, source) == ("VSS", "TAIL"):
            found.append((words[0].lower(), -1))
    if not found:
        raise CrossingError(f"no {TAIL_MODEL} in {CELL} has its gate on VBN between TAIL and VSS")
    return found


def read_netlist(path):
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CrossingError(f"cannot read {path}: {getattr(error, 'strerror', None) or error}")
    ports, body = subcircuit(text)
    check_ports(ports)
    return body


# ---- limits ------------------------------------------------------------------

def spec_limit(limits, row):
    """Bound and its sense ("min" or "max") of one [[spec]] row."""
    try:
        table = tomllib.loads(Path(limits).read_text())
    except OSError as error:
        raise CrossingError(f"cannot read {limits}: {error.strerror or error}")
    except (UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise CrossingError(f"{limits} is not a TOML file: {error}")

    found = [entry for entry in table.get("spec", []) if entry.get("name") == row]
    if len(found) != 1:
        raise CrossingError(f"{limits} holds {len(found)} rows {row}, not one")
    senses = [sense for sense in ("min", "max") if sense in found[0]]
    if len(senses) != 1:
        raise CrossingError(f"row {row} of {limits} has no single min or max")
    bound = found[0][senses[0]]
    if isinstance(bound, bool) or not isinstance(bound, (int, float)):
        raise CrossingError(f"row {row} of {limits} has a bound of the wrong type: {bound!r}")
    return float(bound), senses[0]


def meets(value, bound, sense):
    if not math.isfinite(value):
        raise CrossingError(f"a figure is {value}")
    return value >= bound if sense == "min" else value <= bound


# ---- decks -------------------------------------------------------------------

def read_deck(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise CrossingError(f"cannot read {path}: {error.strerror or error}")


def bench_deck(bench, corner, pdk_root, netlist, benches=BENCHES):
    return kit.corner_deck(read_deck(Path(benches) / f"{bench}.sp"), corner, pdk_root, [Path(netlist).resolve()])


def tail_control(devices):
    lines = [".control", "op"]
    for index, (device, _) in enumerate(devices, 1):
        probe = f"@m.xdut.{device}.m{TAIL_MODEL}"
        lines += [f"let tail_vds_{index}   = {probe}[vds]",
                  f"let tail_vdsat_{index} = {probe}[vdsat]"]
    names = " ".join(f"tail_vds_{index} tail_vdsat_{index}" for index in range(1, len(devices) + 1))
    lines += ["let tail_v     = v(xdut.tail)",
              "let input_cm_v = (v(inp) + v(inm)) / 2",
              f"print {names} tail_v input_cm_v",
              'echo "runs: one operating point"',
              "rusage time",
              ".endc"]
    return lines


def tail_deck(corner, pdk_root, netlist, devices, benches=BENCHES):
    """The swing bench at zero differential output, probing the given tail devices.

    The bench's own control block probes the schematic's instance names, so
    it is replaced, and the same circuit serves an extracted netlist too.
    """
    text = read_deck(Path(benches) / "ota1_swing.sp")
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
    if len(starts) != 1:
        raise CrossingError(f"the swing bench holds {len(starts)} control blocks, not one")
    deck = "\n".join(lines[:starts[0]] + tail_control(devices) + ["", ".end"]) + "\n"
    return kit.corner_deck(deck, corner, pdk_root, [Path(netlist).resolve()], {"sign": 0})


def tail_names(count):
    return tuple(f"tail_{kind}_{index}" for index in range(1, count + 1) for kind in ("vds", "vdsat")) \
        + ("tail_v", "input_cm_v")


# ---- runs --------------------------------------------------------------------

def read_log(log, names):
    """Figures of one run, after checking that every analysis ran to its end."""
    return read_run(log, names, DONE, ABORTED)


def run_one(job):
    """One deck in its own folder: figures and CPU seconds, or the reason it failed."""
    key, text, folder, names = job
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        figures = read_log(simulate(text, folder), names)
    except CheckError as error:
        return key, None, str(error), 0.0
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return key, figures, None, (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


def run_all(jobs, workers=WORKERS, runner=None):
    """Every job through runner (run_one by default), on at most workers processes."""
    runner = runner or run_one
    if not 1 <= workers <= WORKERS:
        raise CrossingError(f"workers must be 1 to {WORKERS}, not {workers}")
    if workers == 1:
        return [runner(job) for job in jobs]
    with ProcessPoolExecutor(max_workers=workers, mp_context=multiprocessing.get_context("spawn")) as pool:
        return list(pool.map(runner, jobs))


def jobs_for(corners, pdk_root, netlist, devices, out, benches=BENCHES):
    """Every run, the long step runs first so the two workers end together."""
    out = Path(out).resolve()
    jobs = []
    for bench in ("ota1_step", "ota1_ac"):
        for corner in corners:
            text = bench_deck(bench, corner, pdk_root, netlist, benches)
            jobs.append(((corner["name"], bench), text, out / corner["name"] / bench, FIGURES[bench]))
    tail = crossing_named(TAIL_CROSSING)
    jobs.append(((TAIL_CROSSING, "ota1_tail"), tail_deck(tail, pdk_root, netlist, devices, benches),
                 out / TAIL_CROSSING / "ota1_tail", tail_names(len(devices))))
    return jobs


# ---- figures -----------------------------------------------------------------

def crossing_of(name, ac, step, cpu_s):
    return Crossing(corner=name, gain_db=ac["gain_db"], cm_error_v=ac["cm_error"], error_pct=step["error_pct"],
                    large_pct=step["large_error_pct"], quarter_pct=step["quarter_error_pct"], cpu_s=cpu_s)


def tail_of(name, figures, devices, vdd, cpu_s, input_v=TAIL_INPUT_V):
    """Least margin over the probed devices, after checking where they sit."""
    if abs(figures["input_cm_v"] - input_v) > INPUT_WINDOW_V:
        raise CrossingError(f"{name}: the input common mode is {figures['input_cm_v']:.4f} V, "
                            f"not {input_v:g} V")
    if abs(input_v - vdd / 2) > INPUT_WINDOW_V:
        raise CrossingError(f"{name}: {input_v:g} V is not VDD/2 at {vdd:g} V")

    margins = []
    for index, (device, sign) in enumerate(devices, 1):
        vds, vdsat = sign * figures[f"tail_vds_{index}"], figures[f"tail_vdsat_{index}"]
        if abs(vds - figures["tail_v"]) > TAIL_WINDOW_V:
            raise CrossingError(f"{name}: {device} has vds {vds:.4f} V with TAIL at "
                                f"{figures['tail_v']:.4f} V, so it is not the tail device")
        margins.append((vds - vdsat, device, vds, vdsat))
    margin, device, vds, vdsat = min(margins)
    return Tail(corner=name, device=device, margin_v=margin, vds_v=vds, vdsat_v=vdsat,
                input_cm_v=figures["input_cm_v"], cpu_s=cpu_s)


def least(results, field):
    if not results:
        raise CrossingError("no crossing was run")
    return min(results, key=lambda result: getattr(result, field))


def greatest(results, field):
    if not results:
        raise CrossingError("no crossing was run")
    return max(results, key=lambda result: getattr(result, field))


def worst(results, field, sense):
    """The result that comes nearest to breaking a bound of this sense."""
    return least(results, field) if sense == "min" else greatest(results, field)


def figure_lines(crossing):
    name = crossing.corner
    return [f"{name}.gain_db = {crossing.gain_db:.3f}",
            f"{name}.cm_error_v = {crossing.cm_error_v:.5f}",
            f"{name}.error_pct = {crossing.error_pct:.4g}",
            f"{name}.large_error_pct = {crossing.large_pct:.4g}",
            f"{name}.quarter_error_pct = {crossing.quarter_pct:.4g}",
            f"{name}.cpu_s = {crossing.cpu_s:.1f}"]


def tail_lines(tail):
    name = tail.corner
    return [f"{name}.tail_device = {tail.device}",
            f"{name}.tail_margin_v = {tail.margin_v:.4f}",
            f"{name}.tail_vds_v = {tail.vds_v:.4f}",
            f"{name}.tail_vdsat_v = {tail.vdsat_v:.4f}",
            f"{name}.input_cm_v = {tail.input_cm_v:.4f}",
            f"{name}.tail_cpu_s = {tail.cpu_s:.2f}"]


def verdicts(crossings, tail, limits):
    """Lines naming the worst crossing of each row, and whether every row holds."""
    lines, holds = [], True
    for row, field in ROWS:
        bound, sense = spec_limit(limits, row)
        result = worst(crossings, field, sense)
        value = getattr(result, field)
        missed = [crossing.corner for crossing in crossings if not meets(getattr(crossing, field), bound, sense)]
        if missed:
            holds = False
            lines.append(f"{row}: MISSED at {', '.join(missed)}, worst {value:.6g} at {result.corner} "
                         f"against {sense} {bound:g}")
        else:
            lines.append(f"{row}: met at every crossing, worst {value:.6g} at {result.corner} "
                         f"against {sense} {bound:g}")
    if tail is not None:
        if meets(tail.margin_v, TAIL_MARGIN_V, "min"):
            lines.append(f"tail_margin: saturated, {tail.margin_v:.4f} V at {tail.corner}")
        else:
            holds = False
            lines.append(f"tail_margin: MISSED, {tail.margin_v:.4f} V at {tail.corner}, out of saturation")
    return lines, holds


# ---- inputs ------------------------------------------------------------------

def git(*words):
    try:
        result = subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        reason = (getattr(error, "stderr", "") or str(error)).strip()
        raise CrossingError(f"git {' '.join(words)} failed: {reason}")
    return result.stdout


def committed(revision, path):
    """Text of a file at a revision, or None where the revision does not hold it."""
    path = Path(path).resolve()
    if not path.is_relative_to(ROOT):
        return None
    relative = path.relative_to(ROOT).as_posix()
    try:
        git("cat-file", "-e", f"{revision}:{relative}")
    except CrossingError:
        return None
    return git("show", f"{revision}:{relative}")


def shown(path):
    path = Path(path).resolve()
    return path.relative_to(ROOT).as_posix() if path.is_relative_to(ROOT) else str(path)


def snapshot(netlist, out, revision=None, benches=BENCHES):
    """Copy the netlist and the benches into the run folder, from a revision where given.

    Every run reads the copies, so an edit to the working tree during the runs
    cannot mix two versions. Returns the folder and the lines that name the
    inputs.
    """
    folder = Path(out).resolve() / "inputs"
    folder.mkdir(parents=True, exist_ok=True)
    commit = git("rev-parse", "--short", revision or "HEAD").strip()
    sources = {f"{bench}.sp": Path(benches) / f"{bench}.sp" for bench in ("ota1_ac", "ota1_step", "ota1_swing")}
    sources[f"{CELL}.spice"] = Path(netlist)

    changed, untracked = [], []
    for name, source in sources.items():
        held = committed(revision or "HEAD", source)
        if revision and held is not None:
            text = held
        else:
            text = read_deck(source)
            if held is None:
                untracked.append(shown(source))
            elif held != text:
                changed.append(shown(source))
        (folder / name).write_text(text)

    lines = [f"commit = {commit}",
             f"inputs = {f'read from commit {commit}' if revision else 'read from the working tree'}",
             f"netlist = {shown(netlist)}"]
    if changed:
        lines.append(f"changed since {commit} = {', '.join(changed)}")
    if untracked:
        lines.append(f"not in {commit} = {', '.join(untracked)}")
    return folder, lines


# ---- command -----------------------------------------------------------------

def collect(results, devices):
    """Crossings and tail margin from the runs, and the runs that failed."""
    by_key, failed = {}, []
    for key, figures, error, cpu in results:
        if error is not None:
            failed.append(f"{key[0]} {key[1]}: {error}")
        else:
            by_key[key] = (figures, cpu)

    crossings = []
    for corner in CROSSINGS:
        ac, step = by_key.get((corner["name"], "ota1_ac")), by_key.get((corner["name"], "ota1_step"))
        if ac and step:
            crossings.append(crossing_of(corner["name"], ac[0], step[0], ac[1] + step[1]))

    tail = None
    if (TAIL_CROSSING, "ota1_tail") in by_key:
        figures, cpu = by_key[TAIL_CROSSING, "ota1_tail"]
        try:
            tail = tail_of(TAIL_CROSSING, figures, devices, crossing_named(TAIL_CROSSING)["vdd"], cpu)
        except CrossingError as error:
            failed.append(f"{TAIL_CROSSING} ota1_tail: {error}")
    return crossings, tail, failed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m avel.sizing.crossings",
                                     description="OTA1 gain, settling and tail margin at the crossings")
    parser.add_argument("--netlist", default=str(NETLIST), help=f"netlist holding .subckt {CELL}")
    parser.add_argument("--limits", default=str(LIMITS))
    parser.add_argument("--out", default=str(ROOT / "build" / "crossings"))
    parser.add_argument("--workers", type=int, default=WORKERS)
    parser.add_argument("--commit", help="read the benches, and the netlist where tracked, from this revision")
    arguments = parser.parse_args(argv)

    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        print("crossings: PDK_ROOT is not set")
        return 1

    try:
        for row, _ in ROWS:
            spec_limit(arguments.limits, row)
        inputs, lines = snapshot(arguments.netlist, arguments.out, arguments.commit)
        netlist = inputs / f"{CELL}.spice"
        devices = tail_devices(read_netlist(netlist))
        print("\n".join(lines))
        jobs = jobs_for(CROSSINGS, pdk_root, netlist, devices, arguments.out, inputs)
        results = run_all(jobs, arguments.workers)
    except (CrossingError, CheckError, KitError) as error:
        print(f"crossings: {error}")
        return 1

    crossings, tail, failed = collect(results, devices)
    for crossing in crossings:
        print("\n".join(figure_lines(crossing)))
    if tail is not None:
        print("\n".join(tail_lines(tail)))
    print(f"cpu_s = {sum(cpu for *_, cpu in results):.1f}")

    for line in failed:
        print(f"crossings: {line}")
    if failed:
        print(f"crossings: FAIL, {len(failed)} of {len(jobs)} runs gave no figures")
        return 1

    lines, holds = verdicts(crossings, tail, arguments.limits)
    print("\n".join(lines))
    if not holds:
        print("crossings: FAIL, a figure misses its limit at a crossing")
        return 1
    print("crossings: every figure within its limit at every crossing")
    return 0


if __name__ == "__main__":
    sys.exit(main())
