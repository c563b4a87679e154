import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

KITS = ("sky130A",)
PROCESSES = ("tt", "ss", "ff", "sf", "fs")

# Bounds a sky130A 1.8 V design can meet: (least, greatest)
FIELDS = {
    "supply": {"vdd": (1.6, 1.95)},
    "inductor": {"l_target_uh": (1.0, 100000.0), "l_ratio": (1.0, 10.0), "q_peak": (1.0, 1000.0), "srf_mhz": (0.01, 1000.0)},
    "budget": {"current_ua": (0.1, 1000.0), "area_um2": (100.0, 1.0e6)},
}
CORNER_FIELDS = {"name": None, "process": None, "vdd": (1.6, 1.95), "temp": (-55.0, 150.0)}
TOP_FIELDS = ("name", "kit", "design", "bias", "trim", "samples", *FIELDS, "corner")


class SpecError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    cap: str | None = None


@dataclass(frozen=True)
class Spec:
    name: str
    kit: str
    design: Path
    vdd: float
    l_target_uh: float
    l_ratio: float
    q_peak: float
    srf_mhz: float
    current_ua: float
    area_um2: float
    corners: tuple
    bias: Path | None = None
    trim: Path | None = None
    samples: Path | None = None


def _number(value, field, bounds):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SpecError(f"field '{field}' must be a number, not {value!r}")
    least, greatest = bounds
    if not least <= value <= greatest:
        raise SpecError(f"field '{field}' is {value:g}, outside the possible range {least:g} to {greatest:g}")
    return float(value)


def _text(table, key, field):
    if key not in table:
        raise SpecError(f"field '{field}' is missing")
    value = table[key]
    if not isinstance(value, str) or not value.strip():
        raise SpecError(f"field '{field}' must be a non-empty string, not {value!r}")
    return value


def _unknown(table, known, prefix):
    for key in table:
        if key not in known:
            raise SpecError(f"field '{prefix}{key}' is not a field of the spec file")


def parse_corner(entry, index):
    where = f"corner[{index}]"
    if not isinstance(entry, dict):
        raise SpecError(f"field '{where}' must be a table")
    _unknown(entry, CORNER_FIELDS, f"{where}.")
    name = _text(entry, "name", f"{where}.name")
    if not re.fullmatch(r"[A-Za-z]\w*", name):
        raise SpecError(f"field '{where}.name' must be a plain name of letters, digits and underscores, not {name!r}")
    process = _text(entry, "process", f"{where}.process")
    if process not in PROCESSES:
        raise SpecError(f"field '{where}.process' must be one of {', '.join(PROCESSES)}, not {process!r}")
    values = {}
    for key in ("vdd", "temp"):
        if key not in entry:
            raise SpecError(f"field '{where}.{key}' is missing")
        values[key] = _number(entry[key], f"{where}.{key}", CORNER_FIELDS[key])
    return Corner(name, process, values["vdd"], values["temp"])


def parse_spec(table, folder=Path(".")):
    _unknown(table, TOP_FIELDS, "")
    name = _text(table, "name", "name")
    if not re.fullmatch(r"[a-z][a-z0-9_]*", name):
        raise SpecError(f"field 'name' must be a lower-case cell name, not {name!r}")
    kit = _text(table, "kit", "kit")
    if kit not in KITS:
        raise SpecError(f"field 'kit' names {kit!r}, which dawn-gyrator cannot size for; the only kit is {', '.join(KITS)}")
    design = folder / _text(table, "design", "design")
    bias = folder / _text(table, "bias", "bias") if "bias" in table else None
    trim = folder / _text(table, "trim", "trim") if "trim" in table else None
    samples = folder / _text(table, "samples", "samples") if "samples" in table else None

    values = {}
    for section, fields in FIELDS.items():
        if section not in table:
            raise SpecError(f"field '{section}' is missing")
        if not isinstance(table[section], dict):
            raise SpecError(f"field '{section}' must be a table")
        _unknown(table[section], fields, f"{section}.")
        for key, bounds in fields.items():
            if key not in table[section]:
                raise SpecError(f"field '{section}.{key}' is missing")
            values[key] = _number(table[section][key], f"{section}.{key}", bounds)

    entries = table.get("corner")
    if not entries:
        raise SpecError("field 'corner' is missing: the spec file names no corner")
    if not isinstance(entries, list):
        raise SpecError("field 'corner' must be an array of tables ([[corner]])")
    corners = tuple(parse_corner(entry, index) for index, entry in enumerate(entries))
    names = [corner.name for corner in corners]
    if repeated := sorted({name for name in names if names.count(name) > 1}):
        raise SpecError(f"field 'corner.name' repeats {', '.join(repeated)}")
    if not any(corner.process == "tt" and corner.temp == 27 for corner in corners):
        raise SpecError("field 'corner' has no tt corner at 27 C, where the L target is set")
    return Spec(name=name, kit=kit, design=design, vdd=values["vdd"], l_target_uh=values["l_target_uh"],
                l_ratio=values["l_ratio"], q_peak=values["q_peak"], srf_mhz=values["srf_mhz"],
                current_ua=values["current_ua"], area_um2=values["area_um2"], corners=corners, bias=bias, trim=trim,
                samples=samples)


def _garbled_line(text, error):
    """The line that TOML could not read, so that the message names its field."""
    found = re.search(r"at line (\d+)", str(error))
    lines = text.splitlines()
    if not found or not 0 < int(found[1]) <= len(lines):
        return ""
    return f": {lines[int(found[1]) - 1].strip()!r}"


def load_spec(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise SpecError(f"{path}: no such spec file") from None
    except (IsADirectoryError, UnicodeDecodeError) as error:
        raise SpecError(f"{path}: cannot be read as a spec file ({error})") from None
    try:
        table = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise SpecError(f"{path}: not valid TOML ({error}){_garbled_line(text, error)}") from None
    try:
        return parse_spec(table, path.parent)
    except SpecError as error:
        raise SpecError(f"{path}: {error}") from None
