# ==============================================================================
# test_wiring.py    wiring capacitance of extracted nets
# ==============================================================================

import subprocess
from pathlib import Path

import pytest

from avel.checks.wiring import WiringError, main, net_capacitance

CASE = Path(__file__).resolve().parent / "cases" / "wiring" / "three_nets.spice"


def test_every_capacitor_on_a_net_counts_in_full():
    totals = net_capacitance(CASE, ["A", "B"])
    assert totals["A"] == pytest.approx(2.5 + 1.5 + 1.0)
    assert totals["B"] == pytest.approx(1.5 + 4.0)


def test_names_are_matched_without_case():
    assert net_capacitance(CASE, ["vss"])["vss"] == pytest.approx(2.5 + 4.0 + 1.0)


def test_a_net_with_no_capacitor_fails():
    with pytest.raises(WiringError, match="net Q has no wiring capacitance"):
        net_capacitance(CASE, ["A", "Q"])


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(WiringError, match="no such netlist"):
        net_capacitance(tmp_path / "none.spice", ["A"])


def test_netlist_without_capacitors_fails(tmp_path):
    path = tmp_path / "bare.spice"
    path.write_text(".subckt bare A\nX0 A A A A sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends bare\n")
    with pytest.raises(WiringError, match="holds no capacitor"):
        net_capacitance(path, ["A"])


@pytest.mark.parametrize("value, says", [("2.5x-15", "no number"), ("2.5meg", "unknown unit"), ("", "no value")])
def test_garbled_value_fails(tmp_path, value, says):
    path = tmp_path / "bad.spice"
    path.write_text(f"C0 A VSS {value}\n")
    with pytest.raises(WiringError, match=says):
        net_capacitance(path, ["A"])


def test_command_prints_each_net_and_fails_on_a_missing_one(capsys):
    assert main([str(CASE), "A", "B"]) == 0
    assert capsys.readouterr().out.split("\n")[:2] == ["a_ff = 5.000", "b_ff = 5.500"]
    assert main([str(CASE), "Q"]) == 1


def test_sum_agrees_with_an_ac_run_of_the_same_capacitors(tmp_path):
    # 1 A at 1 MHz into A with every other node held at ground reads 1 / (2 pi f C)
    lines = [line for line in CASE.read_text().splitlines() if line.startswith("C")]
    deck = tmp_path / "node.sp"
    deck.write_text("\n".join(["node capacitance of A by AC", *lines,
                               "VB B 0 0", "VV VSS 0 0", "IA 0 A AC 1",
                               ".control", "ac lin 1 1meg 1meg", "let c_ff = 1e15 / (2 * pi * 1meg * mag(v(a)))",
                               "print c_ff", ".endc", ".end", ""]))
    run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path, check=True)
    value = float(next(line for line in run.stdout.splitlines() if line.strip().startswith("c_ff")).split("=")[1])
    assert value == pytest.approx(net_capacitance(CASE, ["A"])["A"], rel=1e-3)
