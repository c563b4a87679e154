import re
from dataclasses import dataclass

from .bench import OPTRAN, SimulationError, simulate
from .netlist import environment, render_core, render_references

NODES = ("inp", "inn", "xdut.n2a", "xdut.n2b", "xdut.tail")
RAMP_US = 10
STOP_US = 300
STEP_US = 0.05

# Largest node difference between the ramped block and its operating point that counts as the same state
TOLERANCE_V = 2e-3


@dataclass(frozen=True)
class Start:
    setting: str
    operating_point: dict
    ramped: dict

    @property
    def deviation(self):
        return max(abs(self.ramped[node] - self.operating_point[node]) for node in NODES)

    @property
    def same_state(self):
        return self.deviation <= TOLERANCE_V


def render_powerup(design, settings):
    return environment().get_template("powerup.sp.j2").render(
        source=design.source, settings=[setting.values() for setting in settings], nodes=NODES,
        ramp_us=RAMP_US, stop_us=STOP_US, step_us=STEP_US, optran=OPTRAN, references=render_references(design))


def _section(output, name, part, folder):
    found = re.search(rf"(?ms)^setting {re.escape(name)} {part}$(.*?)(?=^setting |\Z)", output)
    if not found:
        raise SimulationError(f"ngspice printed no {part} values for setting {name} in {folder}")
    return found[1]


def _value(text, pattern, what, folder):
    found = re.search(pattern, text)
    if not found:
        raise SimulationError(f"ngspice printed no value for {what} in {folder}")
    return float(found[1])


def run_powerup(design, settings, process, temp, folder, vdd=1.8, seed=None, core=None):
    """Each setting's operating point against the node voltages at the end of a supply ramp from zero."""
    core = render_core(design) if core is None else core
    output = simulate(render_powerup(design, settings), folder, core, process, temp, vdd=vdd, seed=seed)
    starts = []
    for setting in settings:
        point = _section(output, setting.name, "op", folder)
        ramp = _section(output, setting.name, "tran", folder)
        operating_point = {node: _value(point, rf"(?m)^v\({re.escape(node)}\) = (\S+)$", f"v({node})", folder)
                           for node in NODES}
        ramped = {node: _value(ramp, rf"(?m)^end_{index}\s*=\s*(\S+)", f"v({node}) at {STOP_US} us", folder)
                  for index, node in enumerate(NODES, start=1)}
        starts.append(Start(setting.name, operating_point, ramped))
    return starts


def powerup_table(starts):
    lines = ["setting              v(inp) op   v(inp) ramp  v(inn) ramp  n2a-n2b ramp  largest difference  state"]
    for start in starts:
        state = "same" if start.same_state else "other state"
        imbalance = start.ramped["xdut.n2a"] - start.ramped["xdut.n2b"]
        lines.append(f"{start.setting:20s} {start.operating_point['inp']:10.4f}  {start.ramped['inp']:11.4f}  "
                     f"{start.ramped['inn']:11.4f}  {1e3 * imbalance:9.2f} mV  {1e3 * start.deviation:15.3f} mV  {state}")
    return "\n".join(lines) + "\n"
