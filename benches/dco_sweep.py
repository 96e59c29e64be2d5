"""Frequency of the dco at a list of codes, one ngspice run per code."""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from corvale import ngspice  # noqa: E402

PORTS = ("en coarse3 coarse2 coarse1 coarse0 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 "
         "dco_fb dco_dl vdd vss")

# Gate loads standing in for the next stages, 4-fin gates: the divide-by-two clock input for
# dco_fb, and for dco_dl the first delay element, its replica and the retiming flop clock.
LOADS = """\
.subckt dco_load_gate a vdd vss
N1 y a vdd vdd pmos_lvt l=20n nfin=4
N2 y a vss vss nmos_lvt l=20n nfin=4
C1 y vss {cwire*cap_scale}
.ends
.subckt dco_load_nand a vdd vss
N1 y a vdd vdd pmos_lvt l=20n nfin=4
N2 y vdd vdd vdd pmos_lvt l=20n nfin=4
N3 y a mid vss nmos_lvt l=20n nfin=4
N4 mid vdd vss vss nmos_lvt l=20n nfin=4
C1 y vss {cwire*cap_scale}
C2 mid vss {cwire*cap_scale}
.ends
"""


def whole_steps(stop_ns, step_ps):
    """Stop time in ns, rounded up to a whole number of steps.

    ngspice can end a transient whose stop time is not a whole number of step ceilings with a
    time-step failure at the stop time itself (seen at ss and 125 C with a 2 ps ceiling).
    """
    steps = math.ceil(round(stop_ns * 1000 / step_ps, 6))
    return f"{steps * step_ps / 1000:.3f}"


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
xfb1 dco_fb vload 0 dco_load_gate
xfb2 dco_fb vload 0 dco_load_gate
xdl1 dco_dl vload 0 dco_load_nand
xdl2 dco_dl vload 0 dco_load_nand
xdl3 dco_dl vload 0 dco_load_gate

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
          power=False):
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
    """
    os.makedirs(folder, exist_ok=True)
    header, netlist = os.path.abspath(header), os.path.abspath(netlist)
    results = []
    for coarse, fine in points:
        length = stop_ns
        if length is None:
            probe = _run(folder, f"probe_c{coarse}_f{fine}",
                         _deck(coarse, fine, header, netlist, whole_steps(5, step_ps), 2, step_ps, en_from_dc, first=2))
            length = 0.5 + 1.2 * (periods + 5) / probe["freq"] * 1e9
        result = _run(folder, f"dco_c{coarse}_f{fine}",
                      _deck(coarse, fine, header, netlist, whole_steps(length, step_ps), periods, step_ps, en_from_dc))
        results.append((result["freq"], result["power"]) if power else result["freq"])
    return results


def _run(folder, name, deck):
    log = ngspice.run(folder, name, deck)
    return ngspice.results(log, name, ("freq", "power"))
