#!/usr/bin/env python3
"""Linearity and spectrum of code records."""

import argparse
import math
import re
import sys
from dataclasses import dataclass
from fractions import Fraction
from pathlib import Path

import numpy as np

# one hit more or less moves a code's DNL by 1/16 LSB, about a fifth of the 0.3 LSB stretch limit
LEAST_MEAN_HITS = 16
LEAST_SAMPLES = 64

CODE_WORD = re.compile(r"^[+-]?\d+$")
TRANSITION_LINE = re.compile(r"^transition\s+(\d+)\s+(\S+)(?:\s+(\S+))?$")
COUNT_LINE = re.compile(r"^(conversions|contradictions)\s+(\d+)$")

# a transition found to 1/64 LSB or finer moves a code's DNL by at most 1/64 LSB
COARSEST_BRACKET_LSB = 1 / 64

# how the worst of several records is picked, by figure
WORST_BY = {
    "dnl_lsb": "magnitude",
    "inl_lsb": "magnitude",
    "sndr_db": "lowest",
    "enob_bits": "lowest",
}


class LinearityError(Exception):
    pass


@dataclass(frozen=True)
class RampFigures:
    """Arrays are indexed by code. dnl is NaN at the two end codes, inl is NaN at code 0."""
    dnl: np.ndarray
    inl: np.ndarray
    dnl_lsb: float
    inl_lsb: float
    missing_codes: tuple
    mean_hits: float


@dataclass(frozen=True)
class SpectrumFigures:
    sndr_db: float
    sinad: float
    signal_lsb: float
    signal_dbfs: float
    spur_bin: int
    spur_dbc: float
    signal_bin: int
    samples: int


def check_bits(bits):
    if isinstance(bits, bool) or not isinstance(bits, (int, np.integer)) or bits < 2:
        raise LinearityError(f"bits must be an integer of at least 2, not {bits!r}")
    return int(bits)


def code_array(codes, bits):
    """Codes as a 1-D integer array, each within 0 to 2^bits - 1."""
    bits = check_bits(bits)
    values = np.asarray(codes)
    if values.ndim != 1:
        raise LinearityError(f"codes must be one record, not an array of shape {values.shape}")
    if values.size == 0:
        raise LinearityError("the record holds no code")
    if values.dtype == bool or not np.issubdtype(values.dtype, np.number):
        raise LinearityError(f"codes must be integers, not {values.dtype}")
    if not np.issubdtype(values.dtype, np.integer):
        if not np.all(np.isfinite(values)) or np.any(values != np.round(values)):
            raise LinearityError("codes must be integers; the record holds a fraction or a non-finite value")
        values = values.astype(np.int64)
    top = 2 ** bits - 1
    outside = np.flatnonzero((values < 0) | (values > top))
    if outside.size:
        first = outside[0]
        raise LinearityError(f"code {values[first]} at sample {first} is outside 0 to {top}")
    return values.astype(np.int64)


def read_codes(path, bits=10):
    """Integer codes of a text file, one a line; blank lines are skipped."""
    top = 2 ** check_bits(bits) - 1
    path = Path(path)
    if not path.is_file():
        raise LinearityError(f"{path} is missing")
    codes = []
    try:
        with open(path, errors="replace") as stream:
            for number, line in enumerate(stream, 1):
                word = line.strip()
                if not word:
                    continue
                if not CODE_WORD.match(word):
                    raise LinearityError(f"{path}:{number}: '{word[:40]}' is not an integer code")
                code = int(word)
                if not 0 <= code <= top:
                    raise LinearityError(f"{path}:{number}: code {code} is outside 0 to {top}")
                codes.append(code)
    except OSError as error:
        raise LinearityError(f"{path} cannot be read: {error.strerror}") from None
    if not codes:
        raise LinearityError(f"{path} holds no code")
    return np.array(codes, dtype=np.int64)


def dnl_from_ramp(codes, bits=10, least_mean_hits=LEAST_MEAN_HITS):
    """Code-density DNL and end-point INL of a slow ramp that over-ranges both ends.

    The end codes are left out. DNL of code k is its hit count over the mean count of
    codes 1 to 2^bits - 2, less one, so a missing code reads -1. inl[k] is the error of the
    transition from code k - 1 up to k, the running sum of DNL of codes 1 to k - 1. The first
    and last transitions set gain and offset, so INL is end-point and is zero at both.
    """
    values = code_array(codes, bits)
    top = 2 ** bits - 1
    counts = np.bincount(values, minlength=top + 1)

    # check the ends and the hit count
    if counts[0] == 0 or counts[top] == 0:
        unreached = [str(code) for code in (0, top) if counts[code] == 0]
        raise LinearityError(f"the ramp never reaches code {' or '.join(unreached)}, so the end codes cannot be judged")
    inner = counts[1:top].astype(float)
    mean_hits = inner.sum() / inner.size
    if mean_hits < least_mean_hits:
        raise LinearityError(f"the ramp holds {mean_hits:.3g} hits a code, fewer than {least_mean_hits}, too few to judge DNL")

    # normalise and sum
    dnl = np.full(top + 1, np.nan)
    dnl[1:top] = inner / mean_hits - 1.0
    inl = np.full(top + 1, np.nan)
    inl[1] = 0.0
    inl[2:] = np.cumsum(dnl[1:top])

    return RampFigures(
        dnl=dnl,
        inl=inl,
        dnl_lsb=float(np.max(np.abs(dnl[1:top]))),
        inl_lsb=float(np.max(np.abs(inl[1:]))),
        missing_codes=tuple(int(code) + 1 for code in np.flatnonzero(inner == 0)),
        mean_hits=float(mean_hits),
    )


@dataclass(frozen=True)
class TransferFigures:
    """As RampFigures, from transitions. contradictions counts conversions that a monotonic transfer would not give."""
    dnl: np.ndarray
    inl: np.ndarray
    dnl_lsb: float
    inl_lsb: float
    missing_codes: tuple
    contradictions: int


@dataclass(frozen=True)
class TransitionRecord:
    """levels[k] and brackets[k] hold transition k, from code k - 1 up to k, in volts; NaN at k = 0."""
    levels: np.ndarray
    brackets: np.ndarray
    conversions: int
    contradictions: int


def read_transitions(path, bits=10):
    """Transitions of a record written by the model testbench's transition search."""
    top = 2 ** check_bits(bits) - 1
    path = Path(path)
    if not path.is_file():
        raise LinearityError(f"{path} is missing")
    levels = np.full(top + 1, np.nan)
    brackets = np.full(top + 1, np.nan)
    counts = {}
    try:
        lines = path.read_text(errors="replace").splitlines()
    except OSError as error:
        raise LinearityError(f"{path} cannot be read: {error.strerror}") from None

    # parse every line
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if not text:
            continue
        where = f"{path}:{number}"
        count = COUNT_LINE.match(text)
        if count:
            if count[1] in counts:
                raise LinearityError(f"{where}: a second line '{count[1]}'")
            counts[count[1]] = int(count[2])
            continue
        match = TRANSITION_LINE.match(text)
        if not match:
            raise LinearityError(f"{where}: '{text[:60]}' is not a transition or a count")
        k = int(match[1])
        if not 1 <= k <= top:
            raise LinearityError(f"{where}: transition {k} is outside 1 to {top}")
        if not np.isnan(levels[k]):
            raise LinearityError(f"{where}: transition {k} is given twice")
        if match[2] == "unresolved":
            raise LinearityError(f"{where}: transition {k} lies outside the searched span")
        try:
            level = float(match[2])
            bracket = float(match[3]) if match[3] is not None else math.nan
        except ValueError:
            raise LinearityError(f"{where}: '{text[:60]}' holds a word that is not a number") from None
        if not (math.isfinite(level) and math.isfinite(bracket) and bracket >= 0):
            raise LinearityError(f"{where}: transition {k} needs a finite level and bracket width")
        levels[k] = level
        brackets[k] = bracket

    # check that nothing is missing
    absent = [str(k) for k in range(1, top + 1) if np.isnan(levels[k])]
    if absent:
        shown = ", ".join(absent[:5]) + (" and more" if len(absent) > 5 else "")
        raise LinearityError(f"{path} holds no transition {shown}")
    for name in ("conversions", "contradictions"):
        if name not in counts:
            raise LinearityError(f"{path} holds no line '{name}'")
    return TransitionRecord(levels, brackets, counts["conversions"], counts["contradictions"])


def inner_transitions(record, bits):
    """Transitions 1 to 2^bits - 1 of a record, each known and finite."""
    top = 2 ** check_bits(bits) - 1
    levels = np.asarray(record.levels, dtype=float)
    if levels.shape != (top + 1,):
        raise LinearityError(f"the record holds {levels.size} entries, not {top + 1}")
    inner = levels[1:]
    if not np.all(np.isfinite(inner)):
        raise LinearityError("a transition is missing or not finite")
    return top, inner


def dnl_from_transitions(record, bits=10):
    """DNL and end-point INL from the transitions of a static transfer, as dnl_from_ramp gives them.

    The mean code width is taken between the first and the last transition. DNL of code k is the
    distance from transition k to k + 1 over that width, less one, so it is NaN at the two end
    codes, and a code whose two transitions coincide is missing. Every transition must be known to
    COARSEST_BRACKET_LSB of that width or better.
    """
    top, inner = inner_transitions(record, bits)
    width = (inner[-1] - inner[0]) / (top - 1)
    if not width > 0:
        raise LinearityError("the last transition does not lie above the first")
    coarsest = float(np.nanmax(record.brackets[1:])) / width
    if coarsest > COARSEST_BRACKET_LSB:
        raise LinearityError(f"a transition is known only to {coarsest:.3g} LSB, coarser than {COARSEST_BRACKET_LSB:.4g} LSB")

    # normalise the widths and sum
    dnl = np.full(top + 1, np.nan)
    dnl[1:top] = np.diff(inner) / width - 1.0
    inl = np.full(top + 1, np.nan)
    inl[1:] = (inner - inner[0]) / width - np.arange(top)

    return TransferFigures(
        dnl=dnl,
        inl=inl,
        dnl_lsb=float(np.max(np.abs(dnl[1:top]))),
        inl_lsb=float(np.max(np.abs(inl[1:]))),
        missing_codes=tuple(int(code) for code in np.flatnonzero(np.diff(inner) <= 0) + 1),
        contradictions=record.contradictions,
    )


def offset_from_transitions(record, bits=10):
    """Offset error in LSB: the code of the best-fit line through the transitions at 0 V, less the mid-scale code.

    Transition k lies from code k - 1 up to k, so the line gives code k - 1/2 at transition k, and an
    ideal transfer gives 2^(bits - 1) - 1/2 at 0 V. A positive offset means codes above the ideal at 0 V.
    """
    top, inner = inner_transitions(record, bits)

    # fit the codes against the levels
    codes = np.arange(1, top + 1) - 0.5
    slope, intercept = np.polyfit(inner, codes, 1)
    if not slope > 0:
        raise LinearityError("the best-fit line does not rise")
    return float(intercept - (2 ** (bits - 1) - 0.5))


def folded_bin(frequency_bin, samples):
    """Bin in 0 to samples/2 where a tone of frequency_bin lands after sampling."""
    remainder = frequency_bin % samples
    return min(remainder, samples - remainder)


def sndr_from_codes(codes, cycles, bits=10):
    """SNDR of a coherent sine record holding exactly `cycles` input periods, with no window.

    The signal is the input bin alone. Noise and distortion are every other bin but DC.
    Full scale is a sine of 2^bits / 2 LSB peak.
    """
    values = code_array(codes, bits)
    samples = values.size
    if samples < LEAST_SAMPLES:
        raise LinearityError(f"the record holds {samples} samples, fewer than {LEAST_SAMPLES}")
    if isinstance(cycles, bool) or not isinstance(cycles, (int, np.integer)):
        raise LinearityError(f"cycles must be an integer, not {cycles!r}")
    cycles = int(cycles)
    if not 0 < cycles < samples / 2:
        raise LinearityError(f"{cycles} cycles in {samples} samples is not between DC and Nyquist")
    if math.gcd(cycles, samples) != 1:
        raise LinearityError(f"{cycles} cycles and {samples} samples share the factor {math.gcd(cycles, samples)}, so the record is not coherent over every code")

    # power of each bin, one-sided
    spectrum = np.fft.rfft(values - values.mean())
    power = 2.0 * np.abs(spectrum) ** 2 / samples ** 2
    if samples % 2 == 0:
        power[-1] /= 2.0
    power[0] = 0.0

    # check the signal bin
    largest = int(np.argmax(power))
    if largest != cycles:
        raise LinearityError(f"the largest bin is {largest}, not the signal bin {cycles}")
    signal = power[cycles]
    others = power.copy()
    others[cycles] = 0.0
    noise = others.sum()
    if noise <= 0.0:
        raise LinearityError("the record holds no noise or distortion, which no quantised record can")

    # figures
    spur = int(np.argmax(others))
    amplitude = math.sqrt(2.0 * signal)
    sinad = signal / noise
    return SpectrumFigures(
        sndr_db=10.0 * math.log10(sinad),
        sinad=float(sinad),
        signal_lsb=amplitude,
        signal_dbfs=20.0 * math.log10(amplitude / 2 ** (bits - 1)),
        spur_bin=spur,
        spur_dbc=10.0 * math.log10(others[spur] / signal),
        signal_bin=cycles,
        samples=samples,
    )


def enob(sndr_db):
    return (sndr_db - 1.76) / 6.02


def walden_fom(power_w, enob_bits, fs_hz):
    """Energy per conversion step in joules."""
    return power_w / (2.0 ** enob_bits * fs_hz)


def coherent_cycles(samples, fs_hz, target_hz):
    """Largest odd count of input periods, coprime with samples, whose frequency is at most target_hz.

    An odd count is taken even where samples is odd, so that a power-of-two record needs no
    further test and a record of any length puts its samples at distinct phases of the sine.
    The count stays below samples / 2, so the tone lies below Nyquist.
    """
    if isinstance(samples, bool) or not isinstance(samples, (int, np.integer)) or samples < 3:
        raise LinearityError(f"samples must be an integer of at least 3, not {samples!r}")
    if not (fs_hz > 0 and target_hz > 0 and math.isfinite(fs_hz) and math.isfinite(target_hz)):
        raise LinearityError(f"the sample rate {fs_hz!r} and target {target_hz!r} must be positive")
    samples = int(samples)

    # search down from the target
    limit = math.floor(Fraction(target_hz) * samples / Fraction(fs_hz))
    for cycles in range(min(limit, (samples - 1) // 2), 0, -1):
        if cycles % 2 == 1 and math.gcd(cycles, samples) == 1:
            return cycles
    raise LinearityError(f"no odd count of cycles coprime with {samples} lies at or below {target_hz} Hz")


def worst(values, key):
    """Index and value of the worst figure: largest magnitude of DNL or INL, lowest SNDR or ENOB."""
    if key not in WORST_BY:
        raise LinearityError(f"no worst is defined for '{key}'; known figures are {', '.join(WORST_BY)}")
    figures = [float(value) for value in values]
    if not figures:
        raise LinearityError(f"no {key} to pick the worst from")
    if any(math.isnan(value) for value in figures):
        raise LinearityError(f"a {key} figure is NaN")
    if WORST_BY[key] == "magnitude":
        index = max(range(len(figures)), key=lambda position: abs(figures[position]))
    else:
        index = min(range(len(figures)), key=lambda position: figures[position])
    return index, figures[index]


def show(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("figure", choices=["dnl", "transfer", "sndr"])
    parser.add_argument("file", help="code record, one integer code a line, or a transition record (transfer)")
    parser.add_argument("--bits", type=int, default=10)
    parser.add_argument("--cycles", type=int, help="input periods in the record (sndr)")
    parser.add_argument("--least-hits", type=float, default=LEAST_MEAN_HITS, help="fewest mean hits a code (dnl)")
    options = parser.parse_args(argv)
    try:
        if options.figure == "sndr" and options.cycles is None:
            raise LinearityError("sndr needs --cycles")
        if options.figure == "transfer":
            print(f"linearity: reading transitions from {options.file}")
            record = read_transitions(options.file, options.bits)
            transfer = dnl_from_transitions(record, options.bits)
            show({
                "dnl_lsb": transfer.dnl_lsb,
                "inl_lsb": transfer.inl_lsb,
                "missing_codes": len(transfer.missing_codes),
                "contradictions": transfer.contradictions,
                "offset_error_lsb": offset_from_transitions(record, options.bits),
            })
            return 0
        print(f"linearity: reading codes from {options.file}")
        codes = read_codes(options.file, options.bits)
        print(f"linearity: {codes.size} codes")
        if options.figure == "dnl":
            ramp = dnl_from_ramp(codes, options.bits, options.least_hits)
            figures = {
                "dnl_lsb": ramp.dnl_lsb,
                "inl_lsb": ramp.inl_lsb,
                "missing_codes": len(ramp.missing_codes),
                "mean_hits": ramp.mean_hits,
            }
        else:
            spectrum = sndr_from_codes(codes, options.cycles, options.bits)
            figures = {
                "sndr_db": spectrum.sndr_db,
                "enob_bits": enob(spectrum.sndr_db),
                "signal_dbfs": spectrum.signal_dbfs,
                "spur_bin": spectrum.spur_bin,
                "spur_dbc": spectrum.spur_dbc,
            }
    except LinearityError as error:
        print(f"linearity: error: {error}", file=sys.stderr)
        return 1
    show(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
