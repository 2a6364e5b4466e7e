# ==============================================================================
# test_stress.py    device-voltage check of the bootstrapped switch
# ==============================================================================

import importlib.util
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from avel.checks import stress

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "stress"
CELL  = CASES / "cell.spice"
DECK  = CASES / "deck.sp"
PATCH = ROOT / "tests" / "faults" / "bootstrap_one_cascode.patch"


def load_generator():
    spec = importlib.util.spec_from_file_location("stress_cases", CASES / "make_cases.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# waveforms are never committed, so the cases are written for each run
WAVES = None


@pytest.fixture(scope="module", autouse=True)
def waveforms(tmp_path_factory):
    global WAVES
    WAVES = load_generator().write(tmp_path_factory.mktemp("stress_cases"))
    return WAVES

# raw-file index of each value that the cases change
INDEX = {"vin": 1, "vout": 2, "vdd": 3, "g": 4, "ct": 5, "n1": 6,
         "vth_ms": 7, "vth_mct": 8, "vth_md1": 9}
COUNT = 10


def edit(source, target, changes):
    """Copy a case waveform with {point: {name: value}} written over it."""
    lines = source.read_text().splitlines()
    starts = {}
    for number, line in enumerate(lines):
        head = line.split("\t")[0].strip()
        if line.startswith(" ") and head.isdigit():
            starts[int(head)] = number
    for point, values in changes.items():
        for name, value in values.items():
            lines[starts[point] + INDEX[name]] = f"\t{value:.6e}"
    target.write_text("\n".join(lines) + "\n")
    return target


def run(tmp_path, changes=None, waveform="base.raw", cell=CELL, deck=DECK):
    raw = WAVES / waveform
    if changes:
        raw = edit(raw, tmp_path / waveform, changes)
    return stress.main(["--schematic", str(cell), "--deck", str(deck), "--waveform", str(raw)])


def results(tmp_path, changes, waveform="base.raw"):
    raw = edit(WAVES / waveform, tmp_path / waveform, changes)
    time, vectors = stress.read_raw(raw)
    schematic = stress.parse_schematic(CELL.read_text())
    found = stress.evaluate(schematic, DECK.read_text(), time, vectors)
    return {result.check: result for result in found}


def test_case_waveform_holds(tmp_path):
    assert run(tmp_path) == stress.PASS


# ---- each limit, just past and just inside -----------------------------------
# Point 2 of base.raw lies 20 ns from its neighbours. Every limit is exact, so
# the cases sit 0.1 mV past it and 0.1 mV inside it.

LIMITS = {
    "gate-source":       lambda x: {"g": 0.5 + x, "vout": 0.6},
    "gate-drain":        lambda x: {"g": 0.6 + x, "vout": 0.6, "vin": 0.7},
    "drain-source":      lambda x: {"vin": -0.05, "vout": x - 0.05, "g": 1.9},
    "diffusion reverse": lambda x: {"vout": x},
    "diffusion forward": lambda x: {"g": 1.8, "n1": 1.7, "vout": -x},
    "well reverse":      lambda x: {"vin": 1.9, "vout": 1.9, "g": 3.8, "vdd": 3.6, "ct": x, "n1": 3.7},
    "well forward":      lambda x: {"g": 2.45, "n1": 2.3 + x},
    "gate-body off":     lambda x: {"vin": 1.6, "vout": 1.6, "g": x},
}
EDGES = {
    "gate-source":       (1.9799, 1.9801),
    "gate-drain":        (1.9799, 1.9801),
    "drain-source":      (1.9799, 1.9801),
    "diffusion reverse": (1.9799, 1.9801),
    "diffusion forward": (0.0999, 0.1001),
    "well reverse":      (5.4999, 5.5001),
    "well forward":      (0.0999, 0.1001),
    "gate-body off":     (1.9799, 1.9801),
}


@pytest.mark.parametrize("check", list(LIMITS))
def test_just_inside_passes(tmp_path, check, capsys):
    inside, _ = EDGES[check]

    assert run(tmp_path, {2: LIMITS[check](inside)}) == stress.PASS


@pytest.mark.parametrize("check", list(LIMITS))
def test_just_past_fails(tmp_path, check, capsys):
    _, past = EDGES[check]

    assert run(tmp_path, {2: LIMITS[check](past)}) == stress.FAIL
    failing = [line for line in capsys.readouterr().out.splitlines() if line.endswith("FAIL")]
    assert [line[:18].strip() for line in failing] == [check]


# ---- edges -------------------------------------------------------------------
# Point 2 of edge.raw lies 0.5 ns from its neighbours, so a value there is as
# short as a spike at a clock edge.

def test_short_excursion_just_inside_passes(tmp_path):
    assert run(tmp_path, {2: {"g": 0.5 + 1.9799, "vout": 0.6}}, "edge.raw") == stress.PASS


def test_short_excursion_just_past_fails(tmp_path):
    assert run(tmp_path, {2: {"g": 0.5 + 1.9801, "vout": 0.6}}, "edge.raw") == stress.FAIL


def test_gate_sweeping_through_threshold_is_not_judged(tmp_path):
    assert run(tmp_path, {2: {"vin": 1.6, "vout": 1.6, "g": 2.05}}, "edge.raw") == stress.PASS


def test_gate_settled_off_is_judged(tmp_path):
    changes = {point: {"vin": 1.6, "vout": 1.6, "g": 2.05} for point in (1, 2, 3)}

    assert run(tmp_path, changes, "edge.raw") == stress.FAIL


def test_gate_off_just_before_turn_on_is_judged(tmp_path):
    changes = {1: {"vin": 1.6, "vout": 1.6, "g": 1.9}, 2: {"vin": 1.6, "vout": 1.6, "g": 2.05}}

    assert run(tmp_path, changes, "edge.raw") == stress.FAIL


# ---- the worst wherever it is ------------------------------------------------

@pytest.mark.parametrize("first, second", [(1.990, 1.995), (1.995, 1.990)])
def test_worst_point_is_found(tmp_path, first, second):
    found = results(tmp_path, {1: {"g": 0.5 + first}, 3: {"g": 0.5 + second}})

    worst = found["gate-source"]
    assert worst.where == "XMS1"
    assert worst.value == pytest.approx(1.995)
    assert worst.time == pytest.approx(20e-9 if first > second else 60e-9)


@pytest.mark.parametrize("switch, cascode, expected", [(1.95, 1.90, "XMS1"), (1.90, 1.95, "XMD1")])
def test_worst_device_is_found(tmp_path, switch, cascode, expected):
    found = results(tmp_path, {2: {"g": 0.5 + switch, "ct": 2.0 + cascode, "n1": 2.0}})

    worst = found["gate-source"]
    assert worst.where == expected
    assert worst.value == pytest.approx(max(switch, cascode))


# ---- inputs that cannot be judged --------------------------------------------

@pytest.mark.parametrize("waveform", ["truncated.raw", "garbled.raw", "missing_node.raw", "absent.raw"])
def test_unreadable_waveform_cannot_judge(tmp_path, waveform):
    assert run(tmp_path, waveform=waveform) == stress.BROKEN


@pytest.mark.parametrize("line", [
    ".param w = 1",
    "XMX1 X CK CB VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5",
    "+ W=1",
    "XMX1 X CK CB VSS sky130_fd_pr__nfet_01v8 W=one L=0.15",
])
def test_unparsed_netlist_line_cannot_judge(tmp_path, line):
    cell = tmp_path / "cell.spice"
    cell.write_text(CELL.read_text().replace(".ends", f"{line}\n.ends"))

    assert run(tmp_path, cell=cell) == stress.BROKEN


def test_isolated_nmos_without_deep_well_cannot_judge(tmp_path):
    cell = tmp_path / "cell.spice"
    cell.write_text(CELL.read_text().replace("* deep n-well CT: XMD1\n", ""))

    assert run(tmp_path, cell=cell) == stress.BROKEN


def test_deck_without_the_switch_cannot_judge(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text(DECK.read_text().replace("avel_bootstrap", "avel_other"))

    assert run(tmp_path, deck=deck) == stress.BROKEN


# ---- transient of the schematic ----------------------------------------------
# Each runs the testbench at ff, -40 C and 1.98 V, about 75 s.
#
# Listed miss: the schematic breaks the 1.98 V limit by up to 35 mV at the
# clock edges and by a few microvolts whenever the input moves while the switch
# is off, so the check fails on it. The case stays in and is expected to fail
# until the circuit holds every limit.

def pdk_root():
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set, so the kit's models cannot be read")


def worst(output, check):
    lines = [line for line in output.splitlines() if line[:18].strip() == check]
    assert len(lines) == 1, output
    return lines[0][18:].split()


@pytest.mark.xfail(strict=True, reason="listed miss: the schematic breaks the device limit")
def test_schematic_holds_every_limit(tmp_path):
    pdk_root()

    assert stress.main(["--folder", str(tmp_path)]) == stress.PASS


def test_one_cascode_fails_on_the_cascode(tmp_path, capsys):
    pdk_root()
    copy = tmp_path / "copy"
    (copy / "cells").mkdir(parents=True)
    shutil.copy(stress.SCHEMATIC, copy / "cells")
    patched = subprocess.run(["patch", "-p1", "-d", str(copy), "-i", str(PATCH)],
                             capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr

    schematic = copy / "cells" / "avel_bootstrap.spice"
    code = stress.main(["--schematic", str(schematic), "--folder", str(tmp_path / "run")])

    assert code == stress.FAIL
    value, _, _, _, _, device, *_ = worst(capsys.readouterr().out, "drain-source")
    assert device == "XMD2"
    assert float(value) > 2.1
