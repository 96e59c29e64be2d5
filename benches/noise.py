#!/usr/bin/env python3
"""Random-jitter bench: clk_out's rms jitter from 1 to 100 MHz at 6.4 GHz."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

from corvale import cost, ngspice  # noqa: E402
from corvale import noise  # noqa: E402
from corvale.errors import MeasurementError  # noqa: E402
from corvale.waveform import crossings, read_wrdata  # noqa: E402
import dco_sweep  # noqa: E402

TARGET = 6.4e9
# the code search stops within this share of 6.4 GHz
TOLERANCE = 0.01
REF_PERIOD = 2.5e-9
DECISION = 2 * REF_PERIOD
LOW, HIGH = 1e6, 100e6

# search probes, 50 steps a cycle; the first is longer, since its code may run at half of 6.4 GHz
FIRST_PROBE_CYCLES = 16
PROBE_CYCLES = 10
PROBE_STEPS = 50
PROBES = 4

# At ff and -40 C a probe at 3.1 ps stopped on the device model's NaN, which a shorter step avoids
STEP_CEILING = 2.5e-12
RETRY_STEP = 1.5e-12

# near 6.4 GHz at tt; the ss and ff codes lie about 850 and 1150 below and above
FIRST_INDEX = 900

# sensitivity run, 200 steps a cycle
CYCLE_STEPS = 200
SETTLE_CYCLES = 5
RING_NODES = ("xdut.ring1", "xdut.ring2", "xdut.ring3")
RING_KICKS = 36
# About 1 % of a ring node's charge swing at 6.4 GHz, which moved the ring by at most 0.44 ps at
# tt with under 1e-4 ps of scatter between unkicked edges; 8 fC gave the same sensitivities
RING_CHARGE = 4e-15
# The element's forward NAND in the DCO's load stands for every stage between the ring and clk_out
STAGE_NODE = "dl_f1"
STAGE_OFFSETS_PS = (-14, -9, -6, -4, -2.5, -1, 0.5, 3)
STAGE_CHARGE = 0.05e-15
KICK_HALF_WIDTH = 0.5e-12

# Nodes held at the transient's values for .noise, and the outputs read there
PINNED = ("xdut.ring1", "xdut.ring2", "xdut.ring3", "xdut.dl_mid", "dco_dl", "dl_f1")
BIAS_POINTS = 24
NOISE_SWEEP = "dec 1 1e6 1e10"

# Stages of clk_out's path, counted from the netlists. The line's worst tap passes 40 forward
# NANDs, one turn NAND and 40 return NANDs, then dl_output's two stages; the post-divider passes
# dl_out_b, the retiming stage, q_b and the gate's NOR, and out_buffer its inverters.
LINE_STAGES = 40 + 1 + 40 + 2
ISOLATION_STAGES = 2
POST_DIVIDER_STAGES = 4


def code_index(coarse, fine):
    return 256 * coarse + fine


def code_of(index):
    """(coarse, fine) of a code index, with the fine code kept near mid-range as the band search leaves it."""
    index = min(max(int(round(index)), 0), code_index(15, 511))
    coarse = min(max((index - 128) // 256, 0), 15)
    return coarse, index - 256 * coarse


def _sources(coarse, fine):
    code = dco_sweep._bits(coarse, 4) + dco_sweep._bits(fine, 9)
    names = [f"coarse{i}" for i in (3, 2, 1, 0)] + [f"fine{i}" for i in range(8, -1, -1)]
    return "\n".join(f"v{name} {name} 0 {{{'vdd' if bit else 0}}}" for name, bit in zip(names, code))


def _pwl(pulses, stop):
    """PWL text of triangular current pulses, each (time, charge)."""
    points = [(0.0, 0.0)]
    for at, charge in sorted(pulses):
        peak = charge / KICK_HALF_WIDTH
        points += [(at - KICK_HALF_WIDTH, 0.0), (at, peak), (at + KICK_HALF_WIDTH, 0.0)]
    points.append((stop, 0.0))
    return " ".join(f"{time * 1e12:.4f}p {current:.6g}" for time, current in points)


def ring_deck(code, header, netlist, stop, step, kicks=None, vectors=RING_NODES):
    """Transient of the DCO with its loads at code, started by a pulse into ring1.

    kicks maps a node to its (time, charge) pulses. The waveforms of vectors and of the supply
    are written to wave.txt.
    """
    kicks = kicks or {}
    lines = [f"ikick{number} 0 {node} pwl({_pwl(pulses, stop)})"
             for number, (node, pulses) in enumerate(kicks.items())]
    probes = " ".join(f"v({node})" for node in vectors)
    return f"""dco at coarse {code[0]} fine {code[1]}, charge kicks
.param cwire=0.15f cap_scale=1 res_scale=1
.include {header}
.include {netlist}

* supply
vsup vsup 0 {{vdd}}
rsup vsup vdd 0.5
cdec vdd 0 50p

* sources
ven en 0 {{vdd}}
{_sources(*code)}

* dut
xdut {' '.join(dco_sweep.PORTS.split()[:-2])} vdd 0 dco

* load
{dco_sweep.load_cells(netlist)}{dco_sweep.LOADS}
* start and kicks
istart 0 xdut.ring1 pwl(0 0 2p 2m 10p 2m 12p 0)
{chr(10).join(lines)}

.options klu
.control
tran {step * 1e12:.4f}p {stop * 1e12:.3f}p
set wr_singlescale
set wr_vecnames
wrdata wave.txt {probes} v(vdd)
echo run_done
.endc
.end
"""


def flat_devices(texts, instances):
    """Flattened ngspice names (n.x1.x2.name) of the transistors under the top-level instances,
    given as (instance, subcircuit) pairs, from the SPICE texts that define them."""
    cells, current = {}, None
    for text in texts:
        for line in text.replace("\n+", " ").splitlines():
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            head = words[0].lower()
            if head == ".subckt":
                current = words[1].lower()
                cells[current] = []
            elif head == ".ends":
                current = None
            elif current and head[0] == "x":
                names = [word for word in words[1:] if "=" not in word]
                cells[current].append((head, names[-1].lower()))
            elif current and head[0] == "n" and any(word.lower() in cost.TRANSISTOR_MODELS for word in words[1:]):
                cells[current].append((head, None))

    def walk(path, cell):
        if cell not in cells:
            raise MeasurementError(f"subcircuit {cell} is used but not defined")
        found = []
        for name, child in cells[cell]:
            found += [f"n.{'.'.join(path)}.{name}"] if child is None else walk(path + (name,), child)
        return found

    return [device for instance, cell in instances for device in walk((instance,), cell)]


LOAD_INSTANCES = (("xdut", "dco"), ("xfbbuf", "fbd_clkbuf"), ("xdle0", "dl_element"), ("xdlre", "dl_element"),
                  ("xdlst", "dl_strobe"))


# Element 0 alone of the DCO's loads: the others touch the held nodes by their gates only, or sit
# behind dco_fb's buffer, so their noise reaches no held node, and without them the operating
# points took a third of the time at ss
NOISE_LOADS = "".join(line.replace("load_vdd", "vdd") + "\n" for line in dco_sweep.DL_LOADS.splitlines()
                      if line.split()[0] in ("xdle0", "cdlf1", "cdlr0"))
NOISE_INSTANCES = ("xdut", "xdle0")


def noise_deck(code, header, netlist, points, devices, stepping=False):
    """.noise at each bias point with the PINNED nodes held by sources at the point's voltages.

    points is a list of (name, {node: volts}, supply, outputs). Each pin's current is turned into
    a voltage by a 1 V/A sensor, so every device's contribution at that output is its noise
    current into the held node. Each analysis writes the devices' total and flicker densities.
    """
    pins = []
    for number, node in enumerate(PINNED):
        pins.append(f"vpin{number} pin{number} 0 dc 0\nvsense{number} {node} pin{number} 0\n"
                    f"hsense{number} sense{number} 0 vsense{number} 1")
    vectors = " ".join(f"onoise_{device} onoise_{device}_1overf" for device in devices)
    control = []
    for name, voltages, supply, outputs in points:
        control.append(f"echo point {name}")
        control.append(f"alter vsup dc = {supply:.6f}")
        control += [f"alter vpin{number} dc = {voltages[node]:.6f}" for number, node in enumerate(PINNED)]
        for output in outputs:
            number = PINNED.index(output)
            control += [f"noise v(sense{number}) vnoise {NOISE_SWEEP} 1", "setplot previous",
                        f"wrdata {name}_{number}.txt {vectors}"]
    return f"""dco at coarse {code[0]} fine {code[1]}, noise at held bias points
.param cwire=0.15f cap_scale=1 res_scale=1
.include {header}
.include {netlist}

* supply, held at each point's level
vsup vdd 0 {{vdd}}

* sources
ven en 0 {{vdd}}
{_sources(*code)}
vnoise noise_in 0 dc 0 ac 1
rnoise noise_in 0 1k

* dut
xdut {' '.join(dco_sweep.PORTS.split()[:-2])} vdd 0 dco

* load
{dco_sweep.load_cells(netlist)}{NOISE_LOADS}
* held nodes
{chr(10).join(pins)}

{'' if stepping else OPTIONS}
.control
set wr_singlescale
set wr_vecnames
{chr(10).join(control)}
echo run_done
.endc
.end
"""


# Newton from zero fails at these points, and gmin stepping then fails too before source stepping
# converges, at about 0.4 s a point; going straight to source stepping takes 0.03 s. A point where
# source stepping fails alone goes again with gmin stepping.
OPTIONS = ".options gminsteps=0"
POINT = re.compile(r"^point (\S+)\s*$", re.M)


def failed_points(log):
    """Names of the points whose operating point failed, from the echo that opens each point."""
    marks = list(POINT.finditer(log))
    if not marks:
        raise MeasurementError("the noise log names no point")
    failed = []
    for mark, following in zip(marks, marks[1:] + [None]):
        segment = log[mark.end():following.start() if following else len(log)]
        if "operating point failed" in segment.lower():
            failed.append(mark.group(1))
    return failed


def run_noise(folder, code, header, netlist, points, devices):
    """Every point's .noise, the points whose operating point failed once more with gmin stepping."""
    try:
        ngspice.run(folder, "noise", noise_deck(code, header, netlist, points, devices))
    except ngspice.SimulationError:
        path = Path(folder) / "noise.log"
        text = path.read_text(errors="replace") if path.exists() else ""
        errors = [line for line in text.splitlines() if re.match(r"\s*error\b", line, re.I)]
        # a failed point also leaves its write without vectors; its files are written again below
        expected = ("op failed", "operating point could not", "no such vector")
        if ngspice.DONE not in text or any(not any(words in line for words in expected) for line in errors):
            raise
    failed = failed_points((Path(folder) / "noise.log").read_text(errors="replace"))
    if failed:
        print(f"# noise: operating point failed at {', '.join(failed)}; run again with gmin stepping", file=sys.stderr)
        again = [point for point in points if point[0] in failed]
        log = ngspice.run(folder, "noise_again", noise_deck(code, header, netlist, again, devices, stepping=True))
        if failed_points(log):
            raise MeasurementError(f"the operating point failed at {', '.join(failed_points(log))}")
    return len(failed)


def read_noise(path, devices):
    """Total and flicker power densities (A^2/Hz) of every device, shape (devices, freqs), and the frequencies."""
    wave = read_wrdata(path)
    freqs = wave["frequency"]
    total, flicker = [], []
    for device in devices:
        for key, store in ((f"onoise_{device}", total), (f"onoise_{device}_1overf", flicker)):
            if key not in wave:
                raise MeasurementError(f"{path}: no vector {key}")
            store.append(wave[key] ** 2)
    return freqs, np.array(total), np.array(flicker)


class Runner:
    def __init__(self, folder, header, netlist, devices):
        self.folder, self.header, self.netlist, self.devices = Path(folder), header, netlist, devices
        self.tally = cost.Tally()

    def transient(self, name, code, period, cycles, steps, kicks=None, vectors=RING_NODES):
        step = min(period / steps, STEP_CEILING)
        stop = cycles * period
        while True:
            self.tally.expect(name, self.devices, stop / step)
            try:
                log = ngspice.run(self.folder / name, name,
                                  ring_deck(code, self.header, self.netlist, stop, step, kicks, vectors))
                break
            except ngspice.SimulationError:
                log = self.folder / name / f"{name}.log"
                if step <= RETRY_STEP or not log.exists() or "timestep too small" not in log.read_text().lower():
                    raise
                print(f"# {name}: time step too small at {step * 1e12:.2f} ps; run again at {RETRY_STEP * 1e12:g} ps",
                      file=sys.stderr)
                step = RETRY_STEP
        self.tally.ran(log, name)
        return read_wrdata(self.folder / name / "wave.txt")


def ring_edges(wave, node="xdut.ring1", edge="rise"):
    middle = np.mean(wave["v(vdd)"]) / 2
    return crossings(wave["time"], wave[f"v({node})"], middle, edge)


def settled_period(edges, skip=2):
    if len(edges) < skip + 3:
        raise MeasurementError(f"{len(edges)} rising edges of ring1, need {skip + 3}")
    count = np.arange(len(edges) - skip)
    return np.polyfit(count, edges[skip:], 1)[0]


def find_code(runner):
    """Code nearest 6.4 GHz, by secant steps on the period, which is close to linear in the code index."""
    seen = []
    code, period = code_of(FIRST_INDEX), 1 / TARGET
    for number in range(PROBES):
        cycles = PROBE_CYCLES if number else FIRST_PROBE_CYCLES
        wave = runner.transient(f"probe{number}", code, period, cycles, PROBE_STEPS)
        measured = settled_period(ring_edges(wave))
        seen.append((code_index(*code), measured))
        if abs(1 / measured - TARGET) / TARGET < TOLERANCE / 2:
            break
        if len(seen) == 1:
            # The period is taken as proportional to the index plus 910, which puts the slowest code
            # 5.5 times the fastest's period, as the band table gives at every corner
            index = (seen[0][0] + 910) * (1 / TARGET) / measured - 910
        else:
            (index_a, period_a), (index_b, period_b) = seen[-2], seen[-1]
            if period_a == period_b:
                raise MeasurementError("two probes gave the same period")
            index = index_b + (1 / TARGET - period_b) * (index_b - index_a) / (period_b - period_a)
        code, period = code_of(index), 1 / TARGET
    best = min(seen, key=lambda item: abs(1 / item[1] - TARGET))
    return code_of(best[0]), best[1]


def main():
    header = os.path.abspath(os.environ["SIGNOFF_HEADER"])
    netlist = os.path.abspath(os.environ["SIGNOFF_NETLIST"])
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    texts = [Path(netlist).read_text(), dco_sweep.load_cells(netlist)]
    devices = dco_sweep.device_count(netlist, driver=False)
    names = flat_devices(texts, LOAD_INSTANCES)
    if len(names) != devices:
        raise MeasurementError(f"{len(names)} device names for {devices} transistors")
    runner = Runner(folder, header, netlist, devices)
    planned = ((FIRST_PROBE_CYCLES + (PROBES - 1) * PROBE_CYCLES) * max(PROBE_STEPS, 1 / TARGET / STEP_CEILING)
               + (2 * SETTLE_CYCLES + 2 * len(STAGE_OFFSETS_PS) + RING_KICKS + 3) * CYCLE_STEPS)
    cost.announce("noise", devices, planned, stream=sys.stdout)

    # code nearest 6.4 GHz
    code, probe_period = find_code(runner)

    # settled cycles at the sensitivity run's step, the same deck up to the first kick
    vectors = PINNED
    settle = runner.transient("settle", code, probe_period, SETTLE_CYCLES, CYCLE_STEPS, vectors=vectors)
    edges = ring_edges(settle)
    period = settled_period(edges)
    frequency = 1 / period
    if abs(frequency - TARGET) / TARGET > TOLERANCE:
        raise MeasurementError(f"the code nearest 6.4 GHz runs at {frequency / 1e9:.4f} GHz")
    anchor = edges[-1]
    middle = np.mean(settle["v(vdd)"]) / 2
    stage_rise = crossings(settle["time"], settle[f"v({STAGE_NODE})"], middle, "rise")[-1] - anchor
    stage_fall = crossings(settle["time"], settle[f"v({STAGE_NODE})"], middle, "fall")[-1] - anchor
    stage_input = crossings(settle["time"], settle["v(dco_dl)"], middle, "both")
    stage_delay = np.mean([np.min(np.abs(stage_input - (anchor + at))) for at in (stage_rise, stage_fall)])

    # kicks: the stage's edges first, then the ring's nodes in turn, one kick a cycle
    stage_kicks, stage_times = [], []
    cycle = SETTLE_CYCLES
    for polarity, offset_from_anchor in (("rise", stage_rise), ("fall", stage_fall)):
        for offset in STAGE_OFFSETS_PS:
            at = anchor + (cycle - SETTLE_CYCLES + 1) * period + (offset_from_anchor % period) + offset * 1e-12
            stage_kicks.append((at, STAGE_CHARGE))
            stage_times.append((polarity, offset * 1e-12, at))
            cycle += 1
    ring_kicks = {node: [] for node in RING_NODES}
    ring_times = []
    start = anchor + (cycle - SETTLE_CYCLES + 1) * period
    for number in range(RING_KICKS):
        at = start + number * period * (1 + 1 / RING_KICKS) + 0.5 * period / RING_KICKS
        node = RING_NODES[number % 3]
        ring_kicks[node].append((at, RING_CHARGE))
        ring_times.append((node, at))
    stop_cycles = (ring_times[-1][1] + 2 * period) / period
    kicks = dict(ring_kicks)
    kicks[STAGE_NODE] = stage_kicks
    kicked = runner.transient("kicks", code, period, stop_cycles, CYCLE_STEPS, kicks=kicks,
                              vectors=RING_NODES + (STAGE_NODE,))

    # ring sensitivity
    crossing_lists, references = [], []
    for node in RING_NODES:
        for edge in ("rise", "fall"):
            settled = ring_edges(settle, node, edge)
            found = ring_edges(kicked, node, edge)
            crossing_lists.append(found[found > anchor])
            references.append(settled[-1])
    ring_at = np.array([at for _, at in ring_times])
    shifts, before = noise.kick_shifts(crossing_lists, references, period, ring_at)
    ring_phase = np.mod((ring_at - before - anchor) / period, 1.0)
    ring_isf = shifts / RING_CHARGE

    # stage sensitivity, less the ring's own deviation near each edge
    stage_settled = {edge: crossings(settle["time"], settle[f"v({STAGE_NODE})"], middle, edge)[-1]
                     for edge in ("rise", "fall")}
    stage_isf = {"rise": [], "fall": []}
    for polarity, offset, at in stage_times:
        found = crossings(kicked["time"], kicked[f"v({STAGE_NODE})"], middle, polarity)
        expected = stage_settled[polarity] + np.round((at - offset - stage_settled[polarity]) / period) * period
        nearest = found[np.argmin(np.abs(found - expected))]
        ring = ring_edges(kicked, "xdut.ring1", "rise")
        ring_ref = edges[-1] + np.round((ring - edges[-1]) / period) * period
        close = np.abs(ring - expected) < period
        drift = np.mean(ring[close] - ring_ref[close]) if np.any(close) else 0.0
        stage_isf[polarity].append((nearest - expected - drift) / STAGE_CHARGE)

    # bias points: a uniform grid over the last settled cycle, and the stage's kick times
    def bias(at):
        voltages = {node: float(np.interp(at, settle["time"], settle[f"v({node})"])) for node in PINNED}
        return voltages, float(np.interp(at, settle["time"], settle["v(vdd)"]))

    points = []
    grid_phases = (np.arange(BIAS_POINTS) + 0.5) / BIAS_POINTS
    for number, phase in enumerate(grid_phases):
        voltages, supply = bias(anchor - period + phase * period)
        points.append((f"ring{number}", voltages, supply, RING_NODES))
    for number, (polarity, offset, _) in enumerate(stage_times):
        base = stage_rise if polarity == "rise" else stage_fall
        at = anchor - period + (base % period) + offset
        voltages, supply = bias(at)
        points.append((f"stage{number}", voltages, supply, (STAGE_NODE,)))
    runner.tally.expect_minutes("noise_points", 0.05, f"{len(points)} operating points with .noise")
    names = [name for name in names if name.split(".")[1] in NOISE_INSTANCES]
    retried = run_noise(folder / "noise", code, header, netlist, points, names)

    # densities at each point
    freqs = None
    white = {node: [] for node in RING_NODES}
    flicker = {node: [] for node in RING_NODES}
    for number in range(BIAS_POINTS):
        for node in RING_NODES:
            freqs, total, slow = read_noise(folder / "noise" / f"ring{number}_{PINNED.index(node)}.txt", names)
            white[node].append(np.clip(total[:, -1] - slow[:, -1], 0, None))
            flicker[node].append(slow)
    stage_white, stage_flicker = [], []
    for number in range(len(stage_times)):
        _, total, slow = read_noise(folder / "noise" / f"stage{number}_{PINNED.index(STAGE_NODE)}.txt", names)
        stage_white.append(np.clip(total[:, -1] - slow[:, -1], 0, None))
        stage_flicker.append(slow)

    # oscillator: every (node, device) pair as one source on a uniform phase grid
    grid = (np.arange(256) + 0.5) / 256
    isf_rows, white_rows, flicker_rows = [], [], []
    for node_number, node in enumerate(RING_NODES):
        mine = np.arange(node_number, RING_KICKS, 3)
        h = noise.cycle_mean(ring_phase[mine], ring_isf[mine], grid)
        node_white = noise.cycle_mean(grid_phases, np.array(white[node]).T, grid)
        node_flicker = np.array(flicker[node])
        on_grid = np.stack([noise.cycle_mean(grid_phases, node_flicker[:, :, index].T, grid)
                            for index in range(len(freqs))], axis=-1)
        active = np.flatnonzero(node_white.max(axis=1) + on_grid.max(axis=(1, 2)) > 0)
        for device in active:
            isf_rows.append(h)
            white_rows.append(node_white[device])
            flicker_rows.append(on_grid[device])
    band = np.geomspace(LOW / 10, HIGH * 10, 61)
    flicker_band = np.exp(np.stack([[np.interp(np.log(band), np.log(freqs), np.log(np.maximum(row, 1e-60)))
                                     for row in source] for source in np.array(flicker_rows)]))
    free = noise.oscillator_spectrum(band, np.array(isf_rows), np.array(white_rows), flicker_band)
    walk = (noise.oscillator_spectrum(band, np.array(isf_rows), np.array(white_rows),
                                      np.zeros_like(flicker_band)) * band ** 2)[0]

    # delay-line loop
    window = 2 * stage_delay
    corner = noise.window_corner(walk, window, DECISION)
    dco = free * noise.highpass(band, corner)

    # driven stages, from the forward NAND's edges
    per_stage = {}
    stage_flicker = np.array(stage_flicker)
    for polarity in ("rise", "fall"):
        chosen = [index for index, item in enumerate(stage_times) if item[0] == polarity]
        offsets = [stage_times[index][1] for index in chosen]
        slow = np.moveaxis(stage_flicker[chosen], 0, 1)
        slow_band = np.exp(np.stack([[np.interp(np.log(band), np.log(freqs), np.log(np.maximum(row, 1e-60)))
                                      for row in source] for source in slow]))
        variance, spectrum = noise.edge_noise(offsets, stage_isf[polarity], np.array(stage_white)[chosen].T,
                                              slow_band)
        per_stage[polarity] = (variance, spectrum)
    worse = max(per_stage, key=lambda key: noise.integrate(band, 2 * per_stage[key][0] / frequency
                                                           + per_stage[key][1], LOW, HIGH))
    stage_variance, stage_spectrum = per_stage[worse]
    stage = 2 * stage_variance / frequency + stage_spectrum
    line = LINE_STAGES * stage
    post = (ISOLATION_STAGES + POST_DIVIDER_STAGES + out_buffer_stages(netlist)) * stage
    total = dco + line + post

    # figures
    share = {name: noise.rms_jitter(band, spectrum) for name, spectrum in
             (("dco", dco), ("dco_free", free), ("line", line), ("post", post), ("total", total))}
    np.savez(folder / "phase_noise.npz", freqs=band, dco=dco, free=free, line=line, post=post, total=total,
             frequency=frequency)
    print("# estimate from device noise (.noise at the ring's bias points) and simulated impulse sensitivities,"
          " not a noise simulation")
    print(f"code_coarse = {code[0]}")
    print(f"code_fine = {code[1]}")
    print(f"dco_ghz = {frequency / 1e9:.4f}")
    print(f"isf_max_s_per_c = {np.max(np.abs(ring_isf)):.4g}")
    print(f"isf_rms_s_per_c = {np.sqrt(np.mean(ring_isf ** 2)):.4g}")
    print(f"isf_mean_s_per_c = {np.mean(ring_isf):.4g}")
    print(f"noise_points_retried = {retried}")
    print(f"stage_delay_ps = {stage_delay * 1e12:.3f}")
    print(f"stage_edge_fs = {math.sqrt(stage_variance) * 1e15:.2f}")
    print(f"hp_corner_mhz = {corner / 1e6:.4f}")
    print(f"pn_1mhz_dbc = {10 * math.log10(0.5 * (2 * math.pi * frequency) ** 2 * np.interp(LOW, band, total)):.2f}")
    print(f"pn_10mhz_dbc = {10 * math.log10(0.5 * (2 * math.pi * frequency) ** 2 * np.interp(10 * LOW, band, total)):.2f}")
    print(f"rj_dco_free_ps = {share['dco_free'] * 1e12:.4f}")
    print(f"rj_dco_ps = {share['dco'] * 1e12:.4f}")
    print(f"rj_line_ps = {share['line'] * 1e12:.4f}")
    print(f"rj_post_ps = {share['post'] * 1e12:.4f}")
    print(f"rj_rms_ps = {share['total'] * 1e12:.4f}")
    figures = runner.tally.figures()
    print(f"devices = {figures['devices']}")
    print(f"time_points = {figures['time_points']}")
    print(f"cpu_estimate_minutes = {figures['cpu_estimate_minutes']:.2f}")
    print(f"cpu_minutes = {figures['cpu_minutes']:.2f}")


def out_buffer_stages(netlist):
    """Inverter stages of out_buffer: its p-type transistors, each one stage's pull-up."""
    text = Path(netlist).read_text()
    found = re.search(r"^\.subckt\s+out_buffer\s.*?^\.ends", text, re.I | re.M | re.S)
    if not found:
        raise MeasurementError("no out_buffer subcircuit to count its stages")
    return len(re.findall(r"^N\S*\s.*pmos_lvt", found.group(0), re.I | re.M))


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, KeyError, OSError, ValueError) as failure:
        print(f"noise bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
