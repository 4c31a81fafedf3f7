#!/usr/bin/env python3
"""Datasheet plots of the model: this script generated doc/model_dnl.png, doc/model_spectrum.png
and doc/model_transfer.png from the model runs of a sign-off run."""

import argparse
import csv
import re
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))

import linearity  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SINE_LINE = re.compile(r"^model_bench: sine of (\d+) cycles in (\d+) samples", re.M)


def worst_run(run):
    """The model run of the largest calibrated DNL in the run's table of values."""
    table = run / "spec" / "values.csv"
    if not table.is_file():
        sys.exit(f"plots: {table} is missing; run signoff first")
    rows = [row for row in csv.DictReader(table.open()) if row["row"] == "model_dnl"]
    if not rows:
        sys.exit(f"plots: {table} has no model_dnl values")
    worst = max(rows, key=lambda row: float(row["value"]))
    corner, _, sample = worst["where"].partition(" sample ")
    folder = run / "spec" / "model" / f"{corner}_sample_{sample}"
    if not folder.is_dir():
        sys.exit(f"plots: {folder} is missing")
    print(f"plots: worst model DNL {worst['value']} LSB at {worst['where']}, from {folder}")
    return folder, f"{corner}, seed {sample}"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default=str(ROOT / "build" / "signoff" / "ginkgo"), help="sign-off run folder")
    parser.add_argument("--out", default=str(ROOT / "doc"))
    options = parser.parse_args()

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    folder, label = worst_run(Path(options.run))
    out = Path(options.out)
    log = (folder / "command.log").read_text(errors="replace")

    # Plot the DNL of the worst seed, calibrated and with C_C held at 16
    found = linearity.read_transitions(folder / "transitions.txt")
    calibrated = linearity.dnl_from_transitions(found)
    uncalibrated = linearity.dnl_from_transitions(linearity.read_transitions(folder / "transitions_uncalibrated.txt"))
    codes = numpy.arange(1024)
    figure, axis = pyplot.subplots(figsize=(6.4, 3.2), dpi=100)
    axis.plot(codes, uncalibrated.dnl, color="0.7", linewidth=0.6, label=f"C_C at 16, {uncalibrated.dnl_lsb:.2f} LSB")
    axis.plot(codes, calibrated.dnl, color="C0", linewidth=0.6, label=f"calibrated, {calibrated.dnl_lsb:.2f} LSB")
    axis.axhline(0.5, color="C3", linewidth=0.6, linestyle="--")
    axis.axhline(-0.5, color="C3", linewidth=0.6, linestyle="--")
    axis.set_xlim(0, 1023)
    axis.set_xlabel("code")
    axis.set_ylabel("DNL (LSB)")
    axis.set_title(f"Model DNL, worst seed ({label})", fontsize=10)
    axis.legend(fontsize=8, loc="lower right")
    figure.tight_layout()
    figure.savefig(out / "model_dnl.png")
    print(f"plots: wrote {out / 'model_dnl.png'}")

    # Plot the spectrum of the near-Nyquist sine of the same run
    match = SINE_LINE.search(log)
    if not match:
        sys.exit("plots: the run log names no sine record")
    cycles = int(match[1])
    sine = linearity.read_codes(folder / "sine.txt")
    spectrum = linearity.sndr_from_codes(sine, cycles)
    values = sine - sine.mean()
    power = numpy.abs(numpy.fft.rfft(values)) ** 2
    full_scale = (len(values) * 512 / 2) ** 2
    frequencies = numpy.arange(len(power)) / len(values) * 1000.0
    figure, axis = pyplot.subplots(figsize=(6.4, 3.2), dpi=100)
    axis.plot(frequencies[1:], 10 * numpy.log10(power[1:] / full_scale + 1e-30), linewidth=0.6)
    axis.set_xlim(0, 500)
    axis.set_ylim(-130, 5)
    axis.set_xlabel("frequency (kHz), 1 MS/s")
    axis.set_ylabel("dBFS")
    axis.set_title(f"Model spectrum, {len(values)} samples, {label}: SNDR {spectrum.sndr_db:.1f} dB", fontsize=10)
    figure.tight_layout()
    figure.savefig(out / "model_spectrum.png")
    print(f"plots: wrote {out / 'model_spectrum.png'}")

    # Plot the calibrated transfer from its transitions
    figure, axis = pyplot.subplots(figsize=(6.4, 3.2), dpi=100)
    axis.step(found.levels[1:], codes[1:], where="post", linewidth=0.8)
    axis.set_xlabel("VINP - VINN (V)")
    axis.set_ylabel("DOUT")
    axis.set_title(f"Model transfer, {label}", fontsize=10)
    axis.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out / "model_transfer.png")
    print(f"plots: wrote {out / 'model_transfer.png'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
