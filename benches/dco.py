#!/usr/bin/env python3
"""DCO bench: band table, overlap, fine steps at the major carries, LSB settling and power near 6.4 GHz."""

import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

from corvale import cost  # noqa: E402
from corvale.errors import MeasurementError  # noqa: E402
import dco_sweep  # noqa: E402

TARGET = 6.4e9
REF_PERIOD = 2.5e-9
CARRY_BANDS = (0, 7, 15)
FIRST_EDGE = 4
PERIODS = 20
CYCLE_STEPS = 50
# A carry is 0.3 to 2 LSB, a few hundred ppm, and at 50 steps a cycle it read 0.5 LSB away from
# its 1 ps and 0.5 ps values (band 7 at ff and -40 C), so the carries take 150 steps a cycle:
# 1 ps in the fast bands, as that case had, and up to the 3 ps ceiling in the slowest
CARRY_CYCLE_STEPS = 150
# Longer steps in the slow bands stopped on time-step failures with every switch node held:
# 5 ps at ff and -40 C, 16 ps at ss and 125 C (design notes)
STEP_CEILING_PS = 3
TOGGLE_CYCLE_STEPS = 100
# fine0's bleeder and unit settle in 0.75 ns at ss, so the toggled step is settled 4 ns on
TOGGLE_SETTLED = 4e-9
# runs of one job at 50 steps a cycle, for the estimate before the first run
PLANNED_RUNS = 2 + 32 + 3 + 1


def code_index(coarse, fine):
    return 256 * coarse + fine


def step_ps(period, cycle_steps=CYCLE_STEPS, ceiling=None):
    """Step ceiling in whole ps for a ring period in s: cycle_steps a cycle, at least 1 ps and at most ceiling.

    50 steps a cycle put the ring's frequency within a few hundred ppm of a 1 ps run, far under
    the margins of the band rows and within 0.1 % of the mean LSB of a band.

    Every run starts with en high from the operating point, where each off switch node already
    sits where it holds in oscillation. Raising en from a stopped ring moves those nodes by half
    the supply, and their keepers take about 8 ns to bring them back, during which the ring runs
    slow. The measured window stays at 20 periods from the fourth edge, so that the carries, at
    1 ps, read to about 0.1 LSB.
    """
    step = max(1, int(period * 1e12 // cycle_steps))
    return step if ceiling is None else min(step, ceiling)


def lsb_settling(toggled, reference, toggle_at, before, after, direction, cycle=REF_PERIOD):
    """Settling of one toggle of a code bit, from the rising edges of a toggled and an untoggled run.

    Both runs are one deck at one code and pair their edges by index. The toggled run's lead on
    the reference (reference less toggled edge time) grows at the relative frequency step, since
    its slope against time is 1 - T_toggled / T_reference. Taking the difference removes the slow
    drift that both runs share after the start.

    before and after are (start, end) windows in s on either side of toggle_at where the phase lead is
    fitted with a line, and direction is +1 where the toggle must raise the frequency. The two
    lines' gap at the toggle is the phase that the settling costs, the step times an effective
    time constant. Returns the step as a fraction of frequency, the share of the step's phase
    gained in the first cycle (a reference period) after the toggle, the time to come within
    10 % of the step for an exponential settling (ln 10 time constants), the time constant, and
    its noise floor (three standard errors of the gap). Where the time constant is under its
    floor the time to 10 % is taken from the floor, so it is never read short.

    A single cycle's period can't resolve the step: 50 to 100 steps a cycle leave about 0.05 ps
    of error on each edge, 300 ppm of a 156 ps cycle against an LSB of 300 to 900 ppm. The
    lines and the phase over a reference cycle average that out.
    """
    toggled, reference = _edge_list(toggled, "toggled"), _edge_list(reference, "reference")
    count = min(len(toggled), len(reference))
    toggled, reference = toggled[:count], reference[:count]
    period = np.median(np.diff(reference))
    if np.any(np.abs(reference - toggled) > period / 4):
        raise MeasurementError("the toggled and reference edges do not pair within a quarter period")
    if not before[0] < before[1] <= toggle_at < after[0] < after[1]:
        raise MeasurementError("the windows must lie before and after the toggle, in order")
    if reference[0] > before[0] or reference[-1] < after[1]:
        raise MeasurementError("the edges do not cover both windows")
    lead = reference - toggled

    # line fits on each side
    def fit(window, name):
        inside = (reference >= window[0]) & (reference <= window[1])
        if np.count_nonzero(inside) < 8:
            raise MeasurementError(f"the {name} window holds {np.count_nonzero(inside)} edges, need at least 8")
        x, y = reference[inside], lead[inside]
        slope, offset = np.polyfit(x, y, 1)
        # standard error of the line at the toggle
        scatter = np.sqrt(np.sum((y - slope * x - offset) ** 2) / (len(x) - 2))
        error = scatter * np.sqrt(1 / len(x) + (toggle_at - x.mean()) ** 2 / np.sum((x - x.mean()) ** 2))
        return slope, offset, error

    old, old_offset, old_error = fit(before, "before")
    new, new_offset, new_error = fit(after, "after")
    step = new - old
    if direction * step <= 0:
        raise MeasurementError(f"the step is {step:+.3e} of frequency, against the expected sign {direction:+d}")
    gap = (old - new) * toggle_at + old_offset - new_offset
    floor = 3 * np.hypot(old_error, new_error)
    if gap * np.sign(step) < -floor:
        raise MeasurementError(f"the toggled run is {abs(gap) * 1e12:.3f} ps ahead of its settled line at the toggle")
    tau, tau_floor = gap / step, floor / abs(step)

    # phase in the first reference cycle
    gained = np.interp(toggle_at + cycle, reference, lead) - (old * (toggle_at + cycle) + old_offset)
    return step, gained / (step * cycle), math.log(10) * max(tau, tau_floor), tau, tau_floor


def _edge_list(edges, name):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or len(edges) < 20:
        raise MeasurementError(f"{name}: {edges.size} edges, need at least 20")
    if not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise MeasurementError(f"{name}: edges must be finite and strictly increasing")
    return edges


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = os.environ.get("SIGNOFF_DIR", ".")
    meter = cost.Meter()
    ceiling = STEP_CEILING_PS
    points = []
    devices = dco_sweep.device_count(netlist)
    # ten carry codes at up to 150 steps a cycle
    planned = (PLANNED_RUNS * 1.2 * (FIRST_EDGE + PERIODS + 1) * CYCLE_STEPS
               + 2 * (FIRST_EDGE + PERIODS + 4) * TOGGLE_CYCLE_STEPS
               + 10 * 1.2 * (FIRST_EDGE + PERIODS + 1) * CARRY_CYCLE_STEPS)
    cost.announce("dco", devices, planned, stream=sys.stdout)
    measured = {}

    def estimate(point):
        # 1/f is close to linear in the switched capacitance, so the two extremes give every other
        # code its period; the estimate came within 7 % at tt
        return lower + (upper - lower) * code_index(*point) / code_index(15, 511)

    def length(period):
        return 0.3 + 1.2 * (FIRST_EDGE + PERIODS + 1) * period * 1e9

    def run(points_, step=None):
        for point in points_:
            if point in measured:
                continue
            measured[point] = dco_sweep.sweep([point], folder, header, netlist, stop_ns=length(estimate(point)),
                                              periods=PERIODS, step_ps=step or step_ps(estimate(point), ceiling=ceiling),
                                              en_from_dc=True, power=True, tally=points)[0]

    # extremes, each probed for its period first
    probe = dco_sweep.sweep([(0, 0)], folder, header, netlist, stop_ns=1.5, periods=2, step_ps=1,
                            en_from_dc=True, tally=points)[0]
    lower = upper = 1 / probe
    run([(0, 0)])
    lower = 1 / measured[(0, 0)][0]
    # the slowest code is under 7 times the fastest's period, and over 4 times
    probe = dco_sweep.sweep([(15, 511)], folder, header, netlist, stop_ns=0.3 + 7 * (FIRST_EDGE + 3) * lower * 1e9,
                            periods=2, step_ps=step_ps(4 * lower, ceiling=ceiling), en_from_dc=True, tally=points)[0]
    upper = 1 / probe
    run([(15, 511)])
    upper = 1 / measured[(15, 511)][0]

    # band ends
    for coarse in range(16):
        run([(coarse, 0)])
        run([(coarse, 511)])
    top = {coarse: measured[(coarse, 0)][0] for coarse in range(16)}
    bottom = {coarse: measured[(coarse, 511)][0] for coarse in range(16)}
    lsb = {coarse: (top[coarse] - bottom[coarse]) / 511 for coarse in range(16)}

    # major carries, both codes at the carry step
    carries = [(coarse, 255) for coarse in CARRY_BANDS] + [(0, 127), (0, 383)]
    for coarse, fine in carries:
        run([(coarse, fine), (coarse, fine + 1)],
            step=step_ps(estimate((coarse, fine)), CARRY_CYCLE_STEPS, ceiling=STEP_CEILING_PS))
    steps = {(coarse, fine): (measured[(coarse, fine)][0] - measured[(coarse, fine + 1)][0]) / lsb[coarse]
             for coarse, fine in carries}

    # code nearest 6.4 GHz, kept away from the fine ends where possible
    candidates = [coarse for coarse in range(16) if bottom[coarse] <= TARGET <= top[coarse]]
    if not candidates:
        raise RuntimeError("no band holds 6.4 GHz")

    def fine_for(coarse):
        share = (1 / TARGET - 1 / top[coarse]) / (1 / bottom[coarse] - 1 / top[coarse])
        return min(511, max(0, round(511 * share)))

    coarse = min(candidates, key=lambda band: abs(fine_for(band) - 256))
    fine = fine_for(coarse)
    run([(coarse, fine), (coarse, max(0, fine - 8)), (coarse, min(511, fine + 8))])
    frequency, power = measured[(coarse, fine)]
    gain = (measured[(coarse, max(0, fine - 8))][0] - measured[(coarse, min(511, fine + 8))][0]) / (
        min(511, fine + 8) - max(0, fine - 8))

    # start from a stopped ring with en raised
    dco_sweep.sweep([(0, 0)], folder, header, netlist, stop_ns=0.3 + 1.2 * (FIRST_EDGE + 5) * lower * 1e9,
                    periods=4, step_ps=step_ps(lower, ceiling=ceiling), tally=points)

    # fine0 released at the 6.4 GHz code, against the same deck untoggled
    period = 1 / frequency
    held = fine | 1
    toggle_ns = math.ceil((0.3 + (FIRST_EDGE + PERIODS + 2) * period * 1e9) * 10) / 10
    stop = toggle_ns + (TOGGLE_SETTLED + (PERIODS + 2) * period) * 1e9
    toggle_step = max(0.1, round(period * 1e12 / TOGGLE_CYCLE_STEPS, 1))
    toggled, pin = dco_sweep.toggle(coarse, held, folder, header, netlist, (toggle_ns,), stop, toggle_step, points)
    reference, _ = dco_sweep.toggle(coarse, held, Path(folder) / "reference", header, netlist, (), stop, toggle_step,
                                    points)
    if len(pin) != 1:
        raise MeasurementError(f"fine0 crossed {len(pin)} times, not once")
    toggle_at = pin[0]
    before = (toggle_at - (PERIODS + 1) * period, toggle_at - period / 2)
    after = (toggle_at + TOGGLE_SETTLED, toggle_at + TOGGLE_SETTLED + PERIODS * period)
    toggle_step_rel, share, settle, tau, tau_floor = lsb_settling(toggled, reference, toggle_at, before, after, +1)

    overlaps = []
    for band in range(15):
        narrower = min(top[band] - bottom[band], top[band + 1] - bottom[band + 1])
        overlaps.append(100 * (top[band + 1] - bottom[band]) / narrower)
    lsb_pct = [100 * lsb[band] / ((top[band] + bottom[band]) / 2) for band in range(16)]

    for band in range(16):
        print(f"band{band}_fine0_ghz = {top[band] / 1e9:.5f}")
        print(f"band{band}_fine511_ghz = {bottom[band] / 1e9:.5f}")
    for (band, fine_code), value in steps.items():
        print(f"step_c{band}_f{fine_code}_lsb = {value:.3f}")
    print(f"fmin_ghz = {min(bottom.values()) / 1e9:.4f}")
    print(f"fmax_ghz = {max(top.values()) / 1e9:.4f}")
    print(f"overlap_pct = {min(overlaps):.2f}")
    print(f"fine_step_worst_lsb = {max(steps.values()):.3f}")
    print(f"fine_step_least_lsb = {min(steps.values()):.3f}")
    print(f"fine_lsb_min_pct = {min(lsb_pct):.4f}")
    print(f"fine_lsb_max_pct = {max(lsb_pct):.4f}")
    print(f"tuning_ratio = {max(top.values()) / min(bottom.values()):.3f}")
    print(f"code_6g4_coarse = {coarse}")
    print(f"code_6g4_fine = {fine}")
    print(f"code_6g4_ghz = {frequency / 1e9:.5f}")
    print(f"fine_gain_6g4_mhz = {gain / 1e6:.4f}")
    print(f"power_mw = {power * 1e3:.4f}")
    print(f"lsb_toggle_fine = {held}")
    print(f"lsb_toggle_step_lsb = {toggle_step_rel * frequency / lsb[coarse]:.3f}")
    print(f"lsb_settle_share_pct = {100 * share:.1f}")
    print(f"lsb_settle_10pct_ns = {settle * 1e9:.3f}")
    print(f"lsb_settle_tau_ns = {tau * 1e9:.3f}")
    print(f"lsb_settle_tau_floor_ns = {tau_floor * 1e9:.3f}")
    print(f"devices = {devices}")
    print(f"time_points = {sum(points)}")
    print(f"cpu_minutes = {meter.minutes():.2f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, KeyError, OSError, ValueError) as failure:
        print(f"dco bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
