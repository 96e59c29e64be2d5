#!/usr/bin/env python3
"""Phase-detector bench: window and sign with the loop's 6.4 GHz feedback."""

import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

from corvale import MeasurementError  # noqa: E402
from corvale import ngspice, waveform  # noqa: E402
import model  # noqa: E402
import run_cost  # noqa: E402

# Skews set at the sources for the first run, a whole feedback period at 6 ps. Its decisions give the
# path offset, both window edges to within 3 ps and, within a quarter feedback period of zero at
# the detector, the sign check at 6 ps spacing. Beyond a quarter period the detector starts to see
# fb_pd's falling edge, so those decisions are left out.
COARSE_SKEWS = tuple(np.arange(26) * 6e-12)
# Beyond this skew the detector must decide one way or the other
REACH = 30e-12
# Ends of the sign check, placed at the detector with the first steps across the edges, since the
# 6 ps grid of the first run falls anywhere within 6 ps of them
SIGN_ENDS = (-39e-12, 39e-12)
# Then steps across both window edges, placed at the detector: 1 ps over the coarse run's gap, and
# 0.3 ps around what that finds. Skews land within about 0.15 ps of where they are placed, so finer
# steps than the resolution are needed to bracket each edge within it.
EDGE_STEPS = (tuple(np.arange(-3, 4) * 1e-12), tuple(np.arange(-3, 4) * 0.3e-12))
EDGE_RESOLUTION = 0.6e-12
PLACEMENT = 1e-12
OFFSET_SPREAD = 2e-12
# 1/50 of the 6.4 GHz feedback period, where the model's window deck keeps 2 ps. At ff and -40 C
# the device model gave a NaN at 3 ps 0.2 ns into the run, so ff keeps 2 ps.
CEILING = {"tt": "3p", "ss": "3p", "ff": "2p"}


def sign_errors(samples, reach=REACH, span=model.FEEDBACK_PERIOD / 4):
    """Decisions within span that disagree with the sign of the skew (s).

    A decision is +1 early, -1 late, 0 neither and 2 both. Early at a negative skew, late at a
    positive one, both at once, or neither beyond reach, each count as one error. The samples
    must reach past reach on both sides, so a sweep that missed its skews cannot pass.
    """
    errors = 0
    usable = []
    for sample in samples:
        if len(sample) != 2 or sample[1] not in (-1, 0, 1, 2) or not math.isfinite(sample[0]):
            raise MeasurementError(f"bad detector sample {sample!r}")
        skew, decision = sample
        if abs(skew) >= span:
            continue
        usable.append(skew)
        wrong = (decision == 2 or (decision == 1 and skew < 0) or (decision == -1 and skew > 0)
                 or (decision == 0 and abs(skew) >= reach))
        errors += int(wrong)
    if not usable or min(usable) > -reach or max(usable) < reach:
        raise MeasurementError(f"the samples do not reach {reach * 1e12:.0f} ps of skew on both sides")
    return errors


def placed_skews(targets, offset, period=model.FEEDBACK_PERIOD):
    """Skews to set at the sources (s) so that the detector sees targets, given the path offset."""
    return [float(np.mod(target - offset, period)) for target in targets]


def check_placement(samples, targets, tolerance=PLACEMENT):
    """The skews seen must follow the targets one for one, within tolerance (s)."""
    if len(samples) != len(targets):
        raise MeasurementError(f"{len(samples)} decisions for {len(targets)} skews")
    seen = np.array([skew for skew, _ in samples])
    worst = float(np.max(np.abs(seen - np.asarray(targets))))
    if worst > tolerance:
        raise MeasurementError(f"a skew landed {worst * 1e12:.1f} ps from where it was placed")


def path_offset(samples, set_skews, period=model.FEEDBACK_PERIOD, spread=OFFSET_SPREAD):
    """Skew seen at the detector less the skew set at the sources, modulo one period (s).

    Every sample must show the same offset within spread, or the run did not follow its skews.
    """
    if len(samples) != len(set_skews) or not samples:
        raise MeasurementError(f"{len(samples)} decisions for {len(set_skews)} skews set")
    offsets = np.mod([skew - set_skew for (skew, _), set_skew in zip(samples, set_skews)], period)
    if not np.all(np.isfinite(offsets)):
        raise MeasurementError("a skew seen is not a number")
    around = np.mod(offsets - offsets[0] + period / 2, period) - period / 2
    if np.max(np.abs(around)) > spread:
        raise MeasurementError(f"the skews seen spread {np.ptp(around) * 1e12:.1f} ps about the skews set")
    return float(np.mod(offsets[0] + np.mean(around), period))


def ceiling():
    return CEILING[os.environ["SIGNOFF_PROCESS"]]


def window_text(header, netlist, skews):
    """The model's window deck at this bench's step ceiling, and its stop time (s)."""
    text, stop = model.window_deck(header, netlist, skews)
    line = f"tran 1p {stop:.5e} 0 2p uic"
    if text.count(line) != 1:
        raise MeasurementError("the window deck's transient line is not the one expected")
    return text.replace(line, f"tran 1p {stop:.5e} 0 {ceiling()} uic"), stop


def window_run(folder, text, ledger):
    folder = Path(folder)
    log = ngspice.run(folder, "window", text)
    ledger.record(log, folder.name)
    return waveform.read_wrdata(folder / "window.txt")


def plan(header, netlist, ledger):
    """Devices and points of the three runs, before the first one starts."""
    libraries = [Path(netlist).read_text(), (ROOT / "spice/post_divider.sp").read_text()]
    counts = [len(COARSE_SKEWS), 2 * len(EDGE_STEPS[0]) + len(SIGN_ENDS), 2 * len(EDGE_STEPS[1])]
    for count in counts:
        text, stop = window_text(header, netlist, [0.0] * count)
        ledger.plan(run_cost.deck_devices(text, libraries), stop / (float(ceiling()[:-1]) * 1e-12))
    ledger.announce("pd")


def measure(folder, header, netlist, vdd, ledger):
    """Window edges and centre (s), path delays (s) and the sign errors of one corner."""
    folder = Path(folder)
    plan(header, netlist, ledger)

    # whole period at 6 ps: offset, path delays, rough edges and the sign check
    text, _ = window_text(header, netlist, COARSE_SKEWS)
    wave = window_run(folder / "coarse", text, ledger)
    start = model.WINDOW_START + model.WINDOW_CYCLE / 2
    crossings = {name: waveform.crossings(wave["time"], wave[f"v({name})"], vdd / 2, "rise")
                 for name in ("ref_in", "ref_pd", "dl_out", "fb_pd")}
    figures = dict(ref=model.path_delay(crossings["ref_in"], crossings["ref_pd"], model.WINDOW_CYCLE),
                   replica=model.path_delay(crossings["dl_out"], crossings["fb_pd"], model.FEEDBACK_PERIOD, start))
    samples = model.detector_decisions(wave, vdd, start)
    offset = path_offset(samples, COARSE_SKEWS)
    try:
        low, high, _, _ = model.window_edges(samples)
    except MeasurementError as error:
        # No window to place the finer runs on: the sign check still stands on the whole period,
        # and the window's figures are left out, so their rows fail as not measured
        print(f"pd: no window: {error}", file=sys.stderr)
        return figures, samples, sign_errors(samples)

    # finer steps across both edges, placed at the detector
    for index, steps in enumerate(EDGE_STEPS):
        targets = [edge + step for edge in (low, high) for step in steps]
        if index == 0:
            targets += list(SIGN_ENDS)
        text, _ = window_text(header, netlist, placed_skews(targets, offset))
        wave = window_run(folder / f"edges{index + 1}", text, ledger)
        found = model.detector_decisions(wave, vdd, start)
        check_placement(found, targets)
        samples += found
        low, high, gap_low, gap_high = model.window_edges(samples)

    if max(gap_low, gap_high) > EDGE_RESOLUTION:
        raise MeasurementError(f"window edges known to {gap_low * 1e12:.1f} and {gap_high * 1e12:.1f} ps only")
    figures.update(window_low=low, window_high=high, window=high - low, centre=(low + high) / 2)
    return figures, samples, sign_errors(samples)


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        sys.exit(f"pd: signoff environment missing or bad: {error}")
    ledger = run_cost.Ledger()
    try:
        figures, samples, errors = measure(folder, header, netlist, vdd, ledger)
        cost = ledger.figures()
    except (MeasurementError, ngspice.SimulationError, model.ModelError, OSError) as error:
        sys.exit(f"pd: {error}")

    for skew, decision in sorted(samples):
        if abs(skew) < model.FEEDBACK_PERIOD / 4:
            print(f"# skew {skew * 1e12:+7.2f} ps decision {decision:+d}")
    if "window_low" in figures:
        low, high = figures["window_low"], figures["window_high"]
        print(f"window_lo_ps = {low * 1e12:.2f}")
        print(f"window_hi_ps = {high * 1e12:.2f}")
        print(f"window_ps = {(high - low) * 1e12:.2f}")
        print(f"window_centre_ps = {figures['centre'] * 1e12:.2f}")
        print(f"window_centre_abs_ps = {abs(figures['centre']) * 1e12:.2f}")
    print(f"ref_delay_ps = {figures['ref'] * 1e12:.2f}")
    print(f"replica_delay_ps = {figures['replica'] * 1e12:.2f}")
    print(f"sign_errors = {errors}")
    for name, value in cost.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
