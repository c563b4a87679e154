import re
from dataclasses import dataclass

from .bench import SimulationError, simulate

# STATED COEFFICIENTS

@dataclass(frozen=True)
class Coefficient:
    """A resistor part's stated temperature law, 1 + tc1·d + tc2·d² with d = T − tnom."""
    tc1: float
    tc2: float
    tnom: float

    def factor(self, temp):
        delta = temp - self.tnom
        return 1 + self.tc1 * delta + self.tc2 * delta ** 2

    def about(self, temp):
        """tc1 and tc2 of the same law taken about temp, for a resistor whose value is given at temp."""
        delta = temp - self.tnom
        base = self.factor(temp)
        return (self.tc1 + 2 * self.tc2 * delta) / base, self.tc2 / base


# The kit's model file states these for res_xhigh_po, whose body ngspice holds flat because it is a behavioural
# resistor, and for res_high_po, whose body ngspice gives its coefficient. The xhigh body's tc1 is
# -1.47e-3 - 5e-7 times the sheet resistance, 2000 ohm at every corner we run. The high_po head has none.
# The xhigh heads, about 220 ohm of a 19 kohm R1, are taken at the body's law: a line fitted over length puts
# them below zero, as the body's effective length is 0.06 um short of the drawn one.
XHIGH_SHEET = 2000.0
XHIGH_BODY = Coefficient(-1.47e-3 - 5e-7 * XHIGH_SHEET, 2.7e-6, 25.0)
HIGH_BODY = Coefficient(0.514e-3, 0.122e-5, 30.0)
FLAT = Coefficient(0.0, 0.0, 30.0)

MODELS = dict(xhigh="res_xhigh_po_0p35", high="res_high_po_0p35")
PARTS = dict(xhigh=(XHIGH_BODY, XHIGH_BODY), high=(FLAT, HIGH_BODY))

# The temperature that the design's resistances refer to
REFERENCE_TEMP = 27.0


# LINES OF THE KIT'S RESISTORS

@dataclass(frozen=True)
class Line:
    """One resistor type at one corner: its heads in ohm and its body in ohm per um of length."""
    heads: float
    per_um: float

    def ohms(self, length):
        return self.heads + self.per_um * length

    def length(self, ohms):
        return (ohms - self.heads) / self.per_um


FIT_LENGTHS = (5.0, 20.0)
FIT_VOLTS = 0.05


def resistor_lines(process, temp, folder, vdd=1.8):
    """Heads and body per um of both resistor types from ngspice, each at two lengths."""
    lines = ["* resistor lines"]
    for kind, model in MODELS.items():
        for index, length in enumerate(FIT_LENGTHS):
            name = f"{kind}{index}"
            lines += [f"V{name} a {name} 0", f"X{name} {name} 0 0 sky130_fd_pr__{model} l={length:g}"]
    lines += [f"Va a 0 {FIT_VOLTS:g}", ".control", "op"]
    lines += [f"print i(v{kind}{index})" for kind in MODELS for index in range(len(FIT_LENGTHS))]
    lines += [".endc", ".end"]
    output = simulate("\n".join(lines) + "\n", folder, "* no cell\n", process, temp, vdd=vdd, cell="none")
    fitted = {}
    for kind in MODELS:
        ohms = []
        for index in range(len(FIT_LENGTHS)):
            found = re.search(rf"(?m)^i\(v{kind}{index}\) = (\S+)$", output)
            if not found:
                raise SimulationError(f"ngspice printed no current of the {kind} resistor in {folder}")
            current = float(found[1])
            if current <= 0:
                raise SimulationError(f"the {kind} resistor of {FIT_LENGTHS[index]:g} um carries {current:.4g} A "
                                      f"in {folder}")
            ohms.append(FIT_VOLTS / current)
        per_um = (ohms[1] - ohms[0]) / (FIT_LENGTHS[1] - FIT_LENGTHS[0])
        fitted[kind] = Line(heads=ohms[0] - per_um * FIT_LENGTHS[0], per_um=per_um)
    return fitted


# STATED TEMPERATURE LAW

def stated_ratio(kind, line, length, temp):
    """The resistor's value at temp over its value at the reference temperature, by the stated coefficients."""
    head, body = PARTS[kind]
    heads, bodies = line.heads, line.per_um * length
    return (heads * head.factor(temp) / head.factor(REFERENCE_TEMP)
            + bodies * body.factor(temp) / body.factor(REFERENCE_TEMP)) / (heads + bodies)


def stated_slope(kind, line, length):
    """d R / d T at the reference temperature in ohm per kelvin, by the stated coefficients."""
    head, body = PARTS[kind]
    total = 0.0
    for part, ohms in ((head, line.heads), (body, line.per_um * length)):
        tc1, _ = part.about(REFERENCE_TEMP)
        total += ohms * tc1
    return total


def compensated_lengths(lines, ohms, segments=1):
    """R1's length and R2's whole length in um, R2 in segments that each have their heads, whose series value at
    the reference temperature is ohms and whose stated first-order coefficient is zero there.

    Both conditions are linear in the two lengths: heads plus body per um times length add to ohms, and the
    heads' and bodies' slopes add to zero."""
    xhigh, high = lines["xhigh"], lines["high"]
    head_x, body_x = (part.about(REFERENCE_TEMP)[0] for part in PARTS["xhigh"])
    head_h, body_h = (part.about(REFERENCE_TEMP)[0] for part in PARTS["high"])
    heads = segments * high.heads
    a11, a12, b1 = xhigh.per_um, high.per_um, ohms - xhigh.heads - heads
    a21, a22 = xhigh.per_um * body_x, high.per_um * body_h
    b2 = -(xhigh.heads * head_x + heads * head_h)
    determinant = a11 * a22 - a12 * a21
    if determinant == 0:
        raise SimulationError("the two resistors' coefficients give no compensating pair")
    return (b1 * a22 - a12 * b2) / determinant, (a11 * b2 - a21 * b1) / determinant


# STATED COPY OF THE BIAS NETLIST

def stated_netlist(bias_netlist, ohms):
    """The bias netlist with R1, the kit's res_xhigh_po, replaced by a plain resistor of ohms at the reference
    temperature with the stated coefficients, for a study only. R2 stays the kit's, as ngspice already gives
    res_high_po its stated coefficient."""
    tc1, tc2 = XHIGH_BODY.about(REFERENCE_TEMP)
    pattern = r"(?m)^XR1 (\S+) (\S+) \S+ sky130_fd_pr__res_xhigh_po_0p35 .*$"
    replaced, count = re.subn(pattern, rf"R1 \1 \2 {ohms:.6g} tc1={tc1:.6g} tc2={tc2:.6g}", bias_netlist)
    if count != 1:
        raise SimulationError("the bias netlist has no single res_xhigh_po XR1 to replace")
    return replaced
