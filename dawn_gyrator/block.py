from dataclasses import dataclass
from pathlib import Path

from .bench import SINE, SWEEP, probe_values, read_sweeps, setting_name, simulate
from .bias import render_bias
from .design import L_CODES, Q_CODES
from .netlist import environment, render_core
from .opmodel import corner_il
from .trim import L_BITS, Q_BITS, code_ratio, render_block, render_trim
from .zin import OFF_RESISTANCE

# Power-up transient of the block's settings. optran steps every source at its start unless given a ramp, and
# after such a step at ff 27 C, lcode 3 and qcode 12 the bias cell's nodes stood at megavolts in the operating
# point that followed. The supply and code pins therefore ramp over the startup bench's 10 us. The block
# settles slowly: at tt -40 C, lcode 0 and qcode 15 peak Q after 60 us was 0.4% under its value after 400 us.
# With 100 ns steps to 120 us it lies within 0.15% of 10 ns steps at tt and fs -40 C, in half the time of
# 20 ns steps to 60 us. With 20 ns steps one mismatch sample at tt -40 C kept pbias above the supply, and not
# with 10 or 100 ns, and with 100 ns steps two settings at ss -40 C did the same. A setting whose port comes
# out capacitive or off, or whose bias mirror has under 0.25 V of VSG against about 0.6 V running, therefore
# powers up again with 10 ns steps.
OPTRAN = dict(step_ns=100, stop_us=120, ramp="10u", retry_ns=10, off_ohm=f"{OFF_RESISTANCE:g}", off_vsg=0.25)

CODE_PINS = tuple(f"lcode{bit}" for bit in range(L_BITS)) + tuple(f"qcode{bit}" for bit in range(Q_BITS))


@dataclass(frozen=True)
class Codes:
    lcode: int
    qcode: int

    def __post_init__(self):
        if not 0 <= self.lcode < L_CODES or not 0 <= self.qcode < Q_CODES:
            raise ValueError(f"lcode {self.lcode} and qcode {self.qcode} must lie in 0 to {L_CODES - 1} and "
                             f"0 to {Q_CODES - 1}")

    @property
    def name(self):
        return setting_name(self.lcode, self.qcode)

    @property
    def levels(self):
        """Each code pin's level as a fraction of vdd."""
        levels = {f"lcode{bit}": (self.lcode >> bit) & 1 for bit in range(L_BITS)}
        levels.update({f"qcode{bit}": (self.qcode >> bit) & 1 for bit in range(Q_BITS)})
        return levels

    def values(self):
        return dict(name=self.name, params=self.levels, alters=pin_alters(self.levels))


def pin_alters(levels):
    """ngspice lines that set each code pin's VCVS on the supply to the pin's level."""
    return [f"alter e{pin} gain={level}" for pin, level in levels.items()]


def render_cells(core, bias, trim):
    """Every subcircuit of the block dai, for runs of the tool's own."""
    return render_core(core) + render_bias(bias) + render_trim(trim, core) + render_block(trim)


def run_codes(core, bias, trim, codes, process, temp, folder, vdd=1.8, probes=(), seed=None):
    """The printed probes at each code setting of the schematic of dai, by setting name and probe."""
    deck = environment().get_template("block_op.sp.j2").render(
        source=trim.source, pins=CODE_PINS, first=codes[0].levels, extra=[],
        settings=[dict(name=item.name, levels=item.levels) for item in codes], probes=list(probes), optran=OPTRAN)
    output = simulate(deck, folder, render_cells(core, bias, trim), process, temp, vdd=vdd, seed=seed, cell="cells")
    return probe_values(output, codes, probes, folder)


# BENCHES ON THE BLOCK

# The supply and start-up benches run at the highest IL code and the top IQ code
SUPPLY_CODES = Codes(L_CODES - 1, Q_CODES - 1)
SUPPLY_RAMP_US = 10.0
SUPPLY_STOP_US = 300.0
SUPPLY_AVERAGE_US = 50.0

# Each ramp is followed by 300 us, three times the longest settling row startup allows
STARTUP_RAMPS_US = (10.0, 1000.0)
STARTUP_TAIL_US = 300.0


def render_supply(trim):
    return environment().get_template("supply.sp.j2").render(
        source=trim.source, codes=SUPPLY_CODES, levels=SUPPLY_CODES.levels, ramp_us=f"{SUPPLY_RAMP_US:g}",
        step_us=f"{SUPPLY_RAMP_US / 100:g}", stop_us=SUPPLY_STOP_US, average_us=SUPPLY_AVERAGE_US)


def render_startup(trim):
    ramps = [dict(ramp_us=f"{ramp:g}", step_us=f"{min(ramp / 200, 1.0):g}", stop_us=f"{ramp + STARTUP_TAIL_US:g}")
             for ramp in STARTUP_RAMPS_US]
    return environment().get_template("startup.sp.j2").render(
        source=trim.source, codes=SUPPLY_CODES, levels=SUPPLY_CODES.levels, ramp_us=f"{STARTUP_RAMPS_US[0]:g}",
        ramps=ramps)


# The ac benches step the code pins inside one run: every qcode upward at the Lmax and the Lmin setting, then
# qcode 0 of the Lmax setting again to show that the run kept its mismatch
ZIN_CODES = ([Codes(lcode, code) for lcode in (0, L_CODES - 1) for code in range(Q_CODES)]
             + [Codes(0, 0)])
STAB_CODES = [Codes(lcode, Q_CODES - 1) for lcode in range(L_CODES)]
TRAN_CODES = [Codes(0, Q_CODES - 1)]
AC_CODES = dict(zin=ZIN_CODES, stab=STAB_CODES, tran=TRAN_CODES)


def render_ac_bench(bench, trim, codes=None):
    """A bench of the zin, stab or tran kind on the block dai, its codes driven on the pins."""
    codes = AC_CODES[bench] if codes is None else codes
    settings = [item.values() for item in codes]
    if bench == "zin":
        settings[-1] = dict(settings[-1], name=setting_name(0, 0, repeat=True))
    circuit = environment().get_template("dai_codes.j2").render(pins=CODE_PINS, first=codes[0].levels, extra=[])
    return environment().get_template(f"{bench}.sp.j2").render(
        cell="dai", generator="dawn_gyrator.block", source=trim.source, circuit=circuit, settings=settings,
        probes=[], optran=OPTRAN, tran=SINE.values(), **SWEEP)


def write_block_benches(trim, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = []
    benches = [(name, render_ac_bench(name, trim)) for name in AC_CODES]
    for name, text in benches + [("supply", render_supply(trim)), ("startup", render_startup(trim))]:
        path = folder / f"{name}.sp"
        path.write_text(text)
        paths.append(path)
    return paths


# WINDOW THROUGH THE TRIM
# A study current drawn out of the trim cell's balance node, where MQ, the MP reference and the steps meet, moves
# r off the codes in steps of the ML unit's current at the corner, so that both window edges lie on a grid. It
# is in no sign-off bench. ngspice's optran leaves an independent current source out of the operating point that
# it finds, as a 0 V source in series with one reads no current there, so the study current comes from a VCCS
# on a voltage source, which optran ramps like the supply. The node's name in the schematic and in signoff's
# extracted netlist of dai:
BALANCE_NODES = dict(schematic="xdut.xtrim.balance", extracted="xdut.xtrim_balance")


@dataclass(frozen=True)
class TrimWindow:
    """The block at the top code with the study current, on its extracted netlist or, where netlist is None, on
    its schematic. r at a grid point is the top code's r from the unit counts plus the study current over one ML
    unit's current at the corner's temperature."""
    core: object
    bias: object
    trim: object
    netlist: str | None = None

    def deck(self, settings):
        node = BALANCE_NODES["schematic" if self.netlist is None else "extracted"]
        extra = ["* Study current out of balance, which moves r off the codes, from a VCCS of 1 uS on a voltage source",
                 "Vknob knob 0 0", f"Gknob {node} 0 knob 0 1u"]
        circuit = environment().get_template("dai_codes.j2").render(pins=CODE_PINS, first=settings[0]["params"],
                                                                    extra=extra)
        return environment().get_template("zin.sp.j2").render(
            cell="dai", generator="dawn_gyrator.block", source=self.trim.source, circuit=circuit, settings=settings,
            probes=[], optran=OPTRAN, **SWEEP)

    def settings(self, temp, lcode, ratios):
        """The code pins at the top code and the study current in A for each r of ratios."""
        unit = corner_il(self.core, lcode, temp) / self.core.devices["ml"].units
        top = code_ratio(self.trim, Q_CODES - 1)
        levels = Codes(lcode, Q_CODES - 1).levels
        settings = []
        for index, ratio in enumerate(ratios):
            current = (ratio - top) * unit
            settings.append(dict(name=f"lcode{lcode}_point{index:03d}", params=dict(levels, knob=f"{current:.6e}"),
                                 alters=pin_alters(levels) + [f"alter vknob dc={current * 1e6:.6e}"]))
        return settings

    def sweeps(self, job, lcode, ratios, folder):
        """The port's sweep at each r of ratios, in order, for the job's corner and seed."""
        settings = self.settings(job.temp, lcode, ratios)
        folder = Path(folder)
        if self.netlist is None:
            simulate(self.deck(settings), folder, render_cells(self.core, self.bias, self.trim), job.process,
                     job.temp, vdd=job.vdd, seed=job.seed, cell="cells")
        else:
            simulate(self.deck(settings), folder, self.netlist, job.process, job.temp, vdd=job.vdd, seed=job.seed,
                     cell="dai")
        return read_sweeps(folder, [setting["name"] for setting in settings])
