"""CPU seconds of one fixed deck, so that run costs from different machines compare as a ratio."""

import os
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from corvale import cost, ngspice  # noqa: E402

STAGES = 15


def deck(kit):
    stages = "\n".join(f"x{index} n{index} n{index % STAGES + 1} vdd ring_inverter" for index in range(1, STAGES + 1))
    return f"""fixed ring for the machine's speed
.include {kit}/models/ngspice/7nm_TT.pm
.temp 25
.subckt ring_inverter a y vdd
N1 y a vdd vdd pmos_lvt l=20n nfin=2
N2 y a 0 0 nmos_lvt l=20n nfin=2
C1 y 0 0.5f
.ends
vdd vdd 0 0.7
{stages}
.ic v(n1)=0
.control
tran 1p 20n uic
rusage all
echo run_done
.endc
.end
"""


def main():
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root, "asap7/models/osdi/bsimcmg.osdi").exists():
        raise SystemExit("machine speed: $PDK_ROOT/asap7 with its OSDI model is missing")
    kit = Path(root) / "asap7"
    with tempfile.TemporaryDirectory() as folder:
        Path(folder, ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nosdi {kit}/models/osdi/bsimcmg.osdi\n")
        meter = cost.Meter()
        log = ngspice.run(folder, "machine_speed", deck(kit))
        seconds = meter.minutes() * 60
    points = cost.time_points(log, "machine_speed")
    if points < 20000:
        raise SystemExit(f"machine speed: the ring ran {points} time points, fewer than its 20 ns at 1 ps")
    print(f"machine_speed_cpu_seconds = {seconds:.2f}")
    print(f"machine_speed_time_points = {points}")


if __name__ == "__main__":
    try:
        main()
    except ngspice.SimulationError as failure:
        raise SystemExit(f"machine speed: {failure}")
