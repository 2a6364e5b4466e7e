# ==============================================================================
# __init__.py    reader of the committed study results
# ==============================================================================

import math
import tomllib
from pathlib import Path

FOLDER = Path(__file__).resolve().parents[2] / "sizing"


class SizingError(Exception):
    pass


def read(name, fields, folder=FOLDER):
    """{section.field: value} of one sizing file, every named field present and finite."""
    path = Path(folder) / f"{name}.toml"
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise SizingError(f"cannot read {path}: {error.strerror or error}")
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path} is not TOML: {error}")

    values = {}
    for field in fields:
        section, _, key = field.partition(".")
        value = data.get(section, {}).get(key)
        if value is None:
            raise SizingError(f"{path} has no {field}")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SizingError(f"{path}: {field} is not a finite number: {value!r}")
        values[field] = float(value)
    return values


def unit_size(folder=FOLDER):
    """Drawn side of the DAC unit capacitor in um."""
    size = read("unit_cap", ["unit.size_um"], folder)["unit.size_um"]
    if size <= 0:
        raise SizingError(f"unit size {size} um is not positive")
    return size
