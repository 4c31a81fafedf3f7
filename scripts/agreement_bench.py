#!/usr/bin/env python3
"""Agreement testbench: the transistors and the model convert the same DC inputs"""

import re
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import measure  # noqa: E402
import model_bench  # noqa: E402
import parasitics  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "agreement.sp"
SOURCES = [ROOT / "rtl" / "ginkgo_ctrl.sv", ROOT / "model" / "ginkgo_model.sv", ROOT / "benches" / "model" / "agreement.sv"]
INCLUDE = re.compile(r'^\s*\.include\s+"?([^"\s]+)"?', re.I)
MODEL_CODE = re.compile(r"^model_code_(\d+) = (\d+)$", re.M)
CALIBRATION = re.compile(r"^((?:trim|fine|flip_a|flip_b|stored)_[pn]|cal_err) = (\d+)", re.M)
MODEL_CALIBRATION = re.compile(r"^((?:trim|fine|flip_a|flip_b|stored)_[pn]|cal_err)_model = (\d+)", re.M)

say = model_bench.say


def flattened(path):
    """The deck's lines with its own includes put in place, leaving out the cells that the run supplies."""
    lines = []
    for line in path.read_text().splitlines():
        match = INCLUDE.match(line)
        if match:
            included = (path.parent / match[1]).resolve()
            if included.parent == ROOT / "cells" and included.stem != "analog":
                continue
            if not included.is_file():
                raise model_bench.BenchError(f"{path}: the include {match[1]} is missing")
            lines += flattened(included)
        else:
            lines.append(line.replace("$ROOT", str(ROOT)))
    return lines


def transistor_codes(env):
    """Run the deck on the extracted array and return the input levels and their codes."""
    if not (ROOT / "build" / "ginkgo_cosim.vvp").is_file():
        raise model_bench.BenchError("build/ginkgo_cosim.vvp is missing; run make rtl first")
    lines = flattened(DECK)
    folder = Path(env["dir"])
    deck = folder / "agreement.sp"
    deck.write_text("\n".join([lines[0], f'.include "{env["header"]}"', f'.include "{env["netlist"]}"'] + lines[1:]) + "\n")
    log = folder / "agreement.log"
    started = time.monotonic()
    say("agreement: running ngspice on the transistors")
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", str(deck)], stdout=stream, stderr=subprocess.STDOUT, cwd=folder)
    text = log.read_text(errors="replace")
    errors = [line.strip() for line in text.splitlines() if model_bench.ERROR_LINE.search(line)]
    if done.returncode != 0 or errors:
        raise model_bench.BenchError(f"agreement: ngspice failed (exit {done.returncode}): "
                                     f"{'; '.join(errors[:3]) or 'see ' + str(log)}")
    say(f"agreement: ngspice took {time.monotonic() - started:.1f} s")
    waves = folder / "inputs.txt"
    if not waves.is_file():
        raise model_bench.BenchError(f"{waves} is missing")
    times, (vdiffs,) = measure.read_waveforms(waves, 1)
    inputs = measure.input_schedule(times, vdiffs)
    per_input = measure.assign(inputs, measure.read_codes(text))
    levels, codes = [], []
    for index, level, *_ in inputs:
        if not per_input[index]:
            raise model_bench.BenchError(f"input {index} ({level:.4f} V) has no whole conversion")
        if len(set(per_input[index])) != 1:
            raise model_bench.BenchError(f"input {index} converts to several codes: {per_input[index]}")
        levels.append(level)
        codes.append(per_input[index][0])
    stored = {name: int(value) for name, value in re.findall(CALIBRATION, text)}
    return levels, codes, stored


def model_codes(env, levels):
    """Block parameters at this corner, then the model through the controller on the same inputs."""
    capacitors = model_bench.run_deck(env, "capacitors")
    caps = model_bench.capacitor_parameters(capacitors, env["netlist"])
    fine = model_bench.fine_trim_parameters(capacitors)
    curves = model_bench.switch_curves(model_bench.run_deck(env, "switches"))
    offset_mv = model_bench.need(model_bench.figures_of(model_bench.run_deck(env, "offset"), "offset"),
                                 "offset_mv", "offset")
    curves.update(model_bench.lag_curves(model_bench.figures_of(model_bench.run_deck(env, "lag"), "lag")))
    folder = Path(env["dir"])
    parameters = model_bench.parameter_file(env, caps, fine, curves, offset_mv * 1e-3, 0.0, 0.0)
    path = model_bench.write_parameters(folder, parameters)
    (folder / "levels.txt").write_text("".join(f"{level:.6f}\n" for level in levels))

    # Compile and run in Icarus, under a second for one calibration and five conversions
    binary = folder / "agreement.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(binary)] + [str(source) for source in SOURCES],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise model_bench.BenchError(f"iverilog failed: {compiled.stdout}{compiled.stderr}".strip())
    started = time.monotonic()
    done = subprocess.run(["vvp", "-n", str(binary), f"+parameters={path}", f"+inputs={folder / 'levels.txt'}"],
                          capture_output=True, text=True)
    text = done.stdout + done.stderr
    log = folder / "model.log"
    log.write_text(text)
    model_bench.check_model_log(text, parameters, log, done.returncode, "agreement: done")
    say(f"agreement: the model took {time.monotonic() - started:.1f} s")
    found = {int(index): int(code) for index, code in MODEL_CODE.findall(text)}
    if sorted(found) != list(range(len(levels))):
        raise model_bench.BenchError(f"the model gave codes for inputs {sorted(found)}, not 0 to {len(levels) - 1}")
    stored = {name: int(value) for name, value in re.findall(MODEL_CALIBRATION, text)}
    return [found[index] for index in range(len(levels))], stored, offset_mv


def calibration_comparison(transistors, model):
    """Both flips and the flip spread of each side, from the transistors and the model."""
    figures = {}
    for side in "pn":
        for kind in ("trim", "fine", "flip_a", "flip_b", "stored"):
            name = f"{kind}_{side}"
            for source, found in (("transistors", transistors), ("model", model)):
                if name not in found:
                    raise model_bench.BenchError(f"the {source} reported no {name}")
        say(f"agreement: side {side.upper()}: transistors trim {transistors[f'trim_{side}']} fine {transistors[f'fine_{side}']} "
            f"flips {transistors[f'flip_a_{side}']} {transistors[f'flip_b_{side}']} stored {transistors[f'stored_{side}']}; "
            f"model trim {model[f'trim_{side}']} fine {model[f'fine_{side}']} "
            f"flips {model[f'flip_a_{side}']} {model[f'flip_b_{side}']} stored {model[f'stored_{side}']}")
        spread_transistors = abs(transistors[f"flip_a_{side}"] - transistors[f"flip_b_{side}"])
        spread_model = abs(model[f"flip_a_{side}"] - model[f"flip_b_{side}"])
        figures[f"flip_spread_{side}_transistors"] = spread_transistors
        figures[f"flip_spread_{side}_model"] = spread_model
        figures[f"flip_error_{side}_codes"] = max(abs(transistors[f"flip_{which}_{side}"] - model[f"flip_{which}_{side}"])
                                                  for which in "ab")
    figures["spread_error_codes"] = max(abs(figures[f"flip_spread_{side}_transistors"] - figures[f"flip_spread_{side}_model"])
                                        for side in "pn")
    return figures


def main():
    try:
        env = model_bench.environment()
        say(f"agreement: corner {env['corner']}, VDD {env['vdd']:g} V, {env['temp']:g} C")
        levels, codes, stored = transistor_codes(env)
        model, model_stored, offset_mv = model_codes(env, levels)
        say(f"agreement: comparator offset {offset_mv:.3f} mV")
        for name, value in calibration_comparison(stored, model_stored).items():
            print(f"{name} = {value}")
        for index, (level, code, other) in enumerate(zip(levels, codes, model)):
            say(f"agreement: input {index} at {level:+.4f} V: transistors {code}, model {other}")
            print(f"transistor_code_{index} = {code}")
            print(f"model_code_{index} = {other}")
        print(f"code_error_lsb = {max(abs(code - other) for code, other in zip(codes, model))}")
        return 0
    except (model_bench.BenchError, measure.MeasureError, parasitics.NetlistError, OSError) as error:
        say(f"error: {error}")
        return 1


if __name__ == "__main__":
    sys.exit(main())
