import numpy as np


class MeasureError(Exception):
    pass


def _check(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise MeasureError("waveform must be two equal 1-d arrays of two points or more")
    if not np.all(np.isfinite(v)) or not np.all(np.isfinite(t)):
        raise MeasureError("waveform holds a non-finite value")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time is not monotonic")
    return t, v


def crossings(t, v, level, edge):
    t, v = _check(t, v)
    above = v >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif edge == "fall":
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise MeasureError(f"edge must be rise or fall, not {edge!r}")
    v0, v1 = v[index], v[index + 1]
    t0, t1 = t[index], t[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def _windowed(times, level, edge, after, before):
    if after is not None:
        times = times[times >= after]
    if before is not None:
        times = times[times <= before]
    if times.size == 0:
        window = f" in [{after}, {before}]" if after is not None or before is not None else ""
        raise MeasureError(f"no {edge} crossing of {level:g}{window}")
    return times


def crossing(t, v, level, edge, after=None, before=None):
    return float(_windowed(crossings(t, v, level, edge), level, edge, after, before)[0])


def last_crossing(t, v, level, edge, after=None, before=None):
    return float(_windowed(crossings(t, v, level, edge), level, edge, after, before)[-1])


def delay(t, vin, vout, in_edge, out_edge, vdd, in_threshold, out_threshold, after=None, before=None):
    if vdd <= 0:
        raise MeasureError("supply must be positive")
    if not (0.0 < in_threshold < 1.0 and 0.0 < out_threshold < 1.0):
        raise MeasureError(f"delay thresholds {in_threshold}, {out_threshold} are not inside the swing")
    start = crossing(t, vin, in_threshold * vdd, in_edge, after, before)
    end = last_crossing(t, vout, out_threshold * vdd, out_edge, after, before)
    return end - start


def _edge_span(t, v, edge, vdd, lower, upper, after, before):
    """Times of the last edge's crossings of the lower and upper slew thresholds, first one first."""
    if vdd <= 0:
        raise MeasureError("supply must be positive")
    if not 0.0 < lower < upper < 1.0:
        raise MeasureError(f"slew thresholds {lower}, {upper} are not ordered inside the swing")
    if edge == "rise":
        end = last_crossing(t, v, upper * vdd, "rise", after, before)
        return last_crossing(t, v, lower * vdd, "rise", after, end), end
    if edge == "fall":
        end = last_crossing(t, v, lower * vdd, "fall", after, before)
        return last_crossing(t, v, upper * vdd, "fall", after, end), end
    raise MeasureError(f"edge must be rise or fall, not {edge!r}")


def slew(t, v, edge, vdd, lower, upper, derate=1.0, after=None, before=None):
    if derate <= 0:
        raise MeasureError("slew derate must be positive")
    start, end = _edge_span(t, v, edge, vdd, lower, upper, after, before)
    return (end - start) / derate


def edge_points(t, v, edge, vdd, lower, upper, after=None, before=None):
    """Time points strictly between the slew thresholds on the edge that slew() measures."""
    start, end = _edge_span(t, v, edge, vdd, lower, upper, after, before)
    t, _ = _check(t, v)
    return int(np.count_nonzero((t > start) & (t < end)))


def ramp_time(slew_index, lower, upper, derate=1.0):
    """Full rail-to-rail time of a straight ramp whose derated threshold slew is slew_index."""
    if not 0.0 < lower < upper < 1.0:
        raise MeasureError(f"slew thresholds {lower}, {upper} are not ordered inside the swing")
    if derate <= 0 or slew_index <= 0:
        raise MeasureError("slew index and derate must be positive")
    return slew_index * derate / (upper - lower)


def value_at(t, v, when):
    t, v = _check(t, v)
    if when < t[0] or when > t[-1]:
        raise MeasureError(f"time {when:g} outside the waveform")
    return float(np.interp(when, t, v))


def integral(t, y, start, end):
    t, y = _check(t, y)
    if not t[0] <= start < end <= t[-1]:
        raise MeasureError(f"window [{start:g}, {end:g}] outside the waveform [{t[0]:g}, {t[-1]:g}]")
    inside = (t > start) & (t < end)
    times = np.concatenate(([start], t[inside], [end]))
    values = np.concatenate(([np.interp(start, t, y)], y[inside], [np.interp(end, t, y)]))
    return float(np.sum(np.diff(times) * (values[1:] + values[:-1])) / 2)


def settled(level, vdd, expected, margin=0.1):
    """True when a DC level lies within margin of the rail that the logic value names."""
    if vdd <= 0:
        raise MeasureError("supply must be positive")
    if not 0 < margin < 0.5:
        raise MeasureError(f"level margin {margin} is not between 0 and 0.5")
    if not np.isfinite(level):
        raise MeasureError(f"level {level} is not finite")
    # a level exactly at the limit counts as within it, whatever the last bit of the division
    fraction = level / vdd
    slack = 1e-12
    return fraction >= 1.0 - margin - slack if expected else fraction <= margin + slack


def level_fraction(level, vdd):
    if vdd <= 0:
        raise MeasureError("supply must be positive")
    return level / vdd


def reached(final, level, start, margin):
    """True when final lies within margin of the swing from start to level, on either side of level."""
    values = (final, level, start)
    if not all(np.isfinite(v) for v in values):
        raise MeasureError(f"levels {values} are not all finite")
    if not 0 < margin < 0.5:
        raise MeasureError(f"settling margin {margin} is not between 0 and 0.5")
    swing = abs(level - start)
    if swing <= 0:
        raise MeasureError(f"no swing between the DC levels {start:g} and {level:g}")
    # a level exactly at the limit counts as within it, whatever the last bit of the subtraction
    return abs(final - level) <= margin * swing * (1 + 1e-12)
