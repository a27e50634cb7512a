import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_enable_cut_never_raises_drdy(tmp_path):
    image = tmp_path / "enable.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), str(ROOT / "rtl/sar_ctrl.sv"),
                    str(ROOT / "tb/sar_ctrl_enable_tb.sv")], check=True)
    run = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True)
    assert "enable_cut_failures = 0" in run.stdout, run.stdout


def test_random_start_then_enable_pulse(tmp_path):
    # second review, case 1: registers start random, one EN pulse, then the
    # first DRDY comes only after a whole conversion and carries its code
    image = tmp_path / "random_start.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), str(ROOT / "rtl/sar_ctrl.sv"),
                    str(ROOT / "tb/sar_ctrl_random_start_tb.sv")], check=True)
    run = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True)
    assert "random_start_trials = 200" in run.stdout, run.stdout
    assert "random_start_failures = 0" in run.stdout, run.stdout
