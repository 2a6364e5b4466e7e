# ==============================================================================
# test_symbol.py    xschem symbols against their subcircuits
# ==============================================================================

import random
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from avel.views.symbol import SymbolError, read_ports, symbol, write_symbol

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "symbol"


def pins(text):
    """(name, x) of every pin box, in file order."""
    found = []
    for match in re.finditer(r"^B 5 (\S+) \S+ (\S+) \S+ \{name=(\S+) dir=inout\}$", text, re.M):
        found.append((match[3], (float(match[1]) + float(match[2])) / 2))
    return found


# ---- ports -------------------------------------------------------------------

def test_fet_n_ports_in_subcircuit_order():
    assert read_ports(ROOT / "cells" / "avel_fet_n.spice", "avel_fet_n") == ["D", "G", "S", "B"]


def test_fet_n_pins_left_then_right(tmp_path):
    write_symbol(ROOT / "cells" / "avel_fet_n.spice", "avel_fet_n", tmp_path / "avel_fet_n.sym")
    text = (tmp_path / "avel_fet_n.sym").read_text()
    found = pins(text)
    assert [name for name, _ in found] == ["D", "G", "S", "B"]
    assert [x < 0 for _, x in found] == [True, True, False, False]
    assert text.splitlines()[0] == "v {xschem version=3.4.5 file_version=1.2}"
    assert 'generated="avel.views.symbol from cells/avel_fet_n.spice"' in text.splitlines()[1]


def test_continuation_lines_hold_ports_and_parameters_are_left_out():
    ports = read_ports(CASES / "continued.spice", "avel_case_cont")
    assert ports == ["INP", "INN", "OUTP", "OUTN", "VDD"]


def test_inline_comments_are_dropped(tmp_path):
    path = tmp_path / "commented.spice"
    path.write_text(".subckt avel_case_comment A B ; the two ends\n+ C $ and a third\n.ends\n")
    assert read_ports(path, "avel_case_comment") == ["A", "B", "C"]


def test_params_keyword_ends_the_ports():
    assert read_ports(CASES / "continued.spice", "avel_case_params") == ["A", "B"]


def test_odd_port_count_puts_the_extra_pin_on_the_left():
    found = pins(symbol(CASES / "continued.spice", "avel_case_cont"))
    assert [x < 0 for _, x in found] == [True, True, True, False, False]


def test_nested_subcircuit_is_read_to_its_own_ends():
    assert read_ports(CASES / "nested.spice", "avel_case_outer") == ["A", "B"]
    assert read_ports(CASES / "nested.spice", "avel_case_inner") == ["X", "Y"]


# ---- refusals ----------------------------------------------------------------

def test_missing_subcircuit_fails():
    with pytest.raises(SymbolError, match="has no .subckt avel_case_absent"):
        read_ports(CASES / "continued.spice", "avel_case_absent")


def test_missing_file_fails(tmp_path):
    with pytest.raises(SymbolError, match="no such netlist"):
        write_symbol(tmp_path / "absent.spice", "avel_fet_n", tmp_path / "absent.sym")
    assert not (tmp_path / "absent.sym").exists()


def test_subcircuit_without_ends_fails():
    with pytest.raises(SymbolError, match="has no .ends"):
        read_ports(CASES / "no_ends.spice", "avel_case_open")


def test_outer_subcircuit_without_ends_fails():
    with pytest.raises(SymbolError, match="avel_case_outer has no .ends"):
        read_ports(CASES / "nested_open.spice", "avel_case_outer")


def test_empty_port_list_fails():
    with pytest.raises(SymbolError, match="has no ports"):
        read_ports(CASES / "no_ports.spice", "avel_case_bare")


def test_random_bytes_fail(tmp_path):
    garbled = tmp_path / "garbled.spice"
    garbled.write_bytes(random.Random(7).randbytes(4096))
    with pytest.raises(SymbolError):
        read_ports(garbled, "avel_fet_n")


def test_command_exits_non_zero_on_a_fault(tmp_path):
    run = subprocess.run([sys.executable, "-m", "avel.views.symbol", str(CASES / "no_ends.spice"), "avel_case_open",
                          str(tmp_path / "open.sym")], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode != 0
    assert "has no .ends" in run.stderr
    assert not (tmp_path / "open.sym").exists()


# ---- xschem ------------------------------------------------------------------

SCHEMATIC = """v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {avel_fet_n.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -80 -10 0 0 {name=l1 lab=drain}
C {lab_pin.sym} -80 10 0 0 {name=l2 lab=gate}
C {lab_pin.sym} 80 -10 0 1 {name=l3 lab=source}
C {lab_pin.sym} 80 10 0 1 {name=l4 lab=bulk}
"""


def test_xschem_netlists_an_instance(tmp_path):
    xschem = shutil.which("xschem")
    assert xschem, "xschem is not on PATH"
    write_symbol(ROOT / "cells" / "avel_fet_n.spice", "avel_fet_n", tmp_path / "avel_fet_n.sym")
    (tmp_path / "top.sch").write_text(SCHEMATIC)
    (tmp_path / "xschemrc").write_text("set XSCHEM_LIBRARY_PATH [file dirname [info script]]\n"
                                       "append XSCHEM_LIBRARY_PATH :${XSCHEM_SHAREDIR}/xschem_library/devices\n")
    subprocess.run([xschem, "--rcfile", "xschemrc", "-n", "-s", "-q", "-x", "-o", str(tmp_path), "top.sch"],
                   cwd=tmp_path, capture_output=True, text=True, timeout=60, check=True)
    netlist = (tmp_path / "top.spice").read_text()
    # the label pins sit on the pin ends, so each net keeps its name
    assert re.search(r"^x1 drain gate source bulk avel_fet_n$", netlist, re.M)
    # the cell's netlist comes from cells/, so xschem must not write an empty one
    assert ".subckt avel_fet_n" not in netlist.lower()
