from types import SimpleNamespace

import numpy as np
import pytest

from dawn_gyrator import PROJECT_ROOT
from dawn_gyrator.bench import SimulationError
from dawn_gyrator.design import load_design
from dawn_gyrator.report import VIEWS, CornerSweep, write_report
from dawn_gyrator.zin import Sweep, ZinError, analyse, model_zin

DESIGN = PROJECT_ROOT / "specs" / "dai_core.design.toml"
RUN = "a synthetic run"


def sweep(l, cp=0.02e-12):
    frequency = np.logspace(4, 9, 501)
    return Sweep(frequency, model_zin(2 * np.pi * frequency, 2e3, l, 5e6, cp))


def corner(name, process="tt", temp=27):
    return SimpleNamespace(name=name, process=process, temp=temp)


def result(name, l, process="tt", temp=27):
    found = sweep(l)
    return CornerSweep(corner(name, process, temp), found, analyse(found).figures(), None)


def test_datasheet_lists_each_corner_and_names_the_run(tmp_path):
    results = [result("tt_27", 400e-6), result("ss_m40", 600e-6, "ss", -40)]
    path = write_report(load_design(DESIGN), results, tmp_path, RUN)
    text = path.read_text()

    assert RUN in text
    rows = [line for line in text.splitlines() if line.startswith("| tt_27") or line.startswith("| ss_m40")]
    assert [row.split("|")[1].strip() for row in rows] == ["tt_27", "ss_m40"]
    assert float(rows[0].split("|")[2]) == pytest.approx(400, rel=0.01)
    assert float(rows[1].split("|")[2]) == pytest.approx(600, rel=0.01)
    for name, *_ in VIEWS:
        assert (tmp_path / f"{name}.png").stat().st_size > 0
        assert f"({name}.png)" in text


def test_port_that_is_not_an_inductor_is_written_as_such(tmp_path):
    frequency = np.logspace(4, 9, 501)
    capacitive = Sweep(frequency, 1 / (2j * np.pi * frequency * 1e-12))
    with pytest.raises(ZinError) as error:
        analyse(capacitive)
    results = [CornerSweep(corner("tt_27"), capacitive, None, str(error.value))]
    text = write_report(load_design(DESIGN), results, tmp_path, RUN).read_text()
    assert "| tt_27 | | | not an inductor:" in text


def test_no_corner_fails(tmp_path):
    with pytest.raises(SimulationError, match="no corner"):
        write_report(load_design(DESIGN), [], tmp_path, RUN)
