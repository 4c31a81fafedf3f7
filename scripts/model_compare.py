#!/usr/bin/env python3
"""Model in Icarus against Verilator"""

import argparse
import re
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import model_bench  # noqa: E402

ROOT = model_bench.ROOT
MODEL = ROOT / "model" / "ginkgo_model.sv"
CONTROLLER = ROOT / "rtl" / "ginkgo_ctrl.sv"
AGREEMENT = ROOT / "benches" / "model" / "agreement.sv"
AGREEMENT_BINARY = ROOT / "build" / "model" / "agreement"
RECORDS = ("transitions.txt", "sine.txt", "transitions_balance.txt", "transitions_uncalibrated.txt")
TRANSITIONS = ROOT / "benches" / "model" / "transitions.sv"

# the agreement testbench's five inputs, as set in its deck
LEVELS = (-1.13, -0.41, 0.2, 0.67, 1.29)
FIGURE = re.compile(r"^([a-z_][a-z0-9_]*) = (\S+)$", re.M)



def say(text):
    print(f"model_compare: {text}", flush=True)


def icarus_build(top, folder, extra=()):
    binary = folder / f"{top.stem}.vvp"
    sources = [str(CONTROLLER), str(MODEL), str(top)] + [str(path) for path in extra]
    done = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(binary)] + sources,
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise model_bench.BenchError(f"iverilog failed: {done.stdout}{done.stderr}".strip())
    return ["vvp", "-n", str(binary)]


def start(command, folder, name):
    folder.mkdir(parents=True, exist_ok=True)
    stream = open(folder / f"{name}.log", "w")
    return subprocess.Popen(command, stdout=stream, stderr=subprocess.STDOUT, cwd=folder), stream, time.monotonic()


def finish(run, parameters, done_line):
    process, stream, started = run
    status = process.wait()
    stream.close()
    log = Path(stream.name)
    text = log.read_text(errors="replace")
    model_bench.check_model_log(text, parameters, log, status, done_line)
    return text, time.monotonic() - started


def figures(text):
    return dict(FIGURE.findall(text))


def differences(first, second):
    names = sorted(set(first) | set(second))
    return [name for name in names if first.get(name) != second.get(name)]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("parameters", type=Path, help="model_parameters.txt of a model testbench run")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "compare")
    arguments = parser.parse_args()
    try:
        parameters = arguments.parameters.read_text()
        out = arguments.out.resolve()
        out.mkdir(parents=True, exist_ok=True)

        # Take the agreement's parameters without comparator noise, as its testbench does
        quiet = parameters
        for name in ("noise_v", "noise_cal_v"):
            noise = re.compile(rf"(?m)^{name} 0 0 0 \S+$")
            if not noise.search(quiet):
                raise model_bench.BenchError(f"{arguments.parameters} has no line '{name} 0 0 0 VALUE'")
            quiet = noise.sub(f"{name} 0 0 0 0.000000000e+00", quiet)
        quiet_path = out / "agreement_parameters.txt"
        quiet_path.write_text(quiet)
        levels = out / "levels.txt"
        levels.write_text("".join(f"{level:.6f}\n" for level in LEVELS))

        # Check the Verilator builds and compile the Icarus ones
        verilator_model = model_bench.check_binary()
        verilator_agreement = model_bench.check_binary(AGREEMENT_BINARY, [CONTROLLER, MODEL, AGREEMENT])
        icarus_model = icarus_build(model_bench.MODEL_DECKS / "model_bench.sv", out, [TRANSITIONS])
        icarus_agreement = icarus_build(AGREEMENT, out)

        # Run the model testbench with every record, the transfer at the balance included
        cycles = model_bench.linearity.coherent_cycles(model_bench.SINE_SAMPLES, 1 / model_bench.FRAME_S,
                                                       0.4999 / model_bench.FRAME_S)
        plusargs = [f"+parameters={arguments.parameters.resolve()}", f"+resolution={model_bench.RESOLUTION}",
                    f"+sine_samples={model_bench.SINE_SAMPLES}", f"+sine_cycles={cycles}",
                    f"+sine_dbfs={model_bench.SINE_DBFS}", "+balance_transfer=1"]
        say("comparing: the model testbench in Icarus and in Verilator, two runs at once")
        slow = start(icarus_model + plusargs + [f"+folder={out / 'icarus'}"], out / "icarus", "model")
        fast = start([str(verilator_model)] + plusargs + [f"+folder={out / 'verilator'}", "+verilator+quiet"],
                     out / "verilator", "model")
        verilator_text, verilator_seconds = finish(fast, parameters, "model_bench: done")

        # Run the agreement's model without noise while Icarus runs the testbench
        agreement_plusargs = [f"+parameters={quiet_path}", f"+inputs={levels}"]
        icarus_calibration, _ = finish(start(icarus_agreement + agreement_plusargs, out / "icarus", "agreement"),
                                       quiet, "agreement: done")
        verilator_calibration, _ = finish(start([str(verilator_agreement)] + agreement_plusargs + ["+verilator+quiet"],
                                                out / "verilator", "agreement"), quiet, "agreement: done")
        icarus_text, icarus_seconds = finish(slow, parameters, "model_bench: done")
        say(f"the model testbench took {icarus_seconds:.1f} s in Icarus and {verilator_seconds:.1f} s in Verilator")

        # Compare the records and every printed figure
        failed = 0
        for name in RECORDS:
            first = (out / "icarus" / name).read_text()
            second = (out / "verilator" / name).read_text()
            same = first == second
            failed += not same
            lines = len(first.splitlines())
            say(f"{name}: {lines} lines, {'the same' if same else 'DIFFERENT'}")
        for what, first, second in (("model testbench", icarus_text, verilator_text),
                                    ("agreement without noise", icarus_calibration, verilator_calibration)):
            moved = differences(figures(first), figures(second))
            failed += bool(moved)
            say(f"{what}: {len(figures(first))} figures, "
                + (f"DIFFERENT: {', '.join(moved)}" if moved else "the same"))
        print(f"compare_failures = {failed}")
        return 1 if failed else 0
    except (model_bench.BenchError, OSError) as error:
        say(f"error: {error}")
        return 1


if __name__ == "__main__":
    sys.exit(main())
