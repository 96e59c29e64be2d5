"""The logic's testbench, reset test and mapping, with the CPU minutes they took."""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from corvale import cost  # noqa: E402


def main():
    meter = cost.Meter()
    finished = subprocess.run(["make", "-s", "logic-report"], cwd=ROOT)
    print(f"cpu_minutes = {meter.minutes():.3f}")
    return finished.returncode


if __name__ == "__main__":
    sys.exit(main())
