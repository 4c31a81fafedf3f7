"""Known-answer tests of the bench measurements."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import measure  # noqa: E402

CLOCK = measure.CLOCK_NS
FRAME = 14 * CLOCK


def conversion_run(vdiffs, codes_per_input, first_code_ns=10_000.0):
    """A log and an input waveform like the convert bench's, with one frame between inputs whose tracking window holds the change (code 1023)."""
    conversions, changes = [], []
    time = first_code_ns
    for index, codes in enumerate(codes_per_input):
        for code in codes:
            conversions.append(f"ginkgo: code {code} at {time:.3f}")
            time += FRAME
        if index < len(vdiffs) - 1:
            sampled = time - measure.SAMPLE_TO_CODE_CYCLES * CLOCK
            changes.append(sampled - 1.5 * CLOCK)
            conversions.append(f"ginkgo: code 1023 at {time:.3f}")
            time += FRAME
    end = time + FRAME
    times, values = [], []
    step = 0.5
    moment = 0.0
    while moment <= end:
        index = sum(moment >= change for change in changes)
        held = vdiffs[index]
        # ramp over 1 ns after each change, as the bench's PWL does
        for number, change in enumerate(changes):
            if change <= moment < change + 1.0:
                share = (moment - change) / 1.0
                held = vdiffs[number] + share * (vdiffs[number + 1] - vdiffs[number])
        times.append(moment * 1e-9)
        values.append(held)
        moment += step
    return "\n".join(conversions) + "\n", times, values


def fit(vdiffs, codes_per_input):
    text, times, values = conversion_run(vdiffs, codes_per_input)
    return measure.fit_figures(text, times, values)


def test_codes_on_a_line_fit_exactly():
    print("fit: codes on a line")
    xs = [-3, -2, -1, 1, 2, 3]
    codes = [[int(500 + 100 * x)] * 2 for x in xs]
    figures = fit(xs, codes)
    assert figures["fit_error_lsb"] == pytest.approx(0, abs=1e-9)
    assert figures["fit_gain_lsb_per_v"] == pytest.approx(100)
    assert figures["fit_offset_lsb"] == pytest.approx(500)


@pytest.mark.parametrize("size", [2, 4])
def test_residuals_orthogonal_to_the_line_are_reported_whole(size):
    print(f"fit: residual pattern of {size} LSB")
    xs = [-3, -2, -1, 1, 2, 3]
    pattern = [1, -1, 0, 0, -1, 1]  # sums to zero and is orthogonal to x, so the line stays 500 + 100 x
    codes = [[500 + 100 * x + size * p] * 2 for x, p in zip(xs, pattern)]
    figures = fit(xs, codes)
    assert figures["fit_error_lsb"] == pytest.approx(size)
    assert figures["fit_gain_lsb_per_v"] == pytest.approx(100)


def test_repeated_conversions_are_averaged_and_their_spread_printed():
    print("fit: unequal repeats in both orders")
    xs = [-3, -2, -1, 1, 2, 3]
    codes = [[500 + 100 * x, 500 + 100 * x] for x in xs]
    codes[1] = [300 + 1, 300 - 1]
    codes[4] = [700 - 2, 700 + 2]
    figures = fit(xs, codes)
    assert figures["code_1"] == pytest.approx(300)
    assert figures["code_4"] == pytest.approx(700)
    assert figures["repeat_spread_lsb"] == pytest.approx(4)


def test_a_conversion_straddling_an_input_change_is_left_out():
    print("fit: the frame across a change is not used")
    xs = [-3, -2, -1, 1, 2, 3]
    codes = [[500 + 100 * x] * 2 for x in xs]
    # conversion_run puts code 1023 on the straddling frames; were they used, the fit would break
    figures = fit(xs, codes)
    assert figures["fit_error_lsb"] == pytest.approx(0, abs=1e-9)


def test_too_few_conversions_fail():
    print("fit: one conversion an input is an error where two are asked for")
    xs = [-3, -2, -1, 1, 2, 3]
    codes = [[500 + 100 * x] for x in xs]
    text, times, values = conversion_run(xs, codes)
    assert measure.fit_figures(text, times, values)["fit_error_lsb"] == pytest.approx(0, abs=1e-9)
    with pytest.raises(measure.MeasureError, match="fewer than 2"):
        measure.fit_figures(text, times, values, least_per_input=2)


def test_an_input_with_no_conversion_fails():
    print("fit: an input held too briefly for a whole conversion is an error")
    xs = [-3, -2, -1, 1, 2, 3]
    codes = [[500 + 100 * x] for x in xs]
    codes[2] = []
    with pytest.raises(measure.MeasureError, match="input 2 has 0"):
        fit(xs, codes)


@pytest.mark.parametrize("text, message", [
    ("", "no conversion"),
    ("ginkgo: code 12x at 5\n", "unreadable"),
    ("ginkgo: code 1024 at 5\n", "outside"),
])
def test_missing_or_garbled_logs_fail(text, message):
    print(f"fit: bad log ({message})")
    times = [k * 1e-9 for k in range(1000)]
    with pytest.raises(measure.MeasureError, match=message):
        measure.fit_figures(text, times, [0.1] * len(times))


def test_input_schedule_known_answer():
    print("fit: three held inputs found in a waveform, glitches left out")
    times = [k * 1e-9 for k in range(0, 1000)]
    values = [-1.0 if k < 300 else 0.5 if k < 301 else 0.25 if k < 700 else 1.5 for k in range(1000)]
    schedule = measure.input_schedule(times, values)
    assert [round(vdiff, 6) for _, vdiff, *_ in schedule] == [-1.0, 0.25, 1.5]
    assert schedule[1][2] == pytest.approx(301)
    assert schedule[1][3] == pytest.approx(699)
    assert [index for index, *_ in schedule] == [0, 1, 2]


def test_input_that_never_holds_fails():
    print("fit: a waveform with no held input is an error")
    times = [k * 1e-9 for k in range(1000)]
    with pytest.raises(measure.MeasureError, match="no input"):
        measure.input_schedule(times, [0.01 * k for k in range(1000)])


def trial_log(edges):
    return "".join(f"ginkgo: trial {side} {trial} pre {edge - CLOCK:.3f} test {edge:.3f}\n" for (side, trial), edge in edges.items())


def waves(steps, edges, base=0.8):
    """TOP_P and TOP_N, flat but for a step at each test edge that returns before the next trial."""
    times = [k * 1e-9 for k in range(0, 3000)]
    tops = []
    for side in "PN":
        values = []
        for time in times:
            value = base
            for (trial_side, trial), edge in edges.items():
                if trial_side == side and edge * 1e-9 <= time < edge * 1e-9 + 60e-9:
                    value += steps[side, trial]
            values.append(value)
        tops.append(values)
    return times, tops


EDGES = {(side, trial): 100.0 + 100.0 * number + (1400.0 if side == "N" else 0.0)
         for side in "PN" for number, trial in enumerate(measure.TRIALS)}
BIT6 = 0.094


def trial_steps(error_a, error_b, error_c):
    """Steps of TOP for weight errors of the lower part in the three conditions, in LSB."""
    lower = (64 + error_a) / 64 * BIT6
    steps = {"a_lower": lower - BIT6, "a_bit6": -BIT6}
    lower = (64 + error_b) / 64 * BIT6
    steps.update({"b_lower": BIT6 - lower, "b_bit6": BIT6})
    # bits 5 to 0 weigh 63 LSB plus the error, split unevenly between the upward and downward swing
    swing = (63 + error_c) / 64 * BIT6
    steps.update({"c_up": 0.6 * swing, "c_down": -0.4 * swing, "c_bit6": BIT6})
    return steps


@pytest.mark.parametrize("errors_p, errors_n, worst", [
    ((0.3, -0.1, 0.05), (-0.5, 0.2, 0.1), 0.5),
    ((-0.5, 0.2, 0.1), (0.3, -0.1, 0.05), 0.5),
    ((0.02, 0.01, -0.2), (0.01, 0.03, 0.1), 0.2),
    ((0.01, 0.03, 0.1), (0.02, 0.01, -0.2), 0.2),
])
def test_weight_error_known_answers(errors_p, errors_n, worst):
    print(f"weight: errors {errors_p} and {errors_n} LSB")
    steps = {}
    for side, errors in (("P", errors_p), ("N", errors_n)):
        steps.update({(side, name): value for name, value in trial_steps(*errors).items()})
    times, tops = waves(steps, EDGES)
    figures = measure.weight_figures(trial_log(EDGES), times, tops)
    for side, errors in (("p", errors_p), ("n", errors_n)):
        for condition, error in zip("abc", errors):
            assert figures[f"weight_error_{condition}_{side}_lsb"] == pytest.approx(error, abs=1e-9)
    assert figures["weight_error_lsb"] == pytest.approx(worst)


def test_missing_trial_fails():
    print("weight: a missing trial is an error")
    edges = dict(EDGES)
    del edges["N", "c_bit6"]
    times, tops = waves({key: BIT6 for key in edges}, edges)
    with pytest.raises(measure.MeasureError, match="no trial c_bit6 of side N"):
        measure.weight_figures(trial_log(edges), times, tops)


def test_flat_top_fails():
    print("weight: no bit-6 step is an error")
    times, tops = waves({key: 0.0 for key in EDGES}, EDGES)
    with pytest.raises(measure.MeasureError, match="too little"):
        measure.weight_figures(trial_log(EDGES), times, tops)


def test_trial_outside_the_waveform_fails():
    print("weight: a trial past the end of the waveform is an error")
    edges = dict(EDGES)
    edges["N", "c_bit6"] = 5000.0
    times, tops = waves({key: BIT6 for key in EDGES}, EDGES)
    with pytest.raises(measure.MeasureError, match="outside the waveform"):
        measure.weight_figures(trial_log(edges), times, tops)


def test_garbled_waveform_file_fails(tmp_path):
    print("weight: a garbled wrdata file is an error")
    path = tmp_path / "tops.txt"
    path.write_text("0 0.8 0 0.8\n1e-9 0.8 1e-9\n")
    with pytest.raises(measure.MeasureError, match="columns"):
        measure.read_waveforms(path, 2)
    path.write_text("0 0.8 0 0.8\n1e-9 0.8 1e-9 abc\n")
    with pytest.raises(measure.MeasureError, match="not a number"):
        measure.read_waveforms(path, 2)


def test_command_line_fails_without_its_files(tmp_path, capsys):
    print("cli: a missing log gives a non-zero exit")
    assert measure.main(["fit", "--dir", str(tmp_path)]) == 1
    assert "missing" in capsys.readouterr().err


# calibration codes reported at CAL_DONE

def calibration_report(**codes):
    lines = ["ngspice progress\r"]
    for side in "pn":
        for kind in ("trim", "fine", "flip_a", "flip_b", "stored"):
            lines.append(f"{kind}_{side} = {codes.get(f'{kind}_{side}', {'trim': 32}.get(kind, 16))}")
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("codes, margin, spread", [
    ({}, 15, 0),
    ({"flip_a_p": 14, "flip_b_p": 12, "stored_p": 13}, 12, 2),
    ({"trim_n": 57, "fine_p": 9}, 6, 0),
    ({"flip_a_n": 27, "flip_b_n": 23}, 4, 4),
])
def test_calibration_known_answers(codes, margin, spread):
    print(f"calibration: codes {codes} give margin {margin} and spread {spread}")
    figures = measure.calibration_figures(calibration_report(**codes))
    assert figures["range_margin_codes"] == margin
    assert figures["flip_spread_codes"] == spread


def test_calibration_missing_or_repeated_code_is_an_error():
    print("calibration: a missing code and a repeated code are errors")
    text = calibration_report()
    with pytest.raises(measure.MeasureError):
        measure.calibration_figures(text.replace("fine_n = 16\n", ""))
    with pytest.raises(measure.MeasureError):
        measure.calibration_figures(text + "trim_p = 30\n")
    with pytest.raises(measure.MeasureError):
        measure.calibration_figures(text.replace("trim_p = 32", "trim_p = 64"))
