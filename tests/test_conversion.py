from pathlib import Path

import pytest

from measure import conversion
from measure.waveform import MeasureError, read_table

CASES = Path(__file__).resolve().parent / "cases"


def figures(name, expected=16):
    result, _ = conversion.measure(read_table(CASES / name, conversion.COLUMNS), expected)
    return result


def test_ideal_ramp():
    result = figures("conversion_ideal.dat")
    assert result["max_error_lsb"] == 0
    assert result["code_reversals"] == 0
    assert result["conversions"] == 16
    # enable at 100 us, drdy at the falling edge that ends cycle 10 of the first conversion
    assert result["first_code_ms"] == pytest.approx(1.18125, abs=2e-4)
    # 150 nA from a 1 V supply and 50 nA from a 1 V reference
    assert result["power_nw"] == pytest.approx(200.0, rel=1e-3)


def test_codes_read_most_significant_bit_first():
    _, rows = conversion.measure(read_table(CASES / "conversion_ideal.dat", conversion.COLUMNS), 16)
    vin, _, code, ideal = rows[1]
    assert vin == pytest.approx(0.9, abs=1e-4)
    assert code == ideal == 230


def test_swapped_comparator_output():
    # every trial bit is kept below half scale and dropped above it: 255, then 0
    result = figures("conversion_swapped_comparator.dat")
    assert result["code_reversals"] == 1
    assert result["max_error_lsb"] == 230


def test_reference_off_by_factor_two():
    # floor(0.9 x 256) - floor(0.9 x 128)
    assert figures("conversion_half_reference.dat")["max_error_lsb"] == 115


def test_one_reversal_counted_once():
    result = figures("conversion_one_reversal.dat")
    assert result["code_reversals"] == 1
    assert result["max_error_lsb"] == 14


@pytest.mark.parametrize("name", ["conversion_errors_plus_low.dat", "conversion_errors_minus_low.dat"])
def test_worst_error_in_either_order(name):
    assert figures(name)["max_error_lsb"] == 3


def test_plate_voltages():
    result = figures("conversion_plates.dat")
    assert result["first_top_v"] == pytest.approx(0.12)
    assert result["first_refp_v"] == pytest.approx(0.13)
    assert result["plate_min_v"] == pytest.approx(0.12)
    assert result["plate_max_v"] == pytest.approx(0.62)


def test_wrong_number_of_conversions_fails():
    with pytest.raises(MeasureError):
        figures("conversion_ideal.dat", expected=17)


def test_empty_log_fails(tmp_path):
    empty = tmp_path / "conversion.dat"
    empty.write_text("")
    assert conversion.main([str(empty)]) == 1


def test_missing_log_fails(tmp_path):
    assert conversion.main([str(tmp_path / "absent.dat")]) == 1


def test_garbled_log_fails(tmp_path):
    lines = (CASES / "conversion_ideal.dat").read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 3)
    garbled = tmp_path / "conversion.dat"
    garbled.write_text("\n".join(lines) + "\n")
    assert conversion.main([str(garbled)]) == 1


def test_truncated_row_fails(tmp_path):
    lines = (CASES / "conversion_ideal.dat").read_text().splitlines()
    lines[40] = " ".join(lines[40].split()[:-2])
    truncated = tmp_path / "conversion.dat"
    truncated.write_text("\n".join(lines) + "\n")
    assert conversion.main([str(truncated)]) == 1


def test_missing_column_fails(tmp_path):
    lines = (CASES / "conversion_ideal.dat").read_text().splitlines()
    lines[0] = lines[0].replace("drdy_v", "ready")
    renamed = tmp_path / "conversion.dat"
    renamed.write_text("\n".join(lines) + "\n")
    assert conversion.main([str(renamed)]) == 1


def test_printed_figures(capsys):
    assert conversion.main([str(CASES / "conversion_ideal.dat")]) == 0
    out = capsys.readouterr().out
    assert "max_error_lsb = 0\n" in out
    assert "code_reversals = 0\n" in out
