import pytest

from dawn_gyrator import PROJECT_ROOT
from dawn_gyrator.opmodel import Layout
from dawn_gyrator.wiring import WiringError, capacitors, main, wiring

CASES = PROJECT_ROOT / "tests" / "cases"


def test_six_figures_are_the_means_of_the_halves():
    layout = wiring(CASES / "wiring_core.spice")
    assert isinstance(layout, Layout)

    # inp to ground 10 + 2 + 1 fF and inn 12 + 3 fF; n2a 4 fF and n2b 6 + 2 fF
    assert layout.node1 == pytest.approx(14e-15)
    assert layout.node2 == pytest.approx(6e-15)
    assert layout.across1 == pytest.approx(8e-15)
    assert layout.across2 == pytest.approx(3e-15)
    assert layout.same == pytest.approx(1.5e-15)
    assert layout.opposite == pytest.approx(1e-15)


def test_only_wiring_capacitors_are_read():
    found = capacitors(CASES / "wiring_core.spice")
    assert len(found) == 15
    assert ("n2b", "vss", pytest.approx(2e-15)) in found


@pytest.mark.parametrize("case, message", [
    ("wiring_garbled.spice", r"wiring_garbled.spice:4: value '1x2f' is not a capacitance"),
    ("wiring_fields.spice", r"wiring_fields.spice:4: a capacitor needs a name, two nodes and a value"),
    ("wiring_zero.spice", r"wiring_zero.spice:4: value '0f' is not above zero"),
    ("wiring_loop.spice", r"wiring_loop.spice:4: capacitor Cw1 has both ends on inn"),
    ("wiring_no_n2b.spice", r"no wiring capacitor on n2b"),
    ("no_such.spice", r"no such netlist"),
])
def test_netlist_it_cannot_read(case, message):
    with pytest.raises(WiringError, match=message):
        wiring(CASES / case)


def test_command_prints_the_figures(capsys):
    assert main([str(CASES / "wiring_core.spice")]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines == ["node1 = 14.000 fF", "node2 = 6.000 fF", "across1 = 8.000 fF", "across2 = 3.000 fF",
                     "same = 1.500 fF", "opposite = 1.000 fF"]


def test_command_fails_on_a_bad_netlist(capsys):
    assert main([str(CASES / "wiring_no_n2b.spice")]) == 1
    assert "no wiring capacitor on n2b" in capsys.readouterr().err
