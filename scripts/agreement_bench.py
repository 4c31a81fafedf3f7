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
    stored = {name: value for name, value in re.findall(r"^(stored_[pn]|cal_err) = (\d+)", text, re.M)}
    return levels, codes, stored


def model_codes(env, levels):
    """Block parameters at this corner, then the model through the controller on the same inputs."""
    caps = model_bench.capacitor_parameters(model_bench.run_deck(env, "capacitors"), env["netlist"])
    curves = model_bench.switch_curves(model_bench.run_deck(env, "switches"))
    offset_mv = model_bench.need(model_bench.figures_of(model_bench.run_deck(env, "offset"), "offset"),
                                 "offset_mv", "offset")
    curves.update(model_bench.lag_curves(model_bench.figures_of(model_bench.run_deck(env, "lag"), "lag")))
    folder = Path(env["dir"])
    (folder / "ginkgo_parameters.svh").write_text(model_bench.parameter_file(env, caps, curves, offset_mv * 1e-3, 0.0))
    (folder / "levels.txt").write_text("".join(f"{level:.6f}\n" for level in levels))
    binary = folder / "agreement.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-DGINKGO_PARAMETERS", "-I", str(folder),
                               "-o", str(binary)] + [str(source) for source in SOURCES],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise model_bench.BenchError(f"iverilog failed: {compiled.stdout}{compiled.stderr}".strip())
    done = subprocess.run(["vvp", "-n", str(binary), f"+inputs={folder / 'levels.txt'}"], capture_output=True, text=True)
    text = done.stdout + done.stderr
    (folder / "model.log").write_text(text)
    if done.returncode != 0 or "agreement: done" not in text or re.search(r"(?im)^\S*: error", text):
        raise model_bench.BenchError(f"the model run failed (exit {done.returncode}), see {folder / 'model.log'}")
    found = {int(index): int(code) for index, code in MODEL_CODE.findall(text)}
    if sorted(found) != list(range(len(levels))):
        raise model_bench.BenchError(f"the model gave codes for inputs {sorted(found)}, not 0 to {len(levels) - 1}")
    stored = dict(re.findall(r"^(stored_[pn]_model|cal_err_model) = (\d+)", text, re.M))
    return [found[index] for index in range(len(levels))], stored, offset_mv


def main():
    try:
        env = model_bench.environment()
        say(f"agreement: corner {env['corner']}, VDD {env['vdd']:g} V, {env['temp']:g} C")
        levels, codes, stored = transistor_codes(env)
        model, model_stored, offset_mv = model_codes(env, levels)
        say(f"agreement: transistors stored P {stored.get('stored_p')} N {stored.get('stored_n')}, "
            f"the model {model_stored.get('stored_p_model')} and {model_stored.get('stored_n_model')}; "
            f"comparator offset {offset_mv:.3f} mV")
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
