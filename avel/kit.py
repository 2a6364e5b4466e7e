# ==============================================================================
# kit.py    corners, model headers and MIM parameters
# ==============================================================================

import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from avel.checks.mirror_check import KIT_LIBRARY, CheckError, assemble, deck_body, kit_section
from avel.tech import KitError

CORNER_FIELDS = {"name": str, "process": str, "vdd": (int, float), "temp": (int, float)}
PASSIVES      = ("res", "cap")

# Corner word of the parameter files and of the rescap files for each setting
PARAMETER_WORD = {None: "nom", "high": "high", "low": "low"}
RESCAP_WORD    = {None: "typical", "high": "high", "low": "low"}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


# ---- corners -----------------------------------------------------------------

def corners(limits):
    """The [[corner]] tables of a limits file, each as a dict."""
    path = Path(limits)
    try:
        table = tomllib.loads(path.read_text())
    except OSError as error:
        raise KitError(f"cannot read {path}: {error.strerror or error}")
    except (UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise KitError(f"{path} is not a TOML file: {error}")

    entries = table.get("corner")
    if not isinstance(entries, list) or not entries:
        raise KitError(f"{path} has no [[corner]] tables")

    result = []
    for index, entry in enumerate(entries, 1):
        if not isinstance(entry, dict):
            raise KitError(f"corner number {index} of {path} is not a table")
        label = entry.get("name", f"number {index}")
        corner = {}
        for field, kind in CORNER_FIELDS.items():
            value = entry.get(field)
            if value is None:
                raise KitError(f"corner {label} of {path} has no {field}")
            if not isinstance(value, kind) or isinstance(value, bool):
                raise KitError(f"corner {label} of {path} has a {field} of the wrong type: {value!r}")
            corner[field] = value
        given = [field for field in PASSIVES if field in entry]
        if given and len(given) != len(PASSIVES):
            raise KitError(f"corner {label} of {path} sets {given[0]} without the other passive")
        for field in given:
            corner[field] = entry[field]
        result.append(corner)

    names = [corner["name"] for corner in result]
    if len(set(names)) != len(names):
        raise KitError(f"{path} names a corner twice")
    return result


def corner_named(limits, name):
    found = [corner for corner in corners(limits) if corner["name"] == name]
    if not found:
        raise KitError(f"{limits} has no corner {name}")
    return found[0]


# ---- model header ------------------------------------------------------------

def passive_word(corner, field, words):
    value = corner.get(field)
    if value not in words:
        raise KitError(f"corner {corner.get('name')} has {field} {value!r}, not high or low")
    return words[value]


def cap_word(cap):
    if cap not in PARAMETER_WORD:
        raise KitError(f"capacitor corner {cap!r} is not high or low")
    return PARAMETER_WORD[cap]


def header(corner, pdk_root, mismatch=False):
    """Model lines of one corner: the kit's section with the corner's passive files."""
    section = corner["process"] + ("_mm" if mismatch else "")
    try:
        lines = kit_section(pdk_root, section)
    except CheckError as error:
        raise KitError(str(error))

    res_file = passive_word(corner, "res", PARAMETER_WORD)
    cap_file = passive_word(corner, "cap", PARAMETER_WORD)
    rescap = f"res_{passive_word(corner, 'res', RESCAP_WORD)}__cap_{passive_word(corner, 'cap', RESCAP_WORD)}"
    swaps = {
        "continuous/parameters_res_nom.spice":          f"continuous/parameters_res_{res_file}.spice",
        "continuous/parameters_cap_nom.spice":          f"continuous/parameters_cap_{cap_file}.spice",
        "rescap/res_typical__cap_typical.spice":        f"rescap/{rescap}.spice",
        "rescap/res_typical__cap_typical__lin.spice":   f"rescap/{rescap}__lin.spice",
    }

    # Every nominal file must be found in the section, or a changed kit would
    # quietly keep its nominal passives at a corner.
    result, swapped = [], set()
    for line in lines:
        if line.startswith(".include "):
            path = line.split(maxsplit=1)[1]
            for nominal, replacement in swaps.items():
                if path.endswith("/" + nominal):
                    path = path[:-len(nominal)] + replacement
                    swapped.add(nominal)
            if not Path(path).is_file():
                raise KitError(f"corner {corner['name']} needs {path}, which does not exist")
            line = f".include {path}"
        result.append(line)

    missing = [nominal for nominal in swaps if nominal not in swapped]
    if missing:
        raise KitError(f"section {section} of the kit does not include {', '.join(missing)}")
    return result


def corner_deck(deck, corner, pdk_root, cells, params=None):
    """Run deck at a corner with its passives: models, corner, cells, bench, overrides."""
    return assemble(deck_body(deck), header(corner, pdk_root), cells, corner, params)


# ---- MIM capacitor -----------------------------------------------------------

@dataclass(frozen=True)
class Mim:
    ca: float                     # area capacitance, F/um2
    dw: float                     # drawn-to-model width offset, um
    cmim: float                   # mismatch coefficient, relative x um


def read_kit_file(pdk_root, name):
    path = Path(pdk_root) / Path(KIT_LIBRARY).parent / "continuous" / name
    try:
        return path, path.read_text()
    except OSError as error:
        raise KitError(f"cannot read {path}: {error.strerror or error}")


def corner_parameter(path, text, name):
    """Nominal value of a '.param NAME = {a+corner_factor*b} + ...' line, a + b."""
    pattern = rf"^\.param\s+{name}\s*=\s*\{{\s*({NUMBER})\s*\+\s*corner_factor\s*\*\s*({NUMBER})\s*\}}"
    found = re.findall(pattern, text, re.M)
    if len(found) != 1:
        raise KitError(f"{path} holds {len(found)} readable lines for {name}, not one")
    value = float(found[0][0]) + float(found[0][1])
    if not (math.isfinite(value) and value > 0):
        raise KitError(f"{name} in {path} is {value}")
    return value


def global_parameter(path, text, name):
    found = re.findall(rf"^\+\s*{name}\s*=\s*({NUMBER})\s*(?:;|$)", text, re.M)
    if len(found) != 1:
        raise KitError(f"{path} holds {len(found)} readable lines for {name}, not one")
    value = float(found[0])
    if not (math.isfinite(value) and value > 0):
        raise KitError(f"{name} in {path} is {value}")
    return value


def mim_parameters(pdk_root, cap=None):
    """MIM area capacitance, width offset and mismatch coefficient from the kit."""
    path, text = read_kit_file(pdk_root, f"parameters_cap_{cap_word(cap)}.spice")
    ca = corner_parameter(path, text, "sw_cap_mim_ca")
    dw = corner_parameter(path, text, "sw_cap_mim_dw") * 1e6

    path, text = read_kit_file(pdk_root, "models_global.spice")
    return Mim(ca=ca, dw=dw, cmim=global_parameter(path, text, "sw_mm_cmim"))


def mim_unit_ff(size_um, params):
    """Capacitance of one square unit of drawn side size_um, in fF."""
    return params.ca * (size_um + params.dw) ** 2 * 1e15


def mim_sigma(size_um, params):
    """Relative sigma of one square unit, as the kit draws it."""
    return params.cmim / (size_um + params.dw)
