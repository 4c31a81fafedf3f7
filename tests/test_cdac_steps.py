"""Known-answer tests of the C_C step bench."""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import cdac_steps  # noqa: E402
import parasitics  # noqa: E402

CASE = Path(__file__).resolve().parent / "cases" / "cdac_extracted_small.spice"
SCHEMATIC = Path(__file__).resolve().parent.parent / "cells" / "cdac.sp"


def test_weight_is_64_times_the_ratio_of_steps():
    print("steps: lower part 94 mV and 92 mV against bit 6 at 93 mV")
    found = cdac_steps.weights([0.094, 0.092], [0.093, 0.093])
    assert found == pytest.approx([64 * 94 / 93, 64 * 92 / 93], rel=1e-12)


@pytest.mark.parametrize("lower, bit6, says", [
    ([-0.094], [0.093], "lower part"),
    ([0.094], [-0.093], "bit 6"),
    ([0.094], [0.0], "bit 6"),
    ([0.094, 0.093], [0.093], "against"),
    ([], [], "against"),
])
def test_steps_of_the_wrong_sign_or_count_fail(lower, bit6, says):
    with pytest.raises(cdac_steps.StepError, match=says):
        cdac_steps.weights(lower, bit6)


@pytest.mark.parametrize("values, change, code", [
    ([64.6, 64.5, 64.2, 64.1], 0.3, 1),
    ([64.6, 64.3, 64.2, 64.1], 0.3, 0),
    ([64.6, 64.5, 64.4, 64.1], 0.3, 2),
])
def test_largest_change_is_found_wherever_it_is(values, change, code):
    print(f"steps: largest change {change} LSB at code {code}")
    found, where = cdac_steps.largest_change(values)
    assert found == pytest.approx(change)
    assert where == code


def test_largest_change_reads_both_directions():
    print("steps: the same changes in both orders")
    assert cdac_steps.largest_change([64.0, 64.1, 64.4])[0] == pytest.approx(0.3)
    assert cdac_steps.largest_change([64.4, 64.1, 64.0])[0] == pytest.approx(0.3)


def test_largest_change_needs_two_codes():
    with pytest.raises(cdac_steps.StepError):
        cdac_steps.largest_change([64.0])


def test_balance_code_is_interpolated():
    print("steps: errors +1, +0.2, -0.3, -1 cross zero at code 1.4")
    assert cdac_steps.balance_code([65.0, 64.2, 63.7, 63.0]) == pytest.approx(1.4)


def test_balance_code_on_an_exact_zero():
    assert cdac_steps.balance_code([64.5, 64.0, 63.5]) == pytest.approx(1.0)
    assert cdac_steps.balance_code([65.0, 64.5, 64.0]) == pytest.approx(2.0)


def test_balance_code_of_a_long_sweep():
    print("steps: 32 codes falling 0.15 LSB each from +2.4 LSB cross at code 16")
    values = [64 + 2.4 - 0.15 * code for code in range(32)]
    assert cdac_steps.balance_code(values) == pytest.approx(16.0)


@pytest.mark.parametrize("values, says", [
    ([63.0, 63.7, 64.2, 65.0], "does not fall"),
    ([65.0, 64.2, 64.2, 63.0], "does not fall"),
    ([65.0, 64.8, 64.6], "does not cross"),
    ([63.5, 63.2, 63.0], "does not cross"),
    ([], "too few"),
])
def test_balance_code_fails_without_a_falling_crossing(values, says):
    with pytest.raises(cdac_steps.StepError, match=says):
        cdac_steps.balance_code(values)


def step_waveform(before, after, edge, tau, stop, points=4000):
    times = [stop * index / points for index in range(points + 1)]
    values = [before if when < edge else after + (before - after) * math.exp(-(when - edge) / tau) for when in times]
    return times, values


def test_settled_step_is_read_across_its_slot():
    print("steps: a 93 mV step settling with 0.2 ns")
    times, values = step_waveform(0.80, 0.893, 20e-9, 0.2e-9, 60e-9)
    assert cdac_steps.settled_step(times, values, 20e-9, 20e-9, "test") == pytest.approx(0.093, abs=1e-9)
    times, values = step_waveform(0.893, 0.80, 20e-9, 0.2e-9, 60e-9)
    assert cdac_steps.settled_step(times, values, 20e-9, 20e-9, "test") == pytest.approx(-0.093, abs=1e-9)


def test_unsettled_step_fails():
    print("steps: a step settling with 5 ns is still moving")
    times, values = step_waveform(0.80, 0.893, 20e-9, 5e-9, 60e-9)
    with pytest.raises(cdac_steps.StepError, match="still moved"):
        cdac_steps.settled_step(times, values, 20e-9, 20e-9, "test")


def test_value_outside_the_waveform_fails():
    times, values = step_waveform(0.80, 0.893, 20e-9, 0.2e-9, 30e-9)
    with pytest.raises(cdac_steps.StepError, match="outside"):
        cdac_steps.settled_step(times, values, 20e-9, 20e-9, "test")


def test_waveform_file_is_read(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text(" 0 0.8 0 0.1\n 1e-9 0.9 1e-9 0.3\n")
    times, (first, second) = cdac_steps.read_waveforms(path, 2)
    assert times == [0.0, 1e-9]
    assert cdac_steps.value_at(times, first, 0.5e-9) == pytest.approx(0.85)
    assert cdac_steps.value_at(times, second, 0.25e-9) == pytest.approx(0.15)


@pytest.mark.parametrize("text, says", [
    ("", "no waveform"),
    (" 0 0.8 0\n", "columns"),
    (" 0 0.8 0 x\n 1 0.8 1 0.2\n", "not a number"),
    (" 0 0.8 0 0.1\n 0 0.9 0 0.3\n", "does not increase"),
])
def test_garbled_waveform_fails(tmp_path, text, says):
    path = tmp_path / "waves.txt"
    path.write_text(text)
    with pytest.raises(cdac_steps.StepError, match=says):
        cdac_steps.read_waveforms(path, 2)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(cdac_steps.StepError, match="no such"):
        cdac_steps.read_waveforms(tmp_path / "absent.txt", 2)


def pwl_level(text, when):
    words = [float(word) for word in text[len("pwl("):-1].split()]
    points = list(zip(words[::2], words[1::2]))
    level = points[0][1]
    for moment, value in points:
        if moment <= when:
            level = value
    return level


def test_code_lines_follow_the_binary_code():
    print("steps: each C_C line at the middle of each code")
    sources = [cdac_steps.code_source(bit, 1.8) for bit in range(5)]
    for code in range(cdac_steps.CODES):
        when = cdac_steps.edge_time(code, 1)
        read = sum(1 << bit for bit, text in enumerate(sources) if pwl_level(text, when) > 0.9)
        assert read == code


def test_each_side_steps_in_its_own_slots():
    print("steps: bit 6 and the lower part of each side step alone")
    lines = {(side, event): cdac_steps.stepping_source(side, 1.6, f"{event}_up", f"{event}_down")
             for side in cdac_steps.SIDES for event in ("bit6", "lower")}
    for code in (0, 16, 31):
        for side in cdac_steps.SIDES:
            for event in ("bit6", "lower"):
                middle = cdac_steps.edge_time(code, cdac_steps.event_slot(side, f"{event}_up")) + 10e-9
                high = [key for key, text in lines.items() if pwl_level(text, middle) > 0.8]
                assert high == [(side, event)]


def bench_environment(tmp_path, netlist):
    header = tmp_path / "header.spice"
    header.write_text("* models\n")
    return {"corner": "tt", "dir": tmp_path, "header": header, "netlist": netlist,
            "vdd": 1.8, "vddd": 1.8, "vref": 1.6, "vcm": 0.8}


def test_deck_connects_every_port_in_order(tmp_path):
    print("steps: deck for the schematic array")
    ports = parasitics.read_array(SCHEMATIC).ports
    text = cdac_steps.deck(bench_environment(tmp_path, SCHEMATIC), ports, True, tmp_path / "data.txt")
    instance = next(line for line in text.splitlines() if line.startswith("xdac "))
    nodes = instance.split()[1:-1]
    assert len(nodes) == len(ports)
    assert nodes[ports.index("topp")] == "topp"
    assert nodes[ports.index("midn")] == "midn"
    assert nodes[ports.index("c4n")] == "plate_c4n"
    assert nodes[ports.index("vss")] == "0"
    assert "set num_threads=1" in text
    assert text.count("ccswitch.sp") == 1
    assert "xswitch4p on4p plate_c4p midp vdda 0 ccswitch units=16" in text
    assert "xswitch0n on0n plate_c0n midn vdda 0 ccswitch units=1" in text
    assert "rmidp midp mid_hold 1e+09" in text


def test_deck_leaves_out_a_switch_that_the_netlist_holds(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(SCHEMATIC.read_text() + "\n.subckt ccswitch ON PLATE MID VDDA VSS params: units=1\n.ends ccswitch\n")
    assert cdac_steps.defines_switch(netlist)
    assert not cdac_steps.defines_switch(SCHEMATIC)


def test_unknown_or_missing_port_fails(tmp_path):
    environment = bench_environment(tmp_path, SCHEMATIC)
    ports = parasitics.read_array(SCHEMATIC).ports
    with pytest.raises(cdac_steps.StepError, match="does not know"):
        cdac_steps.deck(environment, ports + ["extra"], True, tmp_path / "data.txt")
    with pytest.raises(cdac_steps.StepError, match="lacks the ports C0N"):
        cdac_steps.deck(environment, [port for port in ports if port != "c0n"], True, tmp_path / "data.txt")


def test_missing_variable_fails():
    with pytest.raises(cdac_steps.StepError, match="SIGNOFF_VREF"):
        cdac_steps.environment_of({"SIGNOFF_CORNER": "tt", "SIGNOFF_DIR": ".", "SIGNOFF_HEADER": "h",
                                   "SIGNOFF_NETLIST": "n", "SIGNOFF_VDD": "1.8", "SIGNOFF_VCM": "0.8"})


def test_missing_netlist_fails_without_figures(tmp_path, monkeypatch, capsys):
    print("steps: the command on a missing netlist")
    header = tmp_path / "header.spice"
    header.write_text("* models\n")
    for name, value in (("CORNER", "tt"), ("DIR", str(tmp_path)), ("HEADER", str(header)),
                        ("NETLIST", str(tmp_path / "absent.spice")), ("VDD", "1.8"), ("VREF", "1.6"), ("VCM", "0.8")):
        monkeypatch.setenv(f"SIGNOFF_{name}", value)
    assert cdac_steps.main() == 1
    printed = capsys.readouterr().out
    assert "no such netlist" in printed
    assert " = " not in printed


def bench_waveforms(errors, mid_level=0.0):
    """TOP and MID of both sides as the bench would see them, with the weight error of each side given by code."""
    bit6 = 0.093
    breaks = {}
    for side in cdac_steps.SIDES:
        top, mid = [(0.0, 0.8)], [(0.0, mid_level)]
        for code in range(cdac_steps.CODES):
            lower = bit6 * (64 + errors[side](code)) / 64
            for event, size in (("bit6_up", bit6), ("bit6_down", -bit6), ("lower_up", lower), ("lower_down", -lower)):
                edge = cdac_steps.edge_time(code, cdac_steps.event_slot(side, event))
                level = top[-1][1]
                top += [(edge, level), (edge + 0.3e-9, level + size)]
                if event.startswith("lower"):
                    rise = 1.3 if event == "lower_up" else -1.3
                    mid += [(edge, mid[-1][1]), (edge + 0.3e-9, mid[-1][1] + rise)]
        top.append((cdac_steps.edge_time(cdac_steps.CODES, 0), top[-1][1]))
        mid.append((cdac_steps.edge_time(cdac_steps.CODES, 0), mid[-1][1]))
        breaks[side] = (top, mid)
    times = sorted({when for top, mid in breaks.values() for when, _ in top + mid})

    def sampled(points):
        moments, values = [when for when, _ in points], [value for _, value in points]
        return [cdac_steps.value_at(moments, values, when) for when in times]

    tops = {side: sampled(top) for side, (top, _) in breaks.items()}
    mids = {side: sampled(mid) for side, (_, mid) in breaks.items()}
    return times, tops, mids


def falling(start, step, kink_code=None, kink=0.0):
    def error(code):
        return start - step * code + (kink if kink_code is not None and code >= kink_code else 0.0)
    return error


def test_figures_of_a_known_sweep():
    print("steps: side P falls 0.15 LSB a code from +2.4, side N 0.125 from +1.5")
    errors = {"p": falling(2.4, 0.15), "n": falling(1.5, 0.125)}
    found = cdac_steps.figures(*bench_waveforms(errors))
    assert found["cc_step_lsb"] == pytest.approx(0.15, abs=1e-6)
    assert found["balance_code_p"] == pytest.approx(16.0, abs=1e-4)
    assert found["balance_code_n"] == pytest.approx(12.0, abs=1e-4)
    assert found["weight_error_code16_p_lsb"] == pytest.approx(0.0, abs=1e-6)
    assert found["weight_error_code16_n_lsb"] == pytest.approx(-0.5, abs=1e-6)


def test_larger_step_of_either_side_is_taken():
    print("steps: the larger step on side N, then on side P")
    wide, narrow = falling(3.2, 0.2), falling(1.6, 0.1)
    assert cdac_steps.figures(*bench_waveforms({"p": narrow, "n": wide}))["cc_step_lsb"] == pytest.approx(0.2, abs=1e-6)
    assert cdac_steps.figures(*bench_waveforms({"p": wide, "n": narrow}))["cc_step_lsb"] == pytest.approx(0.2, abs=1e-6)


def test_one_rising_step_fails():
    print("steps: the weight rises from code 20 to 21")
    with pytest.raises(cdac_steps.StepError, match="code 20"):
        cdac_steps.figures(*bench_waveforms({"p": falling(2.4, 0.15), "n": falling(2.4, 0.15, 21, 0.3)}))


def test_mid_far_from_its_hold_level_fails():
    print("steps: MID at 0.3 V before the lower step")
    with pytest.raises(cdac_steps.StepError, match="MID stood at 0.300 V"):
        cdac_steps.figures(*bench_waveforms({"p": falling(2.4, 0.15), "n": falling(2.4, 0.15)}, mid_level=0.3))
