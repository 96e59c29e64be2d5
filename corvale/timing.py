"""Clock and power measurements on edge times and supply currents."""

import numpy as np

from corvale.errors import MeasurementError

__all__ = [
    "MeasurementError",
    "frequency",
    "tie",
    "dj_pp",
    "offsets",
    "mean_offset",
    "edge_counts",
    "supply_power",
    "worst",
]


def _edges(edges, minimum, name="edges"):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1:
        raise MeasurementError(f"{name} must be one-dimensional")
    if len(edges) < minimum:
        raise MeasurementError(f"{len(edges)} {name}, need at least {minimum}")
    if not np.all(np.isfinite(edges)):
        raise MeasurementError(f"{name} hold NaN or infinity")
    if np.any(np.diff(edges) <= 0):
        raise MeasurementError(f"{name} are not strictly increasing")
    return edges


def _period(period):
    period = float(period)
    if not (np.isfinite(period) and period > 0):
        raise MeasurementError(f"period {period} must be positive and finite")
    return period


def frequency(edges):
    """Mean frequency in Hz of a list of rising-edge times."""
    edges = _edges(edges, 2)
    return (len(edges) - 1) / (edges[-1] - edges[0])


def tie(edges, period, ref_edges=None):
    """Time interval error of consecutive edges against a grid of the target period.

    With ref_edges the grid runs through the reference edges, so the mean of the result is the
    offset from the reference. Without them the grid is centred on the edges, which leaves the
    peak-to-peak value unchanged. A frequency error shows as a ramp, never fitted out.
    """
    edges = _edges(edges, 3)
    period = _period(period)
    index = np.arange(len(edges), dtype=float)
    if ref_edges is None:
        return edges - (edges.mean() + period * (index - index.mean()))

    anchor = _grid_anchor(ref_edges, period)
    first = anchor + np.round((edges[0] - anchor) / period) * period
    return edges - (first + period * index)


def _grid_anchor(ref_edges, period):
    ref_edges = _edges(ref_edges, 1, "reference edges")
    cycles = np.round((ref_edges - ref_edges[0]) / period)
    departure = ref_edges - ref_edges[0] - cycles * period
    worst_index = int(np.argmax(np.abs(departure)))
    if abs(departure[worst_index]) > period / 8:
        raise MeasurementError(
            f"reference edge at {ref_edges[worst_index]:.9g} s is {departure[worst_index]:.3g} s off a grid "
            f"of {period:.6g} s, so the reference period is not a whole number of periods"
        )
    return ref_edges[0] + departure.mean()


def dj_pp(edges, period, ref_edges=None):
    """Peak-to-peak time interval error of a noiseless transient against the target period."""
    error = tie(edges, period, ref_edges)
    return float(error.max() - error.min())


def offsets(out_edges, ref_edges, period=None):
    """Signed time from each reference edge to the nearest output edge."""
    out_edges = _edges(out_edges, 1 if period is not None else 2, "output edges")
    ref_edges = _edges(ref_edges, 1, "reference edges")
    if period is None:
        period = float(np.median(np.diff(out_edges)))
    else:
        period = _period(period)

    after = np.clip(np.searchsorted(out_edges, ref_edges), 1, len(out_edges) - 1)
    if len(out_edges) == 1:
        nearest = np.repeat(out_edges, len(ref_edges))
    else:
        early = out_edges[after - 1]
        late = out_edges[after]
        nearest = np.where(ref_edges - early <= late - ref_edges, early, late)
    delay = nearest - ref_edges

    # a missing output edge must fail rather than pair with a distant one
    lost = np.flatnonzero(np.abs(delay) > period / 2)
    if len(lost):
        raise MeasurementError(
            f"{len(lost)} of {len(ref_edges)} reference edges have no output edge within "
            f"{period / 2:.6g} s, first at {ref_edges[lost[0]]:.9g} s"
        )
    return delay


def mean_offset(out_edges, ref_edges, period=None):
    """Mean signed time from reference edges to output edges."""
    return float(offsets(out_edges, ref_edges, period).mean())


def edge_counts(edges, boundaries):
    """Number of edges in each window [boundaries[i], boundaries[i + 1])."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1:
        raise MeasurementError("edges must be one-dimensional")
    if not np.all(np.isfinite(edges)):
        raise MeasurementError("edges hold NaN or infinity")
    boundaries = _edges(boundaries, 2, "boundaries")

    below = np.searchsorted(np.sort(edges), boundaries, side="left")
    return np.diff(below).astype(int)


def supply_power(time, current, volts, start, stop):
    """Mean power in W drawn from a voltage source over [start, stop]."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.ndim != 1 or current.ndim != 1 or len(time) != len(current):
        raise MeasurementError("time and current must be one-dimensional and of equal length")
    if len(time) < 2:
        raise MeasurementError(f"{len(time)} points, need at least 2")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(current))):
        raise MeasurementError("time or current holds NaN or infinity")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time is not strictly increasing")
    volts, start, stop = float(volts), float(start), float(stop)
    if not (np.isfinite(volts) and np.isfinite(start) and np.isfinite(stop)):
        raise MeasurementError("volts, start and stop must be finite")
    if stop <= start:
        raise MeasurementError(f"window stop {stop:.9g} s is not after start {start:.9g} s")
    if start < time[0] or stop > time[-1]:
        raise MeasurementError(
            f"window [{start:.9g}, {stop:.9g}] s is outside the data "
            f"[{time[0]:.9g}, {time[-1]:.9g}] s"
        )

    # window with interpolated ends
    inside = (time > start) & (time < stop)
    window_time = np.concatenate(([start], time[inside], [stop]))
    window_current = np.interp(window_time, time, current)

    # ngspice reports a delivering source as a negative current
    charge = np.sum(0.5 * (window_current[1:] + window_current[:-1]) * np.diff(window_time))
    return float(-charge / (stop - start) * volts)


def worst(values, key=abs):
    """The value with the largest key, for example the largest magnitude."""
    values = list(np.asarray(values, dtype=float).ravel())
    if not values:
        raise MeasurementError("no values to pick the worst from")
    if not np.all(np.isfinite(values)):
        raise MeasurementError("values hold NaN or infinity")
    return float(max(values, key=key))
