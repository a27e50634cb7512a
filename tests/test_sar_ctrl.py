import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def run_icarus(tmp_path, bench):
    """Compile sar_ctrl with one test bench in Icarus and return what it printed."""
    image = tmp_path / (bench + ".vvp")
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), str(ROOT / "rtl/sar_ctrl.sv"),
                    str(ROOT / "tb" / (bench + ".sv"))], check=True)
    return subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True).stdout


def test_enable_cut_never_raises_drdy(tmp_path):
    out = run_icarus(tmp_path, "sar_ctrl_enable_tb")
    assert "enable_cut_failures = 0" in out, out


def test_random_start_then_enable_pulse(tmp_path):
    # second review, case 1: registers start random, one EN pulse, then the
    # first DRDY comes only after a whole conversion and carries its code
    out = run_icarus(tmp_path, "sar_ctrl_random_start_tb")
    assert "random_start_trials = 200" in out, out
    assert "random_start_failures = 0" in out, out
