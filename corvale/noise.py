"""Random-jitter budget from impulse sensitivities and device noise densities."""

import math

import numpy as np

from corvale.errors import MeasurementError

__all__ = ["kick_shifts", "cycle_mean", "oscillator_spectrum", "edge_noise", "highpass", "window_corner",
           "integrate", "rms_jitter", "hajimiri_white"]


def _array(values, name, ndim=1, size=2):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasurementError(f"{name} is not numeric") from None
    if array.ndim != ndim or array.shape[-1] < size:
        raise MeasurementError(f"{name} has shape {array.shape}, need {ndim} dimensions and {size} or more values")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name} holds NaN or infinity")
    return array


def _frequencies(freqs):
    freqs = _array(freqs, "frequencies")
    if np.any(freqs <= 0) or np.any(np.diff(freqs) <= 0):
        raise MeasurementError("frequencies must be positive and strictly increasing")
    return freqs


def kick_shifts(crossings, references, period, kicks, settle=0.5):
    """Time shift that each charge kick leaves on the ring, in s, and the deviation before each kick.

    crossings is a list of crossing-time arrays (one per node and edge direction) and references
    the matching unkicked times of one crossing of each, so that an undisturbed crossing falls
    at reference + n * period. The deviation of every crossing from that grid is the ring's
    excess delay. The state after a kick is the mean deviation of the crossings from settle
    periods after it up to the next kick, so the ring's amplitude disturbance has died out, and
    the shift is the change of that state across the kick. Kicks must be at least a period apart.
    """
    kicks = _array(kicks, "kick times")
    if not period > 0:
        raise MeasurementError(f"period {period} is not positive")
    if np.any(np.diff(kicks) < period):
        raise MeasurementError("kicks must be at least one period apart")
    if len(crossings) != len(references) or not crossings:
        raise MeasurementError("each crossing list needs one reference time")
    times, deviations = [], []
    for edges, reference in zip(crossings, references):
        edges = _array(edges, "crossings")
        count = np.round((edges - reference) / period)
        times.append(edges)
        deviations.append(edges - reference - count * period)
    times, deviations = np.concatenate(times), np.concatenate(deviations)
    if np.any(np.abs(deviations) > period / 4):
        raise MeasurementError("a crossing is over a quarter period off its grid, so the kicks are not small")

    def state(start, end):
        inside = (times > start) & (times < end)
        if np.count_nonzero(inside) < 2:
            raise MeasurementError(f"{np.count_nonzero(inside)} crossings between {start:.4g} and {end:.4g} s, need 2")
        return deviations[inside].mean()

    ends = np.append(kicks[1:], kicks[-1] + period * (1 + settle))
    before = [state(kicks[0] - period * (1 - settle), kicks[0])]
    before += [state(kick + settle * period, end) for kick, end in zip(kicks, ends)]
    before = np.array(before)
    return np.diff(before), before[:-1]


def cycle_mean(phases, values, grid):
    """Values sampled at phases (fractions of a cycle) carried to grid by periodic linear interpolation.

    values may be one row or a 2-D array with one row per series; phases need not be sorted.
    """
    phases = _array(phases, "phases")
    values = np.asarray(values, dtype=float)
    if values.shape[-1] != len(phases) or not np.all(np.isfinite(values)):
        raise MeasurementError(f"{values.shape[-1]} values for {len(phases)} phases, or a value is not finite")
    wrapped = np.mod(phases, 1.0)
    order = np.argsort(wrapped)
    wrapped = wrapped[order]
    if np.any(np.diff(wrapped) <= 0):
        raise MeasurementError("two samples share a phase")
    values = values[..., order]
    extended = np.concatenate((wrapped[-1:] - 1, wrapped, wrapped[:1] + 1))
    padded = np.concatenate((values[..., -1:], values, values[..., :1]), axis=-1)
    grid = np.mod(grid, 1.0)
    if padded.ndim == 1:
        return np.interp(grid, extended, padded)
    return np.array([np.interp(grid, extended, row) for row in padded])


def oscillator_spectrum(freqs, isf, white, flicker):
    """One-sided spectrum of the oscillator's excess time, s^2/Hz, at freqs (Hz).

    isf holds each source's sensitivity in s/C over one cycle (rows of a uniform phase grid),
    white each source's white current density in A^2/Hz on the same grid, and flicker each
    source's flicker density, shape (sources, phases, freqs). A white source adds
    <h^2 S>/(2 pi f)^2, the cycle's mean of its sensitivity times its density. A flicker source is
    taken as one slow current whose size follows the bias along the cycle, so only the cycle's
    mean of h times its root density reaches low offsets, <h sqrt(S(f))>^2/(2 pi f)^2.
    """
    freqs = _frequencies(freqs)
    isf = _array(isf, "isf", ndim=2)
    white = _array(white, "white densities", ndim=2)
    flicker = np.asarray(flicker, dtype=float)
    if white.shape != isf.shape or flicker.shape != isf.shape + (len(freqs),):
        raise MeasurementError(f"shapes differ: isf {isf.shape}, white {white.shape}, flicker {flicker.shape}")
    if np.any(white < 0) or np.any(flicker < 0) or not np.all(np.isfinite(flicker)):
        raise MeasurementError("a noise density is negative or not finite")
    white_part = np.sum(np.mean(isf ** 2 * white, axis=1))
    slow = np.mean(isf[:, :, None] * np.sqrt(flicker), axis=1)
    return (white_part + np.sum(slow ** 2, axis=0)) / (2 * np.pi * freqs) ** 2


def edge_noise(offsets, isf, white, flicker):
    """Timing noise of one edge of a driven stage: white variance (s^2) and flicker spectrum (s^2/Hz).

    offsets are kick times in s (any order) around the edge, isf the edge's shift in s/C for a
    kick there, white and flicker the sources' densities at those times (rows of sources; flicker
    with a last axis of frequencies). Outside the sampled span the sensitivity is taken as zero,
    so the first and last offsets must lie where it has died out. The white variance is half the
    integral of h^2 S (a one-sided S), and the flicker spectrum is (integral of h sqrt(S))^2.
    """
    offsets = _array(offsets, "offsets")
    isf = _array(isf, "isf")
    if len(isf) != len(offsets):
        raise MeasurementError(f"{len(isf)} sensitivities for {len(offsets)} offsets")
    order = np.argsort(offsets)
    offsets, isf = offsets[order], isf[order]
    if np.any(np.diff(offsets) <= 0):
        raise MeasurementError("two kicks share an offset")
    white = np.asarray(white, dtype=float)[..., order]
    flicker = np.asarray(flicker, dtype=float)
    flicker = flicker[:, order, :]
    if np.any(white < 0) or np.any(flicker < 0) or not (np.all(np.isfinite(white)) and np.all(np.isfinite(flicker))):
        raise MeasurementError("a noise density is negative or not finite")
    padded = np.concatenate(([offsets[0] - (offsets[1] - offsets[0])], offsets,
                             [offsets[-1] + (offsets[-1] - offsets[-2])]))

    def integral(samples):
        zero = np.zeros(samples.shape[:-1] + (1,))
        return np.trapezoid(np.concatenate((zero, samples, zero), axis=-1), padded, axis=-1)

    variance = 0.5 * np.sum(integral(isf ** 2 * white))
    slow = integral(np.moveaxis(isf[None, :, None] * np.sqrt(flicker), 1, -1))
    return variance, np.sum(slow ** 2, axis=0)


def highpass(freqs, corner):
    """Power response of a first-order high-pass with its corner at corner Hz."""
    freqs = _frequencies(freqs)
    if not corner >= 0:
        raise MeasurementError(f"corner {corner} is negative or not a number")
    return freqs ** 2 / (freqs ** 2 + corner ** 2)


def window_corner(walk, window, decision):
    """High-pass corner in Hz that the delay-line controller puts on the oscillator's random walk.

    walk is b of the excess time's white-noise part, S(f) = b/f^2, so its diffusion constant is
    pi^2 b (variance 2 D t). Inside its window the detector gives no decision, and at an edge the
    controller steps one element, about the window, so the output error is the walk folded
    into the window. The slowest mode of a walk folded into a width w decays at D (2 pi/w)^2,
    which sets the corner. No correction comes faster than one a decision interval, so the
    corner never exceeds 1/(2 pi decision).
    """
    if not walk >= 0 or not window > 0 or not decision > 0:
        raise MeasurementError(f"walk {walk}, window {window} and decision {decision} must be positive")
    diffusion = math.pi ** 2 * walk
    rate = diffusion * (2 * math.pi / window) ** 2
    return min(rate, 1 / decision) / (2 * math.pi)


def integrate(freqs, spectrum, low, high):
    """Integral of a one-sided spectrum from low to high Hz, log-log interpolated between samples."""
    freqs = _frequencies(freqs)
    spectrum = _array(spectrum, "spectrum")
    if len(spectrum) != len(freqs):
        raise MeasurementError(f"{len(spectrum)} spectrum values for {len(freqs)} frequencies")
    if np.any(spectrum <= 0):
        raise MeasurementError("the spectrum must be positive for log-log interpolation")
    if not freqs[0] <= low < high <= freqs[-1]:
        raise MeasurementError(f"{low:g} to {high:g} Hz is not inside the sampled {freqs[0]:g} to {freqs[-1]:g} Hz")
    grid = np.geomspace(low, high, 2001)
    values = np.exp(np.interp(np.log(grid), np.log(freqs), np.log(spectrum)))
    return float(np.trapezoid(values, grid))


def rms_jitter(freqs, spectrum, low=1e6, high=100e6):
    """Rms jitter in s of an excess-time spectrum integrated over the band."""
    return math.sqrt(integrate(freqs, spectrum, low, high))


def hajimiri_white(isf_rms, density, q_max, offset):
    """Single-sideband phase noise L (a ratio, not dB) of a normalised ISF's rms and a white
    current density (A^2/Hz, one-sided) at an offset in Hz: isf_rms^2 S / (2 q_max^2 (2 pi offset)^2)."""
    return isf_rms ** 2 * density / (2 * q_max ** 2 * (2 * math.pi * offset) ** 2)
