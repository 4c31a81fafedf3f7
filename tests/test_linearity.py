"""Known-answer tests of the linearity and spectrum figures."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import linearity  # noqa: E402
from linearity import LinearityError  # noqa: E402

BITS = 10
TOP = 2 ** BITS - 1
HITS = 16
FULL_SCALE_LSB = 2 ** (BITS - 1)


def ramp_codes(transitions, hits=HITS, over=40):
    """Codes of a ramp in steps of 1/hits LSB through the given transitions, in LSB, from 1 to TOP."""
    levels = np.arange(-over, (TOP + 1) * hits + over)
    edges = np.round(np.asarray(transitions) * hits).astype(np.int64)
    return np.searchsorted(edges, levels, side="right")


def ideal_transitions():
    return np.arange(1, TOP + 1, dtype=float)


def sine_codes(samples, cycles, dbfs, noise_rms=0.0, harmonic_dbc=None, seed=7):
    """An ideal quantiser of a coherent sine, offset binary, with optional white noise and second harmonic."""
    phase = 2 * np.pi * cycles * np.arange(samples) / samples + 0.3
    amplitude = FULL_SCALE_LSB * 10 ** (dbfs / 20)
    level = amplitude * np.sin(phase)
    if harmonic_dbc is not None:
        level += amplitude * 10 ** (harmonic_dbc / 20) * np.sin(2 * phase + 1.1)
    level += np.random.default_rng(seed).normal(0.0, noise_rms, samples) if noise_rms else 0.0
    return np.clip(np.floor(level + FULL_SCALE_LSB), 0, TOP).astype(np.int64), amplitude


def write(path, lines):
    path.write_text("".join(f"{line}\n" for line in lines))
    return path


# DNL and INL of a ramp

def test_ideal_ramp_has_zero_dnl_and_inl():
    print("dnl: ideal quantiser, 16 hits a code")
    ramp = linearity.dnl_from_ramp(ramp_codes(ideal_transitions()))
    assert ramp.mean_hits == HITS
    assert np.all(ramp.dnl[1:TOP] == 0.0)
    assert np.all(ramp.inl[1:] == 0.0)
    assert ramp.dnl_lsb == 0.0 and ramp.inl_lsb == 0.0
    assert math.isnan(ramp.dnl[0]) and math.isnan(ramp.dnl[TOP])
    assert ramp.missing_codes == ()


def test_wide_code_reads_positive_and_narrow_code_negative():
    print("dnl: code 512 is 1.5 LSB wide, code 511 is 0.5 LSB wide")
    transitions = ideal_transitions()
    transitions[511] = 511.5
    ramp = linearity.dnl_from_ramp(ramp_codes(transitions))
    assert ramp.dnl[512] == pytest.approx(0.5, abs=1e-12)
    assert ramp.dnl[511] == pytest.approx(-0.5, abs=1e-12)
    assert ramp.dnl[510] == pytest.approx(0.0, abs=1e-12)
    assert ramp.dnl[513] == pytest.approx(0.0, abs=1e-12)
    assert ramp.dnl_lsb == pytest.approx(0.5, abs=1e-12)

    # the transition into 512 came half an LSB early
    assert ramp.inl[512] == pytest.approx(-0.5, abs=1e-12)
    assert ramp.inl[511] == pytest.approx(0.0, abs=1e-12)
    assert ramp.inl[513] == pytest.approx(0.0, abs=1e-12)
    assert ramp.inl_lsb == pytest.approx(0.5, abs=1e-12)


def test_missing_code_reads_minus_one():
    print("dnl: code 600 missing, code 601 two LSB wide")
    transitions = ideal_transitions()
    transitions[600] = 600.0
    ramp = linearity.dnl_from_ramp(ramp_codes(transitions))
    assert ramp.dnl[600] == pytest.approx(-1.0, abs=1e-12)
    assert ramp.dnl[601] == pytest.approx(1.0, abs=1e-12)
    assert ramp.missing_codes == (600,)
    assert ramp.dnl_lsb == pytest.approx(1.0, abs=1e-12)


def test_end_point_inl_of_a_bowed_transfer():
    print("inl: transitions bowed by 2 LSB at mid-scale")
    transitions = ideal_transitions()
    bow = 2.0 * np.sin(np.pi * (transitions - 1) / (TOP - 1))
    ramp = linearity.dnl_from_ramp(ramp_codes(transitions + bow, hits=64))
    assert ramp.inl_lsb == pytest.approx(2.0, abs=1 / 64)
    assert ramp.inl[512] == pytest.approx(2.0, abs=1 / 64)
    assert ramp.inl[TOP] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("start, stop, message", [
    (3.0, None, "never reaches code 0"),
    (None, TOP - 4.0, f"never reaches code {TOP}"),
])
def test_ramp_short_of_an_end_fails(start, stop, message):
    print(f"dnl: ramp that does not reach both ends ({message})")
    codes = ramp_codes(ideal_transitions())
    if start is not None:
        codes = codes[codes >= start]
    if stop is not None:
        codes = codes[codes <= stop]
    with pytest.raises(LinearityError, match=message):
        linearity.dnl_from_ramp(codes)


def test_too_few_hits_fail():
    print("dnl: 8 hits a code is too few, 16 is enough")
    with pytest.raises(LinearityError, match="fewer than 16"):
        linearity.dnl_from_ramp(ramp_codes(ideal_transitions(), hits=8))
    assert linearity.dnl_from_ramp(ramp_codes(ideal_transitions(), hits=16)).dnl_lsb == 0.0


@pytest.mark.parametrize("codes, message", [
    ([], "no code"),
    ([0, 5, 1024], "outside 0 to 1023"),
    ([0, -1, 1023], "outside 0 to 1023"),
    ([0.0, 2.5, 1023.0], "integers"),
])
def test_bad_ramp_records_fail(codes, message):
    print(f"dnl: bad record ({message})")
    with pytest.raises(LinearityError, match=message):
        linearity.dnl_from_ramp(codes)


# SNDR of a coherent sine

def test_ideal_quantiser_sndr():
    print("sndr: ideal 10-bit quantiser at -0.5 dBFS")
    codes, amplitude = sine_codes(4096, 1531, -0.5)
    spectrum = linearity.sndr_from_codes(codes, 1531)
    assert spectrum.sndr_db == pytest.approx(6.02 * BITS + 1.76 - 0.5, abs=0.3)
    assert spectrum.signal_dbfs == pytest.approx(-0.5, abs=0.01)
    assert spectrum.signal_lsb == pytest.approx(amplitude, rel=1e-3)
    assert spectrum.sinad == pytest.approx(10 ** (spectrum.sndr_db / 10))


@pytest.mark.parametrize("noise_rms", [1.0, 2.0])
def test_sine_with_white_noise(noise_rms):
    print(f"sndr: white noise of {noise_rms} LSB rms")
    codes, amplitude = sine_codes(4096, 1531, -0.5, noise_rms=noise_rms)
    expected = 10 * math.log10(amplitude ** 2 / 2 / (1 / 12 + noise_rms ** 2))
    assert linearity.sndr_from_codes(codes, 1531).sndr_db == pytest.approx(expected, abs=0.3)


def test_second_harmonic_sets_sndr_and_spur_bin():
    print("sndr: second harmonic at -40 dBc, folded about Nyquist")
    codes, _ = sine_codes(4096, 1531, -1.0, harmonic_dbc=-40.0)
    spectrum = linearity.sndr_from_codes(codes, 1531)
    assert spectrum.sndr_db <= 40.0
    assert spectrum.sndr_db == pytest.approx(40.0, abs=0.1)
    assert spectrum.spur_bin == linearity.folded_bin(2 * 1531, 4096) == 4096 - 3062
    assert spectrum.spur_dbc == pytest.approx(-40.0, abs=0.1)


@pytest.mark.parametrize("samples, cycles, message", [
    (4096, 1024, "share the factor 1024"),
    (4096, 1530, "share the factor 2"),
    (4096, 0, "between DC and Nyquist"),
    (4096, 2048, "between DC and Nyquist"),
    (32, 7, "fewer than 64"),
])
def test_incoherent_or_short_records_fail(samples, cycles, message):
    print(f"sndr: {cycles} cycles in {samples} samples fails")
    codes, _ = sine_codes(samples, 7, -1.0)
    with pytest.raises(LinearityError, match=message):
        linearity.sndr_from_codes(codes, cycles)


def test_signal_off_its_bin_fails():
    print("sndr: sine at 1531 cycles judged as 1529")
    codes, _ = sine_codes(4096, 1531, -1.0)
    with pytest.raises(LinearityError, match="largest bin is 1531, not the signal bin 1529"):
        linearity.sndr_from_codes(codes, 1529)


def test_empty_sine_record_fails():
    print("sndr: empty record")
    with pytest.raises(LinearityError, match="no code"):
        linearity.sndr_from_codes([], 7)


# ENOB, figure of merit and coherent cycles

def test_enob_and_walden_known_answers():
    print("enob: 61.96 dB and 49.92 dB; Walden: 30 uW at 9 bits and 1 MS/s")
    assert linearity.enob(61.96) == pytest.approx(10.0, abs=1e-9)
    assert linearity.enob(49.92) == pytest.approx(8.0, abs=1e-9)
    assert linearity.walden_fom(30e-6, 9.0, 1e6) * 1e15 == pytest.approx(58.59375, rel=1e-9)
    assert linearity.walden_fom(30e-6, 10.0, 1e6) * 1e15 == pytest.approx(29.296875, rel=1e-9)


@pytest.mark.parametrize("samples, target_hz, cycles", [
    (1024, 499.9e3, 511),
    (1024, 500e3, 511),
    (1024, 100e3, 101),
    (1000, 499e3, 499),
    (1000, 125e3, 123),
    (999, 100.2e3, 97),
])
def test_coherent_cycles(samples, target_hz, cycles):
    print(f"cycles: {samples} samples at 1 MS/s, target {target_hz} Hz")
    assert linearity.coherent_cycles(samples, 1e6, target_hz) == cycles


def test_coherent_cycles_below_one_bin_fails():
    print("cycles: target under one bin")
    with pytest.raises(LinearityError, match="no odd count"):
        linearity.coherent_cycles(1024, 1e6, 500.0)


# worst of several seeds

@pytest.mark.parametrize("values, key, index, value", [
    ([0.31, -0.45], "dnl_lsb", 1, -0.45),
    ([-0.45, 0.31], "dnl_lsb", 0, -0.45),
    ([0.2, 0.35, 0.1], "dnl_lsb", 1, 0.35),
    ([57.2, 55.9], "sndr_db", 1, 55.9),
    ([55.9, 57.2], "sndr_db", 0, 55.9),
    ([9.1, 8.9], "enob_bits", 1, 8.9),
])
def test_worst_in_both_orders(values, key, index, value):
    print(f"worst: {key} of {values}")
    assert linearity.worst(values, key) == (index, value)


@pytest.mark.parametrize("values, key, message", [
    ([], "dnl_lsb", "no dnl_lsb"),
    ([0.1, float("nan")], "dnl_lsb", "NaN"),
    ([56.0, float("nan")], "sndr_db", "NaN"),
    ([0.1], "snr", "no worst is defined"),
])
def test_worst_fails_on_bad_input(values, key, message):
    print(f"worst: bad input ({message})")
    with pytest.raises(LinearityError, match=message):
        linearity.worst(values, key)


# code files and the command line

def test_read_codes_skips_blank_lines(tmp_path):
    print("read: codes with blank lines")
    path = write(tmp_path / "codes.txt", ["0", "", "  17 ", "1023", ""])
    assert list(linearity.read_codes(path)) == [0, 17, 1023]


@pytest.mark.parametrize("lines, message", [
    (["5", "12x"], r"codes.txt:2: '12x' is not an integer code"),
    (["5", "", "3.5"], r"codes.txt:3: '3.5' is not an integer code"),
    (["5", "1024"], r"codes.txt:2: code 1024 is outside 0 to 1023"),
    (["-1"], r"codes.txt:1: code -1 is outside 0 to 1023"),
    ([], "holds no code"),
    (["", "  "], "holds no code"),
])
def test_garbled_files_fail(tmp_path, lines, message):
    print(f"read: bad file ({message})")
    path = write(tmp_path / "codes.txt", lines)
    with pytest.raises(LinearityError, match=message):
        linearity.read_codes(path)


def test_missing_file_fails(tmp_path):
    print("read: missing file")
    with pytest.raises(LinearityError, match="is missing"):
        linearity.read_codes(tmp_path / "none.txt")


def test_command_line_dnl(tmp_path, capsys):
    print("command line: dnl of a ramp with a 1.5 LSB code")
    transitions = ideal_transitions()
    transitions[511] = 511.5
    path = write(tmp_path / "ramp.txt", ramp_codes(transitions))
    assert linearity.main(["dnl", str(path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "dnl_lsb = 0.5" in lines
    assert "inl_lsb = 0.5" in lines


def test_command_line_sndr(tmp_path, capsys):
    print("command line: sndr of an ideal quantiser")
    codes, _ = sine_codes(4096, 1531, -0.5)
    path = write(tmp_path / "sine.txt", codes)
    assert linearity.main(["sndr", str(path), "--cycles", "1531"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(figures["sndr_db"]) == pytest.approx(61.46, abs=0.3)
    assert float(figures["enob_bits"]) == pytest.approx(linearity.enob(float(figures["sndr_db"])), abs=1e-4)


@pytest.mark.parametrize("arguments", [
    ["dnl", "garbled"],
    ["sndr", "garbled", "--cycles", "7"],
    ["sndr", "sine"],
    ["dnl", "none"],
])
def test_command_line_errors_exit_non_zero(tmp_path, capsys, arguments):
    print(f"command line: {' '.join(arguments)} fails")
    write(tmp_path / "garbled", ["5", "five"])
    write(tmp_path / "sine", sine_codes(1024, 511, -1.0)[0])
    arguments = [arguments[0], str(tmp_path / arguments[1])] + arguments[2:]
    assert linearity.main(arguments) == 1
    assert "linearity: error:" in capsys.readouterr().err
