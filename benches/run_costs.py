"""CPU minutes of each bench at each corner, read from the logs of a sign-off run's folder."""

import argparse
import math
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^cpu_minutes = (\S+)\s*$", re.M)
LOGS = ("command.log", "run.log", "post.log")
CORNERS = ("tt", "ss", "ff")


def bench_costs(spec):
    """{bench: {run: minutes or None}} for every run folder under spec (BENCH/RUN/...log).

    A run whose logs print no cpu_minutes, or a value that is not a number, gives None.
    """
    spec = Path(spec)
    if not spec.is_dir():
        raise FileNotFoundError(f"{spec} is not a folder of bench runs")
    costs = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        for run in sorted(path for path in bench.iterdir() if path.is_dir()):
            found = []
            for name in LOGS:
                log = run / name
                if log.exists():
                    found += FIGURE.findall(log.read_text(errors="replace"))
            try:
                minutes = float(found[-1]) if found else None
            except ValueError:
                minutes = None
            if minutes is not None and not (math.isfinite(minutes) and minutes >= 0):
                minutes = None
            costs.setdefault(bench.name, {})[run.name] = minutes
    if not costs:
        raise FileNotFoundError(f"{spec} holds no bench runs")
    return costs


def corner_of(run):
    return next((corner for corner in CORNERS if run == corner or run.startswith(corner + "_")), run)


def table(costs):
    """Lines of a table of CPU minutes, a bench a line, and the number of runs with no figure."""
    lines = [f"{'bench':<14} " + " ".join(f"{corner:>16}" for corner in CORNERS) + f" {'sum':>8}"]
    total, missing = 0.0, 0
    for bench, runs in costs.items():
        cells, bench_total = [], 0.0
        for corner in CORNERS:
            values = [(run, minutes) for run, minutes in runs.items() if corner_of(run) == corner]
            if not values:
                cells.append(f"{'':>16}")
                continue
            text = []
            for run, minutes in values:
                if minutes is None:
                    missing += 1
                    text.append("none")
                else:
                    bench_total += minutes
                    text.append(f"{minutes:.1f}")
            cells.append(f"{' + '.join(text):>16}")
        total += bench_total
        lines.append(f"{bench:<14} " + " ".join(cells) + f" {bench_total:8.1f}")
    lines.append(f"{'all benches':<14} " + " " * (17 * len(CORNERS) - 1) + f" {total:8.1f}")
    return lines, total, missing


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", help="the spec folder of a sign-off run, such as build/signoff/corvale/spec")
    spec = parser.parse_args().spec
    try:
        lines, _, missing = table(bench_costs(spec))
    except (FileNotFoundError, OSError) as failure:
        print(f"run costs: {failure}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    if missing:
        print(f"run costs: {missing} runs printed no cpu_minutes", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
