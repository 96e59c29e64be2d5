#!/usr/bin/env python3
"""Feedback divider bench: divided period, high time and I/Q quadrature for N = 10 to 16 (no
argument), or the fastest clock it counts at N = 10 and 16 against the DCO's highest frequency
(argument "ladder").

The ladder runs at both temperature ends and the periods at each corner, so the two are separate
benches and neither runs the other's decks."""
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]
from corvale import ngspice  # noqa: E402
from corvale.rotation import high_periods  # noqa: E402
from corvale.waveform import crossings, read_wrdata  # noqa: E402
import dco_sweep  # noqa: E402
import run_cost  # noqa: E402

F_REF = 400e6
CLOCK_START = 0.1e-9
# reset for nine DCO periods, enough for the divide-by-two and four count stages to clear
RESET_PERIODS = 9
PERIODS = 4
# 1/50 of the 6.4 GHz period, and 2 ps at ff
CEILING = 3e-12
# the specification's lowest top frequency of the DCO, for the estimate made before the DCO is run
PLAN_FMAX = 6.6e9

# Clock rungs above N x 400 MHz, as fractions of the DCO's highest frequency (coarse 0, fine 0).
# N = 10 and 16 set both select lines low and both high, so the two cover every path.
RUNGS = (0.9, 1.0, 1.5)
LADDER_N = (10, 16)
DIVIDES = (10, 12, 14, 16)
RUNG_PERIODS = 3
RUNG_SETTLE = 300e-12

# Nodes of the detector's clock inverters and of its two input flops, whose elements make the load
# that fb_i and fb_q see. The rest of the detector loads nothing in this bench and is left out.
RFD_INPUT_NODES = {"ref_clk", "fb_i", "fb_q", "vdd", "vss", "ck", "ckb", "i1b", "i1", "q1b", "q1"}
RFD_INPUT_NODES |= {f"{flop}{node}" for flop in "34" for node in ("m", "mb", "k1", "k2", "k3", "k4")}
RFD_INPUT_TRANSISTORS = 36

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
vrst rst_src 0 pwl(0 {{vdd}} {reset:.6e} {{vdd}} {reset_end:.6e} 0)
rrst rst_src rst 50
vsel1 nsel1 0 {sel1}
vsel0 nsel0 0 {sel0}

* the DCO's isolation buffer as the source of dco_fb
Nbuf1p fb_mid clk_in vdd vdd pmos_lvt l=20n nfin=12
Nbuf1n fb_mid clk_in 0 0 nmos_lvt l=20n nfin=12
cbuf1 fb_mid 0 {{cwire*cap_scale}}
Nbuf2p dco_fb fb_mid vdd vdd pmos_lvt l=20n nfin=6
Nbuf2n dco_fb fb_mid 0 0 nmos_lvt l=20n nfin=6
cbuf dco_fb 0 {{cwire*cap_scale}}

* DUT
xdut dco_fb nsel1 nsel0 rst fb_i fb_q vdd 0 fb_divider

* load: the detector's clock inverters and input flops
{rfd_input}
xload ref_clk fb_i fb_q vdd 0 rfd_input

.options klu
.tran 1p {stop}n 0 {ceiling}p uic
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata {wave} v(dco_fb) v(fb_i) v(fb_q)
echo run_done
quit
.endc
.end
"""


def rfd_input(netlist):
    """Subcircuit rfd_input: every transistor and capacitor of the detector whose nodes all lie
    in RFD_INPUT_NODES."""
    lines, inside, ports = [], False, None
    for line in Path(netlist).read_text().replace("\n+", " ").splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == "rfd":
            inside, ports = True, words[2:]
        elif inside and words[0].lower() == ".ends":
            break
        elif inside and words[0][0] in "NnCc":
            nodes = words[1:5] if words[0][0] in "Nn" else words[1:3]
            if set(nodes) <= RFD_INPUT_NODES:
                lines.append(line)
    transistors = sum(1 for line in lines if line[0] in "Nn")
    if ports != ["ref_clk", "fb_i", "fb_q", "up", "dn", "vdd", "vss"] or transistors != RFD_INPUT_TRANSISTORS:
        raise RuntimeError(f"the detector's input stage has {transistors} transistors and ports {ports}, "
                           f"expected {RFD_INPUT_TRANSISTORS} and ref_clk fb_i fb_q up dn vdd vss")
    return "\n".join([".subckt rfd_input ref_clk fb_i fb_q vdd vss"] + lines + [".ends"])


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


def step_ceiling():
    """Step ceiling (s), 3 ps at every corner. While dco_fb came from a 32-fin stage, the N = 16 deck
    at ff stopped on the device model's NaN at 3 ps, 0.13 ns in at the first clock edge; behind
    the 6-fin stage it runs whole."""
    return CEILING


def timing(n):
    """DCO period, end of reset, start and end of the measured periods (s).

    The count starts as the reset ends, so the first divided period after the reset is held to N
    like every other.
    """
    tdco = 1.0 / (n * F_REF)
    reset_end = CLOCK_START + (RESET_PERIODS + 0.25) * tdco
    return tdco, reset_end, reset_end, reset_end + (PERIODS + 1) * n * tdco


def divider_deck(n, folder, dco_fmax, vdd):
    """Deck, stop (ns), rungs and their bounds.

    Without dco_fmax: N x 400 MHz through the settling and measured periods. With it: N x 400 MHz
    through the reset and two divided periods as the first rung, then the faster rungs.
    """
    tdco, reset_end, _, base_stop = timing(n)
    nsel = n // 2 - 5
    if dco_fmax is None:
        segments, rungs = [(tdco, int(np.ceil((base_stop - CLOCK_START) / tdco)) + 1)], []
    else:
        # the base clock is the ladder's first rung: 3N + 4 periods after the reset hold two divided
        # periods past the rung's settling time, wherever within four periods the first I edge falls
        segments = [(tdco, int(np.ceil((reset_end - CLOCK_START) / tdco)) + 3 * n + 4)]
        rungs = [n * F_REF] + [share * dco_fmax for share in RUNGS if share * dco_fmax > n * F_REF]
    segments += [(1 / frequency, RUNG_PERIODS * n) for frequency in rungs[1:]]
    clock, bounds, end = clock_points(segments, vdd)
    if rungs:
        # the base rung is counted from the end of the reset
        bounds[0] = (reset_end, bounds[0][1])
    # whole steps to the stop, or ngspice can fail on its last step
    ceiling = step_ceiling()
    steps = np.ceil(round((end + 0.2e-9) / ceiling, 6))
    stop = steps * ceiling * 1e9
    text = DECK.format(
        n=n, header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
        root=ROOT, clock=clock, reset=reset_end, reset_end=reset_end + 20e-12,
        rfd_input=rfd_input(os.environ["SIGNOFF_NETLIST"]),
        sel1="{vdd}" if nsel & 2 else "0", sel0="{vdd}" if nsel & 1 else "0",
        stop=f"{stop:.3f}", ceiling=f"{ceiling * 1e12:g}", wave=folder / f"divider_n{n}.txt")
    return text, stop, rungs, bounds


def simulate(n, folder, dco_fmax, vdd, ledger):
    tdco, _, settle, base_stop = timing(n)
    text, stop, rungs, bounds = divider_deck(n, folder, dco_fmax, vdd)
    wave = folder / f"divider_n{n}.txt"
    if wave.exists():
        wave.unlink()
    ledger.record(ngspice.run(folder, f"divider_n{n}", text), f"divider_n{n}")
    data = read_wrdata(wave)
    if data["time"][-1] < 0.999 * stop * 1e-9:
        raise RuntimeError(f"N = {n}: run stopped at {data['time'][-1]:.3e} s")
    ladder = list(zip(rungs, bounds))
    return n, tdco, settle, base_stop, ladder, data


def plan(folder, vdd, ladder, ledger):
    """Devices and points of every run, before the first one starts. The DCO runs are taken at
    their longest, and the ladders at the specification's lowest top frequency."""
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    libraries = [Path(netlist).read_text(), (ROOT / "spice/fb_divider.sp").read_text()]
    if ladder:
        dco = run_cost.deck_devices(dco_sweep._deck(0, 0, header, netlist, "5", 2, 1, False), libraries)
        ledger.plan(dco, 5e-9 / 1e-12)
        ledger.plan(dco, (0.5e-9 + 1.2 * 11 / PLAN_FMAX) / 1e-12)
    for n in LADDER_N if ladder else DIVIDES:
        text, stop, _, _ = divider_deck(n, folder, PLAN_FMAX if ladder else None, vdd)
        ledger.plan(run_cost.deck_devices(text, libraries), stop * 1e-9 / step_ceiling())
    ledger.announce("divider ladder" if ladder else "divider")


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


def high_figures(results):
    """Worst high time of fb_i or fb_q off N/2 DCO periods, and how many miss it by over half a period."""
    deviations = [np.abs(np.concatenate([r["high_i"], r["high_q"]]) - r["n"] / 2) for r in results]
    deviations = np.concatenate(deviations) if deviations else np.array([])
    if len(deviations) == 0:
        raise RuntimeError("no high times to judge")
    return float(np.max(deviations)), int(np.sum(deviations > 0.5))


def measure(n, tdco, start, base_stop, data, vdd):
    time = data["time"]
    dco = crossings(time, data["v(dco_fb)"], vdd / 2, "rise")

    def window(name, kind):
        edges = crossings(time, data[name], vdd / 2, kind)
        return edges[(edges > start) & (edges < base_stop)]

    rise_i, fall_i = window("v(fb_i)", "rise"), window("v(fb_i)", "fall")
    rise_q, fall_q = window("v(fb_q)", "rise"), window("v(fb_q)", "fall")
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
        "high_i": high_periods(rise_i, fall_i, tdco),
        "high_q": high_periods(rise_q, fall_q, tdco),
    }


def periods(folder, vdd, ledger):
    """Divided period and quadrature at N x 400 MHz for every N."""
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = list(pool.map(lambda n: simulate(n, folder, None, vdd, ledger), DIVIDES))
    results = [measure(n, tdco, settle, base_stop, data, vdd) for n, tdco, settle, base_stop, _, data in runs]
    for r in results:
        print(f"# N = {r['n']}: Q after I {r['lag_ui']:.3f} UI (ideal {r['n'] / 4}), "
              f"high I {np.mean(r['high_i']):.3f} and Q {np.mean(r['high_q']):.3f} periods (ideal {r['n'] // 2}), "
              f"period errors {r['period_errors']}, "
              f"delay I {r['delay_i'] * 1e12:.1f} ps, Q {r['delay_q'] * 1e12:.1f} ps")
    last = results[-1]
    worst_high, high_errors = high_figures(results)
    print(f"quadrature_error_ui = {max(r['quadrature_ui'] for r in results):.4f}")
    print(f"period_errors = {sum(r['period_errors'] for r in results)}")
    for r in results:
        print(f"high_i_n{r['n']} = {np.mean(r['high_i']):.3f}")
        print(f"high_q_n{r['n']} = {np.mean(r['high_q']):.3f}")
    print(f"high_deviation_periods = {worst_high:.3f}")
    print(f"high_errors = {high_errors}")
    print(f"delay_i_ps = {last['delay_i'] * 1e12:.2f}")
    print(f"delay_q_ps = {last['delay_q'] * 1e12:.2f}")


def ladder(folder, vdd, ledger):
    """Highest rung below which every rung counts, at N = 10 and 16, against the DCO's highest frequency."""
    # the DCO's highest frequency here, every capacitor out
    dco_fmax = dco_sweep.sweep([(0, 0)], folder / "dco", os.environ["SIGNOFF_HEADER"],
                               os.environ["SIGNOFF_NETLIST"], periods=6)[0]
    for name in ("probe_c0_f0", "dco_c0_f0"):
        ledger.record((folder / "dco" / f"{name}.log").read_text(), name)

    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = list(pool.map(lambda n: simulate(n, folder, dco_fmax, vdd, ledger), LADDER_N))
    highest = []
    for n, _, _, _, rungs, data in runs:
        reached = 0.0
        for frequency, good in counted(n, data, rungs, vdd):
            if not good:
                print(f"# N = {n}: miscounts at {frequency / 1e9:.2f} GHz")
                break
            reached = frequency
        else:
            print(f"# N = {n}: counts at every rung up to {reached / 1e9:.2f} GHz")
        highest.append(reached)
    print(f"dco_fmax_ghz = {dco_fmax / 1e9:.3f}")
    print(f"fmax_counted_ghz = {min(highest) / 1e9:.3f}")
    print(f"count_margin = {min(highest) / dco_fmax:.3f}")


def main():
    if sys.argv[1:] not in ([], ["ladder"]):
        raise RuntimeError(f"unknown arguments {sys.argv[1:]}; give none, or 'ladder'")
    on_ladder = sys.argv[1:] == ["ladder"]
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/fb_divider/run")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    vdd = float(os.environ["SIGNOFF_VDD"])
    ledger = run_cost.Ledger()
    plan(folder, vdd, on_ladder, ledger)
    (ladder if on_ladder else periods)(folder, vdd, ledger)
    for name, value in ledger.figures().items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:  # every failure must end the bench without a figure
        print(f"divider bench failed: {error}", file=sys.stderr)
        sys.exit(1)
