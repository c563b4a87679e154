import math
import re

import pytest

from dawn_gyrator import PROJECT_ROOT
from dawn_gyrator.bench import Setting, run_settings, simulate, zin_settings
from dawn_gyrator.design import load_design
from dawn_gyrator.models import (SENSITIVITY_STEP, central_step, inductance_sensitivity, lossy_inductance,
                                 lossy_parallel_resistance, lossy_series_resistance, quality_factor, self_resonance,
                                 thermal_voltage, weak_inversion_gm, weak_inversion_inductance,
                                 weak_inversion_parallel_capacitance, weak_inversion_parallel_conductance,
                                 weak_inversion_series_resistance)
from dawn_gyrator.netlist import render_core
from dawn_gyrator.zin import analyse

DESIGN = PROJECT_ROOT / "specs" / "dai_core.design.toml"

# Hand figures below are worked to five digits
HAND = 1e-4

# The half circuit used by the hand figures: IL = 1 uA, n = 1.4, 300 K
UT_300K = 25.852e-3
GM1 = 27.630e-6


# WEAK INVERSION

def test_thermal_voltage_at_300_kelvin():
    # 1.380649e-23 * 300 / 1.602176634e-19
    assert thermal_voltage(300.0) == pytest.approx(UT_300K, rel=HAND)


def test_weak_inversion_gm():
    # 1e-6 / (1.4 * 0.025852)
    assert weak_inversion_gm(1e-6, 1.4, 300.0) == pytest.approx(GM1, rel=HAND)


def test_weak_inversion_series_resistance():
    # gm3 cancels gm1, so G2 = 2 + 1 = 3 uS
    # gm1^2 - gds1^2 = 763.42e-12 - 4e-12 = 759.42e-12 S^2
    # Rs = 2 * 3e-6 / 759.42e-12 = 7900.8 ohm, where the paper's 2e-6 / (2 * 763.42e-12) gives 1309.9 ohm
    rs = weak_inversion_series_resistance(1e-6, 1.4, 300.0, gds1=2e-6, gds3=1e-6)
    assert rs == pytest.approx(7900.8, rel=HAND)


def test_weak_inversion_parallel_conductance():
    # Each M2 carries IQ/2 = 0.9 uA at n = 1.5, so gm2 = 0.9e-6 / (1.5 * 0.025852) = 23.209 uS
    # G1 = 27.630 + 2 + 1 + 0.5 - 23.209 = 7.921 uS
    # Gp = G1 / 2 = 3.9605 uS
    gp = weak_inversion_parallel_conductance(1e-6, 1.8e-6, 1.4, 1.5, 300.0, gds1=2e-6, gds2=1e-6, gsink=0.5e-6)
    assert gp == pytest.approx(3.9605e-6, rel=HAND)


def test_weak_inversion_parallel_conductance_goes_negative_past_compensation():
    # IQ = 3 uA at n = 1.4 gives gm2 = 1.5 * 27.630 = 41.445 uS, so G1 = 27.630 + 3.5 - 41.445 = -10.315 uS
    gp = weak_inversion_parallel_conductance(1e-6, 3e-6, 1.4, 1.4, 300.0, gds1=2e-6, gds2=1e-6, gsink=0.5e-6)
    assert gp == pytest.approx(-5.1575e-6, rel=HAND)


def test_weak_inversion_inductance():
    # 2 * 200e-15 / 759.42e-12
    assert weak_inversion_inductance(200e-15, 1e-6, 1.4, 300.0, gds1=2e-6) == pytest.approx(526.72e-6, rel=HAND)


def test_weak_inversion_inductance_falls_as_the_square_of_il():
    # gds1 scales with IL, as in weak inversion, so L goes as IL^-2
    low = weak_inversion_inductance(200e-15, 1e-6, 1.4, 300.0, gds1=2e-6)
    high = weak_inversion_inductance(200e-15, 2e-6, 1.4, 300.0, gds1=4e-6)
    assert low / high == pytest.approx(4, rel=1e-12)


def test_weak_inversion_parallel_capacitance():
    assert weak_inversion_parallel_capacitance(150e-15) == pytest.approx(75e-15, rel=1e-12)


# PORT

# L = 400 uH at 10 MHz: wL = 25133 ohm
OMEGA = 2 * math.pi * 10e6
L_PORT = 400e-6
CP_PORT = 75e-15


def test_quality_factor_series_loss_larger():
    # Rs = 2 kohm and Gp = 1 uS, so Rs^2 + (wL)^2 = 4e6 + 631.65e6 = 635.65e6 ohm^2
    # Q = (25133 - 6.2832e7 * 75e-15 * 635.65e6) / (1e-6 * 635.65e6 + 2000) = (25133 - 2995.5) / 2635.65 = 8.3992
    q = quality_factor(OMEGA, L_PORT, 2e3, 1e-6, CP_PORT)
    assert q == pytest.approx(8.3992, rel=HAND)


def test_quality_factor_shunt_loss_larger():
    # Rs = 200 ohm and Gp = 5 uS, so Rs^2 + (wL)^2 = 0.04e6 + 631.65e6 = 631.69e6 ohm^2
    # Q = (25133 - 2976.8) / (3158.5 + 200) = 6.5970
    q = quality_factor(OMEGA, L_PORT, 200.0, 5e-6, CP_PORT)
    assert q == pytest.approx(6.5970, rel=HAND)


def test_quality_factor_without_cp_is_the_papers_equation_16():
    rs, gp = 2e3, 1e-6
    ratio = OMEGA * L_PORT / rs
    paper = ratio / (1 + rs * gp * (1 + ratio ** 2))
    assert quality_factor(OMEGA, L_PORT, rs, gp) == pytest.approx(paper, rel=1e-12)
    assert paper == pytest.approx(9.5357, rel=HAND)


def test_quality_factor_is_negative_where_re_zin_is():
    assert quality_factor(OMEGA, L_PORT, 2e3, -10e-6, CP_PORT) < 0


def test_self_resonance():
    # 1 / (L * Cp) = 3.3333e16 and (Rs / L)^2 = (20e3 / 400e-6)^2 = 0.25e16, so w0 = sqrt(3.0833e16) = 1.7559e8 rad/s
    w0 = self_resonance(L_PORT, 20e3, CP_PORT)
    assert w0 == pytest.approx(1.7559e8, rel=HAND)
    assert quality_factor(w0, L_PORT, 20e3, 1e-6, CP_PORT) == pytest.approx(0, abs=1e-9)


def test_self_resonance_refuses_a_port_that_is_never_inductive():
    # sqrt(L / Cp) = 73.0 kohm
    with pytest.raises(ValueError, match="series_resistance"):
        self_resonance(L_PORT, 80e3, CP_PORT)


# LOSSY GYRATOR-C

def test_lossy_inductance():
    # 62.4e-15 / (15e-6)^2
    assert lossy_inductance(62.4e-15, 15e-6) == pytest.approx(277.33e-6, rel=HAND)


def test_lossy_series_resistance_in_both_orders():
    # 0.4e-6 / (15e-6)^2 = 1777.8 ohm, and the other way 15e-6 / (0.4e-6)^2 = 93.750 Mohm
    assert lossy_series_resistance(0.4e-6, 15e-6) == pytest.approx(1777.8, rel=HAND)
    assert lossy_series_resistance(15e-6, 0.4e-6) == pytest.approx(93.750e6, rel=HAND)


def test_lossy_parallel_resistance():
    assert lossy_parallel_resistance(15e-6) == pytest.approx(66.667e3, rel=HAND)


def test_lossy_model_of_the_differential_port_is_the_half_circuits():
    # Gm = gm1/2, C = C2/2 and Gds = G2/2 across n2a and n2b give 2*C2/gm1^2, 2*G2/gm1^2 and 2/gm1
    gm1, c2, g2 = 30e-6, 150e-15, 0.8e-6
    assert lossy_inductance(c2 / 2, gm1 / 2) == pytest.approx(2 * c2 / gm1 ** 2, rel=1e-12)
    assert lossy_series_resistance(g2 / 2, gm1 / 2) == pytest.approx(2 * g2 / gm1 ** 2, rel=1e-12)
    assert lossy_parallel_resistance(gm1 / 2) == pytest.approx(2 / gm1, rel=1e-12)


# L SENSITIVITY

def inverse_square(gm):
    return 150e-15 / gm ** 2


def test_central_step():
    assert central_step(1.35e-6) == pytest.approx((1.2825e-6, 1.4175e-6), rel=1e-12)
    assert SENSITIVITY_STEP == 0.05


def test_sensitivity_of_inverse_square_law_is_minus_two_in_either_order():
    low, high = ((gm, inverse_square(gm)) for gm in central_step(30e-6))
    assert inductance_sensitivity(low, high) == pytest.approx(-2, abs=1e-12)
    assert inductance_sensitivity(high, low) == pytest.approx(-2, abs=1e-12)


def test_one_sided_step_reads_the_slope_beside_the_operating_point():
    # L = C/(gm^2 - g0^2) with g0 = gm0/2 has the slope -2 / (1 - 1/4) = -2.6667 at gm0. The central step reads
    # -2.6714, and a one-sided +10% step reads the slope near 1.05 gm0, -2.5901.
    gm0, g0 = 30e-6, 15e-6

    def curved(gm):
        return 150e-15 / (gm ** 2 - g0 ** 2)

    low, high = ((gm, curved(gm)) for gm in central_step(gm0))
    central = inductance_sensitivity(low, high)
    one_sided = inductance_sensitivity((gm0, curved(gm0)), (1.1 * gm0, curved(1.1 * gm0)))
    assert central == pytest.approx(-2.6714, rel=HAND)
    assert one_sided == pytest.approx(-2.5901, rel=HAND)
    assert abs(one_sided + 8 / 3) > 10 * abs(central + 8 / 3)


def test_step_in_il_read_against_its_nominal_size_fails_the_row():
    # On the exploratory core +10% IL gave gm1 +9.2% and L -15.8%. Against the nominal 10% that reads -1.58,
    # outside -2 +- 0.3. Against gm1's own step in logs it reads -1.954.
    assert -0.158 / 0.10 > -2 + 0.3
    assert inductance_sensitivity((1.0, 1.0), (1.092, 0.842)) == pytest.approx(-1.954, rel=1e-3)


# REFUSED INPUT

NAN = float("nan")

REFUSED = [
    (thermal_voltage, (0.0,), {}, "temperature"),
    (thermal_voltage, (-300.0,), {}, "temperature"),
    (weak_inversion_gm, (-1e-6, 1.4, 300.0), {}, "current"),
    (weak_inversion_gm, (NAN, 1.4, 300.0), {}, "current"),
    (weak_inversion_gm, (1e-6, 0.9, 300.0), {}, "slope"),
    (weak_inversion_gm, (1e-6, NAN, 300.0), {}, "slope"),
    (weak_inversion_gm, (1e-6, 1.4, NAN), {}, "temperature"),
    (weak_inversion_series_resistance, (0.0, 1.4, 300.0), dict(gds1=2e-6, gds3=1e-6), "il"),
    (weak_inversion_series_resistance, (1e-6, 1.4, 300.0), dict(gds1=-2e-6, gds3=1e-6), "gds1"),
    (weak_inversion_series_resistance, (1e-6, 1.4, 300.0), dict(gds1=2e-6, gds3=NAN), "gds3"),
    (weak_inversion_series_resistance, (1e-6, 1.4, 300.0), dict(gds1=30e-6, gds3=1e-6), "gds1"),
    (weak_inversion_parallel_conductance, (1e-6, -1e-6, 1.4, 1.4, 300.0),
     dict(gds1=2e-6, gds2=1e-6, gsink=0.5e-6), "iq"),
    (weak_inversion_parallel_conductance, (1e-6, 1e-6, 1.4, 1.4, 300.0),
     dict(gds1=2e-6, gds2=1e-6, gsink=-0.5e-6), "gsink"),
    (weak_inversion_parallel_conductance, (1e-6, 1e-6, 1.4, 0.5, 300.0),
     dict(gds1=2e-6, gds2=1e-6, gsink=0.5e-6), "slope2"),
    (weak_inversion_inductance, (-200e-15, 1e-6, 1.4, 300.0), dict(gds1=2e-6), "c2"),
    (weak_inversion_inductance, (200e-15, 0.0, 1.4, 300.0), dict(gds1=2e-6), "il"),
    (weak_inversion_inductance, (200e-15, NAN, 1.4, 300.0), dict(gds1=2e-6), "il"),
    (weak_inversion_parallel_capacitance, (-150e-15,), {}, "c1"),
    (quality_factor, (0.0, L_PORT, 2e3, 1e-6), {}, "omega"),
    (quality_factor, (OMEGA, -L_PORT, 2e3, 1e-6), {}, "inductance"),
    (quality_factor, (OMEGA, L_PORT, NAN, 1e-6), {}, "series_resistance"),
    (quality_factor, (OMEGA, L_PORT, 2e3, NAN), {}, "parallel_conductance"),
    (quality_factor, (OMEGA, L_PORT, 2e3, 1e-6, -CP_PORT), {}, "parallel_capacitance"),
    (quality_factor, (OMEGA, L_PORT, 0.0, 0.0), {}, "series_resistance"),
    (self_resonance, (0.0, 2e3, CP_PORT), {}, "inductance"),
    (self_resonance, (L_PORT, 2e3, 0.0), {}, "parallel_capacitance"),
    (self_resonance, (L_PORT, 2e3, NAN), {}, "parallel_capacitance"),
    (lossy_inductance, (-62.4e-15, 15e-6), {}, "capacitance"),
    (lossy_inductance, (62.4e-15, 0.0), {}, "transconductance"),
    (lossy_series_resistance, (-0.4e-6, 15e-6), {}, "output_conductance"),
    (lossy_series_resistance, (0.4e-6, NAN), {}, "transconductance"),
    (lossy_parallel_resistance, (0.0,), {}, "transconductance"),
    (lossy_parallel_resistance, (-15e-6,), {}, "transconductance"),
    (central_step, (-1.35e-6,), {}, "value"),
    (central_step, (1.35e-6, 1.0), {}, "step"),
    (inductance_sensitivity, ((30e-6, 1e-4), (30e-6, 2e-4)), {}, "gm"),
    (inductance_sensitivity, ((30e-6, -1e-4), (33e-6, 1e-4)), {}, "first L"),
    (inductance_sensitivity, ((30e-6, 1e-4), (NAN, 1e-4)), {}, "second gm"),
    (inductance_sensitivity, ((30e-6, 1e-4), (33e-6,)), {}, "second"),
]


@pytest.mark.parametrize("function, args, kwargs, name", REFUSED,
                         ids=[f"{row[0].__name__}-{row[3]}-{index}" for index, row in enumerate(REFUSED)])
def test_refuses_non_physical_input(function, args, kwargs, name):
    with pytest.raises(ValueError, match=name):
        function(*args, **kwargs)


def test_refuses_a_string():
    with pytest.raises(ValueError, match="capacitance"):
        lossy_inductance("62.4f", 15e-6)


# AGAINST SIMULATION

def half_instances(key):
    """Every finger of one half of the device group, as the schematic of the committed design names it."""
    device = load_design(DESIGN).devices[key]
    return [f"@m.xdut.x{key}a_{unit}_{finger}.msky130_fd_pr__{device.model}"
            for unit in range(1, device.units + 1) for finger in range(1, device.fingers + 1)]


M1A = half_instances("m1")
M3A = half_instances("m3")
MIM = ["@c.xdut.xc2a.c1[capacitance]", "@c.xdut.xc2b.c1[capacitance]"]
PROBES = ([f"{device}[{quantity}]" for device in M1A for quantity in ("gm", "gds", "id")]
          + [f"{device}[{quantity}]" for device in M3A for quantity in ("gm", "gds")] + MIM)

TT_27C_KELVIN = 300.15


def total(values, devices, quantity):
    return sum(values[f"{device}[{quantity}]"] for device in devices)


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    """tt 27 C at the Lmax setting: qcode 10, well inside the window, with the MiM and with it open, and
    ratio 0, which turns M2 and MP off and leaves the port uncompensated."""
    design = load_design(DESIGN)
    inside = zin_settings(design)[10]
    uncompensated = Setting("lcode0_ratio0", design.il(0), 0.0)
    folder = tmp_path_factory.mktemp("models")

    sweeps, values = run_settings(design, [inside, uncompensated], "tt", 27, folder / "with_mim", probes=PROBES)
    core = re.sub(r"(?m)^XC2[ab] .*\n", "", render_core(design))
    open_sweeps, _ = run_settings(design, [inside], "tt", 27, folder / "without_mim", core=core)

    return dict(inside=analyse(sweeps[inside.name]), inside_values=values[inside.name],
                open=analyse(open_sweeps[inside.name]),
                uncompensated=analyse(sweeps[uncompensated.name]), uncompensated_values=values[uncompensated.name])


def test_lossy_inductance_against_simulated_mim_part(simulated):
    values = simulated["inside_values"]
    gm1 = total(values, M1A, "gm")

    # The two MiM halves in parallel are the differential capacitance across n2a and n2b
    model = lossy_inductance(sum(values[probe] for probe in MIM), gm1 / 2)
    mim_part = simulated["inside"].fit.l - simulated["open"].fit.l

    # The device part of C2 needs the operating-point capacitances, so the MiM part of L is compared: L with
    # the MiM less L with it open. 2% covers the fit of the open port, the gds1^2 term the lossy model leaves
    # out, and any part of L that does not scale with C2.
    assert model == pytest.approx(mim_part, rel=0.02)


def test_lossy_series_resistance_against_simulation(simulated):
    values = simulated["inside_values"]
    gm1 = total(values, M1A, "gm")
    g2 = total(values, M3A, "gm") + total(values, M3A, "gds") + total(values, M1A, "gds") - gm1

    # 2% covers the gds1^2 term and the fit
    assert lossy_series_resistance(g2 / 2, gm1 / 2) == pytest.approx(simulated["inside"].fit.rs, rel=0.02)


def test_lossy_parallel_resistance_against_uncompensated_port(simulated):
    gm1 = total(simulated["uncompensated_values"], M1A, "gm")

    # 5% covers gds1 and the sinks' output conductance, which the lossy model leaves out, and M1's
    # transcapacitance, which lowers Re(Y1)
    assert lossy_parallel_resistance(gm1 / 2) == pytest.approx(simulated["uncompensated"].fit.rp, rel=0.05)


def test_quality_factor_and_self_resonance_of_fitted_port_against_simulation(simulated):
    analysis = simulated["inside"]
    fit = analysis.fit

    q = quality_factor(2 * math.pi * analysis.peak.frequency, fit.l, fit.rs, 1 / fit.rp, fit.cp)
    resonance = self_resonance(fit.l, fit.rs, fit.cp) / (2 * math.pi)

    # The fit spans only the band below 0.7 times the self-resonance, so 1% allows for its extrapolation
    assert q == pytest.approx(analysis.peak.q, rel=0.01)
    assert resonance == pytest.approx(analysis.resonance, rel=0.01)


# One M1 unit, diode-connected with its body on its source, at 1 nA and 10 nA
UNIT_DECK = """* gm and ID of one M1 unit in weak inversion
I1 0 d1 dc 1n
X1 d1 d1 0 0 sky130_fd_pr__{model} w={w:g} l={l:g}
I2 0 d2 dc 10n
X2 d2 d2 0 0 sky130_fd_pr__{model} w={w:g} l={l:g}
.control
op
print {probes}
.endc
.end
"""


@pytest.fixture(scope="module")
def m1_unit(tmp_path_factory):
    """gm and ID of one M1 unit at 1 nA and at 10 nA, tt 27 C."""
    design = load_design(DESIGN)
    m1 = design.devices["m1"]
    probes = [f"@m.x{unit}.msky130_fd_pr__{m1.model}[{quantity}]" for unit in (1, 2) for quantity in ("gm", "id")]
    deck = UNIT_DECK.format(model=m1.model, w=m1.w, l=m1.l, probes=" ".join(probes))
    output = simulate(deck, tmp_path_factory.mktemp("m1_unit"), render_core(design), "tt", 27)

    values = []
    for probe in probes:
        match = re.search(rf"(?m)^{re.escape(probe)} = (\S+)$", output)
        assert match, f"ngspice printed no {probe}"
        values.append(float(match[1]))
    return (values[0], values[1]), (values[2], values[3])


def slope_at(gm, current):
    """The slope factor that makes equation 23 give gm at current, at 27 C."""
    return current / (gm * thermal_voltage(TT_27C_KELVIN))


def test_weak_inversion_gm_of_an_m1_unit_follows_its_current(m1_unit):
    (gm_low, id_low), (gm_high, id_high) = m1_unit

    # 5% covers the slope factor's drift over the decade as the gate voltage rises
    model = weak_inversion_gm(id_high, slope_at(gm_low, id_low), TT_27C_KELVIN)
    assert model == pytest.approx(gm_high, rel=0.05)


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="M1 (two 2/0.5 um units at 1.32 uA) is in moderate inversion at tt 27 C: gm1/ID is 22.2 /V "
                   "against 27.4 /V for a unit at 1 nA, so equation 23 gives 1.24 times the simulated gm1")
def test_weak_inversion_gm_against_simulation(simulated, m1_unit):
    values = simulated["inside_values"]
    gm1 = total(values, M1A, "gm")
    gm_low, id_low = m1_unit[0]

    model = weak_inversion_gm(total(values, M1A, "id"), slope_at(gm_low, id_low), TT_27C_KELVIN)
    assert model == pytest.approx(gm1, rel=0.10)
