from dataclasses import dataclass
from pathlib import Path

from .bench import OPTRAN, probe_values, setting_name, simulate
from .bias import render_bias
from .design import L_CODES, Q_CODES
from .netlist import environment, render_core
from .trim import L_BITS, Q_BITS, render_block, render_trim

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


def render_cells(core, bias, trim):
    """Every subcircuit of the block dai, for runs of the tool's own."""
    return render_core(core) + render_bias(bias) + render_trim(trim, core) + render_block(trim)


def run_codes(core, bias, trim, codes, process, temp, folder, vdd=1.8, probes=(), seed=None):
    """The printed probes at each code setting of the schematic of dai, by setting name and probe."""
    deck = environment().get_template("block_op.sp.j2").render(
        source=trim.source, pins=CODE_PINS, settings=[dict(name=item.name, levels=item.levels) for item in codes],
        probes=list(probes), optran=OPTRAN)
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


def write_block_benches(trim, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = []
    for name, text in (("supply", render_supply(trim)), ("startup", render_startup(trim))):
        path = folder / f"{name}.sp"
        path.write_text(text)
        paths.append(path)
    return paths
