#!/usr/bin/env python3
"""Figures of the convert and bridge benches, read from a run's log and waveforms."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

CLOCK_NS = 1e3 / 14.0
SAMPLE_TO_CODE_CYCLES = 11
TRACK_CYCLES = 3

INPUT_LINE = re.compile(r"^ginkgo: input (\d+) vdiff (\S+) from (\S+) to (\S+)\s*$")
CODE_LINE = re.compile(r"^ginkgo: code (\d+) at (\S+)\s*$")
TRIAL_LINE = re.compile(r"^ginkgo: trial ([PNpn]) ([12]) pre (\S+) test (\S+)\s*$")


class MeasureError(Exception):
    pass


def number(word, what):
    try:
        value = float(word)
    except ValueError:
        raise MeasureError(f"{what}: '{word}' is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{what}: '{word}' is not finite")
    return value


def ginkgo_lines(text, pattern, kind):
    """Every 'ginkgo: KIND ...' line parsed by pattern. A line of that kind that does not parse is an error."""
    found = []
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith(f"ginkgo: {kind} "):
            continue
        match = pattern.match(line)
        if not match:
            raise MeasureError(f"unreadable line: {line!r}")
        found.append(match.groups())
    return found


# DC fit of the convert bench

def read_conversions(text):
    inputs = []
    for index, vdiff, start, stop in ginkgo_lines(text, INPUT_LINE, "input"):
        inputs.append((int(index), number(vdiff, "vdiff"), number(start, "input start"), number(stop, "input stop")))
    codes = [(int(code), number(time, "code time")) for code, time in ginkgo_lines(text, CODE_LINE, "code")]
    if not inputs:
        raise MeasureError("the log holds no input schedule")
    if not codes:
        raise MeasureError("the log holds no conversion")
    if sorted(index for index, *_ in inputs) != list(range(len(inputs))):
        raise MeasureError("the input schedule is not numbered 0 to N-1")
    for code, _ in codes:
        if not 0 <= code <= 1023:
            raise MeasureError(f"code {code} is outside 0 to 1023")
    return sorted(inputs), codes


def assign(inputs, codes):
    """The codes of each input whose whole tracking window lies inside that input's interval."""
    per_input = {index: [] for index, *_ in inputs}
    for code, time in codes:
        sampled = time - SAMPLE_TO_CODE_CYCLES * CLOCK_NS
        tracked = sampled - TRACK_CYCLES * CLOCK_NS
        for index, _, start, stop in inputs:
            if start <= tracked and sampled <= stop:
                per_input[index].append(code)
    return per_input


def line_fit(xs, ys):
    count = len(xs)
    mean_x, mean_y = sum(xs) / count, sum(ys) / count
    spread = sum((x - mean_x) ** 2 for x in xs)
    if spread == 0:
        raise MeasureError("the inputs do not spread, so no line fits them")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread
    return slope, mean_y - slope * mean_x


def fit_figures(text, least_per_input=2):
    inputs, codes = read_conversions(text)
    per_input = assign(inputs, codes)
    for index, found in per_input.items():
        if len(found) < least_per_input:
            raise MeasureError(f"input {index} has {len(found)} whole conversions, fewer than {least_per_input}")
    xs = [vdiff for _, vdiff, *_ in inputs]
    ys = [sum(per_input[index]) / len(per_input[index]) for index, *_ in inputs]
    slope, intercept = line_fit(xs, ys)
    residuals = [y - (slope * x + intercept) for x, y in zip(xs, ys)]
    figures = {f"code_{index}": ys[index] for index in range(len(ys))}
    figures["repeat_spread_lsb"] = max(max(found) - min(found) for found in per_input.values())
    figures["fit_gain_lsb_per_v"] = slope
    figures["fit_offset_lsb"] = intercept
    figures["fit_error_lsb"] = max(abs(residual) for residual in residuals)
    return figures


# upper-bridge weight of the bridge bench

def read_waveforms(path, count):
    """Columns of an ngspice wrdata file: time and value for each of count vectors."""
    rows = []
    with open(path) as stream:
        for number_of_line, line in enumerate(stream, 1):
            words = line.split()
            if not words:
                continue
            if len(words) != 2 * count:
                raise MeasureError(f"{path}:{number_of_line}: {len(words)} columns, expected {2 * count}")
            rows.append([number(word, f"{path}:{number_of_line}") for word in words])
    if len(rows) < 2:
        raise MeasureError(f"{path} holds no waveform")
    return [row[0] for row in rows], [[row[2 * k + 1] for row in rows] for k in range(count)]


def value_at(times, values, when):
    if not times[0] <= when <= times[-1]:
        raise MeasureError(f"{when * 1e9:.1f} ns lies outside the waveform")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= when:
            low = middle
        else:
            high = middle
    if times[high] == times[low]:
        return values[low]
    share = (when - times[low]) / (times[high] - times[low])
    return values[low] + share * (values[high] - values[low])


def weight_figures(text, times, tops, before_ns=2.0, after_ns=30.0):
    """64 times the step of the lower part against bit 6 over the step of bit 6 alone, per side."""
    trials = {}
    for side, trial, pre, test in ginkgo_lines(text, TRIAL_LINE, "trial"):
        trials[side.upper(), int(trial)] = number(test, "test time") * 1e-9
    figures = {}
    for position, side in enumerate("PN"):
        steps = []
        for trial in (1, 2):
            if (side, trial) not in trials:
                raise MeasureError(f"the log holds no trial {trial} of side {side}")
            edge = trials[side, trial]
            before = value_at(times, tops[position], edge - before_ns * 1e-9)
            after = value_at(times, tops[position], edge + after_ns * 1e-9)
            steps.append(after - before)
        if abs(steps[1]) < 1e-3:
            raise MeasureError(f"bit 6 alone moved TOP of side {side} by {steps[1] * 1e3:.3f} mV, too little to measure")
        figures[f"step_lower_{side.lower()}_mv"] = steps[0] * 1e3
        figures[f"step_bit6_{side.lower()}_mv"] = steps[1] * 1e3
        figures[f"weight_error_{side.lower()}_lsb"] = -64.0 * steps[0] / steps[1]
    figures["weight_error_lsb"] = max(abs(figures["weight_error_p_lsb"]), abs(figures["weight_error_n_lsb"]))
    return figures


def show(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("figure", choices=["fit", "weight"])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."), help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--log", default="run.log")
    parser.add_argument("--waves", default="tops.txt", help="wrdata file with TOP_P and TOP_N (weight)")
    options = parser.parse_args(argv)
    folder = Path(options.dir)
    try:
        log = folder / options.log
        if not log.is_file():
            raise MeasureError(f"{log} is missing")
        text = log.read_text(errors="replace")
        if options.figure == "fit":
            print(f"measure: reading conversions from {log}")
            figures = fit_figures(text)
        else:
            waves = folder / options.waves
            if not waves.is_file():
                raise MeasureError(f"{waves} is missing")
            print(f"measure: reading trials from {log} and TOP waveforms from {waves}")
            times, tops = read_waveforms(waves, 2)
            figures = weight_figures(text, times, tops)
    except MeasureError as error:
        print(f"measure: error: {error}", file=sys.stderr)
        return 1
    show(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
