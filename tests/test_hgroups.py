"""Known-answer tests of the H group bench."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import hgroups  # noqa: E402
import parasitics  # noqa: E402

CASE = Path(__file__).resolve().parent / "cases" / "hgroups_extracted_small.spice"
SCHEMATIC = Path(__file__).resolve().parent.parent / "cells" / "cdac.sp"


def steps(w9=8.0, w8=4.0, w7=2.0, w6=1.0, scale=0.0925):
    return {"h9": w9 * scale, "h8": w8 * scale, "h7": w7 * scale, "h6": w6 * scale}


def test_binary_groups_give_no_dnl():
    print("hgroups: steps of 8, 4, 2 and 1 units")
    found = hgroups.transitions(steps())
    assert [found[f"{group}_lsb"] for group in hgroups.GROUPS] == pytest.approx([512, 256, 128, 64])
    for code in (511, 255, 127):
        assert found[f"dnl_{code}_lsb"] == pytest.approx(0, abs=1e-12)


def test_light_bit9_reads_at_code_511_alone():
    print("hgroups: bit 9 short by 1/64 of a unit, which is one LSB")
    found = hgroups.transitions(steps(w9=8 - 1 / 64))
    lsb = (8 - 1 / 64 + 4 + 2 + 2) * 0.0925 / 1024
    assert found["dnl_511_lsb"] == pytest.approx(-(1 / 64) * 0.0925 / lsb)
    assert found["dnl_511_lsb"] == pytest.approx(-1.0, rel=0.01)
    assert found["dnl_255_lsb"] == pytest.approx(0, abs=1e-12)
    assert found["dnl_127_lsb"] == pytest.approx(0, abs=1e-12)


def test_heavy_bit6_reads_at_every_transition():
    print("hgroups: bit 6 heavy by 0.01 unit, counted twice with the lower part")
    found = hgroups.transitions(steps(w6=1.01))
    lsb = (8 + 4 + 2 + 2.02) * 0.0925 / 1024
    expected = -0.02 * 0.0925 / lsb
    for code in (511, 255, 127):
        assert found[f"dnl_{code}_lsb"] == pytest.approx(expected)
    assert found["h6_lsb"] == pytest.approx(1.01 * 0.0925 / lsb)


def test_bit8_and_bit7_errors_have_their_own_signs():
    print("hgroups: bit 8 heavy and bit 7 light by 0.02 unit")
    found = hgroups.transitions(steps(w8=4.02, w7=1.98))
    lsb = 16 * 0.0925 / 1024
    assert found["dnl_511_lsb"] == pytest.approx(0, abs=1e-12)
    assert found["dnl_255_lsb"] == pytest.approx(0.04 * 0.0925 / lsb)
    assert found["dnl_127_lsb"] == pytest.approx(-0.02 * 0.0925 / lsb)


@pytest.mark.parametrize("broken, says", [
    ({"h9": -0.74}, "H9"),
    ({"h6": 0.0}, "H6"),
    ({"h7": float("nan")}, "H7"),
])
def test_a_step_that_is_not_up_fails(broken, says):
    values = steps()
    values.update(broken)
    with pytest.raises(hgroups.StepError, match=says):
        hgroups.transitions(values)


def test_a_missing_group_fails():
    values = steps()
    del values["h8"]
    with pytest.raises(hgroups.StepError, match="no step of H8"):
        hgroups.transitions(values)


@pytest.mark.parametrize("first, second", [("p", "n"), ("n", "p")])
def test_worst_error_is_the_largest_magnitude_of_either_side(first, second):
    print(f"hgroups: worst of side {first.upper()} at -0.08 LSB and side {second.upper()} at +0.05 LSB")
    by_side = {first: {"dnl_511_lsb": -0.08, "dnl_255_lsb": 0.01, "dnl_127_lsb": 0.0},
               second: {"dnl_511_lsb": 0.02, "dnl_255_lsb": 0.0, "dnl_127_lsb": 0.05}}
    assert hgroups.worst_error(by_side) == pytest.approx(0.08)


def test_worst_error_needs_both_sides():
    with pytest.raises(hgroups.StepError, match="expected both"):
        hgroups.worst_error({"p": {"dnl_511_lsb": 0.0, "dnl_255_lsb": 0.0, "dnl_127_lsb": 0.0}})


def test_steps_are_read_as_the_mean_of_rise_and_fall():
    print("hgroups: rises and falls of 740, 370, 185 and 92.5 mV on side P")
    times = [0.0]
    values = {"p": [0.8], "n": [0.8]}
    sizes = {"h9": 0.74, "h8": 0.37, "h7": 0.185, "h6": 0.0925}
    for side in hgroups.SIDES:
        for group in hgroups.GROUPS:
            up = hgroups.edge_time(hgroups.group_slot(side, group))
            for edge, step in ((up, sizes[group]), (up + hgroups.SLOT_NS * 1e-9, -sizes[group])):
                for other in hgroups.SIDES:
                    values[other].append(values[other][-1])
                    values[other].append(values[other][-1] + (step if other == side else 0.0))
                times += [edge, edge + 0.3e-9]
    times.append(times[-1] + 2 * hgroups.SLOT_NS * 1e-9)
    for side in hgroups.SIDES:
        values[side].append(values[side][-1])
    found = hgroups.side_steps(times, values, "p")
    assert [found[group] for group in hgroups.GROUPS] == pytest.approx([0.74, 0.37, 0.185, 0.0925])


def test_read_back_gives_the_case_figures():
    print("hgroups: TOP and MID to the plates of the reduced array")
    found = hgroups.read_back(parasitics.read_array(CASE))
    assert [found[f"top_plate_{group}_p_ff"] for group in hgroups.GROUPS] == pytest.approx([5.7, 5.7, 5.8, 5.7])
    assert [found[f"mid_plate_{group}_p_ff"] for group in hgroups.GROUPS] == pytest.approx([0.64, 0.28, 0.22, 0.03])
    assert [found[f"top_plate_{group}_n_ff"] for group in hgroups.GROUPS] == pytest.approx([5.65, 5.8, 5.7, 5.8])
    assert [found[f"mid_plate_{group}_n_ff"] for group in hgroups.GROUPS] == pytest.approx([0, 0, 0, 0])


def test_read_back_fails_without_a_group(tmp_path):
    netlist = tmp_path / "cdac.spice"
    netlist.write_text(CASE.read_text().replace(" H6N VSS", " VSS").replace("TOPN H6N", "TOPN VSS"))
    with pytest.raises(parasitics.NetlistError, match="H6N"):
        hgroups.read_back(parasitics.read_array(netlist))


def bench_environment(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* models\n")
    return {"corner": "tt", "dir": tmp_path, "header": header, "netlist": SCHEMATIC,
            "vdd": 1.8, "vddd": 1.8, "vref": 1.6, "vcm": 0.8}


def test_deck_holds_the_conversion_levels(tmp_path):
    print("hgroups: deck for the schematic array")
    ports = parasitics.read_array(SCHEMATIC).ports
    text = hgroups.deck(bench_environment(tmp_path), ports, True, tmp_path / "data.txt")
    instance = next(line for line in text.splitlines() if line.startswith("xdac "))
    nodes = instance.split()[1:-1]
    assert len(nodes) == len(ports)
    assert nodes[ports.index("h6n")] == "plate_h6n"
    assert "set num_threads=1" in text
    assert "ron4p vddd on4p 100" in text
    assert "ron3p 0 on3p 100" in text
    assert "rmidp midp vcm 1e+09" in text
    assert "rlowp lowp vref 1e+09" in text
    assert "rlown lown 0 1e+09" in text
    assert "rm5p 0 plate_m5p 100" in text
    assert "rm5n vref plate_m5n 100" in text
    assert "rsap vref plate_sap 100" in text


def test_groups_step_one_at_a_time_in_their_own_slots():
    slots = [hgroups.group_slot(side, group) for side in hgroups.SIDES for group in hgroups.GROUPS]
    assert slots == list(range(1, 17, 2))
    source = hgroups.stepping_source("p", "h8", 1.6)
    up = hgroups.edge_time(hgroups.group_slot("p", "h8"))
    assert f"{up:.6g} 0 " in source
    assert f"{up + 0.3e-9:.6g} 1.6" in source


def test_deck_fails_without_a_port(tmp_path):
    ports = parasitics.read_array(SCHEMATIC).ports
    with pytest.raises(hgroups.StepError, match="lacks the ports H7P"):
        hgroups.deck(bench_environment(tmp_path), [port for port in ports if port != "h7p"], True, tmp_path / "data.txt")


def test_missing_netlist_fails_without_figures(tmp_path, monkeypatch, capsys):
    print("hgroups: the command on a missing netlist")
    header = tmp_path / "header.spice"
    header.write_text("* models\n")
    for name, value in (("CORNER", "tt"), ("DIR", str(tmp_path)), ("HEADER", str(header)),
                        ("NETLIST", str(tmp_path / "absent.spice")), ("VDD", "1.8"), ("VREF", "1.6"), ("VCM", "0.8")):
        monkeypatch.setenv(f"SIGNOFF_{name}", value)
    assert hgroups.main() == 1
    printed = capsys.readouterr().out
    assert "no such netlist" in printed
    assert " = " not in printed
