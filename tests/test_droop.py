from pathlib import Path

import pytest

from measure import droop
from measure.waveform import MeasureError, read_table

CASES = Path(__file__).resolve().parent / "cases"


def figures(name, expected=8):
    return droop.measure(read_table(CASES / name, droop.COLUMNS), 15.0, expected)


@pytest.mark.parametrize("name", ["booster_rising_droop.dat", "booster_falling_droop.dat"])
def test_worst_droop_in_either_order(name):
    result = figures(name)
    # 50 mV from a 1.75 V peak, read 15 us after the edge
    assert result["droop_pct"] == pytest.approx(0.05 / 1.75 * 100, rel=2e-3)
    assert result["vaab_decision_v"] == pytest.approx(1.70, abs=2e-4)
    assert result["vaab_peak_v"] == pytest.approx(1.75)
    assert result["phases"] == 8


@pytest.mark.parametrize("name", ["booster_low_then_high.dat", "booster_high_then_low.dat"])
def test_worst_levels_in_either_order(name):
    result = figures(name)
    assert result["vaab_peak_v"] == pytest.approx(1.76)
    assert result["boost_factor"] == pytest.approx(1.70 / 0.9)
    assert result["vaab_decision_v"] == pytest.approx(1.67, abs=2e-4)


def test_phase_count_checked():
    with pytest.raises(MeasureError):
        figures("booster_rising_droop.dat", expected=7)


def test_empty_log_fails(tmp_path):
    empty = tmp_path / "booster.dat"
    empty.write_text("")
    assert droop.main([str(empty)]) == 1


def test_garbled_log_fails(tmp_path):
    lines = (CASES / "booster_rising_droop.dat").read_text().splitlines()
    lines[5] = "1.0e-4 nan 0.9 0.9"
    garbled = tmp_path / "booster.dat"
    garbled.write_text("\n".join(lines) + "\n")
    assert droop.main([str(garbled)]) == 1
