from dataclasses import dataclass
from pathlib import Path

from .design import Device, DesignError, _number, read_cell, read_devices
from .netlist import environment

PORTS = ("pbias", "lcode0", "lcode1", "qcode0", "qcode1", "qcode2", "qcode3", "il_ref", "iqp_ref", "iqn_ref", "vdd",
         "vss")
BLOCK_PORTS = ("inp", "inn", "lcode0", "lcode1", "qcode0", "qcode1", "qcode2", "qcode3", "vdd", "vss")
DEVICE_KEYS = ("leg", "step", "follower", "switch", "switch_n", "inverter_n", "inverter_p")

L_BITS = 2
Q_BITS = 4


@dataclass(frozen=True)
class TrimDesign:
    devices: dict
    base_legs: int
    trim_units: int
    offset_units: int
    source: str


def top_ratio(design):
    """r at the top qcode: the MQ unit's current, less the offset units' share of the feed, over the ML
    reference's. MQ and the feed are each one ML unit and carry the ML reference's current."""
    return 1 - design.offset_units / design.trim_units


def nominal_step(design):
    """The r step of one IQ code: one step unit's share of the trim diode's current, which is one ML unit's."""
    return 1 / design.trim_units


def code_ratio(design, code):
    """r at qcode, each code below the top lowering it by one step."""
    if not 0 <= code < 2 ** Q_BITS:
        raise DesignError(f"qcode {code} is outside 0 to {2 ** Q_BITS - 1}")
    return top_ratio(design) - (2 ** Q_BITS - 1 - code) * nominal_step(design)


def load_trim(path):
    path = Path(path)
    table, where = read_cell(path, "dai_trim")
    for name in ("dac", "iq"):
        if name not in table:
            raise DesignError(f"{where}: table '{name}' is missing")
    base_legs = _number(table["dac"], "base_legs", f"{where}: dac", 3, whole=True)
    if base_legs % 3:
        raise DesignError(f"{where}: dac: field 'base_legs' must be a multiple of 3, so that lcode0 adds a third "
                          f"and lcode1 two thirds of them, not {base_legs}")
    trim_units = _number(table["iq"], "trim_units", f"{where}: iq", 2, whole=True)
    # The offset units' current runs the replica's follower, so there is at least one
    offset_units = _number(table["iq"], "offset_units", f"{where}: iq", 1, whole=True)
    if offset_units + 2 ** Q_BITS - 1 >= trim_units:
        raise DesignError(f"{where}: iq: {offset_units} offset units and {2 ** Q_BITS - 1} step units take all of "
                          f"the {trim_units} units' current from MP at qcode 0")
    devices = read_devices(table, where, DEVICE_KEYS)
    for key in ("leg", "step", "switch"):
        if devices[key].units != 1 or devices[key].fingers != 1:
            raise DesignError(f"{where}: device.{key} is one unit of one finger; the code sets how many are drawn")
    return TrimDesign(devices=devices, base_legs=base_legs, trim_units=trim_units, offset_units=offset_units,
                      source=path.name)


def check_trim(design, core, bias):
    """The trim cell's ratios come from unit counts only where its legs are the bias mirror's unit and its top
    code and step are the core's."""
    leg, mirror = design.devices["leg"], bias.devices["mp"]
    if (leg.model, leg.w, leg.l) != (mirror.model, mirror.w, mirror.l):
        raise DesignError(f"{design.source}: device.leg must be the unit of {bias.source}'s device.mp, "
                          f"{mirror.model} {mirror.w:g}/{mirror.l:g} um, not {leg.model} {leg.w:g}/{leg.l:g} um")
    if abs(top_ratio(design) - core.trim.top_ratio) > 1e-9 or abs(nominal_step(design) - core.trim.step) > 1e-9:
        raise DesignError(f"{design.source}: iq: {design.offset_units} offset units of {design.trim_units} give the "
                          f"top ratio {top_ratio(design):g} and the step {nominal_step(design):g}, where "
                          f"{core.source} has {core.trim.top_ratio:g} and {core.trim.step:g}")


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


def _bit(name, design, code, line, gate, on_when_high, gate_pair=False):
    """An inverter and gate switches: the pass switch ties the legs' gate to the mirror line and the lift switch
    lifts it to vdd, which turns the legs off. gate_pair adds an NMOS beside the pass switch, for a line that lies
    too low for the PMOS alone to pass when cold and too high for the NMOS alone when hot."""
    switch, switch_n, inverter_n, inverter_p = (design.devices[key] for key in
                                                ("switch", "switch_n", "inverter_n", "inverter_p"))
    inverted = f"{code}_b"
    passing, lifting = (inverted, code) if on_when_high else (code, inverted)
    devices = [_instance(f"MI{name}n_1_1", inverter_n, inverted, code, "vss", "vss"),
               _instance(f"MI{name}p_1_1", inverter_p, inverted, code, "vdd", "vdd"),
               _instance(f"MS{name}on_1_1", switch, gate, passing, line, "vdd"),
               _instance(f"MS{name}off_1_1", switch, gate, lifting, "vdd", "vdd")]
    if gate_pair:
        devices.append(_instance(f"MS{name}onn_1_1", switch_n, gate, lifting, line, "vss"))
    return devices


def replica_unit(core):
    """M3r: one finger of M3's model and length, as wide as M3 per side over ML's units per side, so that at one
    ML unit's current it runs at M3's current density."""
    m3, ml = core.devices["m3"], core.devices["ml"]
    width = round(m3.width / ml.units, 2)
    if width < 0.42:
        raise DesignError(f"{core.source}: M3 per side is {m3.width:g} um wide, which leaves {width:g} um for the "
                          f"replica's M3r at one ML unit's current, under the kit's 0.42 um")
    return Device(m3.model, width, m3.l, 1, 1)


def _unit_counts(core):
    """Each reference is one unit of the core device it sets, so MP has ML's unit count per side and MT twice it."""
    devices = core.devices
    for key in ("ml", "mp", "mt"):
        if devices[key].fingers != 1:
            raise DesignError(f"{core.source}: device.{key} must be units of one finger, as its reference in "
                              f"dai_trim is one unit")
    if devices["mp"].units != devices["ml"].units:
        raise DesignError(f"{core.source}: device.mp must have device.ml's {devices['ml'].units} units per side, "
                          f"as MQ and the MP reference are one unit each")
    if devices["mt"].units != 2 * devices["mp"].units:
        raise DesignError(f"{core.source}: device.mt must have {2 * devices['mp'].units} units, twice MP's per side, "
                          f"as it carries both halves' MP current and its reference one MP unit's")


def trim_groups(design, core):
    """core is the dai_core design, whose ML, MP and MT units the references repeat."""
    _unit_counts(core)
    ml, mp, mt = core.devices["ml"], core.devices["mp"], core.devices["mt"]
    leg, step = design.devices["leg"], design.devices["step"]

    il_dac = _parallel("MDbase", leg, "il_ref", "pbias", "vdd", "vdd", design.base_legs)
    for bit in range(L_BITS):
        il_dac += _parallel(f"MD{bit}", leg, "il_ref", f"lgate{bit}", "vdd", "vdd", design.base_legs // 3 * 2 ** bit)
        il_dac += _bit(f"L{bit}", design, f"lcode{bit}", "pbias", f"lgate{bit}", on_when_high=True)

    iq_dac = _stack("MF", ml, "trim", "il_ref", "vss", "vss", 1)
    iq_dac += _parallel("MTD", step, "trim", "trim", "vdd", "vdd", design.trim_units)
    iq_dac += _parallel("MQO", step, "iqp_ref", "trim", "vdd", "vdd", design.offset_units)
    for bit in range(Q_BITS):
        iq_dac += _parallel(f"MQS{bit}", step, "balance", f"qgate{bit}", "vdd", "vdd", 2 ** bit)
        iq_dac += _bit(f"Q{bit}", design, f"qcode{bit}", "trim", f"qgate{bit}", on_when_high=False, gate_pair=True)

    replica = [_instance("M3r_1_1", replica_unit(core), "vdd", "vdd", "n2r", "n2r"),
               _instance("MLs_1_1", ml, "n2r", "il_ref", "vss", "vss"),
               _instance("M1r_1_1", design.devices["follower"], "iqp_ref", "n2r", "balance", "balance")]

    return [
        dict(title=f"IL DAC: legs of the bias mirror's unit into the ML reference, {design.base_legs} always on, "
                   f"lcode0 adding a third of them and lcode1 two thirds", devices=il_dac),
        dict(title="ML reference, one ML unit", devices=_stack("MLr", ml, "il_ref", "il_ref", "vss", "vss", 1)),
        dict(title="Replica of a core half: M3r at one ML unit's current holds n2r where the core holds n2a, and the "
                   "follower M1r on it holds balance at V(inp) while it carries the offset units' current from "
                   "iqp_ref, which closes the MP reference's loop", devices=replica),
        dict(title="MQ, one ML unit, drawing the MP reference current out of balance",
             devices=_stack("MQ", ml, "balance", "il_ref", "vss", "vss", 1)),
        dict(title="MP reference, one MP unit, its drain on balance and its gate on iqp_ref",
             devices=_parallel("MPr", mp, "balance", "iqp_ref", "vdd", "vdd", 1)),
        dict(title="MT feed, one MP unit, and the MT reference, one MT unit",
             devices=_stack("MPf", mp, "vdd", "iqp_ref", "iqn_ref", "vdd", 1, nmos=False)
             + _stack("MTr", mt, "iqn_ref", "iqn_ref", "vss", "vss", 1)),
        dict(title=f"IQ DAC: the feed, one ML unit, runs a trim diode of {design.trim_units} step units; "
                   f"{design.offset_units} offset units are always on and each step is on while its qcode bit is 0, "
                   f"each taking one unit's current from the MP reference", devices=iq_dac),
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
