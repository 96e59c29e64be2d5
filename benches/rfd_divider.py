#!/usr/bin/env python3
"""Rotational detector fed by the transistor feedback divider at 1 % and 24 % frequency error."""
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]
from corvale import ngspice  # noqa: E402
from corvale.rotation import Edges, quadrant_track, tally  # noqa: E402
from corvale.waveform import crossings, read_wrdata  # noqa: E402
import run_cost  # noqa: E402

T_REF = 2.5e-9
DIVIDES = (10, 12, 14, 16)
# 24 % rather than 25 %, since at 25 % every fourth sample lands on the same phase
ERRORS = (0.01, -0.01, 0.24, -0.24)
SOURCE_START = 0.2e-9
SOURCE_EDGE = 20e-12
RESET_PERIODS = 9
REF_EDGE = 20e-12
# ref_in to ref_clk at tt, only used to aim the samples
REF_DELAY = 12e-12
# Reference edge 0 fills the detector. Edges 1 to 6 are the samples, so five outputs are read.
# The 1 % cases cross their chosen edge between reference edges 3 and 4. Edge 0 may come before the
# divider has run a whole period, since no output it leads to is read.
SAMPLES = 6
# A 1 % case drifts 25 ps a cycle and sees a quarter turn every 25 cycles (62.5 ns), so a
# short probe finds the first fb_i edge and the reference is placed around one chosen edge.
CROSSING = 4
# The ends of the count must sit clear of every I and Q edge, or the detector's own
# aperture can disagree with the waveform about which side of the edge they fell.
END_MARGIN = 15e-12
# A 24 % case steps 0.24 of a turn a cycle, just short of a quadrant. The sample before the low-low
# quadrant is placed this far outside it, so the next one lands close to the quadrant's far edge and
# a quadrant cut short by a high time over N/2 periods would be jumped.
NARROW_MARGIN = 15e-12
BOUNDARY_NAMES = ("fb_i rise", "fb_q rise", "fb_i fall", "fb_q fall")
# One probe for each N finds where fb_i starts after the reset; every case of that N is placed
# from it, and its own run must show fb_i starting within PREDICTION of that.
PROBE_ERROR = -0.24
PREDICTION = 2e-12

DECK = """rfd fed by the feedback divider, N = {n}, {error:+.0%}
.include {header}
.include {netlist}
.include {root}/spice/fb_divider.sp
.param cwire=0.15f

* supply
vsup vsup 0 {{vdd}}
rsup vsup vdd 0.5
cdec vdd 0 50p

* ring node of the DCO and its isolation buffer stage
vring ring 0 pulse(0 {{vdd}} {source_start:.6e} {edge:.4e} {edge:.4e} {high:.6e} {period:.6e})
Nfb1p fb_mid ring vdd vdd pmos_lvt l=20n nfin=12
Nfb1n fb_mid ring 0 0 nmos_lvt l=20n nfin=12
cfb1 fb_mid 0 {{cwire*cap_scale}}
Nfb2p dco_fb fb_mid vdd vdd pmos_lvt l=20n nfin=32
Nfb2n dco_fb fb_mid 0 0 nmos_lvt l=20n nfin=32
cfb2 dco_fb 0 {{cwire*cap_scale}}

* reference from 50 ohm with 20 ps edges
vref ref_src 0 pulse(0 {{vdd}} {ref_start:.6e} 20p 20p {ref_high:.6e} {t_ref:.6e})
rref ref_src ref_in 50
xrb ref_in ref_clk ref_pd vdd 0 ref_buffer

* divider reset and N, from the logic's bridges
vrst rst 0 pwl(0 {{vdd}} {reset_end:.6e} {{vdd}} {reset_fall:.6e} 0)
vsel1 nsel1 0 {sel1}
vsel0 nsel0 0 {sel0}

* DUT
xfbd dco_fb nsel1 nsel0 rst fb_i fb_q vdd 0 fb_divider
xrfd ref_clk fb_i fb_q up dn vdd 0 rfd

* loads: the logic on up, dn and ref_clk, the phase detector and restart on ref_pd
cup up 0 {{0.5f*cap_scale}}
cdn dn 0 {{0.5f*cap_scale}}
Nlogp ref_log ref_clk vdd vdd pmos_lvt l=20n nfin=3
Nlogn ref_log ref_clk 0 0 nmos_lvt l=20n nfin=3
clog ref_log 0 {{cwire*cap_scale}}
Npdp pd_flop ref_pd vdd vdd pmos_lvt l=20n nfin=2
Npdn pd_flop ref_pd 0 0 nmos_lvt l=20n nfin=2
Nelp pd_elem ref_pd vdd vdd pmos_lvt l=20n nfin=2
Neln pd_elem ref_pd 0 0 nmos_lvt l=20n nfin=2
Nrsp pd_rest ref_pd vdd vdd pmos_lvt l=20n nfin=2
Nrsn pd_rest ref_pd 0 0 nmos_lvt l=20n nfin=2
cpd1 pd_flop 0 {{cwire*cap_scale}}
cpd2 pd_elem 0 {{cwire*cap_scale}}
cpd3 pd_rest 0 {{cwire*cap_scale}}

.options klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(fb_i) v(fb_q) v(ref_clk) v(up) v(dn)
tran 1p {stop:.6e} 0 {step} uic
wrdata {wave} v(fb_i) v(fb_q) v(ref_clk) v(up) v(dn)
echo run_done
quit
.endc
.end
"""


def boundary_periods(n):
    """DCO periods from the fb_i rise to each I and Q edge of one divided period.

    fb_i is high for N/2 periods, and fb_q follows by N/4.
    """
    return (0.0, n / 4, n / 2, 3 * n / 4)


def timing(n, error):
    period = T_REF / (n * (1 + error))
    reset_end = SOURCE_START + SOURCE_EDGE / 2 + (RESET_PERIODS + 0.25) * period
    # fb_i rises within three DCO periods of the reset, or four at odd N/2 where its rise waits
    # one period for a late copy, and fb_q runs one divided period later
    ready = reset_end + 5 * period + n * period
    return period, reset_end, ready


def step_ceiling():
    """4 ps, or 2 ps at ff and in the cold (s).

    At ff and -40 C a Newton attempt returned NaN at 5 ps at the first DCO edges, and at 3 ps
    9.5 ns into the run at N = 14 and +24 %, and with the ring source rounded by a 5 ps RC, 3.8 ns
    into the probe at N = 12. At tt the probe at N = 12 stopped the same way at 5 ps, 0.23 ns in,
    once the divider held the late copies of q1 and q2, and ran whole at 4, 3 and 2 ps.
    """
    fast_or_cold = os.environ["SIGNOFF_PROCESS"] == "ff" or float(os.environ["SIGNOFF_TEMP"]) < 0
    return 2e-12 if fast_or_cold else 4e-12


def deck(case, folder, ref_start, stop, tag):
    n, error = case
    period, reset_end, _ = timing(n, error)
    nsel = n // 2 - 5
    return DECK.format(
        n=n, error=error, header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"], root=ROOT,
        source_start=SOURCE_START, edge=SOURCE_EDGE, high=period / 2 - SOURCE_EDGE, period=period,
        ref_start=ref_start, ref_high=T_REF / 2 - 20e-12, t_ref=T_REF,
        reset_end=reset_end, reset_fall=reset_end + 15e-12,
        sel1="{vdd}" if nsel & 2 else "0", sel0="{vdd}" if nsel & 1 else "0",
        stop=stop, step=f"{step_ceiling() * 1e12:g}p", wave=folder / f"{tag}.txt")


def simulate(folder, case, ref_start, stop, tag, ledger):
    wave = folder / f"{tag}.txt"
    if wave.exists():
        wave.unlink()
    stop = whole_steps(stop)
    ledger.record(ngspice.run(folder, tag, deck(case, folder, ref_start, stop, tag)), tag)
    data = read_wrdata(wave)
    if data["time"][-1] < stop - 1e-12:
        raise RuntimeError(f"{tag}: run stopped at {data['time'][-1]:.4e} s")
    return data


def place(case, first_rise, target, index, offset):
    """Reference start that puts reference edge index offset after an occurrence of the chosen edge."""
    n, error = case
    period, _, ready = timing(n, error)
    t_fb = n * period
    edge = first_rise + boundary_periods(n)[target] * period
    occurrence = np.ceil((ready + (index - 1) * T_REF - edge - offset) / t_fb)
    sample = edge + occurrence * t_fb + offset
    return sample - index * T_REF - REF_EDGE / 2 - REF_DELAY


def measure(case, data, vdd, ref_start):
    n, error = case
    time = data["time"]
    half = vdd / 2
    _, reset_end, _ = timing(n, error)

    # I and Q edges from the first fb_i rise after the reset, which ends the power-up glitches
    lists = [crossings(time, data[name], half, kind)
             for name, kind in (("v(fb_i)", "rise"), ("v(fb_i)", "fall"), ("v(fb_q)", "rise"), ("v(fb_q)", "fall"))]
    started = lists[0][lists[0] > reset_end]
    if not len(started):
        raise RuntimeError(f"N = {n}, {error:+.0%}: fb_i never rises after the reset")
    edges = Edges(*(times[times >= started[0]] for times in lists))
    ref = crossings(time, data["v(ref_clk)"], half, "rise")
    ref = ref[ref > ref_start]
    if len(ref) < SAMPLES + 1:
        raise RuntimeError(f"N = {n}, {error:+.0%}: {len(ref)} reference edges, need {SAMPLES + 1}")
    samples = ref[1:SAMPLES + 1]
    # up and dn are read half a cycle after each edge, where the logic's next edge would find them
    reads = np.interp(samples[1:] + T_REF / 2, time, data["v(up)"]) > half, \
        np.interp(samples[1:] + T_REF / 2, time, data["v(dn)"]) > half

    # the count runs between the first and last samples that sit clear of every edge
    clear = np.flatnonzero(edges.distance(samples) >= END_MARGIN)
    if len(clear) < 2 or clear[-1] - clear[0] < 2:
        raise RuntimeError(f"N = {n}, {error:+.0%}: no two samples clear of the I and Q edges")
    first, last = clear[0], clear[-1]
    track = quadrant_track(edges, samples)[first:last + 1]
    result = tally(track, reads[0][first:last], reads[1][first:last], int(np.sign(error)))
    result["steps"] = np.diff(quadrant_track(edges, samples)).tolist()
    result["up"] = reads[0].astype(int).tolist()
    result["dn"] = reads[1].astype(int).tolist()
    return result


def whole_steps(stop):
    """Stop rounded up to whole step ceilings, since ngspice can fail on a last partial step (s)."""
    return float(np.ceil(round(stop / step_ceiling(), 6)) * step_ceiling())


def probe_stop(case):
    period, reset_end, _ = timing(*case)
    return reset_end + 6 * period


def launch(case, first_rise):
    """Half DCO periods from the source's first edge to the edge that launches the first fb_i rise
    after the reset, and the delay from that edge to fb_i (s).

    Both hold for every error at one N, since the reset ends at the same phase of the DCO. The
    probe is run at -24 %, where half a DCO period is longest, so the delay is the part of the
    time that lies under half a period.
    """
    period, _, _ = timing(*case)
    elapsed = first_rise - SOURCE_START - SOURCE_EDGE / 2
    halves = int(np.floor(elapsed / (period / 2)))
    return halves, elapsed - halves * period / 2


def first_rise(case, halves, delay):
    period, _, _ = timing(*case)
    return SOURCE_START + SOURCE_EDGE / 2 + halves * period / 2 + delay


def plan(folder, cases, ledger):
    """Devices and points of every run, before the first one starts. A main run is taken at its
    longest, a whole divided period of waiting after the divider is ready."""
    libraries = [Path(os.environ["SIGNOFF_NETLIST"]).read_text(), (ROOT / "spice/fb_divider.sp").read_text()]
    for case in cases:
        n, error = case
        period, _, ready = timing(n, error)
        longest = ready + n * period + SAMPLES * T_REF
        devices = run_cost.deck_devices(deck(case, folder, 1e-6, longest, "plan"), libraries)
        if error == PROBE_ERROR:
            ledger.plan(devices, probe_stop(case) / step_ceiling())
        ledger.plan(devices, longest / step_ceiling())
    ledger.announce("rfd_divider")


def probe(folder, n, vdd, ledger):
    """Short run up to the first fb_i edge at -24 %, with the reference held off."""
    case = (n, PROBE_ERROR)
    _, reset_end, _ = timing(*case)
    data = simulate(folder, case, 1e-6, probe_stop(case), f"n{n}_probe", ledger)
    rises = crossings(data["time"], data["v(fb_i)"], vdd / 2, "rise")
    rises = rises[rises > reset_end]
    if not len(rises):
        raise RuntimeError(f"N = {n}: no fb_i edge within six DCO periods of the reset")
    return n, launch(case, rises[0])


def run_case(folder, case, vdd, launches, ledger):
    n, error = case
    period, reset_end, _ = timing(n, error)
    tag = f"n{n}_{'fast' if error > 0 else 'slow'}{abs(error) * 100:.0f}"
    predicted = first_rise(case, *launches[n])

    sign = np.sign(error)
    if abs(error) < 0.1:
        # cross one edge midway between two samples, a different edge for each N and sign
        target = (DIVIDES.index(n) + (0 if error > 0 else 2)) % 4
        ref_start = place(case, predicted, target, CROSSING, sign * abs(T_REF - n * period) / 2)
    else:
        # stand just outside the low-low quadrant, facing into it
        target = 3 if error > 0 else 0
        ref_start = place(case, predicted, target, CROSSING - 1, -sign * NARROW_MARGIN)
    stop = ref_start + REF_EDGE / 2 + REF_DELAY + (SAMPLES + 0.6) * T_REF
    data = simulate(folder, case, ref_start, stop, tag, ledger)

    # the placement holds only if fb_i started where the probe said
    rises = crossings(data["time"], data["v(fb_i)"], vdd / 2, "rise")
    rises = rises[rises > reset_end]
    if not len(rises) or abs(rises[0] - predicted) > PREDICTION:
        raise RuntimeError(f"{tag}: fb_i did not start within {PREDICTION * 1e12:.0f} ps of where the probe put it")
    result = measure(case, data, vdd, ref_start)
    result.update(n=n, error=error, target=target, tag=tag)
    return result


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/rfd_divider/run")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    vdd = float(os.environ["SIGNOFF_VDD"])
    cases = [(n, error) for n in DIVIDES for error in ERRORS]
    ledger = run_cost.Ledger()
    plan(folder, cases, ledger)
    with ThreadPoolExecutor(max_workers=2) as pool:
        launches = dict(pool.map(lambda n: probe(folder, n, vdd, ledger), DIVIDES))
        results = list(pool.map(lambda case: run_case(folder, case, vdd, launches, ledger), cases))

    for r in results:
        crossed = f", placed at {BOUNDARY_NAMES[r['target']]}"
        print(f"# N = {r['n']}, {r['error']:+.0%}{crossed}: {r['expected']:+d} quarter turns, "
              f"{r['right']} right, {r['wrong']} wrong, {r['missing']} missing, {r['extra']} extra "
              f"(steps {r['steps']}, up {r['up']}, dn {r['dn']})")
    small = [r for r in results if abs(r["error"]) < 0.1]
    large = [r for r in results if abs(r["error"]) >= 0.1]
    print(f"pulses_expected_1pct = {sum(abs(r['expected']) for r in small)}")
    print(f"pulses_right_1pct = {sum(r['right'] for r in small)}")
    print(f"pulses_expected_24pct = {sum(abs(r['expected']) for r in large)}")
    print(f"pulses_right_24pct = {sum(r['right'] for r in large)}")
    print(f"direction_errors = {sum(r['wrong'] for r in results)}")
    print(f"miscount_1pct = {sum(r['missing'] + r['extra'] for r in small)}")
    print(f"miscount_24pct = {sum(r['missing'] + r['extra'] for r in large)}")
    print(f"errors = {sum(r['wrong'] + r['missing'] + r['extra'] for r in results)}")
    for name, value in ledger.figures().items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:  # every failure must end the bench without a figure
        print(f"rfd_divider bench failed: {error}", file=sys.stderr)
        sys.exit(1)
