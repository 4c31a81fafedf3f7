"""Known-answer tests of the parasitic reader."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import parasitics  # noqa: E402

CASE = Path(__file__).resolve().parent / "cases" / "cdac_extracted_small.spice"

PORTS = "TOPP MIDP LOWP H6P M5P TOPN MIDN LOWN H6N M5N VSS"
UNITS = """X0 TOPP H6P sky130_fd_pr__cap_mim_m3_1 l=7.912 w=7.912
X1 TOPP MIDP sky130_fd_pr__cap_mim_m3_1 l=9.017 w=9.017
X2 MIDP M5P sky130_fd_pr__cap_mim_m3_1 l=7.912 w=7.912
X3 TOPN H6N sky130_fd_pr__cap_mim_m3_1 l=7.912 w=7.912
X4 TOPN MIDN sky130_fd_pr__cap_mim_m3_1 l=9.017 w=9.017
X5 MIDN M5N sky130_fd_pr__cap_mim_m3_1 l=7.912 w=7.912
"""


def array(tmp_path, parasitic_lines, ports=PORTS, units=UNITS, name="cdac"):
    path = tmp_path / "cdac.spice"
    path.write_text(f".subckt {name} {ports}\n{units}{parasitic_lines}\n.ends\n")
    return parasitics.figures(parasitics.read_array(path))


def test_small_array_gives_its_known_answers():
    print("parasitics: reduced array with known C_P1, C_P2 and units")
    found = parasitics.figures(parasitics.read_array(CASE))
    assert found["c_p1_p_ff"] == pytest.approx(26.75, rel=1e-9)
    assert found["c_p2_p_ff"] == pytest.approx(1.75, rel=1e-9)
    assert found["c_p1_n_ff"] == pytest.approx(43.0, rel=1e-9)
    assert found["c_p2_n_ff"] == pytest.approx(3.0, rel=1e-9)
    assert found["mim_units_p"] == 6
    assert found["mim_units_n"] == 4
    assert found["mim_units"] == 10
    assert found["mim_dummies"] == 2


def test_capacitors_on_top_stay_out_of_c_p1(tmp_path):
    print("parasitics: TOP to ground and to a plate add nothing to C_P1")
    found = array(tmp_path, "C0 MIDP VSS 10f\nC1 TOPP VSS 30f\nC2 TOPP H6P 7f\nC3 TOPP MIDP 2f")
    assert found["c_p1_p_ff"] == pytest.approx(10.0)
    assert found["c_p2_p_ff"] == pytest.approx(2.0)


def test_top_and_mid_are_not_swapped(tmp_path):
    print("parasitics: MID carries 4 fF, TOP 40 fF")
    found = array(tmp_path, "C0 MIDP VSS 4f\nC1 TOPP VSS 40f")
    assert found["c_p1_p_ff"] == pytest.approx(4.0)


def test_sides_are_not_swapped(tmp_path):
    print("parasitics: side P 5 and 1 fF, side N 11 and 3 fF")
    found = array(tmp_path, "C0 MIDP VSS 5f\nC1 TOPP MIDP 1f\nC2 MIDN VSS 11f\nC3 MIDN TOPN 3f")
    assert (found["c_p1_p_ff"], found["c_p2_p_ff"]) == pytest.approx((5.0, 1.0))
    assert (found["c_p1_n_ff"], found["c_p2_n_ff"]) == pytest.approx((11.0, 3.0))


def test_coupling_to_the_other_side_counts_in_c_p1(tmp_path):
    print("parasitics: MIDP to TOPN is part of C_P1 of side P")
    found = array(tmp_path, "C0 MIDP TOPN 0.7f")
    assert found["c_p1_p_ff"] == pytest.approx(0.7)
    assert found["c_p1_n_ff"] == pytest.approx(0.0)


def test_net_pieces_of_a_resistance_extraction_join_their_net(tmp_path):
    print("parasitics: MIDP__2 is a piece of MIDP")
    found = array(tmp_path, "C0 MIDP__2 VSS 2f\nC1 MIDP VSS 1f\nRw0 MIDP MIDP__2 3.2")
    assert found["c_p1_p_ff"] == pytest.approx(3.0)


def test_port_names_read_in_either_case(tmp_path):
    print("parasitics: whole netlist in lower and in upper case")
    for text in (CASE.read_text().lower(), CASE.read_text().upper()):
        path = tmp_path / "cased.spice"
        path.write_text(text)
        found = parasitics.figures(parasitics.read_array(path))
        assert found["c_p1_p_ff"] == pytest.approx(26.75)
        assert found["c_p1_n_ff"] == pytest.approx(43.0)


def test_included_netlist_is_read(tmp_path):
    print("parasitics: a bench netlist that includes the extraction")
    wrapper = tmp_path / "cells.spice"
    wrapper.write_text(f'* The cells of bench cdac\n.include "{CASE}"\n')
    found = parasitics.figures(parasitics.read_array(wrapper))
    assert found["c_p2_n_ff"] == pytest.approx(3.0)


def test_first_definition_is_taken(tmp_path):
    print("parasitics: a second cdac is ignored, as ngspice does")
    path = tmp_path / "twice.spice"
    path.write_text(CASE.read_text() + f"\n.subckt cdac {PORTS}\n{UNITS}C0 MIDP VSS 1p\n.ends\n")
    found = parasitics.figures(parasitics.read_array(path))
    assert found["c_p1_p_ff"] == pytest.approx(26.75)


@pytest.mark.parametrize("word, farads", [
    ("1.5f", 1.5e-15), ("0.3pF", 0.3e-12), ("2e-15", 2e-15), ("500a", 5e-16),
    ("1.2E-14", 1.2e-14), ("3m", 3e-3), ("2meg", 2e6), ("7", 7.0), (".5u", 0.5e-6)])
def test_spice_numbers(word, farads):
    assert parasitics.spice_number(word) == pytest.approx(farads, rel=1e-12)


@pytest.mark.parametrize("word", ["f1", "{c}", "1.2.3f", "", "--1f"])
def test_garbled_numbers_fail(word):
    with pytest.raises(parasitics.NetlistError):
        parasitics.spice_number(word)


@pytest.mark.parametrize("text, says", [
    ("", "empty"),
    ("* a comment only\n", "empty"),
    (f".subckt cdac {PORTS}\n{UNITS}C0 MIDP VSS 1..2f\n.ends\n", "does not parse"),
    (f".subckt cdac {PORTS}\n{UNITS}C0 MIDP VSS\n.ends\n", "without a value"),
    (f".subckt other {PORTS}\n{UNITS}.ends\n", "no subcircuit cdac"),
    (f".subckt cdac {PORTS}\n{UNITS}", "no .ends"),
    (f".subckt cdac {PORTS}\nC0 MIDP VSS 1f\n.ends\n", "holds no"),
    (f".subckt cdac {PORTS}\nX0 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=2 w=2\n.ends\n", "between two nets"),
    (f".subckt cdac {PORTS.replace('MIDN ', '')}\n{UNITS.replace('MIDN', 'MID_N')}.ends\n", "no net MIDN"),
    (f".subckt cdac {PORTS.replace('TOPP ', '')}\n{UNITS.replace('TOPP', 'TOP')}.ends\n", "no net TOPP"),
    ("+ C0 MIDP VSS 1f\n", "continuation"),
])
def test_garbled_netlists_fail(tmp_path, text, says):
    path = tmp_path / "garbled.spice"
    path.write_text(text)
    with pytest.raises(parasitics.NetlistError, match=says):
        parasitics.figures(parasitics.read_array(path))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(parasitics.NetlistError, match="no such netlist"):
        parasitics.read_array(tmp_path / "absent.spice")


def test_missing_include_fails(tmp_path):
    wrapper = tmp_path / "cells.spice"
    wrapper.write_text('.include "absent.spice"\n')
    with pytest.raises(parasitics.NetlistError, match="no such netlist"):
        parasitics.read_array(wrapper)


def test_command_prints_figures_and_fails_plainly(tmp_path, capsys):
    print("parasitics: command on the small array, then on a missing file")
    assert parasitics.main([str(CASE)]) == 0
    printed = capsys.readouterr().out
    assert "c_p1_p_ff = 26.75" in printed
    assert "mim_units = 10" in printed
    assert parasitics.main([str(tmp_path / "absent.spice")]) == 1
    printed = capsys.readouterr().out
    assert "no such netlist" in printed
    assert " = " not in printed


def test_low_node_gives_its_known_answers():
    print("parasitics: LOW of each side, the lower bridge's load and the wiring beside it")
    found = parasitics.figures(parasitics.read_array(CASE))
    assert found["c_plow_p_ff"] == pytest.approx(9.0, rel=1e-9)
    assert found["c_pbl_p_ff"] == pytest.approx(1.25, rel=1e-9)
    assert found["c_plow_n_ff"] == pytest.approx(0.0, abs=1e-12)
    assert found["c_pbl_n_ff"] == pytest.approx(1.0, rel=1e-9)


def test_coupling_between_the_sides_gives_its_known_answers():
    print("parasitics: MIDP to TOPN 0.3 fF is the only coupling between the sides in the reduced array")
    found = parasitics.figures(parasitics.read_array(CASE))
    assert found["cross_side_node_ff"] == pytest.approx(0.3, rel=1e-9)
    assert found["cross_side_plate_ff"] == pytest.approx(0.0)


def test_coupling_between_the_sides_sums_each_node(tmp_path):
    print("parasitics: LOWP carries 2 fF to LOWN and 0.5 fF to MIDN, and 0.25 fF to the plate M5N")
    found = array(tmp_path, "C0 LOWP LOWN 2f\nC1 MIDN LOWP 0.5f\nC2 LOWP M5N 0.25f\nC3 LOWP M5P 9f\nC4 MIDP LOWP 7f")
    assert found["cross_side_node_ff"] == pytest.approx(2.5)
    assert found["cross_side_plate_ff"] == pytest.approx(0.25)
