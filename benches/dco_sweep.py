"""Frequency of the dco at a list of codes, one ngspice run per code."""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from corvale import cost, ngspice  # noqa: E402
from corvale.waveform import crossings, read_wrdata  # noqa: E402

PORTS = ("en coarse3 coarse2 coarse1 coarse0 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 "
         "dco_fb dco_dl vdd vss")

# Gate loads standing in for the next stages, 4-fin gates: the divide-by-two clock input for
# dco_fb, and for dco_dl the first delay element, its replica and the retiming flop clock.
# Each output drives 1 fF for its own fan-out. On its wire alone it made sub-picosecond edges,
# where the device model returned a NaN at ff and -40 C with a 2 or 3 ps step.
LOADS = """\
.subckt dco_load_gate a vdd vss
N1 y a vdd vdd pmos_lvt l=20n nfin=4
N2 y a vss vss nmos_lvt l=20n nfin=4
C1 y vss {cwire*cap_scale}
C3 y vss {1f*cap_scale}
.ends
.subckt dco_load_nand a vdd vss
N1 y a vdd vdd pmos_lvt l=20n nfin=4
N2 y vdd vdd vdd pmos_lvt l=20n nfin=4
N3 y a mid vss nmos_lvt l=20n nfin=4
N4 mid vdd vss vss nmos_lvt l=20n nfin=4
C1 y vss {cwire*cap_scale}
C2 mid vss {cwire*cap_scale}
C3 y vss {1f*cap_scale}
.ends
"""
LOAD_INSTANCES = """\
xfb1 dco_fb vload 0 dco_load_gate
xfb2 dco_fb vload 0 dco_load_gate
xdl1 dco_dl vload 0 dco_load_nand
xdl2 dco_dl vload 0 dco_load_nand
xdl3 dco_dl vload 0 dco_load_gate
"""
# Two inverters from the bench's code source give a toggled bit the edge of a logic gate
DRIVER = """\
.subckt dco_bit_driver a y vdd vss
N1 b a vdd vdd pmos_lvt l=20n nfin=4
N2 b a vss vss nmos_lvt l=20n nfin=4
N3 y b vdd vdd pmos_lvt l=20n nfin=4
N4 y b vss vss nmos_lvt l=20n nfin=4
C1 b vss {cwire*cap_scale}
C2 y vss {cwire*cap_scale}
.ends
"""


def whole_steps(stop_ns, step_ps):
    """Stop time in ns, rounded up to a whole number of steps of a tenth of a ps or more.

    ngspice can end a transient whose stop time is not a whole number of step ceilings with a
    time-step failure at the stop time itself (seen at ss and 125 C with a 2 ps ceiling).
    """
    steps = math.ceil(round(stop_ns * 1000 / step_ps, 6))
    stop_ps = round(steps * step_ps, 1)
    return f"{stop_ps / 1000:.4f}" if round(stop_ps % 1, 1) else f"{stop_ps / 1000:.3f}"


def _bits(value, width):
    return [(value >> index) & 1 for index in reversed(range(width))]


def _deck(coarse, fine, header, netlist, stop_ns, periods, step_ps, en_from_dc, first=4):
    code = _bits(coarse, 4) + _bits(fine, 9)
    names = [f"coarse{i}" for i in (3, 2, 1, 0)] + [f"fine{i}" for i in range(8, -1, -1)]
    sources = "\n".join(f"v{name} {name} 0 {{{'vdd' if bit else 0}}}" for name, bit in zip(names, code))
    if en_from_dc:
        enable = "ven en 0 {vdd}"
    else:
        enable = "ven en 0 pwl(0 0 10p 0 30p {vdd})"
    last = first + periods
    return f"""dco at coarse {coarse} fine {fine}
.param cwire=0.15f cap_scale=1 res_scale=1
.include {header}
.include {netlist}

* supply
vsup vsup 0 {{vdd}}
rsup vsup vdd 0.5
cdec vdd 0 50p
vload vload 0 {{vdd}}
vmid mid 0 {{vdd/2}}

* sources
{enable}
{sources}

* dut
xdut {' '.join(PORTS.split()[:-2])} vdd 0 dco

* load
{LOADS}
{LOAD_INSTANCES}
* measures
.options klu
.control
tran {step_ps:g}p {stop_ns}n
meas tran t_first when v(dco_fb)=v(mid) rise={first}
meas tran t_last when v(dco_fb)=v(mid) rise={last}
let supply_power = v(vdd) * (-i(vsup))
meas tran power avg supply_power from=t_first to=t_last
let freq = {periods} / (t_last - t_first)
echo "result freq = $&freq"
echo "result power = $&power"
echo run_done
.endc
.end
"""


def sweep(points, folder, header, netlist, stop_ns=None, periods=20, step_ps=1, en_from_dc=False,
          power=False, tally=None):
    """Frequency of dco_fb in Hz at each (coarse, fine) code of points.

    One deck per point is written to folder and run there with ngspice -b. Each deck includes
    the header (models, temperature, corner parameters) and the netlist holding the dco
    subcircuit, drives every code bit from a DC source at 0 or {vdd}, loads both outputs with
    gate equivalents of the next stages and raises en 10 ps after t = 0 (en_from_dc=True ties it
    high from the operating point). The frequency is taken over periods rising edges of dco_fb
    from the fourth on, with a step of at most step_ps.

    stop_ns is the transient length. Left as None, a 5 ns run first finds the rough period and
    the length follows from it. Any ngspice error, time-step failure or missing measure raises
    ngspice.SimulationError, a RuntimeError. With power=True the list holds (frequency, supply power in W) pairs.
    Each run's time points are appended to the list tally when one is given.
    """
    os.makedirs(folder, exist_ok=True)
    header, netlist = os.path.abspath(header), os.path.abspath(netlist)
    results = []
    for coarse, fine in points:
        length = stop_ns
        if length is None:
            probe = _run(folder, f"probe_c{coarse}_f{fine}",
                         _deck(coarse, fine, header, netlist, whole_steps(5, step_ps), 2, step_ps, en_from_dc, first=2),
                         tally)
            length = 0.5 + 1.2 * (periods + 5) / probe["freq"] * 1e9
        try:
            result = _run(folder, f"dco_c{coarse}_f{fine}",
                          _deck(coarse, fine, header, netlist, whole_steps(length, step_ps), periods, step_ps,
                                en_from_dc), tally)
        except ngspice.SimulationError as error:
            # A length from a probe's early edges, which can run faster than the settled ring, may
            # end before the last edge; then the run goes once more, half as long again
            if "t_last" not in str(error) or "out of interval" not in str(error):
                raise
            print(f"# dco_c{coarse}_f{fine}: the last edge fell after the run's end; run again 1.5 times as long",
                  file=sys.stderr)
            result = _run(folder, f"dco_c{coarse}_f{fine}",
                          _deck(coarse, fine, header, netlist, whole_steps(1.5 * length, step_ps), periods, step_ps,
                                en_from_dc), tally)
        results.append((result["freq"], result["power"]) if power else result["freq"])
    return results


def _run(folder, name, deck, tally=None):
    log = ngspice.run(folder, name, deck)
    if tally is not None:
        tally.append(cost.time_points(log, name))
    return ngspice.results(log, name, ("freq", "power"))


def device_count(netlist):
    """Transistors of one sweep deck: the dco in netlist, its loads and the toggle's bit driver."""
    bench = f".subckt dco_bench\n{LOAD_INSTANCES}xdut dco\nxdrv dco_bit_driver\n.ends\n"
    return cost.device_count([Path(netlist).read_text(), LOADS, DRIVER, bench], "dco_bench")


def toggle(coarse, fine, folder, header, netlist, toggles_ns, stop_ns, step_ps, tally=None, bit="fine0"):
    """Edges of dco_fb and of the toggled bit's pin, both in s.

    The code is (coarse, fine) with bit (fine0 unless named) driven from a 20 ps source through
    two 4-fin inverters, so it starts at its value in the code and inverts at each time of
    toggles_ns. en is high from the operating point. Returns the rising edges of dco_fb and every
    crossing of the bit's pin halfway between the rails, both from the waveform.
    """
    os.makedirs(folder, exist_ok=True)
    header, netlist = os.path.abspath(header), os.path.abspath(netlist)
    code = _bits(coarse, 4) + _bits(fine, 9)
    names = [f"coarse{i}" for i in (3, 2, 1, 0)] + [f"fine{i}" for i in range(8, -1, -1)]
    level = {name: bit for name, bit in zip(names, code)}
    if bit not in level:
        raise ValueError(f"no code bit {bit}")
    sources = "\n".join(f"v{name} {name} 0 {{{'vdd' if value else 0}}}" for name, value in level.items()
                        if name != bit)
    # the driver inverts twice, so its source starts at the bit
    low, high = ("{vdd}", "0") if level[bit] else ("0", "{vdd}")
    corners, level_now = [f"0 {low}"], low
    for at in toggles_ns:
        after = high if level_now == low else low
        corners += [f"{at - 0.01:.3f}n {level_now}", f"{at + 0.01:.3f}n {after}"]
        level_now = after
    corners.append(f"{stop_ns:.3f}n {level_now}")
    name = f"toggle_c{coarse}_f{fine}_{bit}"
    deck = f"""dco at coarse {coarse} fine {fine}, {bit} toggled
.param cwire=0.15f cap_scale=1 res_scale=1
.include {header}
.include {netlist}

* supply
vsup vsup 0 {{vdd}}
rsup vsup vdd 0.5
cdec vdd 0 50p
vload vload 0 {{vdd}}

* sources
ven en 0 {{vdd}}
{sources}
vbit bit_src 0 pwl({' '.join(corners)})
{DRIVER}
xdrv bit_src {bit} vdd 0 dco_bit_driver

* dut
xdut {' '.join(PORTS.split()[:-2])} vdd 0 dco

* load
{LOADS}
{LOAD_INSTANCES}
* waveform
.options klu
.control
tran {step_ps:g}p {whole_steps(stop_ns, step_ps)}n
set wr_singlescale
set wr_vecnames
wrdata {name}.txt v(dco_fb) v({bit})
echo run_done
.endc
.end
"""
    log = ngspice.run(folder, name, deck)
    if tally is not None:
        tally.append(cost.time_points(log, name))
    wave = read_wrdata(Path(folder) / f"{name}.txt")
    for vector in ("v(dco_fb)", f"v({bit})"):
        if vector not in wave:
            raise ngspice.SimulationError(f"{name}: the waveform has no {vector}")
    middle = (wave["v(dco_fb)"].max() + wave["v(dco_fb)"].min()) / 2
    edges = crossings(wave["time"], wave["v(dco_fb)"], middle, "rise")
    pin = crossings(wave["time"], wave[f"v({bit})"], middle, "both")
    return edges, pin
