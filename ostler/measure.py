"""Figures of the whole-circuit benches, computed from transient waveforms."""

import numpy as np


class MeasureError(Exception):
    pass


def crossings(time, value, level, direction):
    """Times where value crosses level, rising (+1) or falling (-1), interpolated."""
    above = value > level
    if direction > 0:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def window(time, start, stop):
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the run")
    return (time >= start) & (time <= stop)


def mean(time, value, start, stop):
    """Time average of value over [start, stop], trapezoidal on the solver's own steps."""
    grid = np.union1d(time[window(time, start, stop)], [start, stop])
    samples = np.interp(grid, time, value)
    return _integrate(samples, grid) / (stop - start)


def whole_periods(time, period, settle):
    """The last whole number of carrier periods after settle."""
    count = int(np.floor((time[-1] - settle) / period + 1e-9))
    if count < 1:
        raise MeasureError("no whole carrier period after the settling time")
    return time[-1] - count * period, time[-1]


def efficiency(time, v_sw, i_sw, supplies, period, settle):
    """Switch-node power over the power from every supply, in percent.

    supplies is a list of (volts, current) pairs, with the current of an ngspice
    voltage source (negative while it delivers power).
    """
    start, stop = whole_periods(time, period, settle)
    p_sw = mean(time, v_sw * i_sw, start, stop)
    p_in = sum(-volts * mean(time, current, start, stop) for volts, current in supplies)
    if p_in <= 0:
        raise MeasureError(f"supplies deliver {p_in:.4g} W")
    return 100.0 * p_sw / p_in, p_sw, p_in


def supply_power(time, supplies, period, settle):
    start, stop = whole_periods(time, period, settle)
    return sum(-volts * mean(time, current, start, stop) for volts, current in supplies)


def rail(time, v_bst, v_sw, period, settle):
    """Lowest and highest v(BST) - v(SW) over the whole periods after settle."""
    start, stop = whole_periods(time, period, settle)
    inside = window(time, start, stop)
    difference = v_bst[inside] - v_sw[inside]
    return float(difference.min()), float(difference.max())


def droop(time, v_bst, v_sw, vddh, settle):
    """Largest fall of the rail from its peak in the low phase to the end of the next high phase."""
    rail_value = v_bst - v_sw
    worst = None
    previous = None
    for rise, fall in pulses(time, v_sw, 0.5 * vddh):
        if previous is not None and rise > settle and np.isfinite(fall):
            low_phase = (time >= previous) & (time <= rise)
            if low_phase.any():
                drop = rail_value[low_phase].max() - np.interp(fall, time, rail_value)
                worst = drop if worst is None else max(worst, drop)
        previous = fall
    if worst is None:
        raise MeasureError("no whole high phase after the settling time")
    return float(worst)


def pulses(time, value, level):
    """(start, stop) of every interval in which value is above level."""
    rises = crossings(time, value, level, +1)
    falls = crossings(time, value, level, -1)
    result = []
    for rise in rises:
        later = falls[falls > rise]
        result.append((rise, later[0] if len(later) else np.inf))
    return result


def bad_cycles(time, v_in, v_sw, vddh, settle, width_tolerance=10e-9):
    """Carrier periods without exactly one full switch-node pulse of the input's width.

    A period runs from one input rising edge to the next. Its switch-node pulse must
    start inside it, reach 90% of vddh, return below 10% of vddh before the next
    pulse, and have its width at vddh/2 within width_tolerance of the input's width
    at half the input swing.
    """
    level_in = 0.5 * (v_in.max() + v_in.min())
    if v_in.max() - v_in.min() < 0.5:
        raise MeasureError("the input does not switch")
    inputs = [p for p in pulses(time, v_in, level_in) if p[0] >= settle]
    edges = [p[0] for p in inputs]
    if len(edges) < 2:
        raise MeasureError("fewer than two input periods after the settling time")
    outputs = pulses(time, v_sw, 0.5 * vddh)
    bad = 0
    for k in range(len(edges) - 1):
        begin, end = edges[k], edges[k + 1]
        width_in = inputs[k][1] - inputs[k][0]
        inside = [p for p in outputs if begin <= p[0] < end]
        if len(inside) != 1:
            bad += 1
            continue
        rise, fall = inside[0]
        if not np.isfinite(fall) or abs((fall - rise) - width_in) > width_tolerance:
            bad += 1
            continue
        high = window(time, rise, fall)
        stop = min(end + (rise - begin), time[-1])
        low = (time > fall) & (time <= stop)
        if v_sw[high].max() < 0.9 * vddh or not low.any() or v_sw[low].min() > 0.1 * vddh:
            bad += 1
    return bad, len(edges) - 1


def delays(time, v_in, v_sw, vddh, settle, limit=50e-9):
    """Input edge to switch-node edge at half swing, for rising and falling edges."""
    level_in = 0.5 * (v_in.max() + v_in.min())
    result = {}
    for name, sign in (("rise", +1), ("fall", -1)):
        found = []
        for edge in crossings(time, v_in, level_in, sign):
            if edge < settle:
                continue
            later = crossings(time, v_sw, 0.5 * vddh, sign)
            later = later[(later > edge) & (later < edge + limit)]
            if not len(later):
                raise MeasureError(f"no switch-node {name} within {limit:.3g} s of an input edge")
            found.append(later[0] - edge)
        if not found:
            raise MeasureError(f"no input {name} after the settling time")
        result[name] = max(found)
    return result


def dead_times(time, v_in, off_side, on_side, direction, settle, threshold=0.5, limit=40e-9):
    """Dead time at each input edge of one direction.

    off_side and on_side are lists of gate-source voltages of the active segments on
    the side that turns off and the side that turns on. The dead time runs from the
    last off-going gate falling through threshold to the first on-going gate rising
    through it; it is negative where they overlap.
    """
    level_in = 0.5 * (v_in.max() + v_in.min())
    result = []
    for edge in crossings(time, v_in, level_in, direction):
        if edge < settle or edge + limit > time[-1]:
            continue
        offs = [_first(crossings(time, gate, threshold, -1), edge, limit) for gate in off_side]
        ons = [_first(crossings(time, gate, threshold, +1), edge, limit) for gate in on_side]
        result.append(min(ons) - max(offs))
    if not result:
        raise MeasureError("no input edge after the settling time")
    return result


def _first(times, after, limit):
    later = times[(times > after) & (times < after + limit)]
    if not len(later):
        raise MeasureError(f"a gate did not switch within {limit:.3g} s of the input edge")
    return later[0]


_integrate = getattr(np, "trapezoid", None) or np.trapz
