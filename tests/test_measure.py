"""Known-answer tests of the bench measurements."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import measure  # noqa: E402

CLOCK = measure.CLOCK_NS
FRAME = 14 * CLOCK


def conversion_log(vdiffs, codes_per_input, first_code_ns=10_000.0):
    """A log like the convert bench's, with one frame between inputs whose tracking window holds the change (code 1023)."""
    schedule, conversions = [], []
    time, start = first_code_ns, 0.0
    for index, (vdiff, codes) in enumerate(zip(vdiffs, codes_per_input)):
        for code in codes:
            conversions.append(f"ginkgo: code {code} at {time:.3f}")
            time += FRAME
        sampled = time - measure.SAMPLE_TO_CODE_CYCLES * CLOCK
        change = sampled - 1.5 * CLOCK
        stop = change if index < len(vdiffs) - 1 else time + FRAME
        schedule.append(f"ginkgo: input {index} vdiff {vdiff} from {start:.3f} to {stop:.3f}")
        if index < len(vdiffs) - 1:
            conversions.append(f"ginkgo: code 1023 at {time:.3f}")
            time += FRAME
        start = stop
    return "\n".join(schedule + conversions) + "\n"


def test_codes_on_a_line_fit_exactly():
    print("fit: codes on a line")
    xs = [-3, -2, -1, 1, 2, 3]
    codes = [[int(500 + 100 * x)] * 2 for x in xs]
    figures = measure.fit_figures(conversion_log(xs, codes))
    assert figures["fit_error_lsb"] == pytest.approx(0, abs=1e-9)
    assert figures["fit_gain_lsb_per_v"] == pytest.approx(100)
    assert figures["fit_offset_lsb"] == pytest.approx(500)


@pytest.mark.parametrize("size", [2, 4])
def test_residuals_orthogonal_to_the_line_are_reported_whole(size):
    print(f"fit: residual pattern of {size} LSB")
    xs = [-3, -2, -1, 1, 2, 3]
    pattern = [1, -1, 0, 0, -1, 1]  # sums to zero and is orthogonal to x, so the line stays 500 + 100 x
    codes = [[500 + 100 * x + size * p] * 2 for x, p in zip(xs, pattern)]
    figures = measure.fit_figures(conversion_log(xs, codes))
    assert figures["fit_error_lsb"] == pytest.approx(size)
    assert figures["fit_gain_lsb_per_v"] == pytest.approx(100)


def test_repeated_conversions_are_averaged_and_their_spread_printed():
    print("fit: unequal repeats in both orders")
    xs = [-3, -2, -1, 1, 2, 3]
    codes = [[500 + 100 * x, 500 + 100 * x] for x in xs]
    codes[1] = [300 + 1, 300 - 1]
    codes[4] = [700 - 2, 700 + 2]
    figures = measure.fit_figures(conversion_log(xs, codes))
    assert figures["code_1"] == pytest.approx(300)
    assert figures["code_4"] == pytest.approx(700)
    assert figures["repeat_spread_lsb"] == pytest.approx(4)


def test_a_conversion_straddling_an_input_change_is_left_out():
    print("fit: the frame across a change is not used")
    xs = [-3, -2, -1, 1, 2, 3]
    codes = [[500 + 100 * x] * 2 for x in xs]
    # conversion_log puts code 1023 on the straddling frames; were they used, the fit would break
    figures = measure.fit_figures(conversion_log(xs, codes))
    assert figures["fit_error_lsb"] == pytest.approx(0, abs=1e-9)


def test_too_few_conversions_fail():
    print("fit: one conversion an input is an error")
    xs = [-3, -2, -1, 1, 2, 3]
    codes = [[500 + 100 * x] for x in xs]
    with pytest.raises(measure.MeasureError, match="fewer than 2"):
        measure.fit_figures(conversion_log(xs, codes))


@pytest.mark.parametrize("text, message", [
    ("", "no input schedule"),
    ("ginkgo: input 0 vdiff 0.1 from 0 to 10\n", "no conversion"),
    ("ginkgo: input 0 vdiff 0.1 from 0 to 10\nginkgo: code 12x at 5\n", "unreadable"),
    ("ginkgo: input 0 vdiff nan from 0 to 10\nginkgo: code 12 at 5\n", "not finite"),
    ("ginkgo: input 1 vdiff 0.1 from 0 to 10\nginkgo: code 12 at 5\n", "numbered"),
    ("ginkgo: input 0 vdiff 0.1 from 0 to 10\nginkgo: code 1024 at 5\n", "outside"),
])
def test_missing_or_garbled_logs_fail(text, message):
    print(f"fit: bad log ({message})")
    with pytest.raises(measure.MeasureError, match=message):
        measure.fit_figures(text)


def trial_log(edges):
    return "".join(f"ginkgo: trial {side} {trial} pre {edge - CLOCK:.3f} test {edge:.3f}\n" for (side, trial), edge in edges.items())


def waves(steps, edges, base=0.8):
    """TOP_P and TOP_N, flat but for a step at each test edge that returns before the next trial."""
    times = [k * 1e-9 for k in range(0, 2000)]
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


EDGES = {("P", 1): 200.0, ("P", 2): 500.0, ("N", 1): 800.0, ("N", 2): 1100.0}
BIT6 = -0.094


@pytest.mark.parametrize("error_p, error_n, worst", [(0.3, -0.5, 0.5), (-0.5, 0.3, 0.5), (0.2, 0.1, 0.2)])
def test_weight_error_known_answers(error_p, error_n, worst):
    print(f"weight: errors {error_p} and {error_n} LSB")
    # trial 1 moves TOP by -(error/64) of bit 6 alone, which is the sign of a heavier lower part
    steps = {("P", 1): -error_p / 64 * BIT6, ("P", 2): BIT6, ("N", 1): -error_n / 64 * BIT6, ("N", 2): BIT6}
    times, tops = waves(steps, EDGES)
    figures = measure.weight_figures(trial_log(EDGES), times, tops)
    assert figures["weight_error_p_lsb"] == pytest.approx(error_p)
    assert figures["weight_error_n_lsb"] == pytest.approx(error_n)
    assert figures["weight_error_lsb"] == pytest.approx(worst)


def test_missing_trial_fails():
    print("weight: a missing trial is an error")
    edges = dict(EDGES)
    del edges["N", 2]
    times, tops = waves({key: BIT6 for key in edges}, edges)
    with pytest.raises(measure.MeasureError, match="no trial 2 of side N"):
        measure.weight_figures(trial_log(edges), times, tops)


def test_flat_top_fails():
    print("weight: no bit-6 step is an error")
    times, tops = waves({key: 0.0 for key in EDGES}, EDGES)
    with pytest.raises(measure.MeasureError, match="too little"):
        measure.weight_figures(trial_log(EDGES), times, tops)


def test_trial_outside_the_waveform_fails():
    print("weight: a trial past the end of the waveform is an error")
    edges = dict(EDGES)
    edges["N", 2] = 5000.0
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
