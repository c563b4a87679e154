import math

BOLTZMANN = 1.380649e-23
ELEMENTARY_CHARGE = 1.602176634e-19

# Relative step either side of the operating point for the L sensitivity
SENSITIVITY_STEP = 0.05


# INPUT CHECKS

def _number(name, value):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a number, not {value!r}") from None
    if not math.isfinite(value):
        raise ValueError(f"{name} must be finite, not {value!r}")
    return value


def _positive(name, value):
    value = _number(name, value)
    if value <= 0:
        raise ValueError(f"{name} must be positive, not {value!r}")
    return value


def _not_negative(name, value):
    value = _number(name, value)
    if value < 0:
        raise ValueError(f"{name} must not be negative, not {value!r}")
    return value


def _slope(name, value):
    value = _number(name, value)
    if value < 1:
        raise ValueError(f"{name} is a slope factor and must be at least 1, not {value!r}")
    return value


def _pair(name, pair):
    try:
        gm, inductance = pair
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a (gm, L) pair, not {pair!r}") from None
    return _positive(f"{name} gm", gm), _positive(f"{name} L", inductance)


def _gain_squared(gm1, gds1):
    if gds1 >= gm1:
        raise ValueError(f"gds1 ({gds1:g} S) must be below gm1 ({gm1:g} S), or the gyrator has no gain")
    return gm1 ** 2 - gds1 ** 2


# WEAK INVERSION

def thermal_voltage(temperature):
    """UT = k·T/q in volts, at temperature in kelvin."""
    return BOLTZMANN * _positive("temperature", temperature) / ELEMENTARY_CHARGE


def weak_inversion_gm(current, slope, temperature):
    """gm = ID/(n·UT) of a saturated device in weak inversion (nano-power paper, equation 23).

    n is the slope factor at the device's own body bias. M1 and M3 have their bodies on their sources, so n is
    the value at VSB = 0 and a source-driven M1 or M3 conducts gm. With a grounded body it would conduct
    gm + gmb = ID/UT. The paper's expressions leave gmb out, which holds for our body tie and not for the
    bulk-grounded devices the paper draws."""
    current = _not_negative("current", current)
    return current / (_slope("slope", slope) * thermal_voltage(temperature))


def weak_inversion_series_resistance(il, slope, temperature, *, gds1, gds3):
    """Rs = 2·G2/(gm1² - gds1²) of the differential port (the paper's equation 27, corrected).

    The port Zin = Z11 + Z22 - Z12 - Z21 = 2/Y1 puts the two halves in series, so the port's series quantities
    are twice a half's and its shunt quantities half. G2 = gm3 + gds3 + gds1 - gm1, and M1 and M3 carry IL at
    VSB = 0, so gm3 = gm1 and G2 is gds1 + gds3. The paper's equation 27 divides by 2·gm² instead and leaves
    out gds3 and the gds1² term."""
    gm1 = weak_inversion_gm(_positive("il", il), slope, temperature)
    gds1 = _not_negative("gds1", gds1)
    g2 = gds1 + _not_negative("gds3", gds3)
    return 2 * g2 / _gain_squared(gm1, gds1)


def weak_inversion_parallel_conductance(il, iq, slope1, slope2, temperature, *, gds1, gds2, gsink):
    """Gp = G1/2 of the differential port (the paper's equation 28, corrected).

    G1 = gm1 + gds1 + gds2 + gsink - gm2 is the half circuit's node-1 conductance. M1 carries IL and each M2
    carries IQ/2, and gsink is the output conductance of one half's ML and MP together. The paper's equation
    28 doubles G1 and keeps only the gyrator's output conductance. Gp is negative where M2 over-compensates
    the node."""
    gm1 = weak_inversion_gm(_positive("il", il), _slope("slope1", slope1), temperature)
    gm2 = weak_inversion_gm(_not_negative("iq", iq) / 2, _slope("slope2", slope2), temperature)
    g1 = gm1 + _not_negative("gds1", gds1) + _not_negative("gds2", gds2) + _not_negative("gsink", gsink) - gm2
    return g1 / 2


def weak_inversion_inductance(c2, il, slope, temperature, *, gds1):
    """L = 2·C2/(gm1² - gds1²) of the differential port (the paper's equation 29, corrected).

    C2 is the whole single-ended node-2 capacitance in differential mode, the MiM and the devices, so a
    capacitor floating between n2a and n2b counts twice. The paper takes the gate capacitance Cox·W·L/3 of one
    device and divides by 2·gm²."""
    gm1 = weak_inversion_gm(_positive("il", il), slope, temperature)
    return 2 * _not_negative("c2", c2) / _gain_squared(gm1, _not_negative("gds1", gds1))


def weak_inversion_parallel_capacitance(c1):
    """Cp = C1/2 of the differential port (the paper's equation 30, corrected).

    C1 is the whole single-ended node-1 capacitance in differential mode, where the paper doubles a gate
    capacitance. At our sizes the isolated wells, M2's gates and the sinks' drains are most of C1."""
    return _not_negative("c1", c1) / 2


# PORT

def quality_factor(omega, inductance, series_resistance, parallel_conductance, parallel_capacitance=0.0):
    """Q = Im(Zin)/Re(Zin) of Rs + sL in parallel with Gp and Cp, at angular frequency omega.

    Q = (ωL - ωCp·(Rs² + ω²L²))/(Gp·(Rs² + ω²L²) + Rs), which is the nano-power paper's equation 16 when
    Cp = 0. Rs and Gp may be negative, since an active port can be, and Q is then negative where Re(Zin) is."""
    omega = _positive("omega", omega)
    inductance = _positive("inductance", inductance)
    rs = _number("series_resistance", series_resistance)
    gp = _number("parallel_conductance", parallel_conductance)
    cp = _not_negative("parallel_capacitance", parallel_capacitance)

    series = rs ** 2 + (omega * inductance) ** 2
    loss = gp * series + rs
    if loss == 0:
        raise ValueError(f"series_resistance {rs:g} and parallel_conductance {gp:g} give Re(Zin) = 0, "
                         f"so Q is unbounded")
    return (omega * inductance - omega * cp * series) / loss


def self_resonance(inductance, series_resistance, parallel_capacitance):
    """Angular frequency in rad/s where Im(Zin) of Rs + sL in parallel with Cp crosses zero.

    ω0² = 1/(L·Cp) - Rs²/L², which does not depend on Gp."""
    inductance = _positive("inductance", inductance)
    rs = _number("series_resistance", series_resistance)
    cp = _positive("parallel_capacitance", parallel_capacitance)
    square = 1 / (inductance * cp) - (rs / inductance) ** 2
    if square <= 0:
        raise ValueError(f"series_resistance {rs:g} ohm is at least sqrt(L/Cp) = {math.sqrt(inductance / cp):g} "
                         f"ohm, so the port is never inductive")
    return math.sqrt(square)


# LOSSY GYRATOR-C

# The current-mirror OTA paper, section 4, equations 5 to 7. For the differential port of dai_core they hold
# with the differential-mode values across n2a and n2b: Gm = gm1/2, C = C2/2 and Gds = G2/2. That gives
# L = 2·C2/gm1², Rs = 2·G2/gm1² and Rp = 2/gm1, the half circuit's results with gds1² and M2 left out.

def lossy_inductance(capacitance, transconductance):
    """L = C/Gm²."""
    return _not_negative("capacitance", capacitance) / _positive("transconductance", transconductance) ** 2


def lossy_series_resistance(output_conductance, transconductance):
    """Rs = Gds/Gm²."""
    return (_not_negative("output_conductance", output_conductance)
            / _positive("transconductance", transconductance) ** 2)


def lossy_parallel_resistance(transconductance):
    """Rp = 1/Gm, the shunt loss at the port that M2 cancels in dai_core."""
    return 1 / _positive("transconductance", transconductance)


# L SENSITIVITY

def central_step(value, step=SENSITIVITY_STEP):
    """The two settings either side of value, value·(1 - step) and value·(1 + step)."""
    value = _positive("value", value)
    step = _positive("step", step)
    if step >= 1:
        raise ValueError(f"step must be below 1, not {step!r}")
    return value * (1 - step), value * (1 + step)


def inductance_sensitivity(first, second):
    """ln(L2/L1)/ln(gm2/gm1) from two (gm, L) pairs, in either order.

    The pairs come from the two settings of central_step, with gm read from the operating point, so that the
    figure is the slope at the operating point and not beside it. The lossy model gives -2 (the current-mirror
    OTA paper, equation 13)."""
    gm1, l1 = _pair("first", first)
    gm2, l2 = _pair("second", second)
    if gm1 == gm2:
        raise ValueError(f"first gm and second gm are both {gm1:g} S, so the step is zero")
    return math.log(l2 / l1) / math.log(gm2 / gm1)
