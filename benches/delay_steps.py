"""Delay-line code steps and wraps with the logic's own timing: `ci` (worst cases) or `sweep` (every code)."""

import json
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path[:0] = [str(Path(__file__).resolve().parent.parent), str(Path(__file__).resolve().parent)]
from corvale import MeasurementError, ngspice  # noqa: E402
from corvale.pulses import attribute, pulse_faults, summary  # noqa: E402
from corvale.waveform import crossings, read_wrdata  # noqa: E402
from delay_line import line_ports, supply_and_clock  # noqa: E402
from logic_deck import CLOCK_TO_Q, D_PIN, TRANSITION  # noqa: E402
import run_cost  # noqa: E402

ELEMENTS = 40
ROOT = Path(__file__).resolve().parent.parent
FREQUENCIES = (6.4e9, 4.0e9)
# 2 ps for the line runs and 1 ps for the strobe flop alone, whose edges the line run must repeat
# within 1.5 ps. At ff the clock source is rounded, without which ff needed 1 ps. At 3 ps the line's
# 7 to 16 ps elements read long (see the delay-line bench), and ff gave a NaN 4.1 ns into a 4.0 GHz run.
CEILING = 2e-12
STROBE_STEP = 1e-12


# Extra logic delay for studies of the landing time (the clock tree and the code XOR are not in
# the Liberty figure); CI and the sweep run with none.
EXTRA_DELAY = float(os.environ.get("DELAY_STEPS_EXTRA_PS", "0")) * 1e-12

# Element delay for M and for placing the runs: tt and ff from the delay_line bench, ss taken as
# twice a 7.9 ps forward NAND, since the line bench has not run there.
ELEMENT = {"tt": 10.5e-12, "ss": 15.9e-12, "ff": 7.8e-12}
CODE0_DELAY = 40e-12

# Periods from req rising to req falling, and from req falling to the next req. The logic holds
# the make code for half a reference cycle (8 periods at 6.4 GHz); two periods already carry the
# make state through the longer tap, and DELAY_STEPS_HOLD_MAKE sets the logic's own hold.
HOLD_MAKE = int(os.environ.get("DELAY_STEPS_HOLD_MAKE", "2"))
HOLD_BREAK = 2

# Worst cases of the sweep, run in CI at each frequency: start tap and the taps that follow, with
# a wrap written by its direction. The steps 13 to 14 and 15 to 16 gave the longest periods at ss,
# and the wrap down from tap 0 lost a pulse at ss and 6.4 GHz.
CI_PLANS = {
    6.4e9: [(13, [14, 15, 16, 15, 14, 13]), (38, [39, "wrap_up"]), (1, [0, "wrap_down"])],
    4.0e9: [(13, [14, 15, 16, 15, 14, 13]), (38, [39, "wrap_up"]), (1, [0, "wrap_down"])],
}


def wrap_size(corner, frequency):
    return int(round(1 / frequency / ELEMENT[corner]))


def resolve(taps, m):
    resolved = []
    for tap in taps:
        if tap == "wrap_up":
            resolved.append(ELEMENTS - m)
        elif tap == "wrap_down":
            resolved.append(m - 1)
        else:
            resolved.append(tap)
    return resolved


def sweep_plans(m):
    """Every step k to k+1 and k+1 to k, and both wraps, as runs of at most 20 changes."""
    walk = list(range(1, ELEMENTS)) + [ELEMENTS - m] + list(range(ELEMENTS - m - 1, -1, -1)) + [m - 1]
    changes = [(0, walk)]
    # the steps down between the top and the wrap's target
    changes.append((ELEMENTS - 1, list(range(ELEMENTS - 2, ELEMENTS - m - 1, -1))))
    plans = []
    for start, taps in changes:
        for first in range(0, len(taps), 20):
            before = start if first == 0 else taps[first - 1]
            plans.append((before, taps[first:first + 20]))
    return plans


def code_bits(tap):
    sel = [1 if i < tap else 0 for i in range(ELEMENTS)]
    turn = [0 if i < tap else 1 for i in range(ELEMENTS)]
    return sel, turn


def make_bits(old, new):
    sel, _ = code_bits(max(old, new))
    _, turn = code_bits(min(old, new))
    return sel, turn


def header(title, frequency):
    return f"""{title}
.include {os.environ['SIGNOFF_HEADER']}
.include {os.environ['SIGNOFF_NETLIST']}

.param cwire=0.15f

{supply_and_clock(frequency, rounded=corner_name() == "ff")}"""


def control(name, stop, step, probes):
    return f"""
* A shunt of 10 Gohm on every node: without it the operating point of the 40 static
* stages and the dynamic flop nodes fails to converge.
.options klu rshunt=1e10
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.5p {np.ceil(round(stop / step, 6)) * step:.4e} 0 {step:.1e}
wrdata {name}.txt {probes}
echo run_done
quit
.endc
.end
"""


def pwl(points):
    return "pwl(" + " ".join(f"{t:.5e} {{{'vdd' if v else 0}}}" for t, v in points) + ")"


def req_times(frequency, first_cycle, count):
    """req edges at the source edges where dco_dl falls, so the strobe flop takes each on the
    rising edge half a period later."""
    period = 1 / frequency
    rises, falls = [], []
    for n in range(count):
        cycle = first_cycle + n * (HOLD_MAKE + HOLD_BREAK)
        rises.append(50e-12 + cycle * period)
        falls.append(50e-12 + (cycle + HOLD_MAKE) * period)
    return rises, falls


def strobe_deck(name, frequency, rises, falls, stop):
    """The strobe flop alone, with element 0 and the replica element on dco_dl as in the line."""
    points = [(0, 0)]
    for up, down in zip(rises, falls):
        points += [(up, 0), (up + 10e-12, 1), (down, 1), (down + 10e-12, 0)]
    return header(f"strobe timing {name}", frequency) + f"""
vreq req 0 {pwl(points)}
xstrobe req dco_dl strobe vdd 0 dl_strobe
xe0 dco_dl 0 vdd vdd f1 r0 vdd 0 dl_element
xre dco_dl 0 vdd vdd rf rr vdd 0 dl_element
xo0 r0 o0 vdd 0 dl_output
xo1 rr o1 vdd 0 dl_output
xl0 o0 vdd 0 dl_load
xl1 o1 vdd 0 dl_load
cstrobe strobe 0 {D_PIN[corner_name()]:.3e}
* element 1's forward and turn NAND inputs, 6 gate fins at 0.058 fF; the replica's forward output drives nothing
cf1 f1 0 {{0.348f+cwire*cap_scale}}
""" + control(f"{name}_strobe", stop, STROBE_STEP, "v(dco_dl) v(strobe)")


def read(name):
    wave = read_wrdata(f"{name}.txt")
    return {key[2:-1] if key.startswith("v(") else key: value for key, value in wave.items()}


def strobe_edges(wave, vdd, count, start):
    """Strobe edges after the first req; the flop powers up in either state."""
    t = wave["time"]
    rises = crossings(t, wave["strobe"], 0.5 * vdd, "rise")
    falls = crossings(t, wave["strobe"], 0.5 * vdd, "fall")
    rises, falls = rises[rises > start], falls[falls > start]
    if len(rises) != count or len(falls) != count:
        raise MeasurementError(f"strobe has {len(rises)} rising and {len(falls)} falling edges, expected {count}")
    return rises, falls


def code_sources(start, taps, makes, breaks, corner):
    """Code bits as ramps: each moves at its strobe edge plus the logic's clock-to-q, with the
    logic's output transition."""
    ramp = TRANSITION[corner] / 0.8
    sel, turn = code_bits(start)
    level = {f"sel{i}": sel[i] for i in range(ELEMENTS)}
    level.update({f"turn{i}": turn[i] for i in range(ELEMENTS)})
    points = {name: [(0.0, value)] for name, value in level.items()}

    def apply(at, bits):
        sel, turn = bits
        for i in range(ELEMENTS):
            for name, value in ((f"sel{i}", sel[i]), (f"turn{i}", turn[i])):
                if level[name] != value:
                    middle = at + CLOCK_TO_Q[corner] + EXTRA_DELAY
                    points[name] += [(middle - ramp / 2, level[name]), (middle + ramp / 2, value)]
                    level[name] = value

    old = start
    for new, make, brk in zip(taps, makes, breaks):
        apply(make, make_bits(old, new))
        apply(brk, code_bits(new))
        old = new
    lines = []
    for name, pts in points.items():
        if len(pts) == 1:
            lines.append(f"v{name} {name} 0 {{{'vdd' if pts[0][1] else 0}}}")
        else:
            lines.append(f"v{name} {name} 0 {pwl(pts)}")
    return "\n".join(lines)


def line_deck(name, frequency, corner, start, taps, rises, falls, makes, breaks, stop, step):
    points = [(0, 0)]
    for up, down in zip(rises, falls):
        points += [(up, 0), (up + 10e-12, 1), (down, 1), (down + 10e-12, 0)]
    return header(f"delay line steps {name}", frequency) + f"""
.include {ROOT}/spice/delay_line.sp

* code from the logic, and its request
{code_sources(start, taps, makes, breaks, corner)}
vreq req 0 {pwl(points)}

xdl {line_ports()} delay_line

* loads: post-divider clock input, phase detector, the logic's strobe flop
xpost dl_out vdd 0 dl_load
xpd 0 0 dl_ref dl_out vdd vdd early late vdd 0 pd
cstrobe strobe 0 {D_PIN[corner_name()]:.3e}
""" + control(name, stop, step, "v(dco_dl) v(dl_out) v(strobe)")


def schedule(frequency, corner, start, taps):
    """req edges and the stop times of the strobe run and the line run (s)."""
    period = 1 / frequency
    settle = CODE0_DELAY + start * ELEMENT[corner] * 1.3 + 3 * period
    first_cycle = int(np.ceil(settle / period))
    rises, falls = req_times(frequency, first_cycle, len(taps))
    stop = falls[-1] + HOLD_BREAK * period + CODE0_DELAY + max(taps) * ELEMENT[corner] * 1.3 + 3 * period
    return rises, falls, falls[-1] + 2 * period, stop


def plan_cost(plans, corner, step, ledger):
    """Devices and points of every run, before the first one starts."""
    libraries = [Path(os.environ["SIGNOFF_NETLIST"]).read_text(), (ROOT / "spice/delay_line.sp").read_text()]
    for frequency, plan in plans:
        m = wrap_size(corner, frequency)
        for start, taps in plan:
            taps = resolve(taps, m)
            rises, falls, strobe_stop, stop = schedule(frequency, corner, start, taps)
            strobe = strobe_deck("plan", frequency, rises, falls, strobe_stop)
            line = line_deck("plan", frequency, corner, start, taps, rises, falls, rises, falls, stop, step)
            ledger.plan(run_cost.deck_devices(strobe, libraries), strobe_stop / STROBE_STEP)
            ledger.plan(run_cost.deck_devices(line, libraries), stop / step)
    ledger.announce("delay_steps")


def run_plan(name, frequency, corner, vdd, start, taps, step, ledger):
    """One transient: start at a tap, then one code change every four periods."""
    period = 1 / frequency
    rises, falls, strobe_stop, stop = schedule(frequency, corner, start, taps)

    # strobe edges from the flop alone, then checked in the line run
    ledger.record(ngspice.run(".", f"{name}_strobe", strobe_deck(name, frequency, rises, falls, strobe_stop)),
                  f"{name}_strobe")
    makes, breaks = strobe_edges(read(f"{name}_strobe"), vdd, len(taps), rises[0])
    ledger.record(ngspice.run(".", name, line_deck(name, frequency, corner, start, taps, rises, falls, makes, breaks,
                                                   stop, step)), name)
    wave = read(name)
    made, broke = strobe_edges(wave, vdd, len(taps), rises[0])
    drift = max(np.abs(made - makes).max(), np.abs(broke - breaks).max())
    if drift > 1.5e-12:
        raise MeasurementError(f"{name}: strobe in the line run is {drift * 1e12:.2f} ps off the strobe-only run")

    t = wave["time"]
    window = (rises[0] - period, stop - period)
    faults = pulse_faults(t, wave["dl_out"], vdd, period, *window)
    figures = summary(faults, t, wave["dl_out"], vdd, *window)

    # A change at element k reaches dl_out about half the tap's delay after it lands.
    old = start
    starts, labels, landing = [], [], []
    dco = crossings(t, wave["dco_dl"], 0.5 * vdd, "rise")
    for new, make, brk in zip(taps, makes, breaks):
        kind = "step" if abs(new - old) == 1 else "wrap"
        for phase, at in (("make", make), ("break", brk)):
            land = at + CLOCK_TO_Q[corner] + EXTRA_DELAY
            starts.append(land + 0.5 * (CODE0_DELAY + min(old, new) * ELEMENT[corner]))
            labels.append(f"{kind} {old}->{new} {phase}")
            landing.append((land - dco[dco < land][-1]) * 1e12)
        old = new
    order = np.argsort(starts)
    starts = list(np.array(starts)[order])
    labels = [labels[i] for i in order]
    paired = attribute(faults, starts, labels)
    return figures, paired, float(np.mean(landing))


def corner_name():
    corner = os.environ.get("SIGNOFF_PROCESS", "")
    if corner not in CLOCK_TO_Q:
        sys.exit(f"delay steps bench: unknown process corner '{corner}'")
    return corner


def run_all(plans, vdd, corner, step, ledger):
    plan_cost(plans, corner, step, ledger)
    results = []
    for frequency, plan in plans:
        m = wrap_size(corner, frequency)
        for index, (start, taps) in enumerate(plan):
            taps = resolve(taps, m)
            name = f"{frequency / 1e9:.1f}".replace(".", "g") + f"_{index}"
            figures, paired, landing = run_plan(name, frequency, corner, vdd, start, taps, step, ledger)
            results.append({"frequency": frequency, "m": m, "start": start, "taps": taps, "name": name,
                            "landing_ps": landing, **figures,
                            "faults": [{"time_ps": f.time * 1e12, "kind": f.kind, "level": f.level,
                                        "value_ps": f.value * 1e12, "count": f.count, "change": label}
                                       for f, label in paired]})
            Path("steps_partial.json").write_text(json.dumps(results, indent=1))
    return results


def source_state():
    """Commit of the bench and circuit sources, with any files changed since."""
    commit = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"], capture_output=True,
                            text=True).stdout.strip()
    changed = subprocess.run(["git", "-C", str(ROOT), "status", "--porcelain", "benches", "corvale", "spice",
                              "cells", "rtl"], capture_output=True, text=True).stdout.split("\n")
    return {"commit": commit or "unknown", "changed": [line[3:] for line in changed if line.strip()]}


def report(results):
    for frequency in FREQUENCIES:
        rows = [r for r in results if r["frequency"] == frequency]
        if not rows:
            continue
        tag = f"{frequency / 1e9:.1f}".replace(".", "g")
        print(f"lost_{tag} = {sum(r['lost'] for r in rows)}")
        print(f"added_{tag} = {sum(r['added'] for r in rows)}")
        print(f"short_{tag} = {sum(r['short'] for r in rows)}")
        print(f"narrowest_{tag}_ps = {min(r['narrowest'] for r in rows) * 1e12:.2f}")
        print(f"period_min_{tag}_ps = {min(r['period_min'] for r in rows) * 1e12:.2f}")
        print(f"period_max_{tag}_ps = {max(r['period_max'] for r in rows) * 1e12:.2f}")
        print(f"wrap_m_{tag} = {rows[0]['m']}")
    print(f"lost_edges = {sum(r['lost'] for r in results)}")
    print(f"extra_edges = {sum(r['added'] for r in results)}")
    print(f"short_pulses = {sum(r['short'] for r in results)}")
    print(f"narrowest_pulse_ps = {min(r['narrowest'] for r in results) * 1e12:.2f}")


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = corner_name()
    os.chdir(os.environ.get("SIGNOFF_DIR", "."))
    mode = sys.argv[1] if len(sys.argv) > 1 else ""
    step = CEILING
    ledger = run_cost.Ledger()
    source = source_state()
    if mode == "ci":
        plans = [(frequency, CI_PLANS[frequency]) for frequency in FREQUENCIES]
        results = run_all(plans, vdd, corner, step, ledger)
    elif mode == "sweep":
        # The sweep may take a shorter step where 2 ps stops on the device model's NaN; each run's
        # step is written with its results
        if os.environ.get("DELAY_SWEEP_STEP_PS"):
            step = float(os.environ["DELAY_SWEEP_STEP_PS"]) * 1e-12
            if not 0.1e-12 <= step <= CEILING:
                sys.exit(f"delay steps bench: DELAY_SWEEP_STEP_PS must lie from 0.1 to {CEILING * 1e12:g} ps")
        frequencies = [float(value) * 1e9 for value in os.environ.get("DELAY_SWEEP_GHZ", "6.4 4.0").split()]
        parts = os.environ.get("DELAY_SWEEP_PARTS")
        chosen = os.environ.get("DELAY_SWEEP_PLAN")
        plans = []
        for frequency in frequencies:
            plan = sweep_plans(wrap_size(corner, frequency))
            if chosen:
                start, taps = chosen.split(":")
                plan = [(int(start), [tap if tap.startswith("wrap") else int(tap) for tap in taps.split(",")])]
            elif parts:
                plan = [plan[int(index)] for index in parts.split()]
            plans.append((frequency, plan))
        results = run_all(plans, vdd, corner, step, ledger)
    else:
        sys.exit("usage: delay_steps.py ci|sweep")
    Path("steps_results.json").write_text(json.dumps({"corner": corner, "step": step, **source,
                                                      "extra_delay_ps": EXTRA_DELAY * 1e12,
                                                      "hold_make": HOLD_MAKE,
                                                      "results": results}, indent=1))
    for r in results:
        for fault in r["faults"]:
            print(f"# {r['name']}: {fault['kind']} at {fault['level']:.2f} vdd, {fault['value_ps']:.1f} ps, "
                  f"t = {fault['time_ps']:.1f} ps, after {fault['change']}")
    report(results)
    for name, value in ledger.figures().items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, MeasurementError) as error:
        sys.exit(f"delay steps bench failed: {error}")
