"""Known-answer tests of the transition search and of the DNL taken from its record."""

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import linearity  # noqa: E402
from linearity import LinearityError  # noqa: E402

TOP = 1023
LSB = 2.0 / 1024
SEARCH = ROOT / "benches" / "model" / "transitions.sv"
BENCH = ROOT / "tests" / "cases" / "bisect_bench.sv"


@pytest.fixture(scope="module")
def search_binary(tmp_path_factory):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp are needed to run the transition search")
    binary = tmp_path_factory.mktemp("bisect") / "bisect_bench.vvp"
    print(f"test_bisect: compiling {BENCH.name} with {SEARCH.name}")
    done = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(binary), str(BENCH), str(SEARCH)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return binary


def search(binary, folder, breakpoints):
    """Run the search on a transfer given as (level, code) breakpoints and return its record's path."""
    transfer = folder / "transfer.txt"
    transfer.write_text("".join(f"{level:.12e} {code}\n" for level, code in breakpoints))
    record = folder / "record.txt"
    print(f"test_bisect: searching a transfer of {len(breakpoints)} breakpoints")
    done = subprocess.run(["vvp", "-n", str(binary), f"+transfer={transfer}", f"+record={record}"],
                          capture_output=True, text=True)
    assert done.returncode == 0 and "error" not in done.stdout, done.stdout + done.stderr
    return record


def monotonic(transitions):
    return [(-5.0, 0)] + [(level, k) for k, level in enumerate(transitions, 1)]


def set_transitions(seed=3, spread=0.45):
    """Transitions in volts with a random error of up to spread LSB each."""
    errors = np.random.default_rng(seed).uniform(-spread, spread, TOP)
    return -1.0 + LSB * (np.arange(1, TOP + 1) + errors)


def expected_dnl(transitions):
    width = (transitions[-1] - transitions[0]) / (TOP - 1)
    return np.diff(transitions) / width - 1.0


# The search on set transfers

def test_bisect_reads_set_transitions_to_a_64th_of_an_lsb(search_binary, tmp_path):
    transitions = set_transitions()
    record = linearity.read_transitions(search(search_binary, tmp_path, monotonic(transitions)))
    assert np.max(np.abs(record.levels[1:] - transitions)) <= LSB / 128
    assert np.max(record.brackets[1:]) <= LSB / 64
    assert record.contradictions == 0
    assert record.conversions < 9 * TOP

    figures = linearity.dnl_from_transitions(record)
    assert np.max(np.abs(figures.dnl[1:TOP] - expected_dnl(transitions))) <= 1 / 64
    assert figures.dnl_lsb == pytest.approx(np.max(np.abs(expected_dnl(transitions))), abs=1 / 64)
    assert figures.missing_codes == ()


def test_bisect_catches_a_code_twice_as_wide(search_binary, tmp_path):
    transitions = -1.0 + LSB * np.arange(1, TOP + 1, dtype=float)
    transitions[600:] += LSB
    figures = linearity.dnl_from_transitions(
        linearity.read_transitions(search(search_binary, tmp_path, monotonic(transitions))))
    assert figures.dnl[600] == pytest.approx(1.0, abs=1 / 64)
    assert np.nanargmax(np.abs(figures.dnl)) == 600
    assert figures.dnl_lsb == pytest.approx(1.0, abs=1 / 64)


def test_bisect_catches_a_swapped_edge(search_binary, tmp_path):
    transitions = -1.0 + LSB * np.arange(1, TOP + 1, dtype=float)
    breakpoints = monotonic(transitions)
    breakpoints[300] = (breakpoints[300][0], 301)
    breakpoints[301] = (breakpoints[301][0], 300)
    figures = linearity.dnl_from_transitions(
        linearity.read_transitions(search(search_binary, tmp_path, breakpoints)))
    assert figures.contradictions > 0
    assert 300 in figures.missing_codes
    assert figures.dnl_lsb >= 1 - 1 / 64


def test_bisect_marks_a_transfer_beyond_the_span(search_binary, tmp_path):
    transitions = -1.0 + 1.05 * LSB * np.arange(1, TOP + 1, dtype=float)
    record = search(search_binary, tmp_path, monotonic(transitions))
    assert "unresolved" in record.read_text()
    with pytest.raises(LinearityError, match="outside the searched span"):
        linearity.read_transitions(record)


# Records that must fail

def good_lines():
    transitions = -1.0 + LSB * np.arange(1, TOP + 1, dtype=float)
    return [f"transition {k} {level:.9e} 1.5e-05" for k, level in enumerate(transitions, 1)] + [
        "conversions 8000", "contradictions 0"]


def write(path, lines):
    path.write_text("".join(f"{line}\n" for line in lines))
    return path


def test_bisect_record_of_a_good_transfer_reads_zero_dnl(tmp_path):
    figures = linearity.dnl_from_transitions(linearity.read_transitions(write(tmp_path / "good.txt", good_lines())))
    assert figures.dnl_lsb == pytest.approx(0.0, abs=1e-6)
    assert figures.inl_lsb == pytest.approx(0.0, abs=1e-6)


def test_bisect_missing_record_fails(tmp_path):
    with pytest.raises(LinearityError, match="missing"):
        linearity.read_transitions(tmp_path / "absent.txt")


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines[:500] + lines[501:], "holds no transition 501"),
    (lambda lines: lines[:500] + ["transition 501 0.0x1 1e-5"] + lines[501:], "not a number"),
    (lambda lines: lines[:500] + ["transition 501"] + lines[501:], "not a transition"),
    (lambda lines: lines + ["transition 7 0.1 1e-5"], "given twice"),
    (lambda lines: lines[:-1], "no line 'contradictions'"),
    (lambda lines: lines + ["garbage"], "not a transition"),
    (lambda lines: ["transition 1024 0.5 1e-5"] + lines, "outside 1 to 1023"),
    (lambda lines: lines[:500] + ["transition 501 nan 1e-5"] + lines[501:], "finite"),
])
def test_bisect_garbled_record_fails(tmp_path, change, message):
    with pytest.raises(LinearityError, match=message):
        linearity.read_transitions(write(tmp_path / "bad.txt", change(good_lines())))


def test_bisect_coarse_bracket_fails(tmp_path):
    lines = good_lines()
    lines[200] = lines[200].rsplit(" ", 1)[0] + f" {LSB / 32:.3e}"
    with pytest.raises(LinearityError, match="coarser than"):
        linearity.dnl_from_transitions(linearity.read_transitions(write(tmp_path / "coarse.txt", lines)))
