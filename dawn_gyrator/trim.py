from dataclasses import dataclass
from pathlib import Path

from .design import DesignError, _number, read_cell, read_devices
from .netlist import environment

PORTS = ("pbias", "lcode0", "lcode1", "qcode0", "qcode1", "qcode2", "qcode3", "il_ref", "iqp_ref", "iqn_ref", "vdd",
         "vss")
BLOCK_PORTS = ("inp", "inn", "lcode0", "lcode1", "qcode0", "qcode1", "qcode2", "qcode3", "vdd", "vss")
DEVICE_KEYS = ("leg", "sink", "feed", "trim", "step", "switch", "inverter_n", "inverter_p")

L_BITS = 2
Q_BITS = 4


@dataclass(frozen=True)
class TrimDesign:
    devices: dict
    series: int
    base_legs: int
    source: str

def top_ratio(design, core):
    """r at the top qcode from the drawn sizes: the MQ stack's W/L over the ML reference's."""
    sink, ml = design.devices["sink"], core.devices["ml"]
    return (sink.w / sink.l) / (ml.w / ml.l)


def code_ratio(design, core, code):
    """r at qcode, each code below the top lowering it by one nominal step."""
    if not 0 <= code < 2 ** Q_BITS:
        raise DesignError(f"qcode {code} is outside 0 to {2 ** Q_BITS - 1}")
    return top_ratio(design, core) - (2 ** Q_BITS - 1 - code) * nominal_step(design, core)


def nominal_step(design, core):
    """The r step of one IQ code from the drawn sizes: the feed carries its W/L over ML's share of the ML
    reference current, and each step unit takes its share of that from the trim diode."""
    ml, feed, trim, step = core.devices["ml"], *(design.devices[key] for key in ("feed", "trim", "step"))
    return (feed.w / feed.l) / (ml.w / ml.l) * (step.w / step.l) / (trim.w / trim.l * trim.units)


def sink_width(core):
    """The MQ sink unit's width: ML's times the top ratio of dai_core, on the 10 nm grid."""
    return round(core.devices["ml"].w * core.trim.top_ratio, 2)


def load_trim(path, core=None):
    """The trim design file; core is the dai_core design, which sets the MQ sink's width where the file
    leaves it out."""
    path = Path(path)
    table, where = read_cell(path, "dai_trim")
    sink = table.get("device", {}).get("sink")
    if isinstance(sink, dict) and "w" not in sink:
        if core is None:
            raise DesignError(f"{where}: device.sink takes its width from the dai_core design, and none was given")
        sink["w"] = sink_width(core)
    for name in ("reference", "dac"):
        if name not in table:
            raise DesignError(f"{where}: table '{name}' is missing")
    series = _number(table["reference"], "series", f"{where}: reference", 1, whole=True)
    base_legs = _number(table["dac"], "base_legs", f"{where}: dac", 1, whole=True)
    devices = read_devices(table, where, DEVICE_KEYS)
    for key in ("leg", "sink", "step", "switch"):
        if devices[key].units != 1 or devices[key].fingers != 1:
            raise DesignError(f"{where}: device.{key} is one unit of one finger; the code sets how many are drawn")
    return TrimDesign(devices=devices, series=series, base_legs=base_legs, source=path.name)


# NETLIST

def _instance(name, device, drain, gate, source, body):
    return dict(kind="mos", name=name, drain=drain, gate=gate, source=source, body=body, model=device.model,
                w=f"{device.w:g}", l=f"{device.l:g}")


def _stack(name, device, top, gate, bottom, body, count, nmos=True):
    """count units in series from top to bottom, one kit instance each, with one shared gate."""
    nodes = [top] + [f"{name.lower()}_{index}" for index in range(1, count)] + [bottom]
    devices = []
    for index in range(count):
        upper, lower = nodes[index], nodes[index + 1]
        drain, source = (upper, lower) if nmos else (lower, upper)
        devices.append(_instance(f"{name}_{index + 1}_1", device, drain, gate, source, body))
    return devices


def _parallel(name, device, drain, gate, source, body, count):
    return [_instance(f"{name}_{index + 1}_1", device, drain, gate, source, body) for index in range(count)]


def _bit(name, design, code, line, gate, on_when_high):
    """An inverter and two gate switches: the pass switch ties the legs' gate to the mirror line and the other
    lifts it to vdd, which turns the legs off."""
    switch, inverter_n, inverter_p = (design.devices[key] for key in ("switch", "inverter_n", "inverter_p"))
    inverted = f"{code}_b"
    passing, lifting = (inverted, code) if on_when_high else (code, inverted)
    return [_instance(f"MI{name}n_1_1", inverter_n, inverted, code, "vss", "vss"),
            _instance(f"MI{name}p_1_1", inverter_p, inverted, code, "vdd", "vdd"),
            _instance(f"MS{name}on_1_1", switch, gate, passing, line, "vdd"),
            _instance(f"MS{name}off_1_1", switch, gate, lifting, "vdd", "vdd")]


def trim_groups(design, core):
    """core is the dai_core design, whose ML, MP and MT units the references repeat."""
    ml, mp, mt = core.devices["ml"], core.devices["mp"], core.devices["mt"]
    for key, device in (("ml", ml), ("mp", mp), ("mt", mt)):
        if device.units * device.fingers < 2:
            raise DesignError(f"{core.source}: device.{key} needs two units or more for its reference to scale")
    series = design.series
    leg, step = design.devices["leg"], design.devices["step"]

    il_dac = _parallel("MDbase", leg, "il_ref", "pbias", "vdd", "vdd", design.base_legs)
    for bit in range(L_BITS):
        il_dac += _parallel(f"MD{bit}", leg, "il_ref", f"lgate{bit}", "vdd", "vdd", 2 ** bit)
        il_dac += _bit(f"L{bit}", design, f"lcode{bit}", "pbias", f"lgate{bit}", on_when_high=True)

    iq_dac = _parallel("MTD", design.devices["trim"], "trim", "trim", "vdd", "vdd", design.devices["trim"].units)
    iq_dac += _stack("MF", design.devices["feed"], "trim", "il_ref", "vss", "vss", series)
    for bit in range(Q_BITS):
        iq_dac += _parallel(f"MQS{bit}", step, "iqp_ref", f"qgate{bit}", "vdd", "vdd", 2 ** bit)
        iq_dac += _bit(f"Q{bit}", design, f"qcode{bit}", "trim", f"qgate{bit}", on_when_high=False)

    return [
        dict(title="IL DAC: legs from the bias mirror into the ML reference, lcode1 and lcode0 switching their gates",
             devices=il_dac),
        dict(title=f"ML reference, {series} ML units in series", devices=_stack("MLr", ml, "il_ref", "il_ref", "vss",
                                                                                "vss", series)),
        dict(title=f"MQ sink, {series} units in series, drawing the MP reference current",
             devices=_stack("MQ", design.devices["sink"], "iqp_ref", "il_ref", "vss", "vss", series)),
        dict(title=f"MP reference, {series} MP units in series", devices=_stack("MPr", mp, "vdd", "iqp_ref", "iqp_ref",
                                                                                "vdd", series, nmos=False)),
        dict(title=f"MT feed, {series} MP units in series, and the MT reference, {series} MT fingers in series",
             devices=_stack("MPf", mp, "vdd", "iqp_ref", "iqn_ref", "vdd", series, nmos=False)
             + _stack("MTr", mt, "iqn_ref", "iqn_ref", "vss", "vss", series)),
        dict(title="IQ DAC: steps that lower the MP reference current, a step on while its qcode bit is 0",
             devices=iq_dac),
    ]


def render_trim(design, core):
    return environment().get_template("cell.spice.j2").render(
        cell="dai_trim", description="IL and IQ trim of dai_core", generator="dawn_gyrator.trim",
        source=design.source, ports=PORTS, groups=trim_groups(design, core))


def render_block(design):
    return environment().get_template("dai.spice.j2").render(source=design.source, ports=BLOCK_PORTS,
                                                             trim_ports=PORTS)


def _write(text, folder, name):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / name
    path.write_text(text)
    return path


def write_trim(design, core, folder):
    return _write(render_trim(design, core), folder, "dai_trim.spice")


def write_block(design, folder):
    """dai.spice holds the block alone; dai_core, dai_bias and dai_trim come from their own cells."""
    return _write(render_block(design), folder, "dai.spice")
