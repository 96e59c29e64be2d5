#!/usr/bin/env python3
"""Feedback divider bench: divided period and I/Q quadrature for N = 10 to 16, and the fastest clock it counts."""
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]
from corvale import ngspice  # noqa: E402
from corvale.waveform import crossings, read_wrdata  # noqa: E402
from dco_sweep import sweep  # noqa: E402

F_REF = 400e6
RESET_NS = 3.0
SETTLE_NS = 6.0
PERIODS = 4

# Clock rungs above N x 400 MHz, as fractions of the DCO's highest frequency (coarse 0, fine 0).
# N = 10 and 16 set both select lines low and both high, so the two cover every path.
RUNGS = (0.9, 1.0, 1.15, 1.3, 1.5)
LADDER_N = (10, 16)
RUNG_PERIODS = 3
RUNG_SETTLE = 300e-12

DECK = """divider bench, N = {n}
.include {header}
.include {netlist}
.include {root}/spice/fb_divider.sp

* parameters
.param cwire=0.15f
.param tref=2.5n

* supply
vsup vsup 0 {{vdd}}
rsup vsup vdd 0.5
cdec vdd 0 50p

* sources
vclk clk_src 0 pwl({clock})
rclk clk_src clk_in 50
vref ref_src 0 pulse(0 {{vdd}} 0.3n 20p 20p {{tref/2-20p}} {{tref}})
rref ref_src ref_clk 50
vrst rst_src 0 pwl(0 {{vdd}} {reset}n {{vdd}} {reset_end}n 0)
rrst rst_src rst 50
vsel1 nsel1 0 {sel1}
vsel0 nsel0 0 {sel0}

* the DCO's isolation buffer as the source of dco_fb
Nbuf1p fb_mid clk_in vdd vdd pmos_lvt l=20n nfin=12
Nbuf1n fb_mid clk_in 0 0 nmos_lvt l=20n nfin=12
cbuf1 fb_mid 0 {{cwire*cap_scale}}
Nbuf2p dco_fb fb_mid vdd vdd pmos_lvt l=20n nfin=32
Nbuf2n dco_fb fb_mid 0 0 nmos_lvt l=20n nfin=32
cbuf dco_fb 0 {{cwire*cap_scale}}

* DUT
xdut dco_fb nsel1 nsel0 rst fb_i fb_q vdd 0 fb_divider

* load
xload ref_clk fb_i fb_q up dn vdd 0 rfd

.options klu
.tran 1p {stop}n 0 2p uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata {wave} v(dco_fb) v(fb_i) v(fb_q)
echo run_done
quit
.endc
.end
"""


def clock_points(segments, vdd):
    """PWL points of a clock of (period, cycles) segments from 0.1 ns, and each segment's start and end.

    Edges are 20 ps as in the reference source, or a quarter period where that is shorter.
    """
    points, bounds, time = ["0 0"], [], 0.1e-9
    for period, cycles in segments:
        edge = min(20e-12, period / 4)
        bounds.append((time, time + cycles * period))
        for _ in range(cycles):
            points += [f"{time:.6e} 0", f"{time + edge:.6e} {vdd}",
                       f"{time + period / 2:.6e} {vdd}", f"{time + period / 2 + edge:.6e} 0"]
            time += period
    return "\n+ ".join(points), bounds, time


def simulate(n, folder, dco_fmax, vdd):
    tdco = 1.0 / (n * F_REF)
    nsel = n // 2 - 5
    base_stop = SETTLE_NS + (PERIODS + 1) * n * tdco * 1e9

    # N x 400 MHz through the settling and measured periods, then the faster rungs
    segments = [(tdco, int(np.ceil((base_stop * 1e-9 - 0.1e-9) / tdco)) + 1)]
    rungs = [share * dco_fmax for share in RUNGS if share * dco_fmax > n * F_REF and n in LADDER_N]
    segments += [(1 / frequency, RUNG_PERIODS * n) for frequency in rungs]
    clock, bounds, end = clock_points(segments, vdd)
    # whole 2 ps steps to the stop, or ngspice can fail on its last step
    stop = 2 * np.ceil((end * 1e9 + 0.2) * 500) / 1000

    wave = folder / f"divider_n{n}.txt"
    if wave.exists():
        wave.unlink()
    ngspice.run(folder, f"divider_n{n}", DECK.format(
        n=n, header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
        root=ROOT, clock=clock, reset=RESET_NS, reset_end=RESET_NS + 0.02,
        sel1="{vdd}" if nsel & 2 else "0", sel0="{vdd}" if nsel & 1 else "0",
        stop=f"{stop:.3f}", wave=wave))
    data = read_wrdata(wave)
    if data["time"][-1] < 0.999 * stop * 1e-9:
        raise RuntimeError(f"N = {n}: run stopped at {data['time'][-1]:.3e} s")
    ladder = list(zip(rungs, bounds[1:]))
    return n, tdco, base_stop * 1e-9, ladder, data


def counted(n, data, ladder, vdd):
    """The rungs in order, each with whether every divided period inside it spans N clock periods.

    A divided period counts for a rung when both of its I edges fall inside the rung, the first
    one a settling time after the rung starts, since an I edge lags the clock edge that
    launched it.
    """
    rise_i = crossings(data["time"], data["v(fb_i)"], vdd / 2, "rise")
    verdicts = []
    for frequency, (start, end) in ladder:
        inside = rise_i[(rise_i >= start + RUNG_SETTLE) & (rise_i < end)]
        periods = np.diff(inside) * frequency
        verdicts.append((frequency, len(periods) > 0 and bool(np.all(np.abs(periods - n) <= 0.5))))
    return verdicts


def measure(n, tdco, base_stop, data, vdd):
    time = data["time"]
    start = SETTLE_NS * 1e-9
    dco = crossings(time, data["v(dco_fb)"], vdd / 2, "rise")
    rise_i = crossings(time, data["v(fb_i)"], vdd / 2, "rise")
    rise_q = crossings(time, data["v(fb_q)"], vdd / 2, "rise")
    rise_i = rise_i[(rise_i > start) & (rise_i < base_stop)]
    rise_q = rise_q[(rise_q > start) & (rise_q < base_stop)]
    if len(rise_i) < PERIODS or len(rise_q) < PERIODS - 1:
        raise RuntimeError(f"N = {n}: {len(rise_i)} I and {len(rise_q)} Q edges after settling")

    periods = np.concatenate([np.diff(rise_i), np.diff(rise_q)]) / tdco
    period_errors = int(np.sum(np.abs(periods - n) > 0.5))

    lags = []
    for t_i in rise_i:
        later = rise_q[rise_q > t_i]
        if len(later):
            lags.append(later[0] - t_i)
    lags = np.array(lags)
    quadrature = np.abs(lags - n / 4 * tdco) / tdco

    def cause(edges):
        delays = []
        for t in edges:
            before = dco[dco < t]
            if len(before) == 0:
                raise RuntimeError(f"N = {n}: output edge with no dco_fb edge before it")
            delays.append(t - before[-1])
        return float(np.mean(delays))

    return {
        "n": n,
        "period_errors": period_errors,
        "quadrature_ui": float(np.max(quadrature)),
        "lag_ui": float(np.mean(lags) / tdco),
        "delay_i": cause(rise_i),
        "delay_q": cause(rise_q),
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/fb_divider/run")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    vdd = float(os.environ["SIGNOFF_VDD"])

    # the DCO's highest frequency here, every capacitor out
    dco_fmax = sweep([(0, 0)], folder / "dco", os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                     periods=6)[0]

    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = list(pool.map(lambda n: simulate(n, folder, dco_fmax, vdd), (10, 12, 14, 16)))
    results = [measure(n, tdco, base_stop, data, vdd) for n, tdco, base_stop, _, data in runs]

    # highest rung below which every rung counts, at every N
    highest = []
    for (n, tdco, _, ladder, data), result in zip(runs, results):
        if n not in LADDER_N:
            continue
        if result["period_errors"]:
            print(f"# N = {n}: miscounts at {n * F_REF / 1e9:.2f} GHz")
            highest.append(0.0)
            continue
        reached = n * F_REF
        for frequency, good in counted(n, data, ladder, vdd):
            if not good:
                print(f"# N = {n}: miscounts at {frequency / 1e9:.2f} GHz")
                break
            reached = frequency
        else:
            print(f"# N = {n}: counts at every rung up to {reached / 1e9:.2f} GHz")
        highest.append(reached)

    for r in results:
        print(f"# N = {r['n']}: Q after I {r['lag_ui']:.3f} UI (ideal {r['n'] / 4}), "
              f"period errors {r['period_errors']}, "
              f"delay I {r['delay_i'] * 1e12:.1f} ps, Q {r['delay_q'] * 1e12:.1f} ps")
    last = results[-1]
    print(f"quadrature_error_ui = {max(r['quadrature_ui'] for r in results):.4f}")
    print(f"period_errors = {sum(r['period_errors'] for r in results)}")
    print(f"delay_i_ps = {last['delay_i'] * 1e12:.2f}")
    print(f"delay_q_ps = {last['delay_q'] * 1e12:.2f}")
    print(f"dco_fmax_ghz = {dco_fmax / 1e9:.3f}")
    print(f"fmax_counted_ghz = {min(highest) / 1e9:.3f}")
    print(f"count_margin = {min(highest) / dco_fmax:.3f}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:  # every failure must end the bench without a figure
        print(f"divider bench failed: {error}", file=sys.stderr)
        sys.exit(1)
