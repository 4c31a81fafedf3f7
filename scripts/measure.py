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
IDEAL_CODE_AT_ZERO = 511.5
TRACK_CYCLES = 3

CODE_LINE = re.compile(r"^ginkgo: code (\d+) at (\S+)\s*$")
TRIAL_LINE = re.compile(r"^ginkgo: trial ([PNpn]) ([a-z0-9_]+) pre (\S+) test (\S+)\s*$")
CALIBRATION_LINE = re.compile(r"^(trim|fine|flip_a|flip_b|stored)_([pn]) = (\d+)\s*$")
TRIALS = ("a_lower", "a_bit6", "b_lower", "b_bit6", "c_up", "c_down", "c_bit6")

# an input counts as held while it stays within this of its first value, for this long at least
PLATEAU_TOLERANCE_V = 1e-3
PLATEAU_LEAST_NS = 100.0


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

def input_schedule(times, values, tolerance=PLATEAU_TOLERANCE_V, least_ns=PLATEAU_LEAST_NS):
    """Each stretch over which the differential input holds still: (index, vdiff, start ns, stop ns)."""
    plateaus = []
    first = 0
    for position in range(1, len(times) + 1):
        if position < len(times) and abs(values[position] - values[first]) <= tolerance:
            continue
        start, stop = times[first] * 1e9, times[position - 1] * 1e9
        if stop - start >= least_ns:
            held = values[first:position]
            plateaus.append((len(plateaus), sum(held) / len(held), start, stop))
        first = position
    if not plateaus:
        raise MeasureError("the input waveform holds no input")
    return plateaus


def read_codes(text):
    codes = [(int(code), number(time, "code time")) for code, time in ginkgo_lines(text, CODE_LINE, "code")]
    if not codes:
        raise MeasureError("the log holds no conversion")
    for code, _ in codes:
        if not 0 <= code <= 1023:
            raise MeasureError(f"code {code} is outside 0 to 1023")
    return codes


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


def fit_figures(text, times, vdiffs, least_per_input=1):
    inputs = input_schedule(times, vdiffs)
    codes = read_codes(text)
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
    # against the ideal transfer, 511.5 at 0 V
    figures["offset_error_lsb"] = intercept - IDEAL_CODE_AT_ZERO
    figures["offset_error_magnitude_lsb"] = abs(intercept - IDEAL_CODE_AT_ZERO)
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
    """Weight error of the lower part against bit 6, per side, in the two search conditions and the conversion's."""
    trials = {}
    for side, name, pre, test in ginkgo_lines(text, TRIAL_LINE, "trial"):
        trials[side.upper(), name] = number(test, "test time") * 1e-9
    figures = {}
    for position, side in enumerate("PN"):
        steps = {}
        for name in TRIALS:
            if (side, name) not in trials:
                raise MeasureError(f"the log holds no trial {name} of side {side}")
            edge = trials[side, name]
            before = value_at(times, tops[position], edge - before_ns * 1e-9)
            after = value_at(times, tops[position], edge + after_ns * 1e-9)
            steps[name] = after - before
        for name in ("a_bit6", "b_bit6", "c_bit6"):
            if abs(steps[name]) < 1e-3:
                raise MeasureError(f"bit 6 alone ({name}) moved TOP of side {side} by {steps[name] * 1e3:.3f} mV, too little to measure")
        tag = side.lower()
        figures[f"step_bit6_{tag}_mv"] = steps["c_bit6"] * 1e3
        # lower part and bit 6 step against each other, so a heavier lower part reads positive
        figures[f"weight_error_a_{tag}_lsb"] = -64.0 * steps["a_lower"] / steps["a_bit6"]
        figures[f"weight_error_b_{tag}_lsb"] = -64.0 * steps["b_lower"] / steps["b_bit6"]
        # bits 5 to 0 swing from the held 32 LSB up and down; the dummy stays still
        figures[f"weight_error_c_{tag}_lsb"] = 64.0 * (steps["c_up"] - steps["c_down"]) / steps["c_bit6"] - 63.0
    figures["weight_error_lsb"] = max(abs(value) for name, value in figures.items() if name.startswith("weight_error_"))
    return figures


# codes that the calibration reports at CAL_DONE

CODE_RANGES = {"trim": 63, "fine": 31, "flip_a": 31, "flip_b": 31, "stored": 31}


def calibration_figures(text):
    """Range margin and flip spread of the calibration's codes, from the report at CAL_DONE."""
    codes = {}
    for line in text.splitlines():
        match = CALIBRATION_LINE.match(line.strip())
        if match:
            kind, side, value = match.group(1), match.group(2), int(match.group(3))
            if (kind, side) in codes:
                raise MeasureError(f"the log reports {kind}_{side} twice")
            if value > CODE_RANGES[kind]:
                raise MeasureError(f"{kind}_{side} = {value} is outside 0 to {CODE_RANGES[kind]}")
            codes[kind, side] = value
    for kind in CODE_RANGES:
        for side in "pn":
            if (kind, side) not in codes:
                raise MeasureError(f"the log reports no {kind}_{side}")
    figures = {}
    # distance of every trim, fine and flip code to the ends of its range
    figures["range_margin_codes"] = min(min(codes[kind, side], CODE_RANGES[kind] - codes[kind, side])
                                        for kind in ("trim", "fine", "flip_a", "flip_b") for side in "pn")
    figures["flip_spread_codes"] = max(abs(codes["flip_a", side] - codes["flip_b", side]) for side in "pn")
    return figures


def show(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("figure", choices=["fit", "weight"])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."), help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--log", default="run.log")
    parser.add_argument("--least", type=int, default=1, help="whole conversions needed for each input (fit)")
    parser.add_argument("--waves", help="wrdata file: the differential input (fit, default inputs.txt) or TOP_P and TOP_N (weight, default tops.txt)")
    options = parser.parse_args(argv)
    folder = Path(options.dir)
    try:
        log = folder / options.log
        if not log.is_file():
            raise MeasureError(f"{log} is missing")
        text = log.read_text(errors="replace")
        waves = folder / (options.waves or ("inputs.txt" if options.figure == "fit" else "tops.txt"))
        if not waves.is_file():
            raise MeasureError(f"{waves} is missing")
        if options.figure == "fit":
            print(f"measure: reading conversions from {log} and the input from {waves}")
            times, (vdiffs,) = read_waveforms(waves, 1)
            figures = fit_figures(text, times, vdiffs, options.least)
        else:
            print(f"measure: reading trials from {log} and TOP waveforms from {waves}")
            times, tops = read_waveforms(waves, 2)
            figures = weight_figures(text, times, tops)
            figures.update(calibration_figures(text))
    except MeasureError as error:
        print(f"measure: error: {error}", file=sys.stderr)
        return 1
    show(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
