from collections import Counter
from types import SimpleNamespace

import numpy as np
import pytest

from dawn_gyrator import PROJECT_ROOT
from dawn_gyrator.bias import load_bias
from dawn_gyrator.block import Codes, run_codes
from dawn_gyrator.design import DesignError, load_design
from dawn_gyrator.ratio import run_block_ratio
from dawn_gyrator.startup import main as startup_main
from dawn_gyrator.trim import code_ratio, load_trim, nominal_step, sink_width, top_ratio, trim_groups

SPECS = PROJECT_ROOT / "specs"
CASES = PROJECT_ROOT / "tests" / "cases"

TT_27 = SimpleNamespace(name="tt_27", process="tt", temp=27, vdd=1.8)


@pytest.fixture(scope="module")
def core():
    return load_design(SPECS / "dai_core.design.toml")


@pytest.fixture(scope="module")
def trim(core):
    return load_trim(SPECS / "dai_trim.design.toml", core)


def devices(trim, core):
    return [device for group in trim_groups(trim, core) for device in group["devices"]]


# DESIGN FILE

@pytest.mark.parametrize("case, words", [
    ("dai_trim_no_reference.design.toml", "table 'reference' is missing"),
    ("dai_trim_two_leg_units.design.toml", "device.leg is one unit"),
    ("garbled.toml", "not valid TOML"),
    ("nothing_here.design.toml", "no such design file"),
])
def test_design_file_refused(case, words):
    with pytest.raises(DesignError, match=words):
        load_trim(CASES / case)


def test_core_design_file_is_not_a_trim_design():
    with pytest.raises(DesignError, match="must be \"dai_trim\""):
        load_trim(SPECS / "dai_core.design.toml")


# NETLIST

def test_every_instance_named_once(trim, core):
    names = Counter(device["name"] for device in devices(trim, core))
    assert max(names.values()) == 1


def test_references_are_series_stacks_of_the_core_units(trim, core):
    found = devices(trim, core)
    for prefix, key in (("MLr_", "ml"), ("MPr_", "mp"), ("MTr_", "mt"), ("MPf_", "mp")):
        stack = [device for device in found if device["name"].startswith(prefix)]
        unit = core.devices[key]
        assert len(stack) == trim.series
        assert {(device["w"], device["l"]) for device in stack} == {(f"{unit.w:g}", f"{unit.l:g}")}


def test_dac_legs_are_binary(trim, core):
    found = devices(trim, core)
    count = Counter(device["name"].split("_")[0] for device in found)
    assert count["MDbase"] == trim.base_legs
    assert [count[f"MD{bit}"] for bit in range(2)] == [1, 2]
    assert [count[f"MQS{bit}"] for bit in range(4)] == [1, 2, 4, 8]


def test_switch_sense(trim, core):
    # An IL leg is on while its bit is 1, and an IQ step while its bit is 0
    found = {device["name"]: device for device in devices(trim, core)}
    assert found["MSL1on_1_1"]["gate"] == "lcode1_b"
    assert found["MSL1off_1_1"]["gate"] == "lcode1"
    assert found["MSQ2on_1_1"]["gate"] == "qcode2"
    assert found["MSQ2off_1_1"]["gate"] == "qcode2_b"


# MQ SINK

def test_sink_width_follows_the_top_ratio(core):
    # ML's 1.67 um at r = 0.99 gives 1.6533 um, 1.65 on the 10 nm grid; at r = 1.02, 1.7034 gives 1.70
    assert sink_width(core) == pytest.approx(round(core.devices["ml"].w * core.trim.top_ratio, 2))
    for ratio, width in ((0.99, 1.65), (1.02, 1.70)):
        design = SimpleNamespace(devices=dict(ml=SimpleNamespace(w=1.67)), trim=SimpleNamespace(top_ratio=ratio))
        assert sink_width(design) == pytest.approx(width)


def test_trim_sink_width_needs_the_core():
    with pytest.raises(DesignError, match="device.sink takes its width from the dai_core design"):
        load_trim(SPECS / "dai_trim.design.toml")


def test_trim_sink_width_comes_from_the_core(trim, core):
    assert trim.devices["sink"].w == pytest.approx(sink_width(core))


# CODES

def test_code_ratio_steps_down_from_the_top(trim, core):
    step = nominal_step(trim, core)
    assert code_ratio(trim, core, 15) == pytest.approx(top_ratio(trim, core))
    assert code_ratio(trim, core, 14) == pytest.approx(top_ratio(trim, core) - step)
    assert 0.009 < step < 0.012


@pytest.mark.parametrize("code", [-1, 16])
def test_code_ratio_outside_the_codes(trim, core, code):
    with pytest.raises(DesignError, match="outside 0 to 15"):
        code_ratio(trim, core, code)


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

def test_block_ratio_against_the_drawn_sizes(trim, core, tmp_path):
    # The top code's r and one step from the drawn sizes, as a hand figure: the series stacks carry a few
    # per cent less than their share in the kit's models, so the tolerance is 4% on r and 15% on the step
    ratios = run_block_ratio(core, load_bias(SPECS / "dai_bias.design.toml"), trim, TT_27, tmp_path)
    top, below = ratios[15], ratios[14]
    assert top.half_a == pytest.approx(top_ratio(trim, core), rel=0.04)
    assert top.half_a - below.half_a == pytest.approx(nominal_step(trim, core), rel=0.15)
    assert top.half_a == pytest.approx(top.half_b, rel=1e-3)


def test_block_il_against_the_bias_branch(trim, core, tmp_path):
    # Hand figure of IL at lcode 0: three legs of W/L 1.8/12 against the bias mirror's 4/4 each carry 0.15 of
    # the bias branch current into the ML reference, whose three units in series carry a sixth of the two
    # core units in parallel. The series stack's shortfall is a few per cent, so the tolerance is 10%.
    bias = load_bias(SPECS / "dai_bias.design.toml")
    branch = "@m.xdut.xbias.xmp2_1_1.msky130_fd_pr__pfet_01v8_lvt[id]"
    values = run_codes(core, bias, trim, [Codes(0, 15)], "tt", 27, tmp_path, probes=[branch])
    ratio, = run_block_ratio(core, bias, trim, TT_27, tmp_path / "ratio", qcodes=[15])
    legs = trim.base_legs * (trim.devices["leg"].w / trim.devices["leg"].l) / (bias.devices["mp"].w / bias.devices["mp"].l)

    hand = 2 * trim.series * legs * abs(values["lcode0_qcode15"][branch])

    assert ratio.il_a == pytest.approx(hand, rel=0.10)
    assert ratio.il_b == pytest.approx(hand, rel=0.10)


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
