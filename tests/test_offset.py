"""Known-answer tests of the offset error taken from a transition record."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import linearity  # noqa: E402
from linearity import LinearityError, TransitionRecord  # noqa: E402

TOP = 1023
LSB = 2.0 / 1024


def record(levels):
    full = np.concatenate(([np.nan], np.asarray(levels, dtype=float)))
    return TransitionRecord(full, np.full(TOP + 1, LSB / 128), 8000, 0)


def transfer(gain=1.0, shift_lsb=0.0):
    """Transitions of a transfer with a gain about 0 V and a shift, in LSB of the input."""
    return (gain * (np.arange(1, TOP + 1) - 512) + shift_lsb) * LSB


def test_offset_of_an_ideal_transfer_is_zero():
    print("test_offset: ideal transfer")
    assert linearity.offset_from_transitions(record(transfer())) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("shift", [0.3, -0.3, 2.5])
def test_offset_of_a_shifted_transfer(shift):
    print(f"test_offset: transitions {shift} LSB higher")
    assert linearity.offset_from_transitions(record(transfer(shift_lsb=shift))) == pytest.approx(-shift, abs=1e-9)


def test_offset_of_a_gain_error_about_zero_is_zero():
    print("test_offset: gain 1.02 about 0 V")
    assert linearity.offset_from_transitions(record(transfer(gain=1.02))) == pytest.approx(0.0, abs=1e-9)


def test_offset_with_gain_and_shift():
    print("test_offset: gain 1.02, transitions 0.25 LSB lower")
    assert linearity.offset_from_transitions(record(transfer(gain=1.02, shift_lsb=-0.25))) == pytest.approx(
        0.25 / 1.02, abs=1e-9)


def test_offset_barely_moves_with_one_wide_code():
    levels = transfer()
    levels[600:] += 0.5 * LSB
    print("test_offset: code 600 half an LSB wide")
    value = linearity.offset_from_transitions(record(levels))
    assert -0.5 < value < 0.0


def test_offset_of_a_missing_transition_fails():
    levels = transfer()
    levels[300] = np.nan
    with pytest.raises(LinearityError, match="missing"):
        linearity.offset_from_transitions(record(levels))


def test_offset_of_a_falling_transfer_fails():
    with pytest.raises(LinearityError, match="does not rise"):
        linearity.offset_from_transitions(record(transfer(gain=-1.0)))


def test_offset_of_a_short_record_fails():
    short = TransitionRecord(np.zeros(10), np.zeros(10), 1, 0)
    with pytest.raises(LinearityError, match="entries"):
        linearity.offset_from_transitions(short)


def test_offset_printed_by_the_transfer_command(tmp_path):
    levels = transfer(shift_lsb=0.4)
    path = tmp_path / "record.txt"
    path.write_text("".join(f"transition {k} {level:.12e} 1.5e-05\n" for k, level in enumerate(levels, 1))
                    + "conversions 8000\ncontradictions 0\n")
    print("test_offset: linearity.py transfer on a record 0.4 LSB high")
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "linearity.py"), "transfer", str(path)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "offset_error_lsb = -0.4" in done.stdout
