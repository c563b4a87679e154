import tomllib
from dataclasses import dataclass
from pathlib import Path

MODELS = {"nfet_01v8_lvt", "nfet_01v8", "pfet_01v8", "pfet_01v8_lvt"}

# Smallest drawn sizes the kit's models bin, in um
MINIMUM_W = {"nfet_01v8_lvt": 0.42, "nfet_01v8": 0.42, "pfet_01v8": 0.42, "pfet_01v8_lvt": 0.42}
MINIMUM_L = {"nfet_01v8_lvt": 0.35, "nfet_01v8": 0.15, "pfet_01v8": 0.15, "pfet_01v8_lvt": 0.35}

DEVICE_KEYS = ("m1", "m3", "m2", "mt", "ml", "mp")

PORTS = ("inp", "inn", "il_ref", "iqp_ref", "iqn_ref", "vdd", "vss")

# The diode references that stand in for the trim cell when dai_core runs alone
REFERENCE_PORTS = ("il_ref", "iqp_ref", "iqn_ref", "vdd", "vss")

# Codes of qcode[3:0] and lcode[1:0]
Q_CODES = 16
L_CODES = 4


class DesignError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    model: str
    w: float
    l: float
    fingers: int
    units: int

    @property
    def width(self):
        return self.w * self.fingers * self.units


@dataclass(frozen=True)
class Mim:
    w: float
    l: float


@dataclass(frozen=True)
class Trim:
    top_ratio: float
    step: float

    def ratio(self, code):
        """r = I_MP/I_ML at qcode, the top code being Q_CODES - 1."""
        if not 0 <= code < Q_CODES:
            raise DesignError(f"qcode {code} is outside 0 to {Q_CODES - 1}")
        return self.top_ratio - (Q_CODES - 1 - code) * self.step


@dataclass(frozen=True)
class Design:
    cell: str
    il_ua: float
    trim: Trim
    devices: dict
    mim: Mim
    source: str

    def il(self, code):
        """IL in uA at lcode, from ILmin at code 0 (the Lmax setting) to 2 ILmin at the top code."""
        if not 0 <= code < L_CODES:
            raise DesignError(f"lcode {code} is outside 0 to {L_CODES - 1}")
        return self.il_ua * (1 + code / (L_CODES - 1))


def _number(table, key, where, minimum=None, whole=False):
    if key not in table:
        raise DesignError(f"{where}: field '{key}' is missing")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or (whole and not isinstance(value, int)):
        kind = "a whole number" if whole else "a number"
        raise DesignError(f"{where}: field '{key}' must be {kind}, not {value!r}")
    if minimum is not None and value < minimum:
        raise DesignError(f"{where}: field '{key}' is {value}, below the least allowed {minimum}")
    return value


def read_table(path):
    """A design file's TOML table, or DesignError naming the file."""
    path = Path(path)
    try:
        return tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise DesignError(f"{path}: no such design file") from None
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"{path}: not valid TOML ({error})") from None


def read_cell(path, cell):
    """A design file's TOML table and its name for messages, or DesignError if it is not the given cell's."""
    path = Path(path)
    table = read_table(path)
    where = str(path)
    if table.get("cell") != cell:
        raise DesignError(f"{where}: field 'cell' must be \"{cell}\", not {table.get('cell')!r}")
    return table, where


def read_devices(table, where, keys):
    """The design file's [device.KEY] tables for each of keys."""
    devices = {}
    given = table.get("device", {})
    for key in keys:
        if key not in given:
            raise DesignError(f"{where}: table 'device.{key}' is missing")
        entry, name = given[key], f"{where}: device.{key}"
        model = entry.get("model")
        if model not in MODELS:
            raise DesignError(f"{name}: field 'model' must be one of {sorted(MODELS)}, not {model!r}")
        devices[key] = Device(model=model,
                              w=_number(entry, "w", name, MINIMUM_W[model]),
                              l=_number(entry, "l", name, MINIMUM_L[model]),
                              fingers=_number(entry, "fingers", name, 1, whole=True),
                              units=_number(entry, "units", name, 1, whole=True))
    return devices


def load_design(path):
    path = Path(path)
    table, where = read_cell(path, "dai_core")
    il_ua = _number(table, "il_ua", where, minimum=0.01)

    if "trim" not in table:
        raise DesignError(f"{where}: table 'trim' is missing")
    trim = Trim(top_ratio=_number(table["trim"], "top_ratio", f"{where}: trim", 0.1),
                step=_number(table["trim"], "step", f"{where}: trim", 0.001))
    if trim.ratio(0) <= 0:
        raise DesignError(f"{where}: trim: {Q_CODES - 1} steps of {trim.step:g} below the top ratio "
                          f"{trim.top_ratio:g} leave no current in MP at code 0")

    devices = read_devices(table, where, DEVICE_KEYS)

    if "mim" not in table:
        raise DesignError(f"{where}: table 'mim' is missing")
    mim = Mim(w=_number(table["mim"], "w", f"{where}: mim", 2.0), l=_number(table["mim"], "l", f"{where}: mim", 2.0))
    return Design(cell="dai_core", il_ua=il_ua, trim=trim, devices=devices, mim=mim, source=path.name)


def _mos(name, key, design, drain, gate, source, body):
    device = design.devices[key]
    return [dict(kind="mos", name=f"{name}_{unit + 1}_{finger + 1}", drain=drain, gate=gate, source=source, body=body,
                 model=device.model, w=f"{device.w:g}", l=f"{device.l:g}")
            for unit in range(device.units) for finger in range(device.fingers)]


def instance_groups(design):
    """Every kit instance of dai_core, one per finger, in the order the netlist lists them."""
    mim = dict(kind="mim", w=f"{design.mim.w:g}", l=f"{design.mim.l:g}")
    return [
        dict(title="M3 stabilisers, bodies on their sources in isolated p-wells",
             devices=_mos("M3a", "m3", design, "vdd", "vdd", "n2a", "n2a") + _mos("M3b", "m3", design, "vdd", "vdd", "n2b", "n2b")),
        dict(title="M1 gyrator pair, bodies on their sources in isolated p-wells",
             devices=_mos("M1a", "m1", design, "n2a", "n2b", "inp", "inp") + _mos("M1b", "m1", design, "n2b", "n2a", "inn", "inn")),
        dict(title="M2 negative-impedance pair, bodies on tail in an isolated p-well",
             devices=_mos("M2a", "m2", design, "inp", "inn", "tail", "tail") + _mos("M2b", "m2", design, "inn", "inp", "tail", "tail")),
        dict(title="MT Q-tuning sink", devices=_mos("MT", "mt", design, "tail", "iqn_ref", "vss", "vss")),
        dict(title="ML IL sinks",
             devices=_mos("MLa", "ml", design, "inp", "il_ref", "vss", "vss") + _mos("MLb", "ml", design, "inn", "il_ref", "vss", "vss")),
        dict(title="MP Q-tuning sources",
             devices=_mos("MPa", "mp", design, "inp", "iqp_ref", "vdd", "vdd") + _mos("MPb", "mp", design, "inn", "iqp_ref", "vdd", "vdd")),
        dict(title="C2 gyrator capacitor, two cross-connected MiM halves (top plate first)",
             devices=[dict(mim, name="C2a", top="n2a", bottom="n2b"), dict(mim, name="C2b", top="n2b", bottom="n2a")]),
    ]


def reference_groups(design):
    """Diode references of the same size as MT, ML and MP, which the benches of dai_core alone feed with ideal
    currents."""
    return [
        dict(title="MT reference", devices=_mos("MTr", "mt", design, "iqn_ref", "iqn_ref", "vss", "vss")),
        dict(title="ML reference", devices=_mos("MLr", "ml", design, "il_ref", "il_ref", "vss", "vss")),
        dict(title="MP reference", devices=_mos("MPr", "mp", design, "iqp_ref", "iqp_ref", "vdd", "vdd")),
    ]
