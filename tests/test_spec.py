import subprocess
import sys
from pathlib import Path

import pytest

from dawn_gyrator.design import DesignError, load_design
from dawn_gyrator.spec import SpecError, load_spec

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def test_default_spec_has_fifteen_corners():
    spec = load_spec(ROOT / "specs" / "dai.toml")
    assert spec.kit == "sky130A"
    assert spec.vdd == 1.8
    assert spec.l_target_uh == 400
    assert spec.current_ua == 20
    assert len(spec.corners) == 15
    assert {corner.process for corner in spec.corners} == {"tt", "ss", "ff", "sf", "fs"}
    assert {corner.temp for corner in spec.corners} == {-40, 27, 125}


def test_default_spec_corners_are_the_limits_corners():
    import tomllib

    limits = tomllib.loads((ROOT / "signoff" / "dai.limits.toml").read_text())
    spec = load_spec(ROOT / "specs" / "dai.toml")
    assert [(c.name, c.process, c.vdd, c.temp) for c in spec.corners] == \
        [(c["name"], c["process"], c["vdd"], c["temp"]) for c in limits["corner"]]


def test_smallest_valid_spec_loads():
    spec = load_spec(CASES / "one_corner.toml")
    assert [corner.name for corner in spec.corners] == ["tt_27"]
    assert load_design(spec.design).cell == "dai_core"


def test_top_of_supply_range_loads():
    assert load_spec(CASES / "vdd_top.toml").vdd == 1.95


@pytest.mark.parametrize("case, words", [
    ("nokit.toml", ["'kit'", "nokit", "sky130A"]),
    ("missing_l_target.toml", ["'inductor.l_target_uh'", "missing"]),
    ("garbled.toml", ["not valid TOML", "l_ratio = = 3"]),
    ("string_q_peak.toml", ["'inductor.q_peak'", "number"]),
    ("vdd_over.toml", ["'supply.vdd'", "1.96"]),
    ("corner_too_cold.toml", ["'corner[1].temp'", "-56"]),
    ("bad_process.toml", ["'corner[1].process'", "xx"]),
    ("repeated_corner.toml", ["'corner.name'", "tt_27"]),
    ("no_typical.toml", ["tt corner at 27"]),
    ("misspelt_field.toml", ["'inductor.srf_mhx'"]),
    ("no_corner.toml", ["'corner'", "missing"]),
    ("absent.toml", ["no such spec file"]),
])
def test_bad_spec_is_refused_by_name(case, words):
    with pytest.raises(SpecError) as caught:
        load_spec(CASES / case)
    for word in words:
        assert word in str(caught.value)


def test_command_refuses_nokit_with_exit_code():
    done = subprocess.run([sys.executable, "-m", "dawn_gyrator", "check", str(CASES / "nokit.toml")],
                          capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 2
    assert "nokit" in done.stderr and done.stdout == ""


def test_command_reports_default_spec():
    done = subprocess.run([sys.executable, "-m", "dawn_gyrator", "check", "specs/dai.toml"],
                          capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 0, done.stderr
    assert "15 corners" in done.stdout


def test_design_file_refuses_short_lvt_channel(tmp_path):
    text = (ROOT / "specs" / "dai_core.design.toml").read_text()
    broken = tmp_path / "short.design.toml"
    head, m2 = text.split("[device.m2]")
    broken.write_text(head + "[device.m2]" + m2.replace("l = 0.5", "l = 0.34", 1))
    with pytest.raises(DesignError, match=r"device.m2: field 'l' is 0.34"):
        load_design(broken)


def test_design_file_refuses_missing_mim(tmp_path):
    text = (ROOT / "specs" / "dai_core.design.toml").read_text()
    broken = tmp_path / "nomim.design.toml"
    broken.write_text(text.split("[mim]")[0])
    with pytest.raises(DesignError, match="table 'mim' is missing"):
        load_design(broken)


def test_design_file_refuses_garbled_toml(tmp_path):
    text = (ROOT / "specs" / "dai_core.design.toml").read_text()
    broken = tmp_path / "garbled.design.toml"
    garbled = text.replace("step = 0.01", "step = = 0.01")
    assert garbled != text
    broken.write_text(garbled)
    with pytest.raises(DesignError, match="not valid TOML"):
        load_design(broken)


def test_design_file_refuses_another_cell(tmp_path):
    text = (ROOT / "specs" / "dai_core.design.toml").read_text()
    broken = tmp_path / "other.design.toml"
    broken.write_text(text.replace('cell = "dai_core"', 'cell = "dai_bias"'))
    with pytest.raises(DesignError, match="field 'cell'"):
        load_design(broken)
