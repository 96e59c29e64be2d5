"""Quarter turns of a divided I/Q clock against reference samples, and the detector's tally."""

import numpy as np

from corvale.errors import MeasurementError

__all__ = ["MeasurementError", "Edges", "quadrant_track", "tally", "high_periods"]

# Edge kinds in the order a running divider gives them
_ORDER = (("i", "rise"), ("q", "rise"), ("i", "fall"), ("q", "fall"))


class Edges:
    """Rising and falling edge times of fb_i and fb_q, checked for quadrature order."""

    def __init__(self, i_rise, i_fall, q_rise, q_fall):
        lists = {("i", "rise"): i_rise, ("i", "fall"): i_fall, ("q", "rise"): q_rise, ("q", "fall"): q_fall}
        events = []
        for (signal, kind), times in lists.items():
            times = np.asarray(times, dtype=float)
            if times.ndim != 1 or not np.all(np.isfinite(times)):
                raise MeasurementError(f"{signal} {kind} edges must be a finite list")
            events += [(time, _ORDER.index((signal, kind))) for time in times]
        if len(events) < 4:
            raise MeasurementError(f"{len(events)} I and Q edges, need a whole divided period")
        events.sort()
        self.times = np.array([time for time, _ in events])
        self.kinds = np.array([kind for _, kind in events])

        # Every edge must be the next one of the I rise, Q rise, I fall, Q fall cycle
        steps = np.diff(self.kinds) % 4
        if np.any(steps != 1):
            bad = int(np.flatnonzero(steps != 1)[0]) + 1
            raise MeasurementError(
                f"I and Q edges out of quadrature order at {self.times[bad]:.4e} s "
                f"({_ORDER[self.kinds[bad - 1]]} then {_ORDER[self.kinds[bad]]})")

    def position(self, time):
        """Quarter turns of the divided clock up to time, counted from its first edge."""
        time = np.asarray(time, dtype=float)
        if np.any(time < self.times[0]) or np.any(time > self.times[-1]):
            raise MeasurementError("a sample lies outside the span of the I and Q edges")
        return np.searchsorted(self.times, time, side="right") - 1 + self.kinds[0]

    def distance(self, time):
        """Time from each sample to the nearest I or Q edge."""
        time = np.asarray(time, dtype=float)
        index = np.searchsorted(self.times, time)
        before = self.times[np.clip(index - 1, 0, len(self.times) - 1)]
        after = self.times[np.clip(index, 0, len(self.times) - 1)]
        return np.minimum(np.abs(time - before), np.abs(after - time))


def quadrant_track(edges, samples):
    """Quarter turns of the divided clock relative to the reference at each reference sample.

    A reference sample advances one whole turn, so the relative position is the divided clock's
    own count less four per sample. It rises when the divided clock runs fast.
    """
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or len(samples) < 2 or np.any(np.diff(samples) <= 0):
        raise MeasurementError("reference samples must be at least two increasing times")
    return edges.position(samples) - 4 * np.arange(len(samples))


def tally(track, up, dn, error_sign):
    """Pulse counts of one detector run against the quarter turns that the samples saw.

    track holds the relative positions at the first and every later sample; up[k] and dn[k] are
    the detector's outputs after sample k + 1. Returns expected (signed quarter turns), right,
    wrong, missing and extra pulses. A cycle with both outputs high counts as wrong.
    """
    track = np.asarray(track)
    up = np.asarray(up, dtype=bool)
    dn = np.asarray(dn, dtype=bool)
    if error_sign not in (1, -1):
        raise MeasurementError(f"error sign must be 1 or -1, not {error_sign!r}")
    if len(up) != len(track) - 1 or len(dn) != len(track) - 1:
        raise MeasurementError(f"{len(track)} samples need {len(track) - 1} outputs, got {len(up)} and {len(dn)}")
    expected = int(track[-1] - track[0])
    if expected * error_sign <= 0:
        raise MeasurementError(f"the samples saw {expected} quarter turns against an error of sign {error_sign:+d}")
    toward, away = (dn, up) if error_sign > 0 else (up, dn)
    right = int(np.sum(toward & ~away))
    wrong = int(np.sum(away))
    return {"expected": expected, "right": right, "wrong": wrong,
            "missing": max(0, abs(expected) - right), "extra": max(0, right - abs(expected))}


def high_periods(rises, falls, period):
    """High time of each whole pulse of a clock, in periods of another clock.

    Each rise is paired with the fall that follows it. A fall ahead of the first rise and a last
    rise without its fall belong to pulses cut by the window and are left out.
    """
    period = float(period)
    if not np.isfinite(period) or period <= 0:
        raise MeasurementError(f"period must be positive and finite, not {period}")
    edges = []
    for name, times in (("rise", rises), ("fall", falls)):
        times = np.asarray(times, dtype=float)
        if times.ndim != 1 or not np.all(np.isfinite(times)):
            raise MeasurementError(f"{name} times must be a finite list")
        if np.any(np.diff(times) <= 0):
            raise MeasurementError(f"{name} times must increase")
        edges.append(times)
    rises, falls = edges
    if len(rises):
        falls = falls[falls > rises[0]]
    if len(falls) == 0:
        raise MeasurementError(f"{len(rises)} rises and no fall after the first, need a whole pulse")

    # rises and falls must alternate, so there is one fall for each rise but perhaps the last
    if len(rises) - len(falls) not in (0, 1):
        raise MeasurementError(f"{len(rises)} rises against {len(falls)} falls after the first rise")
    paired = rises[:len(falls)]
    following = rises[1:len(falls) + 1]
    if np.any(falls <= paired) or np.any(falls[:len(following)] >= following):
        raise MeasurementError("rises and falls do not alternate")
    return (falls - paired) / period
