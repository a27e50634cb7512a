import math
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl/sar_ctrl.sv", ROOT / "model/pitch_lift_model.sv", ROOT / "tb/model_conversion_tb.sv"]
LAW_SOURCES = [ROOT / "model/pitch_lift_model.sv", ROOT / "tb/model_law_tb.sv"]

# the conversion testbench runs at 1.0 V, so one LSB of input is 1/256 V
LSB = 1.0 / 256
DEFAULT_PLATE_GAIN = 256 * 6.3e-15 / (256 * 6.3e-15 + 30e-15)


def convert(folder, inputs, **parameters):
    """Codes of the model with sar_ctrl for these input voltages, one conversion each."""
    parameters["CONVERSIONS"] = len(inputs)
    defines = [f"-Pmodel_conversion_tb.{name}={value!r}" for name, value in parameters.items()]
    subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(folder / "model.vvp"), *defines,
                    *map(str, SOURCES)], check=True, capture_output=True, text=True)
    (folder / "inputs.txt").write_text("".join(f"{value:.9f}\n" for value in inputs))
    result = subprocess.run(["vvp", "-n", "model.vvp", "+inputs=inputs.txt", "+codes=codes.txt"], cwd=folder,
                            check=True, capture_output=True, text=True)
    assert "FATAL" not in result.stdout + result.stderr, result.stdout + result.stderr
    fields = [line.split()[2] for line in (folder / "codes.txt").read_text().splitlines()]
    assert len(fields) == len(inputs)
    return [int(field) if field.isdigit() else None for field in fields]


def decide(folder, inputs, **parameters):
    """Decision time in us (None when lost) and the held CMP for each comparator input beyond the offset."""
    defines = [f"-Pmodel_law_tb.{name}={value!r}" for name, value in parameters.items()]
    subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(folder / "law.vvp"), *defines,
                    *map(str, LAW_SOURCES)], check=True, capture_output=True, text=True)
    (folder / "levels.txt").write_text("".join(f"{value!r}\n" for value in inputs))
    result = subprocess.run(["vvp", "-n", "law.vvp", "+levels=levels.txt"], cwd=folder, check=True,
                            capture_output=True, text=True)
    decisions = []
    for line in result.stdout.splitlines():
        fields = line.split()
        if fields[:1] == ["decision"]:
            delay = None if fields[2] == "lost" else float(fields[2])
            decisions.append((delay, fields[-1]))
    assert len(decisions) == len(inputs), result.stdout
    return decisions


def levels(*lsb):
    return [value * LSB for value in lsb]


def test_default_parameters_give_ideal_codes(tmp_path):
    inputs = [0.0005, 0.1, 0.2521, 0.4733, 0.4995, 0.5005, 0.74, 0.9, 0.9995]
    codes = convert(tmp_path, inputs)
    assert codes == [math.floor(value * 256) for value in inputs]
    assert codes[3] == 121


def test_half_lsb_offset_moves_only_codes_near_an_edge(tmp_path):
    # inputs a quarter LSB above a transition and a quarter below the next
    low = levels(40.25, 100.25, 200.25)
    high = levels(40.75, 100.75, 200.75)
    offset = 0.5 * LSB * DEFAULT_PLATE_GAIN

    assert convert(tmp_path, low + high, OFFSET_V=offset) == [39, 99, 199, 40, 100, 200]
    assert convert(tmp_path, low + high, OFFSET_V=-offset) == [40, 100, 200, 41, 101, 201]


def test_one_lsb_offset_moves_every_code_by_one(tmp_path):
    inputs = levels(40.25, 100.75, 200.5)
    offset = 1.0 * LSB * DEFAULT_PLATE_GAIN
    assert convert(tmp_path, inputs, OFFSET_V=offset) == [39, 99, 199]
    assert convert(tmp_path, inputs, OFFSET_V=-offset) == [41, 101, 201]


def test_offset_is_referred_to_the_input_through_the_plate_gain(tmp_path):
    # a quarter LSB at the comparator is half an LSB at the input with a plate gain of one half
    inputs = levels(100.4, 100.6)
    assert convert(tmp_path, inputs, OFFSET_V=0.25 * LSB, PLATE_GAIN=0.5) == [99, 100]
    assert convert(tmp_path, inputs, OFFSET_V=0.25 * LSB, PLATE_GAIN=1.0) == [100, 100]


# t0 of 20 us and tau of 11.25 us / ln 2 put v_min at 1 mV (0.256 LSB at a plate gain of one)
LAW = {"DECISION_T0_S": 20e-6, "DECISION_TAU_S": 11.25e-6 / math.log(2), "PLATE_GAIN": 1.0}


def test_decision_law_loses_residues_below_v_min(tmp_path):
    # at 100.2 LSB the trial of 100 leaves 0.2 LSB (0.78 mV) and is lost, so CMP keeps the 0 of the
    # trial of 104 and the search ends one code low. At 95.8 LSB the trial of 96 is lost after a 1,
    # and the search ends one code high. Residues of 0.3 LSB (1.17 mV) decide in 28.7 us.
    inputs = levels(100.2, 100.3, 95.8, 95.7)
    assert convert(tmp_path, inputs, **LAW) == [99, 100, 96, 95]


def test_decision_law_with_tau_zero_loses_nothing(tmp_path):
    inputs = levels(100.2, 100.3, 95.8, 95.7, 100.01)
    assert convert(tmp_path, inputs, DECISION_T0_S=20e-6, PLATE_GAIN=1.0) == [100, 100, 95, 95, 100]


def test_decision_time_follows_the_law(tmp_path):
    inputs = [2e-3, -2e-3, 20e-3, 0.2e-3, -0.2e-3, 20e-6]
    decisions = decide(tmp_path, inputs, DECISION_T0_S=15e-6, DECISION_TAU_S=1e-6)
    assert [cmp for _, cmp in decisions] == ["1", "0", "1", "1", "0", "1"]
    expected = [15.0, 15.0, 15.0, 15.0 + math.log(10), 15.0 + math.log(10), 15.0 + math.log(100)]
    assert [delay for delay, _ in decisions] == pytest.approx(expected, abs=2e-3)


def test_input_at_the_offset_never_decides(tmp_path):
    # 1 pV would take 36.4 us, and the preset before zero is positive, so CMP holds 1
    decisions = decide(tmp_path, [1e-12, 0.0], DECISION_T0_S=15e-6, DECISION_TAU_S=1e-6)
    assert decisions == [(None, "0"), (None, "1")]


def test_late_decision_is_lost_and_cmp_keeps_the_preset(tmp_path):
    # v_min of 1 mV beyond an offset of 3 mV: 1.01 mV decides at 31.09 us, 0.99 mV would need
    # 31.41 us and must not show at all, not even after precharge has returned
    inputs = [1.01e-3, 0.99e-3, -0.99e-3, -1.01e-3]
    decisions = decide(tmp_path, inputs, OFFSET_V=3e-3, **LAW)
    assert decisions[0][0] == pytest.approx(20 + LAW["DECISION_TAU_S"] * 1e6 * math.log(2 / 1.01), abs=2e-3)
    assert decisions[0][0] < 31.25
    assert decisions == [(decisions[0][0], "1"), (None, "0"), (None, "1"), (decisions[3][0], "0")]


def test_decision_time_beyond_the_half_period_loses_every_decision(tmp_path):
    # even 2 mV and more take t0, so no residue decides before precharge returns at 31.25 us
    inputs = levels(10.5, 100.5, 250.5)
    assert convert(tmp_path, inputs, DECISION_T0_S=32e-6, DECISION_TAU_S=1e-6) == [None, None, None]


def test_swapped_groups_move_codes_between_a_quarter_and_three_quarters(tmp_path):
    # with bit 7 at 64 and bit 6 at 128, every code from a quarter to a half gains 64. From a half
    # to three quarters bits 7 and 6 together weigh 192 and the rest 127, so every search ends at 191.
    inputs = [0.1, 0.2, 0.3, 0.4733, 0.49, 0.52, 0.6867, 0.74, 0.8, 0.9]
    ideal = [25, 51, 76, 121, 125, 133, 175, 189, 204, 230]
    assert convert(tmp_path, inputs) == ideal
    swapped = convert(tmp_path, inputs, WEIGHT_6=128.0, WEIGHT_7=64.0)
    assert swapped == [25, 51, 140, 185, 189, 191, 191, 191, 204, 230]


def test_terminating_unit_enters_the_full_scale(tmp_path):
    # with three units in place of one the transitions lie at multiples of VREF / 258
    inputs = [0.45, 0.9]
    assert convert(tmp_path, inputs, WEIGHT_8=3.0) == [math.floor(value * 258) for value in inputs]


def test_short_input_file_fails(tmp_path):
    subprocess.run(["iverilog", "-g2012", "-Wno-timescale", "-o", str(tmp_path / "model.vvp"),
                    "-Pmodel_conversion_tb.CONVERSIONS=3", *map(str, SOURCES)], check=True)
    (tmp_path / "inputs.txt").write_text("0.1\n0.2\n")
    result = subprocess.run(["vvp", "-n", "model.vvp", "+inputs=inputs.txt", "+codes=codes.txt"], cwd=tmp_path,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "2 inputs" in result.stdout + result.stderr
