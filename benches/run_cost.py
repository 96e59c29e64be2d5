"""Run cost of the block benches: a ledger for command benches, and the post script of the decks."""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from corvale import cost  # noqa: E402
from corvale.errors import MeasurementError  # noqa: E402

ACCEPTED = re.compile(r"^Transient timepoints\s*=\s*(\d+)\s*$", re.M)
PLAN = re.compile(r"^run cost plan: ([0-9.eE+-]+) time points\s*$", re.M)
CPU = re.compile(r"^ngspice CPU ([0-9.]+) s\s*$", re.M)


def split_deck(text):
    """Top-level lines and subcircuit definitions of a deck, without its control block."""
    top, cells, inside, control = [], [], False, False
    for line in text.replace("\n+", " ").splitlines():
        head = line.strip().lower()
        if head.startswith(".control"):
            control = True
        elif head.startswith(".endc"):
            control = False
        elif control:
            continue
        elif head.startswith(".subckt"):
            inside = True
            cells.append(line)
        elif head.startswith(".ends"):
            inside = False
            cells.append(line)
        elif inside:
            cells.append(line)
        else:
            top.append(line)
    return "\n".join(top), "\n".join(cells)


def deck_devices(deck, libraries):
    """Transistors of a whole deck, its instances resolved in its own cells and in libraries."""
    top, cells = split_deck(deck)
    return cost.device_count(list(libraries) + [cells, ".subckt bench_top\n" + top + "\n.ends\n"], "bench_top")


def summed_points(log, name="run"):
    """Time points of every transient in a log, from the rusage lines after each run."""
    found = ACCEPTED.findall(log)
    if not found:
        raise MeasurementError(f"{name}: the log gives no count of time points")
    return sum(int(count) for count in found)


class Ledger:
    """Estimate before the first run, then time points and CPU of every run of a bench."""

    def __init__(self):
        self.meter = cost.Meter()
        self.planned = []
        self.devices = 0
        self.points = 0
        self.estimate = None

    def plan(self, devices, points):
        self.planned.append((devices, points))
        self.devices = max(self.devices, devices)

    def announce(self, name):
        if not self.planned:
            raise MeasurementError(f"{name}: no run was planned")
        self.estimate = sum(cost.estimate_minutes(devices, points) for devices, points in self.planned)
        points = sum(points for _, points in self.planned)
        print(f"# {name}: {len(self.planned)} runs, up to {self.devices} devices, {points:.0f} points at the "
              f"step ceilings, estimate {self.estimate:.1f} CPU min", file=sys.stderr)
        return self.estimate

    def record(self, log, name):
        self.points += cost.time_points(log, name)

    def figures(self):
        if self.estimate is None or not self.points:
            raise MeasurementError("the run cost has no estimate or no time points")
        return {"devices": self.devices, "time_points": self.points, "cpu_minutes": round(self.meter.minutes(), 3),
                "cpu_estimate_minutes": round(self.estimate, 3)}


def ngspice_cpu_seconds():
    """CPU seconds of the ngspice process above this one, which ran it through 'shell'."""
    pid = os.getppid()
    for _ in range(4):
        fields = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)
        name = Path(f"/proc/{pid}/comm").read_text().strip()
        numbers = fields[1].split()
        if name.startswith("ngspice"):
            return (int(numbers[11]) + int(numbers[12])) / os.sysconf("SC_CLK_TCK")
        pid = int(numbers[1])
    raise MeasurementError("no ngspice process above this one")


def deck_figures(folder):
    """Cost figures of one deck run in folder, from its deck, its cells and its log."""
    folder = Path(folder)
    deck, cells, log = ((folder / name).read_text() for name in ("run.sp", "cells.spice", "run.log"))
    devices = deck_devices(deck, [cells])
    points = summed_points(log)
    plan, cpu = PLAN.findall(log), CPU.findall(log)
    if len(plan) != 1 or len(cpu) != 1:
        raise MeasurementError(f"the log has {len(plan)} plan lines and {len(cpu)} CPU lines, need one each")
    return {"devices": devices, "time_points": points, "cpu_minutes": round(float(cpu[0]) / 60, 3),
            "cpu_estimate_minutes": round(cost.estimate_minutes(devices, float(plan[0])), 3)}


def main():
    mode = sys.argv[1] if len(sys.argv) > 1 else ""
    if mode == "cpu":
        print(f"ngspice CPU {ngspice_cpu_seconds():.2f} s")
    elif mode == "post":
        for name, value in deck_figures(os.environ["SIGNOFF_DIR"]).items():
            print(f"{name} = {value}")
    else:
        sys.exit("usage: run_cost.py cpu|post")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, OSError, KeyError, ValueError, IndexError) as error:
        sys.exit(f"run cost: {error}")
