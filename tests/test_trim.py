from collections import Counter
from dataclasses import replace
from types import SimpleNamespace

import numpy as np
import pytest

from dawn_gyrator import PROJECT_ROOT
from dawn_gyrator.bench import SimulationError, read_sweeps
from dawn_gyrator.bias import load_bias
from dawn_gyrator.block import Codes, TrimWindow, run_codes
from dawn_gyrator.design import DesignError, load_design
from dawn_gyrator.ratio import run_block_ratio
from dawn_gyrator.startup import main as startup_main
from dawn_gyrator.trim import check_trim, code_ratio, load_trim, nominal_step, top_ratio, trim_groups

SPECS = PROJECT_ROOT / "specs"
CASES = PROJECT_ROOT / "tests" / "cases"

TT_27 = SimpleNamespace(name="tt_27", process="tt", temp=27, vdd=1.8)


@pytest.fixture(scope="module")
def core():
    return load_design(SPECS / "dai_core.design.toml")


@pytest.fixture(scope="module")
def bias():
    return load_bias(SPECS / "dai_bias.design.toml")


@pytest.fixture(scope="module")
def trim():
    return load_trim(SPECS / "dai_trim.design.toml")


def devices(trim, core):
    return [device for group in trim_groups(trim, core) for device in group["devices"]]


# DESIGN FILE

@pytest.mark.parametrize("case, words", [
    ("dai_trim_no_iq.design.toml", "table 'iq' is missing"),
    ("dai_trim_two_leg_units.design.toml", "device.leg is one unit"),
    ("dai_trim_offset_over.design.toml", "take all of the 20 units. current"),
    ("dai_trim_four_base_legs.design.toml", "must be a multiple of 3"),
    ("garbled.toml", "not valid TOML"),
    ("nothing_here.design.toml", "no such design file"),
])
def test_design_file_refused(case, words):
    with pytest.raises(DesignError, match=words):
        load_trim(CASES / case)


def test_one_unit_left_at_code_zero_is_accepted():
    assert load_trim(CASES / "dai_trim_offset_fits.design.toml").trim_units == 21


def test_core_design_file_is_not_a_trim_design():
    with pytest.raises(DesignError, match="must be \"dai_trim\""):
        load_trim(SPECS / "dai_core.design.toml")


def test_committed_trim_fits_the_core_and_bias(trim, core, bias):
    check_trim(trim, core, bias)


def test_legs_of_another_unit_than_the_mirror_refused(core, bias):
    with pytest.raises(DesignError, match="device.leg must be the unit of"):
        check_trim(load_trim(CASES / "dai_trim_wide_leg.design.toml"), core, bias)


@pytest.mark.parametrize("offset, units", [(-1, 0), (1, 0), (0, 1)])
def test_top_code_or_step_other_than_the_core_refused(trim, core, bias, offset, units):
    # One offset unit either way, or one trim unit more, from the committed design
    with pytest.raises(DesignError, match="give the top ratio"):
        check_trim(replace(trim, offset_units=trim.offset_units + offset, trim_units=trim.trim_units + units), core,
                   bias)


# NETLIST

def test_every_instance_named_once(trim, core):
    names = Counter(device["name"] for device in devices(trim, core))
    assert max(names.values()) == 1


def test_references_are_single_units_of_the_core(trim, core):
    found = devices(trim, core)
    for prefix, key in (("MLr_", "ml"), ("MQ_", "ml"), ("MF_", "ml"), ("MPr_", "mp"), ("MPf_", "mp"),
                        ("MTr_", "mt")):
        unit = core.devices[key]
        reference = [device for device in found if device["name"].startswith(prefix)]
        assert [(device["model"], device["w"], device["l"]) for device in reference] == [
            (unit.model, f"{unit.w:g}", f"{unit.l:g}")]


def test_diodes_share_gate_and_drain(trim, core):
    found = {device["name"]: device for device in devices(trim, core)}
    for name, net in (("MLr_1_1", "il_ref"), ("MTr_1_1", "iqn_ref"), ("MTD_1_1", "trim")):
        assert found[name]["gate"] == found[name]["drain"] == net


def test_dac_unit_counts(trim, core):
    found = devices(trim, core)
    count = Counter(device["name"].split("_")[0] for device in found)
    assert count["MDbase"] == trim.base_legs == 3
    assert [count[f"MD{bit}"] for bit in range(2)] == [1, 2]
    assert [count[f"MQS{bit}"] for bit in range(4)] == [1, 2, 4, 8]
    assert count["MTD"] == trim.trim_units
    assert count["MQO"] == trim.offset_units


@pytest.mark.parametrize("key, units, words", [
    ("mp", 6, "device.mp must have device.ml's 8 units"),
    ("mt", 8, "device.mt must have 16 units"),
    ("ml", 9, "device.mp must have device.ml's 9 units"),
])
def test_unit_counts_that_break_the_ratios_refused(trim, core, key, units, words):
    devices = dict(core.devices, **{key: replace(core.devices[key], units=units)})
    with pytest.raises(DesignError, match=words):
        trim_groups(trim, replace(core, devices=devices))


def test_references_of_two_finger_units_refused(trim, core):
    devices = dict(core.devices, ml=replace(core.devices["ml"], fingers=2))
    with pytest.raises(DesignError, match="device.ml must be units of one finger"):
        trim_groups(trim, replace(core, devices=devices))


def test_replica_runs_at_the_core_density(trim, core):
    found = {device["name"]: device for device in devices(trim, core)}
    m3, ml = core.devices["m3"], core.devices["ml"]
    load, sink, follower = found["M3r_1_1"], found["MLs_1_1"], found["M1r_1_1"]

    # Hand figure: M3 is 8 um wide per side and ML has 8 units per side, so M3r is 1 um wide at one unit's current
    assert (load["model"], load["w"], load["l"]) == (m3.model, "1", f"{m3.l:g}")
    assert (load["drain"], load["gate"], load["source"], load["body"]) == ("vdd", "vdd", "n2r", "n2r")
    assert (sink["w"], sink["l"], sink["drain"], sink["gate"]) == (f"{ml.w:g}", f"{ml.l:g}", "n2r", "il_ref")
    assert (follower["drain"], follower["gate"], follower["source"], follower["body"]) == (
        "iqp_ref", "n2r", "balance", "balance")


def test_loop_nodes(trim, core):
    # MQ, the MP reference and the steps meet on balance; the offset units feed the follower from iqp_ref
    found = devices(trim, core)
    by_prefix = lambda prefix: {device["drain"] for device in found if device["name"].startswith(prefix)}
    assert by_prefix("MQ_") == by_prefix("MPr_") == by_prefix("MQS") == {"balance"}
    assert by_prefix("MQO") == {"iqp_ref"}
    assert {device["gate"] for device in found if device["name"].startswith("MPr_")} == {"iqp_ref"}


def test_replica_too_narrow_refused(trim, core):
    devices = dict(core.devices, m3=replace(core.devices["m3"], w=0.5, fingers=1))
    with pytest.raises(DesignError, match="leaves 0.06 um for the replica's M3r"):
        trim_groups(trim, replace(core, devices=devices))


def test_offset_units_feed_the_follower():
    with pytest.raises(DesignError, match="field 'offset_units'"):
        load_trim(CASES / "dai_trim_no_offset.design.toml")


def test_switch_sense(trim, core):
    # An IL leg is on while its bit is 1, and an IQ step while its bit is 0
    found = {device["name"]: device for device in devices(trim, core)}
    assert found["MSL1on_1_1"]["gate"] == "lcode1_b"
    assert found["MSL1off_1_1"]["gate"] == "lcode1"
    assert found["MSQ2on_1_1"]["gate"] == "qcode2"
    assert found["MSQ2off_1_1"]["gate"] == "qcode2_b"

    # The IQ bits pass the trim diode's gate through a PMOS and NMOS pair, the IL bits through a PMOS alone
    assert (found["MSQ2onn_1_1"]["gate"], found["MSQ2onn_1_1"]["source"]) == ("qcode2_b", "trim")
    assert "MSL1onn_1_1" not in found


# CODES

def test_code_ratio_from_unit_counts(trim):
    # Hand figures: 3 offset units of 100 give 0.97 at the top code, and each code below takes one unit more
    trim = replace(trim, trim_units=100, offset_units=3)
    assert code_ratio(trim, 15) == pytest.approx(0.97)
    assert code_ratio(trim, 14) == pytest.approx(0.96)
    assert code_ratio(trim, 0) == pytest.approx(0.82)
    assert nominal_step(trim) == pytest.approx(0.01)
    assert top_ratio(trim) == pytest.approx(0.97)


@pytest.mark.parametrize("code", [-1, 16])
def test_code_ratio_outside_the_codes(trim, code):
    with pytest.raises(DesignError, match="outside 0 to 15"):
        code_ratio(trim, code)


def test_pin_levels():
    assert Codes(2, 5).levels == dict(lcode0=0, lcode1=1, qcode0=1, qcode1=0, qcode2=1, qcode3=0)
    assert Codes(1, 10).levels == dict(lcode0=1, lcode1=0, qcode0=0, qcode1=1, qcode2=0, qcode3=1)


@pytest.mark.parametrize("lcode, qcode", [(4, 0), (0, 16), (-1, 3)])
def test_codes_outside_the_pins(lcode, qcode):
    with pytest.raises(ValueError, match="must lie in"):
        Codes(lcode, qcode)


# START-UP POST SCRIPT

def write_state(path, split, port, scale="time"):
    path.write_text(f"{scale} split port\n0 0 0\n1e-4 {split:.6e} {port:.6e}\n")


def write_startup(folder, running=10e-6, final=10e-6, settle_us=40.0, ramps=(10.0,), split=1e-6, port=0.85,
                  ended=None):
    """ended gives the split and port at the end of the ramps, by default those of the running block."""
    (folder / "running.dat").write_text(f"running\n{running:.6e}\n")
    write_state(folder / "running_state.dat", split, port, scale="vdd")
    for ramp in ramps:
        time = np.linspace(0, (ramp + 300) * 1e-6, 3001)
        current = np.where(time < (ramp + settle_us) * 1e-6, 0.5 * final, final)
        np.savetxt(folder / f"ramp_{ramp:g}us.dat", np.column_stack([time, current]), header="time supply",
                   comments="")
        write_state(folder / f"state_{ramp:g}us.dat", *(ended or (split, port)))


def test_startup_figures(tmp_path, capsys):
    write_startup(tmp_path, final=9.9e-6, ramps=(10.0, 1000.0))
    assert startup_main([str(tmp_path)]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert printed[0].startswith("t_settle_us = 40")
    assert printed[1] == "i_final_ratio = 0.99"
    assert len(printed) == 4


# Each damage replaces one file of the run with this text, or removes it where the text is None
DAMAGES = {
    "no running": ("running.dat", None),
    "no ramp": ("ramp_10us.dat", None),
    "garbled ramp": ("ramp_10us.dat", "time supply\n1e-6 nonsense\n"),
    "zero running": ("running.dat", "running\n0.0\n"),
    "no running state": ("running_state.dat", None),
    "no ramp state": ("state_10us.dat", None),
    "garbled state": ("state_10us.dat", "time split port\n1e-6 0.1 nan\n"),
    "state without port": ("state_10us.dat", "time split\n1e-6 0.1\n"),
    "state without rows": ("state_10us.dat", "time split port\n"),
}


@pytest.mark.parametrize("damage", DAMAGES)
def test_startup_bad_input_fails(tmp_path, damage):
    write_startup(tmp_path)
    name, text = DAMAGES[damage]
    if text is None:
        (tmp_path / name).unlink()
    else:
        (tmp_path / name).write_text(text)
    assert startup_main([str(tmp_path)]) == 1


# A latched core keeps the supply current, so only the state at the end of the ramp shows it
@pytest.mark.parametrize("split, port, fails", [
    (1e-6 + 0.0101, 0.85, True), (1e-6 + 0.0099, 0.85, False), (1e-6 - 0.0101, 0.85, True),
    (1e-6, 0.85 + 0.0101, True), (1e-6, 0.85 - 0.0099, False), (1e-6, 0.85 - 0.0101, True)])
def test_startup_fails_a_latched_core(tmp_path, capsys, split, port, fails):
    write_startup(tmp_path, ended=(split, port))

    code = startup_main([str(tmp_path)])

    assert code == (1 if fails else 0)
    if fails:
        assert "powered up in another state" in capsys.readouterr().err


# THROUGH THE BLOCK

def test_block_ratio_against_the_unit_counts(trim, core, bias, tmp_path):
    # Hand figures from the unit counts: r at the top code and one step, to half the ratio command's bound
    ratios = run_block_ratio(core, bias, trim, TT_27, tmp_path)
    top, below = ratios[15], ratios[14]
    assert top.half_a == pytest.approx(top_ratio(trim), abs=0.15 * nominal_step(trim))
    assert top.half_a - below.half_a == pytest.approx(nominal_step(trim), rel=0.05)
    assert top.half_a == pytest.approx(top.half_b, rel=1e-3)


def test_study_current_against_hand_figures(trim, core, bias):
    # The study current is r's distance from the top code times one ML unit's current: IL at lcode 0 and 27 C
    # over ML's units per side, and at lcode 3 and -40 C twice that, scaled as a PTAT current by 233.15/300.15
    window = TrimWindow(core, bias, trim)
    top = top_ratio(trim)
    unit = core.il_ua * 1e-6 / core.devices["ml"].units
    first, second = window.settings(27, 0, [top + 0.02, top - 0.01])
    assert float(first["params"]["knob"]) == pytest.approx(0.02 * unit, rel=1e-5)
    assert first["alters"][-1] == f"alter vknob dc={0.02 * unit * 1e6:.6e}"
    assert float(second["params"]["knob"]) == pytest.approx(-0.01 * unit, rel=1e-5)
    cold, = window.settings(-40, 3, [top + 0.02])
    assert float(cold["params"]["knob"]) == pytest.approx(0.02 * 2 * unit * 233.15 / 300.15, rel=1e-5)
    assert cold["params"]["lcode1"] == cold["params"]["lcode0"] == 1
    assert all(cold["params"][f"qcode{bit}"] == 1 for bit in range(4))


def test_study_current_comes_from_a_voltage_source(trim, core, bias):
    # optran leaves an independent current source out of its operating point, so the deck has none but the AC drive
    deck = TrimWindow(core, bias, trim).deck(TrimWindow(core, bias, trim).settings(27, 0, [0.95]))
    assert "Gknob xdut.xtrim.balance 0 knob 0 1u" in deck
    assert "Vknob knob 0 0" in deck.splitlines()
    assert [line for line in deck.splitlines() if line.startswith("I")] == ["Iac inn inp dc 0 ac 1"]


def test_block_il_against_the_bias_branch(trim, core, bias, tmp_path):
    # Hand figure of IL at lcode 0: each leg is one unit of the bias mirror and carries one unit's current, the
    # base legs run the ML reference, one ML unit, and each half has ML's units. The legs' drains sit at the ML
    # reference and the mirror's at pbias, so the tolerance is 5%.
    unit = "@m.xdut.xbias.xmp2_1_1.msky130_fd_pr__pfet_01v8_lvt[id]"
    values = run_codes(core, bias, trim, [Codes(0, 15)], "tt", 27, tmp_path, probes=[unit])
    ratio, = run_block_ratio(core, bias, trim, TT_27, tmp_path / "ratio", qcodes=[15])

    hand = core.devices["ml"].units * trim.base_legs * abs(values["lcode0_qcode15"][unit])

    assert ratio.il_a == pytest.approx(hand, rel=0.05)
    assert ratio.il_b == pytest.approx(hand, rel=0.05)


# A block that never started ends far from the running current, and its figures carry the failure
@pytest.mark.parametrize("final, fails", [(10e-6 * 1.0201, False), (10e-6 * 1.0199, True), (10e-6 * 0.9799, False),
                                          (10e-6 * 0.9801, True), (1e-10, False)])
def test_startup_state_is_judged_at_the_running_current(tmp_path, capsys, final, fails):
    write_startup(tmp_path, final=final, ended=(0.3, 1.37))

    code = startup_main([str(tmp_path)])

    out = capsys.readouterr().out
    assert code == (1 if fails else 0)
    if not fails:
        assert f"i_final_ratio = {final / 10e-6:.6g}" in out


def test_sweeps_need_every_file(tmp_path):
    with pytest.raises(SimulationError, match="ngspice wrote no lcode0_point000.dat"):
        read_sweeps(tmp_path, ["lcode0_point000"])
