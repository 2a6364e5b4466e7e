# ==============================================================================
# test_crossings.py    OTA1 crossing runs outside CI
# ==============================================================================

import os
import re
from pathlib import Path

import pytest

from avel import kit
from avel.checks.mirror_check import CheckError, read_run, simulate
from avel.sizing import crossings

ROOT      = Path(__file__).resolve().parent.parent
CASES     = ROOT / "tests" / "cases" / "crossings"
LIMITS    = ROOT / "signoff" / "modulator.limits.toml"
SCHEMATIC = ROOT / "cells" / "avel_ota1.spice"
GOOD_AC   = (CASES / "good_ac.out").read_text()
GOOD_STEP = (CASES / "good_step.out").read_text()
GOOD_TAIL = (CASES / "good_tail.out").read_text()

SUBCKT = ".subckt avel_ota1 INP INM OUTP OUTM VCM VBP RST RSTB PH1 PH1B PH2 PH2B VDD VSS"


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set, so the kit's models cannot be read")
    return root


def edited(log, old, new):
    assert old in log
    return log.replace(old, new)


# ---- log reader --------------------------------------------------------------

def test_good_logs_are_read():
    ac = crossings.read_log(GOOD_AC, crossings.FIGURES["ota1_ac"])
    step = crossings.read_log(GOOD_STEP, crossings.FIGURES["ota1_step"])
    tail = crossings.read_log(GOOD_TAIL, crossings.tail_names(12))

    assert ac["gain_db"] == pytest.approx(66.19994)
    assert ac["cm_error"] == pytest.approx(2.1851885162e-03)
    assert step["error_pct"] == pytest.approx(1.5289335081e-04)
    assert step["quarter_error_pct"] == pytest.approx(2.3393701816e-06)
    assert tail["tail_vds_5"] == pytest.approx(1.7047854749e-01)
    assert tail["tail_vds_6"] == pytest.approx(-1.704785475e-01)
    assert tail["input_cm_v"] == pytest.approx(0.81)


@pytest.mark.parametrize("log, names, line", [
    (GOOD_AC, crossings.FIGURES["ota1_ac"], "gain_db             =  6.619994e+01\n"),
    (GOOD_STEP, crossings.FIGURES["ota1_step"], "error_pct = 1.5289335081e-04\n"),
    (GOOD_TAIL, crossings.tail_names(12), "tail_vdsat_3 = 1.2751758113e-01\n"),
])
def test_missing_figure_fails(log, names, line):
    with pytest.raises(CheckError, match="the log has no"):
        crossings.read_log(edited(log, line, ""), names)


@pytest.mark.parametrize("log, names, old, new", [
    (GOOD_AC, crossings.FIGURES["ota1_ac"], "6.619994e+01", "6.6I9994e+01"),
    (GOOD_STEP, crossings.FIGURES["ota1_step"], "error_pct = 1.5289335081e-04", "error_pct = nan"),
    (GOOD_TAIL, crossings.tail_names(12), "tail_v = 1.7069224242e-01", "tail_v = 1.70692e-0l"),
])
def test_garbled_figure_fails(log, names, old, new):
    with pytest.raises(CheckError, match="not a number|is nan"):
        crossings.read_log(edited(log, old, new), names)


def test_step_guard_gives_no_figure():
    guard = "Error: an output step is outside 0.9 to 1.1 of the intended step, so no settling error is given\n"
    log = edited(GOOD_STEP, "runs: two transients", guard + "runs: two transients")

    with pytest.raises(CheckError, match="ngspice reported an error"):
        crossings.read_log(log, crossings.FIGURES["ota1_step"])


@pytest.mark.parametrize("warning", ["Error: timestep too small; time = 4.1e-07",
                                     "tran simulation(s) aborted",
                                     "Warning: singular matrix:  check node xdut.tail"])
def test_stopped_run_fails(warning):
    log = edited(GOOD_STEP, "runs: two transients", f"{warning}\nruns: two transients")

    with pytest.raises(CheckError):
        crossings.read_log(log, crossings.FIGURES["ota1_step"])


def test_run_without_its_end_fails():
    log = edited(GOOD_AC, "runs: one operating point", "cut short")

    with pytest.raises(CheckError, match="stopped before the end"):
        crossings.read_log(log, crossings.FIGURES["ota1_ac"])


@pytest.mark.parametrize("deck, message", [
    ("quiet deck\nV1 a 0 1\nR1 a 0 1k\n.control\nop\n.endc\n.end\n", "the log has no gain_db"),
    ("empty deck\n.end\n", "ngspice exited with 1"),
])
def test_run_without_figures_is_an_error(tmp_path, deck, message):
    key, figures, error, _ = crossings.run_one((("ss_cold", "ota1_ac"), deck, tmp_path,
                                                crossings.FIGURES["ota1_ac"]))

    assert key == ("ss_cold", "ota1_ac")
    assert figures is None
    assert message in error


# ---- crossings ---------------------------------------------------------------

def words_of(process, res):
    """Files of the kit that a deck at this process and passive setting must include."""
    return [f"parameters_fet_{process}.spice", f"parameters_res_{res}.spice", f"parameters_cap_{res}.spice",
            f"rescap/res_{res}__cap_{res}.spice"]


@pytest.mark.parametrize("name, process, temp, vdd, passives", [
    ("ss_cold",         "ss", -40, 1.62, "high"),
    ("ff_hot_low",      "ff",  85, 1.62, "low"),
    ("ss_hot_rc_low",   "ss",  85, 1.62, "low"),
    ("ff_cold_rc_high", "ff", -40, 1.98, "high"),
])
@pytest.mark.parametrize("bench", ["ota1_ac", "ota1_step"])
def test_deck_holds_the_crossing(name, process, temp, vdd, passives, bench):
    corner = crossings.crossing_named(name)
    deck = crossings.bench_deck(bench, corner, pdk_root(), SCHEMATIC)
    other_process = {"ss": "ff", "ff": "ss"}[process]
    other_passives = {"high": "low", "low": "high"}[passives]

    assert deck.splitlines()[0] == f"* run at {process}, {vdd} V, {temp} C, res {passives}, cap {passives}"
    assert re.search(rf"(?m)^\.temp {temp}$", deck)
    assert re.findall(r"(?m)^\.param vdd=(\S+)$", deck) == [str(vdd), str(vdd)]
    for word in words_of(process, passives):
        assert f"/{word}\n" in deck
    for word in words_of(other_process, other_passives):
        assert f"/{word}\n" not in deck
    assert "_nom.spice" not in deck and "typical" not in deck


def signed_off(name):
    return kit.corner_named(LIMITS, name)


@pytest.mark.parametrize("crossing, corner", [("ss_hot_rc_low", "ss_hot"), ("ff_cold_rc_high", "ff_cold")])
def test_passive_crossings_turn_the_signed_off_passives_over(crossing, corner):
    turned = crossings.crossing_named(crossing)
    given = signed_off(corner)
    opposite = {"high": "low", "low": "high"}

    assert {key: turned[key] for key in ("process", "vdd", "temp")} == \
        {key: given[key] for key in ("process", "vdd", "temp")}
    assert turned["res"] == opposite[given["res"]]
    assert turned["cap"] == opposite[given["cap"]]


@pytest.mark.parametrize("crossing, corner, temp, vdd", [("ss_cold", "ss_hot", -40, 1.62),
                                                         ("ff_hot_low", "ff_cold", 85, 1.62)])
def test_transistor_crossings_keep_the_passives_of_their_process(crossing, corner, temp, vdd):
    moved = crossings.crossing_named(crossing)
    given = signed_off(corner)

    assert (moved["process"], moved["res"], moved["cap"]) == (given["process"], given["res"], given["cap"])
    assert (moved["temp"], moved["vdd"]) == (temp, vdd)
    assert (moved["temp"], moved["vdd"]) != (given["temp"], given["vdd"])


def test_unknown_crossing_fails():
    with pytest.raises(crossings.CrossingError, match="no crossing nokit"):
        crossings.crossing_named("nokit")


# ---- worst pick --------------------------------------------------------------

def constructed(corner, gain_db=66.0, error_pct=0.002):
    return crossings.Crossing(corner=corner, gain_db=gain_db, cm_error_v=0.002, error_pct=error_pct,
                              large_pct=error_pct, quarter_pct=1e-5, cpu_s=20.0)


@pytest.mark.parametrize("order", [("ss_cold", "ff_hot_low"), ("ff_hot_low", "ss_cold")])
def test_least_gain_whichever_order(order):
    gains = {"ss_cold": 64.2, "ff_hot_low": 67.1}
    results = [constructed(name, gain_db=gains[name]) for name in order]

    assert crossings.worst(results, "gain_db", "min").corner == "ss_cold"
    assert crossings.least(results, "gain_db").gain_db == 64.2


@pytest.mark.parametrize("order", [("ss_cold", "ff_hot_low"), ("ff_hot_low", "ss_cold")])
def test_greatest_error_whichever_order(order):
    errors = {"ss_cold": 0.0002, "ff_hot_low": 0.0016}
    results = [constructed(name, error_pct=errors[name]) for name in order]

    assert crossings.worst(results, "error_pct", "max").corner == "ff_hot_low"
    assert crossings.greatest(results, "error_pct").error_pct == 0.0016


def test_no_crossing_fails():
    with pytest.raises(crossings.CrossingError, match="no crossing was run"):
        crossings.worst([], "gain_db", "min")


# ---- verdict -----------------------------------------------------------------

def tail(margin_v):
    return crossings.Tail(corner="ss_cold", device="xmt1", margin_v=margin_v, vds_v=0.17,
                          vdsat_v=0.17 - margin_v, input_cm_v=0.81, cpu_s=0.5)


def test_rows_are_the_specifications():
    assert crossings.spec_limit(LIMITS, "ota1_gain") == (60.0, "min")
    assert crossings.spec_limit(LIMITS, "ota1_settling") == (0.1, "max")


def test_missing_row_fails(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "ota1_gain"\nmin = 60\n')

    with pytest.raises(crossings.CrossingError, match="0 rows ota1_settling"):
        crossings.spec_limit(limits, "ota1_settling")


@pytest.mark.parametrize("gain_db, error_pct, margin_v", [(60.0, 0.1, 0.0), (60.001, 0.0999, 0.0001)])
def test_figures_on_their_limits_hold(gain_db, error_pct, margin_v):
    results = [constructed("ss_cold"), constructed("ff_hot_low", gain_db=gain_db, error_pct=error_pct)]

    lines, holds = crossings.verdicts(results, tail(margin_v), LIMITS)
    assert holds, lines


@pytest.mark.parametrize("order", [0, 1])
@pytest.mark.parametrize("field, value, row", [("gain_db", 59.999, "ota1_gain"),
                                                ("error_pct", 0.1001, "ota1_settling")])
def test_figure_just_past_its_limit_is_missed(order, field, value, row):
    results = [constructed("ss_cold"), constructed("ff_hot_low", **{field: value})]
    if order:
        results.reverse()

    lines, holds = crossings.verdicts(results, tail(0.04), LIMITS)
    assert not holds
    assert any(line.startswith(f"{row}: MISSED at ff_hot_low, worst {value:.6g} at ff_hot_low") for line in lines)


def test_tail_just_out_of_saturation_is_missed():
    lines, holds = crossings.verdicts([constructed("ss_cold")], tail(-0.0001), LIMITS)

    assert not holds
    assert "tail_margin: MISSED, -0.0001 V at ss_cold, out of saturation" in lines


# ---- tail device -------------------------------------------------------------

def test_schematic_tail_fingers_are_found():
    devices = crossings.tail_devices(crossings.read_netlist(SCHEMATIC))

    assert devices
    assert all(re.fullmatch(r"xmt\d+", device) for device, _ in devices)
    assert {sign for _, sign in devices} == {1, -1}


@pytest.mark.parametrize("lines, found", [
    (["X0 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=2"], [("x0", 1)]),
    (["X0 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=2"], [("x0", 1)]),
    (["X7 TAIL__n3 VBN__a VSS__t1 VSS sky130_fd_pr__nfet_01v8 w=1.5", "+ l=2"], [("x7", 1)]),
    (["X1 VSS VBN TAIL VSS sky130_fd_pr__nfet_01v8 w=1.5 l=2",
      "X2 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=2"], [("x1", -1), ("x2", 1)]),
])
def test_tail_device_is_found_by_its_nets(lines, found):
    text = "\n".join([SUBCKT, *lines, ".ends avel_ota1"])

    assert crossings.tail_devices(crossings.subcircuit(text)[1]) == found


@pytest.mark.parametrize("line", [
    "X1 TAIL VBN VDD VSS sky130_fd_pr__nfet_01v8 w=1.5 l=2",
    "X1 TAIL CMC VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=2",
    "X1 TAIL VBN VSS VDD sky130_fd_pr__pfet_01v8 w=1.5 l=2",
    "X1 TAILX VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=2",
    "M1 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=2",
])
def test_no_tail_device_fails(line):
    text = "\n".join([SUBCKT, line, ".ends avel_ota1"])

    with pytest.raises(crossings.CrossingError, match="gate on VBN between TAIL and VSS"):
        crossings.tail_devices(crossings.subcircuit(text)[1])


@pytest.mark.parametrize("text, message", [
    (".subckt avel_ota2 INP INM\n.ends avel_ota2\n", "no .subckt avel_ota1"),
    (f"{SUBCKT}\nX0 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8\n", "has no .ends"),
    (f"{SUBCKT}\n.ends\n{SUBCKT}\n.ends\n", "2 times"),
    (f"+ INP INM\n{SUBCKT}\n.ends\n", "continuation line"),
])
def test_broken_netlist_fails(text, message):
    with pytest.raises(crossings.CrossingError, match=message):
        crossings.subcircuit(text)


def test_swapped_ports_fail(tmp_path):
    netlist = tmp_path / "swapped.spice"
    netlist.write_text(SCHEMATIC.read_text().replace("INP INM OUTP OUTM", "INP INM OUTM OUTP", 1))

    with pytest.raises(crossings.CrossingError, match="has the ports"):
        crossings.read_netlist(netlist)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(crossings.CrossingError, match="cannot read"):
        crossings.read_netlist(tmp_path / "absent.spice")


def figures_of(vds, tail_v, input_cm_v=0.81, vdsat=0.1275):
    return {"tail_vds_1": vds, "tail_vdsat_1": vdsat, "tail_v": tail_v, "input_cm_v": input_cm_v}


def test_tail_margin_is_vds_less_vdsat():
    result = crossings.tail_of("ss_cold", figures_of(0.1705, 0.1707), [("xmt1", 1)], 1.62, 0.4)

    assert result.margin_v == pytest.approx(0.043)


def test_reversed_finger_is_turned_over():
    result = crossings.tail_of("ss_cold", figures_of(-0.1705, 0.1707), [("xmt2", -1)], 1.62, 0.4)

    assert result.vds_v == pytest.approx(0.1705)
    assert result.margin_v == pytest.approx(0.043)


@pytest.mark.parametrize("order", [0, 1])
def test_least_tail_margin_whichever_order(order):
    figures = {"tail_vds_1": 0.17, "tail_vdsat_1": 0.12, "tail_vds_2": 0.17, "tail_vdsat_2": 0.14,
               "tail_v": 0.17, "input_cm_v": 0.81}
    devices = [("x3", 1), ("x8", 1)]
    if order:
        figures = {"tail_vds_1": 0.17, "tail_vdsat_1": 0.14, "tail_vds_2": 0.17, "tail_vdsat_2": 0.12,
                   "tail_v": 0.17, "input_cm_v": 0.81}
        devices.reverse()

    result = crossings.tail_of("ss_cold", figures, devices, 1.62, 0.4)
    assert result.device == "x8"
    assert result.margin_v == pytest.approx(0.03)


@pytest.mark.parametrize("vds, sign", [(0.1705 + 0.0051, 1), (0.1705 - 0.0051, 1), (-0.1705, 1), (0.1705, -1)])
def test_probe_off_the_tail_node_fails(vds, sign):
    with pytest.raises(crossings.CrossingError, match="not the tail device"):
        crossings.tail_of("ss_cold", figures_of(vds, 0.1705), [("x1", sign)], 1.62, 0.4)


@pytest.mark.parametrize("input_cm_v", [0.8111, 0.8089, 0.9])
def test_input_common_mode_off_target_fails(input_cm_v):
    with pytest.raises(crossings.CrossingError, match="input common mode"):
        crossings.tail_of("ss_cold", figures_of(0.17, 0.17, input_cm_v), [("x1", 1)], 1.62, 0.4)


# ---- tail margin against the swing bench -------------------------------------
# The swing bench probes XMT1 by its schematic name, so both runs must give
# the same margin on the schematic. A copy renamed as an extraction would
# name it, with each tail finger on its own piece of TAIL, must agree too.

CORNER = crossings.crossing_named(crossings.TAIL_CROSSING)


def tail_run(netlist, folder):
    devices = crossings.tail_devices(crossings.read_netlist(netlist))
    text = crossings.tail_deck(CORNER, pdk_root(), netlist, devices)
    return devices, crossings.read_log(simulate(text, folder), crossings.tail_names(len(devices)))


def tail_margin(netlist, folder):
    devices, figures = tail_run(netlist, folder)
    return crossings.tail_of(CORNER["name"], figures, devices, CORNER["vdd"], 0.0)


def extraction_like(text):
    lines, count = [], 0
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("X"):
            lines.append(line)
            continue
        count += 1
        nodes = words[1:5]
        if "TAIL" in nodes and nodes[1] == "VBN":
            nodes = [f"TAIL__n{count}" if node == "TAIL" else node for node in nodes]
            lines.append(f"Rw{count} TAIL__n{count} TAIL 0.5")
        lines.append(" ".join([f"X{count}", *nodes, *words[5:]]))
    return "\n".join(lines) + "\n"


def test_tail_margin_agrees_with_the_swing_bench(tmp_path):
    own = tail_margin(SCHEMATIC, tmp_path / "tail")

    swing = (ROOT / "benches" / "ota1_swing.sp").read_text()
    text = kit.corner_deck(swing, CORNER, pdk_root(), [SCHEMATIC])
    bench = read_run(simulate(text, tmp_path / "swing"), ["margin_tail_mid"], "runs:")

    assert own.device.startswith("xmt")
    assert own.margin_v == pytest.approx(bench["margin_tail_mid"], abs=1e-5)


def test_every_finger_reads_the_same_margin(tmp_path):
    devices, figures = tail_run(SCHEMATIC, tmp_path)

    margins = []
    for index, device in enumerate(devices, 1):
        own = {"tail_vds_1": figures[f"tail_vds_{index}"], "tail_vdsat_1": figures[f"tail_vdsat_{index}"],
               "tail_v": figures["tail_v"], "input_cm_v": figures["input_cm_v"]}
        margins.append(crossings.tail_of(CORNER["name"], own, [device], CORNER["vdd"], 0.0).margin_v)
    assert len(margins) > 1
    assert max(margins) - min(margins) < 1e-6


def test_tail_margin_of_a_renamed_netlist(tmp_path):
    renamed = tmp_path / "renamed.spice"
    renamed.write_text(extraction_like(SCHEMATIC.read_text()))

    own = tail_margin(SCHEMATIC, tmp_path / "schematic")
    other = tail_margin(renamed, tmp_path / "renamed")

    assert not other.device.startswith("xmt")
    assert other.margin_v == pytest.approx(own.margin_v, abs=1e-3)


# ---- command -----------------------------------------------------------------

def fake_results(gains, fail=None):
    def run_all(jobs, workers=2):
        results = []
        for key, _, folder, names in jobs:
            if key == fail:
                results.append((key, None, "the log has no gain_db", 0.0))
            elif key[1] == "ota1_tail":
                netlist = Path(folder).parents[1] / "inputs" / "avel_ota1.spice"
                devices = crossings.tail_devices(crossings.read_netlist(netlist))
                figures = {"tail_v": 0.17, "input_cm_v": 0.81}
                for index, (_, sign) in enumerate(devices, 1):
                    figures |= {f"tail_vds_{index}": sign * 0.17, f"tail_vdsat_{index}": 0.13}
                results.append((key, figures, None, 0.4))
            elif key[1] == "ota1_ac":
                results.append((key, {"gain_db": gains[key[0]], "cm_error": 0.002}, None, 1.0))
            else:
                results.append((key, {name: 0.002 for name in names}, None, 20.0))
        return results
    return run_all


GAINS = {"ss_cold": 66.2, "ff_hot_low": 67.2, "ss_hot_rc_low": 66.9, "ff_cold_rc_high": 67.8}


def test_command_prints_every_crossing(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(crossings, "run_all", fake_results(GAINS))

    assert crossings.main(["--out", str(tmp_path), "--netlist", str(SCHEMATIC)]) == 0
    output = capsys.readouterr().out
    for corner in crossings.CROSSINGS:
        assert f"{corner['name']}.gain_db = " in output
        assert f"{corner['name']}.error_pct = " in output
    assert "ss_cold.tail_margin_v = 0.0400" in output
    assert "ota1_gain: met at every crossing, worst 66.2 at ss_cold" in output
    assert re.search(r"(?m)^commit = [0-9a-f]{7,}$", output)
    assert (tmp_path / "inputs" / "avel_ota1.spice").read_text() == SCHEMATIC.read_text()


def test_command_fails_on_a_missed_gain(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(crossings, "run_all", fake_results(GAINS | {"ff_hot_low": 59.9}))

    assert crossings.main(["--out", str(tmp_path)]) == 1
    assert "ota1_gain: MISSED at ff_hot_low, worst 59.9" in capsys.readouterr().out


def test_command_fails_on_a_failed_run(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(crossings, "run_all", fake_results(GAINS, fail=("ss_hot_rc_low", "ota1_ac")))

    assert crossings.main(["--out", str(tmp_path)]) == 1
    output = capsys.readouterr().out
    assert "crossings: ss_hot_rc_low ota1_ac: the log has no gain_db" in output
    assert "ss_hot_rc_low.gain_db" not in output
    assert "FAIL, 1 of 9 runs gave no figures" in output


def test_command_reads_a_revision(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(crossings, "run_all", fake_results(GAINS))

    assert crossings.main(["--out", str(tmp_path), "--commit", "HEAD"]) == 0
    assert "inputs = read from commit" in capsys.readouterr().out


@pytest.mark.parametrize("arguments, message", [
    (["--workers", "3"], "workers must be 1 to 2"),
    (["--netlist", "absent.spice"], "cannot read"),
    (["--commit", "nokit"], "git rev-parse"),
])
def test_command_refuses_bad_arguments(tmp_path, capsys, arguments, message):
    assert crossings.main(["--out", str(tmp_path), *arguments]) == 1
    assert message in capsys.readouterr().out


def test_command_without_kit_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("PDK_ROOT", raising=False)

    assert crossings.main(["--out", str(tmp_path)]) == 1
    assert "PDK_ROOT" in capsys.readouterr().out
