"""Run cost of the ngspice benches: device count, time points and CPU minutes."""

import re
import resource
import sys
import threading

from corvale.errors import MeasurementError

__all__ = ["SECONDS_PER_DEVICE_POINT", "device_count", "time_points", "estimate_minutes", "announce",
           "cpu_minutes", "Meter", "Tally"]

# 4.5 Newton iterations a point at 14 us a device and iteration, from a profile of the settling deck
SECONDS_PER_DEVICE_POINT = 4.5 * 14e-6

TRANSISTOR_MODELS = ("nmos_lvt", "pmos_lvt")
DATA_ROWS = re.compile(r"^No\. of Data Rows\s*:\s*(\d+)\s*$", re.M)
ACCEPTED = re.compile(r"^Transient timepoints\s*=\s*(\d+)\s*$", re.M)


def device_count(texts, top):
    """Transistors in subcircuit top, flattened, from SPICE texts that define it and its children.

    An instance line names its subcircuit as the last word without '='. A transistor is an
    N-device of one of the kit's low-threshold models. A subcircuit that is used but not defined
    in the texts is an error, since its devices would be missed.
    """
    cells, current = {}, None
    for text in texts:
        for line in text.replace("\n+", " ").splitlines():
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            head = words[0].lower()
            if head == ".subckt":
                if len(words) < 2:
                    raise MeasurementError("a .subckt line has no name")
                current = words[1].lower()
                cells[current] = []
            elif head == ".ends":
                current = None
            elif head[0] == "x":
                names = [word for word in words[1:] if "=" not in word]
                if not names:
                    raise MeasurementError(f"instance {words[0]} names no subcircuit")
                cells.setdefault(current, []).append(names[-1].lower())
            elif head[0] == "n" and any(word.lower() in TRANSISTOR_MODELS for word in words[1:]):
                cells.setdefault(current, []).append(None)

    def count(cell, path):
        if cell not in cells:
            raise MeasurementError(f"subcircuit {cell} is used but not defined")
        if cell in path:
            raise MeasurementError(f"subcircuit {cell} instantiates itself")
        return sum(1 if name is None else count(name, path + (cell,)) for name in cells[cell])

    return count(top.lower(), ())


def time_points(log, name="run"):
    """Time points of the last transient in an ngspice log: its data rows, or rusage's count."""
    found = DATA_ROWS.findall(log) or ACCEPTED.findall(log)
    if not found:
        raise MeasurementError(f"{name}: the log gives no count of time points")
    return int(found[-1])


def all_time_points(log, name="run"):
    """Time points of every transient in an ngspice log, added up."""
    found = DATA_ROWS.findall(log) or ACCEPTED.findall(log)
    if not found:
        raise MeasurementError(f"{name}: the log gives no count of time points")
    return sum(int(value) for value in found)


def estimate_minutes(devices, points):
    if devices <= 0 or points <= 0:
        raise MeasurementError(f"an estimate needs devices and points above zero, not {devices} and {points}")
    return devices * points * SECONDS_PER_DEVICE_POINT / 60


def announce(name, devices, points, stream=None):
    """Print the estimate of a run before it starts, and return it in CPU minutes."""
    minutes = estimate_minutes(devices, points)
    print(f"# {name}: {devices} devices, {points:.0f} points at the step ceiling, estimate {minutes:.1f} CPU min",
          file=stream or sys.stderr)
    return minutes


def cpu_minutes():
    """CPU minutes of this process and of every finished child so far."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60


class Meter:
    """CPU minutes from its creation on, for a bench's closing figures."""

    def __init__(self):
        self.start = cpu_minutes()

    def minutes(self):
        return cpu_minutes() - self.start


class Tally:
    """Cost of a bench made of several runs: the largest device count, every run's time points,
    the estimates announced before each run and the CPU minutes from the tally's creation."""

    def __init__(self):
        self.devices = 0
        self.points = 0
        self.estimate = 0.0
        self.meter = Meter()
        self.lock = threading.Lock()

    def expect(self, name, devices, points):
        minutes = announce(name, devices, points)
        with self.lock:
            self.devices = max(self.devices, devices)
            self.estimate += minutes
        return minutes

    def expect_minutes(self, name, minutes, what):
        print(f"# {name}: {what}, estimate {minutes:.1f} CPU min", file=sys.stderr)
        with self.lock:
            self.estimate += minutes
        return minutes

    def ran(self, log, name="run"):
        points = all_time_points(log, name)
        with self.lock:
            self.points += points
        return points

    @staticmethod
    def combined(*tallies):
        """Figures of several tallies of one process: the largest deck, the sums, and the CPU of
        the first one's meter, which must be the oldest."""
        return {"devices": max(tally.devices for tally in tallies),
                "time_points": sum(tally.points for tally in tallies),
                "cpu_estimate_minutes": sum(tally.estimate for tally in tallies),
                "cpu_minutes": tallies[0].meter.minutes()}

    def figures(self):
        return {"devices": self.devices, "time_points": self.points,
                "cpu_estimate_minutes": self.estimate, "cpu_minutes": self.meter.minutes()}
