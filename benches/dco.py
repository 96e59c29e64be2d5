#!/usr/bin/env python3
"""DCO bench: band table, overlap, fine steps at the major carries and power near 6.4 GHz."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from dco_sweep import sweep  # noqa: E402

TARGET = 6.4e9
CARRY_BANDS = (0, 7, 15)
FIRST_EDGE = 4
PERIODS = 20


def code_index(coarse, fine):
    return 256 * coarse + fine


def step_ps(period):
    """Step ceiling in ps of a band-end run for a ring period in s, 100 steps a cycle and at most 3 ps.

    A longer step moves the ring's frequency by a few hundred ppm, far under the margins of the
    band rows. The fine steps at the carries differ by about 500 ppm, so they keep 1 ps. At tt
    and ff every run keeps 1 ps, because the ring's buffers have sub-picosecond edges there and
    a longer step can end in a NaN of the device model (a 3 ps step failed at tt and -40 C).

    The measured window stays at 20 periods from the fourth edge. With capacitors switched out
    the ring runs fast for its first cycles (0.56 % in 6 periods at coarse 0, fine 0, ss and
    -40 C), so a shorter window would read the fast bands high.
    """
    if os.environ["SIGNOFF_PROCESS"] != "ss":
        return 1
    return int(min(3, max(1, period * 1e12 // 100)))


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = os.environ.get("SIGNOFF_DIR", ".")
    measured = {}

    def estimate(point):
        # 1/f is close to linear in the switched capacitance, so the two extremes give every other
        # code its period; the estimate came within 7 % at tt
        return lower + (upper - lower) * code_index(*point) / code_index(15, 511)

    def run(points, fine_step=False):
        for point in points:
            if point in measured:
                continue
            # the band's slowest code sets the step, so a pair of codes in one band shares it
            step = 1 if fine_step else step_ps(estimate((point[0], 511)))
            stop = 0.5 + 1.2 * (FIRST_EDGE + PERIODS + 1) * estimate(point) * 1e9
            measured[point] = sweep([point], folder, header, netlist, stop_ns=stop, periods=PERIODS,
                                    step_ps=step, power=True)[0]

    # extremes, with the run length found by probing
    measured[(0, 0)] = sweep([(0, 0)], folder, header, netlist, periods=PERIODS, power=True)[0]
    lower = 1 / measured[(0, 0)][0]
    slowest = 3 if os.environ["SIGNOFF_PROCESS"] == "ss" else 1
    probe = sweep([(15, 511)], folder, header, netlist, stop_ns=6, periods=2, step_ps=slowest)[0]
    upper = 1 / probe
    run([(15, 511)])
    upper = 1 / measured[(15, 511)][0]

    # band ends
    run([(coarse, fine) for coarse in range(16) for fine in (0, 511)])
    top = {coarse: measured[(coarse, 0)][0] for coarse in range(16)}
    bottom = {coarse: measured[(coarse, 511)][0] for coarse in range(16)}
    lsb = {coarse: (top[coarse] - bottom[coarse]) / 511 for coarse in range(16)}

    # major carries
    carries = [(coarse, 255) for coarse in CARRY_BANDS] + [(0, 127), (0, 383)]
    run([(coarse, fine + step) for coarse, fine in carries for step in (0, 1)], fine_step=True)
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

    # start with en tied high from the operating point
    sweep([(0, 0)], folder, header, netlist, stop_ns=0.5 + 1.2 * 9 * lower * 1e9, periods=4, en_from_dc=True)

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


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, KeyError, OSError, ValueError) as failure:
        print(f"dco bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
