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

# Skews at the detector for the sign check, ref_pd minus fb_pd. Beyond a quarter feedback
# period the detector starts to see fb_pd's falling edge, so the sweep stops short of it.
SIGN_SKEWS = tuple(np.arange(-39, 40, 6) * 1e-12)
# Beyond this skew the detector must decide one way or the other
REACH = 30e-12
# Steps around both window edges, finer than the model bench's 1.5 ps
EDGE_STEPS = tuple(np.arange(-3, 4) * 0.5e-12)
EDGE_RESOLUTION = 0.6e-12
PLACEMENT = 1e-12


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


def sweep(folder, header, netlist, vdd, low, high, offset):
    """Decisions at the sign skews and at fine steps around both window edges (s)."""
    targets = list(SIGN_SKEWS) + [edge + step for edge in (low, high) for step in EDGE_STEPS]
    text, stop = model.window_deck(header, netlist, placed_skews(targets, offset))
    model.estimate("detector sign and edges", model.WINDOW_DEVICES, stop / 2e-12)
    ngspice.run(folder, "sweep", text)
    wave = waveform.read_wrdata(Path(folder) / "window.txt")
    samples = model.detector_decisions(wave, vdd, model.WINDOW_START + model.WINDOW_CYCLE / 2)
    check_placement(samples, targets)
    return samples


def measure(folder, header, netlist, vdd):
    """Window edges and centre (s), path delays (s) and the sign errors of one corner."""
    folder = Path(folder)
    figures, samples, offset = model.detector_window(folder / "window", header, netlist, vdd)
    samples += sweep(folder / "sweep", header, netlist, vdd, figures["window_low"], figures["window_high"], offset)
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
    before = ngspice.cpu_minutes()
    try:
        figures, samples, errors = measure(folder, header, netlist, vdd)
    except (MeasurementError, ngspice.SimulationError, model.ModelError, OSError) as error:
        sys.exit(f"pd: {error}")

    for skew, decision in sorted(samples):
        if abs(skew) < model.FEEDBACK_PERIOD / 4:
            print(f"# skew {skew * 1e12:+7.2f} ps decision {decision:+d}")
    low, high = figures["window_low"], figures["window_high"]
    print(f"window_lo_ps = {low * 1e12:.2f}")
    print(f"window_hi_ps = {high * 1e12:.2f}")
    print(f"window_ps = {(high - low) * 1e12:.2f}")
    print(f"window_centre_ps = {figures['centre'] * 1e12:.2f}")
    print(f"window_centre_abs_ps = {abs(figures['centre']) * 1e12:.2f}")
    print(f"ref_delay_ps = {figures['ref'] * 1e12:.2f}")
    print(f"replica_delay_ps = {figures['replica'] * 1e12:.2f}")
    print(f"sign_errors = {errors}")
    print(f"# CPU {ngspice.cpu_minutes() - before:.1f} min")


if __name__ == "__main__":
    main()
