# ==============================================================================
# test_capunits_c.py    DAC unit spread bench on written netlists
# ==============================================================================

import importlib.util
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from avel.checks.mirror_check import kit_section

ROOT    = Path(__file__).resolve().parent.parent
BENCH   = ROOT / "benches" / "capunits_c.py"
CASES   = ROOT / "tests" / "cases" / "capunits_c"
LIMITS  = ROOT / "signoff" / "primitives.limits.toml"
KIT     = "sky130A/libs.tech/combined"
MIM     = "sky130_fd_pr__cap_mim_m3_1"
TOPS    = {f"{group}{index}": f"T{group}" for group in "AB" for index in range(1, 9)}
SUFFIX  = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}

specification = importlib.util.spec_from_file_location("capunits_c", BENCH)
capunits_c = importlib.util.module_from_spec(specification)
specification.loader.exec_module(capunits_c)
BenchError = capunits_c.BenchError


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set, so the kit's models cannot be read")
    return Path(root)


def spread_limit():
    rows = tomllib.loads(LIMITS.read_text())["spec"]
    return next(row for row in rows if row["name"] == "mim_unit_spread")["max"]


# ---- running the command -----------------------------------------------------

# The models are written out section by section, as signoff writes its header,
# which ngspice reads far faster than a .lib of the whole library.
def header(folder, section="tt", seed=1):
    path = folder / f"header_{section}_{seed}.spice"
    lines = [*kit_section(pdk_root(), section), f".option seed={seed}", ".temp 27"]
    path.write_text("\n".join(lines) + "\n")
    return path


def run_bench(folder, netlist, head=None, **changes):
    run = folder / "run"
    run.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, SIGNOFF_HEADER=str(head or header(folder)), SIGNOFF_NETLIST=str(netlist),
                       SIGNOFF_DIR=str(run), SIGNOFF_CORNER="tt")
    environment.update(changes)
    for name in [name for name, value in changes.items() if value is None]:
        del environment[name]
    return subprocess.run([sys.executable, str(BENCH)], cwd=ROOT, env=environment, capture_output=True, text=True)


def printed(result):
    assert result.returncode == 0, result.stdout + result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, _, text = line.partition(" = ")
        assert name not in values, f"{name} printed twice"
        values[name] = float(text)
    return values


def failed(result, message):
    assert result.returncode != 0
    assert "spread_pct" not in result.stdout
    assert re.search(message, result.stderr), result.stderr


@pytest.fixture(scope="module")
def healthy(tmp_path_factory):
    return printed(run_bench(tmp_path_factory.mktemp("healthy"), CASES / "healthy.spice"))


# ---- hand calculation --------------------------------------------------------
# The unit is the kit's nominal area capacitance over the drawn plate widened by
# the nominal width offset, as the continuous models that the benches load
# define it (no perimeter term), plus every wire capacitor of the case file
# between the unit's bit net and its top net.

def spice_number(word):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumk])?", word, re.I)
    if not match:
        raise ValueError(f"not a number: {word}")
    return float(match[1]) * SUFFIX.get((match[2] or "").lower(), 1)


def kit_nominal(name):
    """Nominal value of a continuous-model parameter, its corner and Monte Carlo terms left out."""
    text = (pdk_root() / KIT / "continuous/parameters_cap_nom.spice").read_text()
    found = re.findall(rf"(?m)^\.param\s+{name}\s*=\s*\{{([-+.\deE]+)\+corner_factor", text)
    assert len(found) == 1, f"parameters_cap_nom.spice defines {name} {len(found)} times"
    return float(found[0])


def kit_unit(w, l):
    area, offset = kit_nominal("sw_cap_mim_ca"), 1e6 * kit_nominal("sw_cap_mim_dw")
    return area * (w + offset) * (l + offset)


def hand_units(path):
    """{bit net: farads} from the MIM devices and wire capacitors of a case file."""
    units = dict.fromkeys(TOPS, 0.0)
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) >= 4 and words[0][0] in "Xx" and words[3] == MIM and TOPS.get(words[2]) == words[1]:
            sizes = dict(word.split("=") for word in words[4:])
            units[words[2]] += kit_unit(float(sizes["w"]), float(sizes["l"]))
        elif len(words) == 4 and words[0][0] in "Cc":
            for bit, top in TOPS.items():
                if {words[1], words[2]} == {bit, top}:
                    units[bit] += spice_number(words[3])
    return units


def hand_deviations(path, group):
    """{bit net: farads from the group's mean}, which the MIM value cancels out of."""
    units = {bit: value for bit, value in hand_units(path).items() if bit.startswith(group)}
    mean = math.fsum(units.values()) / len(units)
    return {bit: value - mean for bit, value in units.items()}


def worst(deviations):
    return max(deviations.items(), key=lambda item: abs(item[1]))


def test_mean_unit_against_kit_formula(healthy):
    units = hand_units(CASES / "healthy.spice")
    for group in "AB":
        hand = math.fsum(value for bit, value in units.items() if bit.startswith(group)) / 8
        measured = healthy[f"mean_{group.lower()}_ff"] * 1e-15
        print(f"group {group}: measured {measured * 1e15:.4f} fF, kit area formula {hand * 1e15:.4f} fF, "
              f"difference {100 * (measured / hand - 1):+.3f} %")
        assert measured == pytest.approx(hand, rel=0.001)


# ---- cases that run ----------------------------------------------------------

def test_healthy_units_are_equal(healthy):
    units = [healthy[f"{bit.lower()}_ff"] for bit in TOPS]

    assert max(units) - min(units) < 1e-6
    assert healthy["spread_pct"] < 1e-6
    assert healthy["mean_a_ff"] == pytest.approx(sum(units[:8]) / 8, rel=1e-9)


def test_open_unit_reads_near_zero(tmp_path):
    case = CASES / "open_a3.spice"
    values = printed(run_bench(tmp_path, case))
    hand = hand_units(case)
    _, deviation = worst(hand_deviations(case, "A"))

    assert values["a3_ff"] == pytest.approx(hand["A3"] * 1e15, abs=1e-4)
    assert values["a3_ff"] < 1
    assert values["spread_pct"] == pytest.approx(100 * abs(deviation) * 1e15 / values["mean_a_ff"], rel=0.01)
    assert values["spread_pct"] > 50
    assert values["spread_b_pct"] < 1e-6


# Each file puts one group's largest deviation above its mean and the other's
# below it, and the two files swap the worse group, so every pick is exercised.
@pytest.mark.parametrize("name, worse, signs, past", [
    ("limit_past.spice",   "A", {"A": 1, "B": -1}, True),
    ("limit_inside.spice", "B", {"A": -1, "B": 1}, False),
])
def test_spread_near_limit(tmp_path, name, worse, signs, past):
    case = CASES / name
    values = printed(run_bench(tmp_path, case))

    for group in "AB":
        deviations = hand_deviations(case, group)
        bit, deviation = worst(deviations)
        hand = 100 * abs(deviation) * 1e15 / values[f"mean_{group.lower()}_ff"]
        others = sorted(abs(value) for key, value in deviations.items() if key != bit)
        print(f"{name} group {group}: worst {bit} {deviation * 1e15:+.5f} fF, hand {hand:.5f} %, "
              f"printed {values[f'spread_{group.lower()}_pct']:.5f} %")
        assert math.copysign(1, deviation) == signs[group]
        assert others[-1] < 0.5 * abs(deviation)
        assert values[f"spread_{group.lower()}_pct"] == pytest.approx(hand, rel=1e-4)

    assert values["spread_pct"] == values[f"spread_{worse.lower()}_pct"]
    assert values["spread_pct"] > values[f"spread_{'b' if worse == 'A' else 'a'}_pct"]
    assert (values["spread_pct"] > spread_limit()) == past
    assert abs(values["spread_pct"] - spread_limit()) < 0.01


def test_mismatch_seeds_give_other_units(tmp_path, healthy):
    samples = [printed(run_bench(tmp_path / str(seed), CASES / "healthy.spice", header(tmp_path, "tt_mm", seed)))
               for seed in (1, 2)]
    first, second = ([sample[f"{bit.lower()}_ff"] for bit in TOPS] for sample in samples)

    assert all(one != two for one, two in zip(first, second))
    assert all(len(set(units)) == len(units) for units in (first, second))
    assert all(one != healthy[f"{bit.lower()}_ff"] for one, bit in zip(first, TOPS))
    assert all(sample["spread_pct"] > 0.01 for sample in samples)


# ---- cases that must fail ----------------------------------------------------

@pytest.mark.parametrize("name, message", [
    ("truncated.spice", "no .ends"),
    ("garbled.spice",   "not an element"),
])
def test_broken_netlist_fails(tmp_path, name, message):
    failed(run_bench(tmp_path, CASES / name), message)


def test_unset_netlist_fails(tmp_path):
    failed(run_bench(tmp_path, CASES / "healthy.spice", SIGNOFF_NETLIST=None), "SIGNOFF_NETLIST is not set")


@pytest.mark.parametrize("kind", ["absent", "folder", "binary"])
def test_unreadable_netlist_fails(tmp_path, kind):
    netlist = tmp_path / "netlist.spice"
    if kind == "folder":
        netlist.mkdir()
    elif kind == "binary":
        netlist.write_bytes(b"\xff\xfe\x00\x9c.subckt avel_capunits_dac\n")

    failed(run_bench(tmp_path, netlist), "cannot read the netlist")


def test_netlist_without_cell_fails(tmp_path):
    other = tmp_path / "other.spice"
    other.write_text(".subckt avel_other TA TB\n.ends avel_other\n")

    failed(run_bench(tmp_path, other), "0 subcircuits avel_capunits_dac")


def test_missing_ngspice_fails(tmp_path):
    empty = tmp_path / "bin"
    empty.mkdir()

    failed(run_bench(tmp_path, CASES / "healthy.spice", PATH=str(empty)), "ngspice cannot be run")


def test_ngspice_error_in_header_fails(tmp_path):
    broken = tmp_path / "broken_header.spice"
    broken.write_text(f".include {tmp_path / 'nokit.spice'}\n.temp 27\n")

    failed(run_bench(tmp_path, CASES / "healthy.spice", broken), "ngspice failed")


def test_ngspice_error_in_netlist_fails(tmp_path):
    netlist = tmp_path / "unknown_device.spice"
    netlist.write_text((CASES / "healthy.spice").read_text().replace(f"TA A4 {MIM}", "TA A4 nokit_cap_mim", 1))

    failed(run_bench(tmp_path, netlist), "ngspice failed")


# ---- netlist reading ---------------------------------------------------------

def test_ports_in_subcircuit_order():
    ports = capunits_c.cell_ports((CASES / "healthy.spice").read_text())

    assert ports == ["TA", "TB", *TOPS, "DUM"]


def test_missing_port_fails():
    text = (CASES / "healthy.spice").read_text().replace(" B8 DUM", " DUM", 1)

    with pytest.raises(BenchError, match="no port B8"):
        capunits_c.cell_ports(text)


def test_continued_subcircuit_line_is_read():
    text = (CASES / "healthy.spice").read_text().replace(" B1 B2", "\n+ B1 B2", 1)

    assert capunits_c.cell_ports(text) == ["TA", "TB", *TOPS, "DUM"]


# ---- deck --------------------------------------------------------------------

def test_deck_holds_every_port_and_unit():
    ports = ["TA", "TB", *TOPS, "DUM"]
    deck = capunits_c.compose(Path("/h.spice"), Path("/n.spice"), ports)
    lines = deck.splitlines()

    assert lines[0].startswith("* ")
    assert '.include "/h.spice"' in lines and '.include "/n.spice"' in lines
    for port in ports:
        assert f"v_{port.lower()} {port.lower()} 0 dc 0 ac 0" in lines
    assert f"xdut {' '.join(port.lower() for port in ports)} avel_capunits_dac" in lines
    assert sum(line.startswith("ac lin 1 1e+06 1e+06") for line in lines) == 16
    for bit, top in TOPS.items():
        on = lines.index(f"alter @v_{bit.lower()}[acmag] = 1")
        assert lines[on + 2] == f"let im_{bit.lower()} = imag(i(v_{top.lower()}))"
        assert lines[on + 4] == f"alter @v_{bit.lower()}[acmag] = 0"


# ---- reading the output ------------------------------------------------------

def currents_log(skip=None, **changes):
    lines = []
    for bit in TOPS:
        if bit != skip:
            lines.append(f"im_{bit.lower()} = {changes.get(bit, '3.333e-07')}")
    return "Circuit: capunits_c\n" + "\n".join(lines) + "\n"


def test_currents_are_read():
    currents = capunits_c.read_currents(currents_log(B3="3.4e-07"), list(TOPS))

    assert currents["A1"] == 3.333e-07 and currents["B3"] == 3.4e-07
    assert list(currents) == list(TOPS)


@pytest.mark.parametrize("log, message", [
    (currents_log(skip="B5"),                        "no current for unit B5"),
    (currents_log(A2="nan"),                         "unit A2 is nan"),
    (currents_log(A2="3.3e-07x"),                    "cannot read the current of unit A2"),
    (currents_log() + "im_a4 = 3.3e-07\n",           "A4 is printed twice"),
    (currents_log() + "im_c1 = 3.3e-07\n",           "cannot read the line"),
    (currents_log() + "im_a1 = 3.3e-07 3.3e-07\n",   "cannot read the line"),
    ("",                                             "no current for unit A1"),
])
def test_bad_output_fails(log, message):
    with pytest.raises(BenchError, match=message):
        capunits_c.read_currents(log, list(TOPS))


def test_error_lines_are_found():
    log = "Circuit: x\nError: unknown subckt: xdut.x3\nim_a1 = 1e-07\n"

    assert capunits_c.simulation_errors(log) == ["Error: unknown subckt: xdut.x3"]
    assert capunits_c.simulation_errors(currents_log()) == []


# ---- arithmetic --------------------------------------------------------------

def test_capacitance_from_current():
    current = 2 * math.pi * 1e6 * 53e-15

    assert capunits_c.capacitance(current, 1e6) == pytest.approx(53e-15, rel=1e-12)


@pytest.mark.parametrize("values, expected", [
    ([10, 10, 10, 13, 9, 10, 10, 8], 30),
    ([10, 10, 10, 7, 11, 10, 10, 12], 30),
])
def test_spread_takes_largest_deviation_either_side(values, expected):
    mean, spread = capunits_c.spread(values)

    assert mean == 10
    assert spread == pytest.approx(expected)


@pytest.mark.parametrize("values", [[0.0] * 8, [], [1.0, math.nan]])
def test_spread_without_mean_fails(values):
    with pytest.raises(BenchError):
        capunits_c.spread(values)


@pytest.mark.parametrize("larger", ["A", "B"])
def test_figures_take_worse_group(larger):
    step = 2 * math.pi * 1e6 * 1e-15
    currents = {bit: 50 * step for bit in TOPS}
    currents[f"{larger}4"] += 0.2 * step
    currents["B7" if larger == "A" else "A7"] -= 0.1 * step
    result = capunits_c.figures(currents, 1e6)

    assert result["spread_pct"] == result[f"spread_{larger.lower()}_pct"]
    assert result["spread_pct"] == pytest.approx(100 * 0.175 / 50.025, rel=1e-9)
    assert list(result)[0] == "spread_pct"


def test_figures_with_dead_group_fail():
    currents = {bit: (3.3e-07 if bit.startswith("A") else 0.0) for bit in TOPS}

    with pytest.raises(BenchError, match="mean unit is 0"):
        capunits_c.figures(currents, 1e6)
