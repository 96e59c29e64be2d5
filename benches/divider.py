#!/usr/bin/env python3
"""Feedback divider bench: divided period and I/Q quadrature for N = 10 to 16."""
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from corvale import ngspice  # noqa: E402
from corvale.waveform import crossings, read_wrdata  # noqa: E402

F_REF = 400e6
RESET_NS = 3.0
SETTLE_NS = 6.0
PERIODS = 4

DECK = """divider bench, N = {n}
.include {header}
.include {netlist}
.include {root}/spice/fb_divider.sp

* parameters
.param cwire=0.15f
.param tdco={tdco}
.param tref=2.5n

* supply
vsup vsup 0 {{vdd}}
rsup vsup vdd 0.5
cdec vdd 0 50p

* sources
vclk clk_src 0 pulse(0 {{vdd}} 0.1n 20p 20p {{tdco/2-20p}} {{tdco}})
rclk clk_src clk_in 50
vref ref_src 0 pulse(0 {{vdd}} 0.3n 20p 20p {{tref/2-20p}} {{tref}})
rref ref_src ref_clk 50
vrst rst_src 0 pwl(0 {{vdd}} {reset}n {{vdd}} {reset_end}n 0)
rrst rst_src rst 50
vsel1 nsel1 0 {sel1}
vsel0 nsel0 0 {sel0}

* DCO isolation buffer
Nbufp dco_fb clk_in vdd vdd pmos_lvt l=20n nfin=4
Nbufn dco_fb clk_in 0 0 nmos_lvt l=20n nfin=4
cbuf dco_fb 0 {{0.3f*cap_scale}}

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


def simulate(n, folder):
    tdco = 1.0 / (n * F_REF)
    nsel = n // 2 - 5
    stop = SETTLE_NS + (PERIODS + 1) * n * tdco * 1e9
    wave = folder / f"divider_n{n}.txt"
    if wave.exists():
        wave.unlink()
    ngspice.run(folder, f"divider_n{n}", DECK.format(
        n=n, header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
        root=ROOT, tdco=f"{tdco * 1e12:.4f}p", reset=RESET_NS, reset_end=RESET_NS + 0.02,
        sel1="{vdd}" if nsel & 2 else "0", sel0="{vdd}" if nsel & 1 else "0",
        stop=f"{stop:.3f}", wave=wave))
    data = read_wrdata(wave)
    if data["time"][-1] < 0.999 * stop * 1e-9:
        raise RuntimeError(f"N = {n}: run stopped at {data['time'][-1]:.3e} s")
    return n, tdco, data


def measure(n, tdco, data):
    time = data["time"]
    vdd = float(os.environ.get("SIGNOFF_VDD", "0.7"))
    start = SETTLE_NS * 1e-9
    dco = crossings(time, data["v(dco_fb)"], vdd / 2, "rise")
    rise_i = crossings(time, data["v(fb_i)"], vdd / 2, "rise")
    rise_q = crossings(time, data["v(fb_q)"], vdd / 2, "rise")
    rise_i = rise_i[rise_i > start]
    rise_q = rise_q[rise_q > start]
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

    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = list(pool.map(lambda n: simulate(n, folder), (10, 12, 14, 16)))
    results = [measure(*run) for run in runs]

    for r in results:
        print(f"# N = {r['n']}: Q after I {r['lag_ui']:.3f} UI (ideal {r['n'] / 4}), "
              f"period errors {r['period_errors']}, "
              f"delay I {r['delay_i'] * 1e12:.1f} ps, Q {r['delay_q'] * 1e12:.1f} ps")
    last = results[-1]
    print(f"quadrature_error_ui = {max(r['quadrature_ui'] for r in results):.4f}")
    print(f"period_errors = {sum(r['period_errors'] for r in results)}")
    print(f"delay_i_ps = {last['delay_i'] * 1e12:.2f}")
    print(f"delay_q_ps = {last['delay_q'] * 1e12:.2f}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:  # every failure must end the bench without a figure
        print(f"divider bench failed: {error}", file=sys.stderr)
        sys.exit(1)
