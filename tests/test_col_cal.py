import re
import shutil
import subprocess
from pathlib import Path


ROOT = Path(__file__).resolve().parent.parent


def test_binary_search_rounds_every_offset_in_range(tmp_path):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is needed"
    binary = tmp_path / "col_cal_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "rtl/col_cal.sv"), str(ROOT / "tests/rtl/col_cal_tb.sv")],
                   check=True)
    output = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True).stdout
    counts = re.search(r"(\d+) passed, (\d+) failed", output)
    assert counts, output
    assert int(counts[1]) > 100 and int(counts[2]) == 0, output
