# ==============================================================================
# mirror_check.py    mirror ratio bench against the square law
# ==============================================================================

import math
import os
import re
import subprocess
from pathlib import Path

KIT_LIBRARY = "sky130A/libs.tech/combined/sky130.lib.spice"
AGREEMENT   = 0.2
SERVO_LIMIT = 1e-3
FIGURE      = re.compile(r"\s*\w+\s*=\s*\S")
ABORTED     = re.compile(r"simulation\(s\) aborted|interrupted due to error|doanalyses:", re.I)

# Same settings as the sign-off runs. HOME is pointed at the run folder, so a
# user's own ~/.spiceinit never takes part.
SPICEINIT = (
    "set num_threads=1",
    "set ng_nomodcheck",
    "set norefvalue",
    "set numdgt=10",
    "set ngbehavior=hsa",
)


class CheckError(Exception):
    pass


# ---- ngspice log -------------------------------------------------------------

def read_figures(log, names):
    """Return {name: value} for lines "name = number", each printed exactly once."""
    # A figure may be named error_..., so only a line that is no figure counts
    for line in log.splitlines():
        if line.strip().lower().startswith("error") and not FIGURE.match(line):
            raise CheckError(f"ngspice reported an error: {line.strip()}")

    figures = {}
    for line in log.splitlines():
        name, equals, text = line.partition("=")
        name = name.strip()
        if not equals or name not in names:
            continue
        if name in figures:
            raise CheckError(f"{name} is printed twice")
        try:
            value = float(text.strip())
        except ValueError:
            raise CheckError(f"{name} is not a number: {text.strip()!r}")
        if not math.isfinite(value):
            raise CheckError(f"{name} is {text.strip()}")
        figures[name] = value

    missing = [name for name in names if name not in figures]
    if missing:
        raise CheckError(f"the log has no {', '.join(missing)}")
    return figures


def read_run(log, names, done, aborted=ABORTED):
    """Figures of one run, after checking that every analysis ran to its end."""
    figures = read_figures(log, names)
    stopped = [line.strip() for line in log.splitlines() if aborted.search(line)]
    if stopped:
        raise CheckError(f"ngspice stopped an analysis: {stopped[0][:120]}")
    if done not in log:
        raise CheckError("the run stopped before the end of its control block")
    return figures


# ---- run deck ----------------------------------------------------------------

def kit_section(pdk_root, section):
    """The .include lines of one section of the kit's combined library."""
    library = Path(pdk_root) / KIT_LIBRARY
    try:
        text = library.read_text()
    except OSError as error:
        raise CheckError(f"cannot read {library}: {error.strerror or error}")
    match = re.search(rf"^\.lib {re.escape(section)}\n(.*?)^\.endl {re.escape(section)}\s*$",
                      text, re.M | re.S)
    if not match:
        raise CheckError(f"{library} has no section {section}")

    lines = []
    for line in match[1].splitlines():
        if line.startswith(".include "):
            line = f".include {library.parent / line.split()[1]}"
        if line and not line.startswith("*"):
            lines.append(line)
    return lines


def deck_body(deck):
    """Lines of a deck between its title and .end, which must bring no models or cells."""
    lines = deck.splitlines()[1:]
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines or lines[-1].strip().lower() != ".end":
        raise CheckError("the deck does not end in .end")
    body = lines[:-1]
    for line in body:
        if re.match(r"\s*\.(include|lib|subckt)\b", line, re.I):
            raise CheckError(f"the deck brings its own models or cells: {line.strip()}")
    return body


def compose(deck, cells, corner, pdk_root, params=None):
    """Run deck in the order signoff writes one: models, corner, cells, bench, overrides."""
    if corner.get("res") or corner.get("cap"):
        raise CheckError(f"corner {corner['name']} sets passives, which compose does not")

    return assemble(deck_body(deck), kit_section(pdk_root, corner["process"]), [cells], corner, params)


def assemble(body, models, cells, corner, params=None):
    """Deck text from its parts: models, corner, cells, bench, overrides."""
    vdd, temp = corner["vdd"], corner["temp"]
    passives = f", res {corner['res']}, cap {corner['cap']}" if corner.get("res") else ""
    overrides = [f".param {name}={value}" for name, value in (params or {}).items()]
    return "\n".join([
        f"* run at {corner['process']}, {vdd} V, {temp} C{passives}",
        *models,
        ".option seed=1",
        f".temp {temp}",
        f".param vdd={vdd}",
        *[f".include {path}" for path in cells],
        *body,
        f".param vdd={vdd}",
        *overrides,
        ".end",
    ]) + "\n"


def simulate(text, folder, ngspice="ngspice"):
    """Run one deck in batch mode in its own folder and return the log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    (folder / "run.sp").write_text(text)

    environment = dict(os.environ, HOME=str(folder), OMP_NUM_THREADS="1")
    try:
        result = subprocess.run([ngspice, "-b", "run.sp"], cwd=folder, env=environment,
                                capture_output=True, text=True)
    except OSError as error:
        raise CheckError(f"cannot run {ngspice}: {error.strerror or error}")

    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0:
        raise CheckError(f"ngspice exited with {result.returncode}, see {folder / 'run.log'}")
    return log


# ---- hand calculation --------------------------------------------------------
# I = k (VGS - VT)^2 (1 + lambda VDS) for every unit, and the units share G and
# S, so k and VT cancel and I_out / (4 I_ref) = (1 + lambda V_out) / (1 + lambda V_ref).

def channel_modulation(low, high):
    """lambda in 1/V from one device's (drain voltage, current) at two drain voltages."""
    (low_v, low_i), (high_v, high_i) = low, high
    if not all(math.isfinite(value) for value in (low_v, low_i, high_v, high_i)):
        raise CheckError("a drain voltage or current is not finite")
    if low_i <= 0 or high_i <= 0:
        raise CheckError("a drain current is not positive")
    if low_v == high_v:
        raise CheckError("both drain voltages are equal")

    ratio = high_i / low_i
    return (ratio - 1) / (high_v - ratio * low_v)


def predicted_error_pct(modulation, dref_v, dout_v):
    return 100 * modulation * (dout_v - dref_v) / (1 + modulation * dref_v)


def agrees(predicted, measured, tolerance=AGREEMENT):
    """Same sign, and within tolerance of the predicted value's size."""
    if not (math.isfinite(predicted) and math.isfinite(measured)):
        raise CheckError("a ratio error is not finite")
    if predicted == 0:
        raise CheckError("a predicted error of zero leaves no band to compare with")
    same_sign = (measured > 0) == (predicted > 0) and measured != 0
    return same_sign and abs(measured - predicted) <= tolerance * abs(predicted)


def servo_held(figures, vdd, offset, limit=SERVO_LIMIT):
    """DREF at VDD/2 and DOUT at VDD/2 + offset, each within limit volts."""
    dref_error = figures["dref_v"] - vdd / 2
    dout_error = figures["dout_v"] - vdd / 2 - offset
    return abs(dref_error) <= limit and abs(dout_error) <= limit
