import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_enable_cut_never_raises_drdy(tmp_path):
    image = tmp_path / "enable.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), str(ROOT / "rtl/sar_ctrl.sv"),
                    str(ROOT / "tb/sar_ctrl_enable_tb.sv")], check=True)
    run = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True)
    assert "enable_cut_failures = 0" in run.stdout, run.stdout
