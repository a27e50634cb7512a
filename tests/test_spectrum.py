from pathlib import Path

import numpy as np
import pytest

from measure import spectrum
from measure.waveform import MeasureError

CASES = Path(__file__).resolve().parent / "cases"
COUNT = 1024
CYCLES = 13


def sine(amplitude, cycles=CYCLES, count=COUNT):
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(count) / count)


def quantised(amplitude):
    return np.floor(127.5 + sine(amplitude)).astype(int)


def test_ideal_eight_bit_sine():
    # 6.02 N + 1.76 dB at full scale, less 20 log10(128 / 122.9) for the smaller swing
    expected = 6.02 * 8 + 1.76 - 20 * np.log10(128 / 122.9)
    assert spectrum.sndr_db(quantised(122.9), CYCLES) == pytest.approx(expected, abs=0.6)


def test_half_amplitude_loses_six_db():
    full = spectrum.sndr_db(quantised(122.9), CYCLES)
    half = spectrum.sndr_db(quantised(61.45), CYCLES)
    assert full - half == pytest.approx(6.0, abs=0.8)


@pytest.mark.parametrize("first, second", [(100.0, 1.0), (1.0, 100.0)])
def test_harmonic_sets_the_figure(first, second):
    # the tone in bin CYCLES is the signal whichever of the two is larger
    record = sine(first) + sine(second, cycles=3 * CYCLES)
    assert spectrum.sndr_db(record, CYCLES) == pytest.approx(20 * np.log10(first / second), abs=1e-6)


def test_wrong_bin_is_not_the_signal():
    assert spectrum.sndr_db(quantised(122.9), CYCLES + 4) < 0


def test_read_codes_in_order():
    assert list(spectrum.read_codes(CASES / "codes_three.txt")) == [120, 230, 25]


@pytest.mark.parametrize("name", ["codes_garbled.txt", "codes_short_line.txt", "no_such_file.txt"])
def test_bad_code_file_fails(name):
    with pytest.raises(MeasureError):
        spectrum.read_codes(CASES / name)


def test_short_record_fails():
    with pytest.raises(MeasureError):
        spectrum.sndr_db(quantised(122.9)[:128], 3)


def test_repeating_record_fails():
    with pytest.raises(MeasureError):
        spectrum.sndr_db(quantised(122.9), 16)
