"""The post-divider model keeps every output edge through a wrap of the line, in both directions."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "tests/cases/post_divider_wrap_tb.sv"
MODEL = ROOT / "model/post_divider_model.sv"


def output_range(folder, ratio, jump):
    if not shutil.which("iverilog"):
        pytest.fail("iverilog is not installed")
    binary = folder / f"wrap_{ratio}.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), "-s", "post_divider_wrap_tb",
                    f"-Ppost_divider_wrap_tb.Ratio={ratio}", f"-Ppost_divider_wrap_tb.Jump={jump}",
                    str(MODEL), str(BENCH)], check=True, capture_output=True, text=True)
    log = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True).stdout
    found = dict(re.findall(r"^(out_mhz_\w+) = (\S+)$", log, re.M))
    if set(found) != {"out_mhz_low", "out_mhz_high"}:
        pytest.fail(f"the bench printed no output range: {log[-500:]}")
    return float(found["out_mhz_low"]), float(found["out_mhz_high"])


@pytest.mark.parametrize("ratio", [0, 1, 2])
@pytest.mark.parametrize("jump", [147.0, -147.0])
def test_wrap_keeps_the_output_frequency(tmp_path, ratio, jump):
    low, high = output_range(tmp_path, ratio, jump)
    expected = 6400.0 / (1 << ratio)
    # A lost or added edge moves the 40 ns window's slope by about 0.6 %, a one-element step by 0.04 %
    assert low > expected * 0.999 and high < expected * 1.001, (low, high)
