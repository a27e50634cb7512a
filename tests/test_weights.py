import shutil
from pathlib import Path

import numpy as np
import pytest

from measure import weights
from measure.waveform import MeasureError, read_table

CASES = Path(__file__).resolve().parent / "cases"
BINARY = [1, 2, 4, 8, 16, 32, 64, 128]
LOW, HIGH = weights.GAIN_PAIR


def table(name):
    return read_table(CASES / name, weights.COLUMNS)


def result(name):
    return weights.measure(table(name))


def run_main(tmp_path, text):
    (tmp_path / "weights.dat").write_text(text)
    return weights.main([str(tmp_path)])


def test_ideal_array():
    ideal = result("weights_ideal.dat")
    assert ideal["weights"] == pytest.approx(BINARY + [1], abs=1e-6)
    assert ideal["carries"] == pytest.approx([1] * 8, abs=1e-6)
    assert ideal["plate_gain"] == pytest.approx(0.95, rel=1e-6)
    assert len(ideal["dnl"]) == 254
    assert len(ideal["inl"]) == 255
    assert np.max(np.abs(ideal["dnl"])) < 1e-6
    assert np.max(np.abs(ideal["inl"])) < 1e-6
    assert ideal["missing_codes"] == 0


def test_bit7_group_half_a_unit_low():
    # T(c) = c - 0.5 for c >= 128, so only code 127 narrows; the endpoint line through T(1) = 1 and
    # T(255) = 254.5 leaves code 128 at -0.5 + 0.5 * 127 / 254 = -0.25
    low = result("weights_bit7_low.dat")
    named = weights.figures(low)
    assert named["dnl_lsb"] == pytest.approx(0.5, abs=1e-6)
    assert named["dnl_code"] == 127
    assert low["dnl"][126] == pytest.approx(-0.5, abs=1e-6)
    assert named["inl_lsb"] == pytest.approx(0.25, abs=1e-6)
    assert named["inl_code"] == 128
    assert low["inl"][126] == pytest.approx(0.5 * 126 / 254, abs=1e-6)
    assert named["weight_7"] == pytest.approx(127.5, abs=1e-6)
    assert named["weight_8"] == pytest.approx(1.5, abs=1e-6)
    assert named["carry_error_lsb"] == pytest.approx(0.5, abs=1e-6)
    assert named["missing_codes"] == 0


def test_worst_negative_and_early():
    # w0 = 1.1, w1 = 2.3: widths 1.1, 1.2 and 0.6 by code modulo 4; the endpoint INL is
    # 0.1 b0 + 0.3 b1 - 0.1 - 0.3 (c - 1) / 254, lowest at code 252
    named = weights.figures(result("weights_low_bits.dat"))
    assert named["dnl_lsb"] == pytest.approx(0.4, abs=1e-6)
    assert named["dnl_code"] == 3
    assert named["inl_lsb"] == pytest.approx(0.1 + 0.3 * 251 / 254, abs=1e-6)
    assert named["inl_code"] == 252
    assert named["carry_error_lsb"] == pytest.approx(0.4, abs=1e-6)
    assert named["plate_gain"] == pytest.approx(0.93, rel=1e-6)


def test_worst_positive_and_late():
    # w6 = 63.9, w7 = 128.3: code 127 widens to 1.4; the endpoint INL is
    # -0.1 b6 + 0.3 b7 - 0.2 (c - 1) / 254, highest at code 128
    high = result("weights_high_bits.dat")
    named = weights.figures(high)
    assert named["dnl_lsb"] == pytest.approx(0.4, abs=1e-6)
    assert named["dnl_code"] == 127
    assert high["dnl"][126] > 0
    assert named["inl_lsb"] == pytest.approx(0.2, abs=1e-6)
    assert named["inl_code"] == 128
    assert high["inl"][127] > 0
    assert high["carries"][6:] == pytest.approx([0.9, 1.4], abs=1e-6)
    assert named["carry_error_lsb"] == pytest.approx(0.4, abs=1e-6)


def test_swapped_groups():
    # bit 6 drives 128 units and bit 7 drives 64: T(127) = 191 and T(128) = 64, so code 127 has
    # a width of -127 (DNL -128, the one missing code) and codes 63 and 191 a width of 65
    # codes 64, 127 and 128 are read again on samples of their own, whose offsets differ by up
    # to 40 uV, 0.012 LSB
    swapped = result("weights_swapped.dat")
    named = weights.figures(swapped)
    assert list(swapped["entries"][20:]) == [13, 14, 15]
    assert swapped["carries"][6:] == pytest.approx([65, -127], abs=0.02)
    assert named["weight_6"] == pytest.approx(128, abs=0.02)
    assert named["weight_7"] == pytest.approx(64, abs=0.02)
    assert named["dnl_lsb"] == pytest.approx(128, abs=0.02)
    assert named["dnl_code"] == 127
    assert swapped["dnl"][[62, 190]] == pytest.approx([64, 64], abs=0.02)
    assert named["missing_codes"] == 1
    assert named["inl_lsb"] == pytest.approx(64, abs=0.02)
    assert named["inl_code"] == 64


def test_swapped_groups_on_a_bent_plate():
    # read on one sample, the 64 LSB steps come out 3% short; the second passes read each far
    # code near vcm, where the plate is straight, and the gain pair's own bend at 8 LSB (0.05%)
    # is what remains
    bent = table("weights_swapped_bent.dat")
    named = weights.figures(weights.measure(bent))
    assert named["weight_6"] == pytest.approx(128, abs=0.1)
    assert named["weight_7"] == pytest.approx(64, abs=0.1)
    first_pass = {name: values[:len(weights.SCHEDULE)] for name, values in bent.items()}
    assert weights.figures(weights.measure(first_pass))["weight_7"] > 65


def test_second_pass_rows_checked():
    other_entry = table("weights_swapped.dat")
    other_entry["entry"][20] = 16
    with pytest.raises(MeasureError):
        weights.measure(other_entry)
    other_code = table("weights_swapped.dat")
    other_code["code"][20] = 63
    with pytest.raises(MeasureError):
        weights.measure(other_code)
    third_pass = {name: np.append(values, values[[20, 20]]) for name, values in table("weights_swapped.dat").items()}
    with pytest.raises(MeasureError):
        weights.measure(third_pass)


def test_zero_width_is_missing():
    dnl, _, missing = weights.linearity([1, 2, 4, 8, 16, 32, 64, 127])
    assert dnl[126] == -1
    assert missing == 1


def test_plate_gain_doubled():
    # the input step of the gain pair moves the top plate twice as far, so every carry halves
    doubled = table("weights_ideal.dat")
    span = doubled["vin_v"][HIGH] - doubled["vin_v"][LOW]
    doubled["top_v"][HIGH] -= 0.95 * span
    named = weights.figures(weights.measure(doubled))
    assert named["plate_gain"] == pytest.approx(1.9, rel=1e-6)
    assert named["carry_error_lsb"] == pytest.approx(0.5, abs=1e-6)
    assert named["weight_7"] == pytest.approx(64, abs=1e-6)


def test_reference_from_the_table():
    # the inputs were sampled at multiples of 0.9 V / 256, which a 1.0 V reference does not fit
    other = table("weights_ideal.dat")
    other["vref_v"] = np.full_like(other["vref_v"], 1.0)
    with pytest.raises(MeasureError):
        weights.measure(other)


def test_zero_or_negative_gain_fails():
    flat = table("weights_ideal.dat")
    flat["top_v"][HIGH] = flat["top_v"][LOW]
    flat["refp_v"][HIGH] = flat["refp_v"][LOW]
    with pytest.raises(MeasureError):
        weights.measure(flat)
    inverted = table("weights_ideal.dat")
    inverted["top_v"][HIGH] += 2 * 0.95 * (inverted["vin_v"][HIGH] - inverted["vin_v"][LOW])
    with pytest.raises(MeasureError):
        weights.measure(inverted)


def test_wrong_count_fails():
    short = {name: values[:-1] for name, values in table("weights_ideal.dat").items()}
    with pytest.raises(MeasureError):
        weights.measure(short)


def test_other_schedule_fails():
    codes = table("weights_ideal.dat")
    codes["code"][14], codes["code"][15] = codes["code"][15], codes["code"][14]
    with pytest.raises(MeasureError):
        weights.measure(codes)
    levels = table("weights_ideal.dat")
    levels["vin_v"][HIGH] = levels["vin_v"][LOW]
    with pytest.raises(MeasureError):
        weights.measure(levels)


def test_moving_reference_fails():
    moving = table("weights_ideal.dat")
    moving["vref_v"][3] *= 1.01
    with pytest.raises(MeasureError):
        weights.measure(moving)


def test_folder_and_main(tmp_path, capsys):
    shutil.copy(CASES / "weights_bit7_low.dat", tmp_path / "weights.dat")
    assert weights.from_folder(tmp_path)["weights"][7] == pytest.approx(127.5, abs=1e-6)
    assert weights.main([str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert "dnl_lsb = 0.5\n" in printed
    assert "dnl_code = 127\n" in printed
    assert "missing_codes = 0\n" in printed


def test_missing_table_fails(tmp_path):
    assert weights.main([str(tmp_path)]) == 1


def test_empty_table_fails(tmp_path):
    assert run_main(tmp_path, "") == 1


@pytest.mark.parametrize("garble", ["nan", "1.0e-3x", "inf"])
def test_garbled_table_fails(tmp_path, garble):
    lines = (CASES / "weights_ideal.dat").read_text().splitlines()
    fields = lines[5].split()
    fields[4] = garble
    lines[5] = " ".join(fields)
    assert run_main(tmp_path, "\n".join(lines) + "\n") == 1


def test_short_line_fails(tmp_path):
    lines = (CASES / "weights_ideal.dat").read_text().splitlines()
    lines[7] = " ".join(lines[7].split()[:-1])
    assert run_main(tmp_path, "\n".join(lines) + "\n") == 1
