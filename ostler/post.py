"""Post script of the whole-circuit benches: reads the raw files of one run and prints figures.

Usage: python3 -m ostler.post BENCH [FOLDER]
The supply comes from SIGNOFF_VDD and SIGNOFF_VDDL, which the sign-off tool sets.
"""

import os
import sys

import numpy as np

from . import measure, raw


class PostError(Exception):
    pass


FAST = {"period": 250e-9, "fast": True, "settle": 0.75e-6}
LOW = {"period": 1e-6, "fast": False, "settle": 1e-6}


def signoff_number(name):
    value = os.environ.get(f"SIGNOFF_{name}")
    if value is None:
        raise PostError(f"SIGNOFF_{name} is not set")
    try:
        return float(value)
    except ValueError as error:
        raise PostError(f"SIGNOFF_{name} is not a number: {value!r}") from error


def load(folder, name):
    path = os.path.join(folder, name)
    if not os.path.exists(path):
        raise PostError(f"{path} is missing")
    return raw.read(path)


def need(data, name):
    if name not in data:
        raise PostError(f"vector {name} is missing")
    return data[name]


def gates(data, fast):
    """Gate-source voltages of the active segments: high side, low side."""
    sw = need(data, "sw")
    high = [need(data, "xdut.xps.hg0") - sw]
    low = [need(data, "xdut.lg0")]
    if fast:
        high.append(need(data, "xdut.xps.hg1") - sw)
        low.append(need(data, "xdut.xps.lg1"))
    return high, low


def power_figures(data, vdd, vddl, period, settle):
    time = data["time"]
    rails = [(vdd, need(data, "i(vpvdd)")), (vdd, need(data, "i(vvddh)")), (vddl, need(data, "i(vvddl)"))]
    percent, p_sw, p_in = measure.efficiency(time, need(data, "sw"), need(data, "i(vsense)"),
                                             rails, period, settle)
    driver = measure.supply_power(time, rails[1:], period, settle)
    return percent, p_sw, p_in, driver


def bench_fast(folder, vdd, vddl):
    data = load(folder, "fast.raw")
    percent, p_sw, p_in, driver = power_figures(data, vdd, vddl, FAST["period"], 1.5e-6)
    low, high = measure.rail(data["time"], need(data, "xdut.bst"), need(data, "sw"), FAST["period"], 1.5e-6)
    print(f"efficiency_pct = {percent:.4g}")
    print(f"driver_loss_mw = {driver * 1e3:.4g}")
    print(f"switch_node_power_mw = {p_sw * 1e3:.4g}")
    print(f"input_power_mw = {p_in * 1e3:.4g}")
    print(f"rail_min_v = {low:.4g}")
    print(f"rail_max_v = {high:.4g}")
    print(f"rail_droop_v = {measure.droop(data['time'], need(data, 'xdut.bst'), need(data, 'sw'), vdd, 1.5e-6):.4g}")


def bench_low(folder, vdd, vddl):
    data = load(folder, "low.raw")
    percent, p_sw, p_in, driver = power_figures(data, vdd, vddl, LOW["period"], 3e-6)
    print(f"efficiency_pct = {percent:.4g}")
    print(f"driver_loss_mw = {driver * 1e3:.4g}")
    print(f"switch_node_power_mw = {p_sw * 1e3:.4g}")
    print(f"input_power_mw = {p_in * 1e3:.4g}")


def setting():
    """Period and settling time of the range that the run was given."""
    value = signoff_number("RANGE_FAST")
    if value not in (0.0, 1.0):
        raise PostError(f"SIGNOFF_RANGE_FAST is {value:g}, not 0 or 1")
    return FAST if value else LOW


def bench_function(folder, vdd, vddl):
    data = load(folder, "function.raw")
    time, case = data["time"], setting()
    settle = case["settle"]
    bad, periods = measure.bad_cycles(time, need(data, "pwm"), need(data, "sw"), vdd, settle)
    low, high = measure.rail(time, need(data, "xdut.bst"), need(data, "sw"), case["period"], settle)
    falls = measure.crossings(time, need(data, "xdut.ok"), 0.5 * vdd, -1)
    print(f"periods = {periods}")
    print(f"bad_cycles = {bad}")
    print(f"ok_falls = {int(np.sum(falls > settle))}")
    print(f"rail_min_v = {low:.4g}")
    print(f"rail_max_v = {high:.4g}")


def last_periods(time, period, count, end=None):
    """Start and stop of each of the last count whole periods of the run, or of those
    that end at end."""
    start = (time[-1] if end is None else end) - count * period
    if start < time[0]:
        raise PostError(f"the run is shorter than {count} periods")
    return [(start + k * period, start + (k + 1) * period) for k in range(count)]


def rail_peaks(time, rail, period, count):
    """Highest rail in each of the last count whole periods."""
    peaks = []
    for begin, end in last_periods(time, period, count):
        inside = (time >= begin) & (time < end)
        if not inside.any():
            raise PostError("a period holds no sample")
        peaks.append(rail[inside].max())
    return np.array(peaks)


def bench_loop(folder, vdd, vddl):
    data = load(folder, "loop.raw")
    time, case = data["time"], setting()
    rail = need(data, "xdut.bst") - need(data, "sw")

    # the preset settles in two periods, and the run is judged from there to the end
    low, high = measure.rail(time, need(data, "xdut.bst"), need(data, "sw"), case["period"],
                             2 * case["period"])
    peaks = rail_peaks(time, rail, case["period"], 6)
    print(f"rail_min_v = {low:.4g}")
    print(f"rail_max_v = {high:.4g}")
    print(f"limit_cycle_mv = {(peaks.max() - peaks.min()) * 1e3:.4g}")


def first_short_pulse(time, pwm, vddl, period):
    """Rise of the first PWM pulse shorter than a quarter of a period: the first duty step."""
    rises = measure.crossings(time, pwm, 0.5 * vddl, +1)
    falls = measure.crossings(time, pwm, 0.5 * vddl, -1)
    for rise in rises:
        later = falls[falls > rise]
        if len(later) and later[0] - rise < 0.25 * period:
            return float(rise)
    raise PostError("PWM has no pulse shorter than a quarter of a period")


def bench_dutystep(folder, vdd, vddl):
    """Rail from the first duty step (50% to 5%) to the end of the run, and the spread of
    the rail's means over the four periods before that step, which shows whether the
    start from an empty CBOOT has settled."""
    data = load(folder, "dutystep.raw")
    time, case = data["time"], setting()
    rail = need(data, "xdut.bst") - need(data, "sw")
    period = case["period"]
    step = first_short_pulse(time, need(data, "pwm"), vddl, period)
    means = period_means(time, rail, period, end=step)
    low, high = measure.rail(time, need(data, "xdut.bst"), need(data, "sw"), period, step)
    print(f"step_us = {step * 1e6:.4g}")
    print(f"settle_before_step_mv = {(means.max() - means.min()) * 1e3:.4g}")
    print(f"rail_min_v = {low:.4g}")
    print(f"rail_max_v = {high:.4g}")


RAIL_CASES = [("1", FAST), ("2", FAST), ("3", LOW)]


def bench_rail(folder, vdd, vddl):
    """Rail over the last four periods of each run, and the spread of their means, which
    shows whether the loop has walked from the preset to the set point of this sample."""
    lowest, highest, spread = np.inf, -np.inf, 0.0
    for name, case in RAIL_CASES:
        data = load(folder, f"rail_{name}.raw")
        time = data["time"]
        rail = need(data, "xdut.bst") - need(data, "sw")
        means = period_means(time, rail, case["period"])
        start = last_periods(time, case["period"], 4)[0][0]
        low, high = measure.rail(time, need(data, "xdut.bst"), need(data, "sw"),
                                 case["period"], start)
        print(f"run {name}: rail {low:.3f} to {high:.3f} V, period means spread by "
              f"{(means.max() - means.min()) * 1e3:.1f} mV")
        lowest, highest = min(lowest, low), max(highest, high)
        spread = max(spread, means.max() - means.min())
    print(f"rail_min_v = {lowest:.4g}")
    print(f"rail_max_v = {highest:.4g}")
    print(f"rail_settle_mv = {spread * 1e3:.4g}")


OK_RAIL_MIN = 3.5


def period_means(time, rail, period, count=4, end=None):
    """Mean rail over each of the last count whole periods (of the run, or up to end)."""
    return np.array([measure.mean(time, rail, begin, stop)
                     for begin, stop in last_periods(time, period, count, end)])


def rail_rise_time(time, rail, start, final, fraction=0.9):
    """Time from start until the rail last crosses fraction of its final value."""
    if final < 1.0:
        raise PostError(f"the rail settles at {final:.3g} V")
    below = np.nonzero(rail < fraction * final)[0]
    if not len(below):
        return 0.0
    last = below[-1]
    if last + 1 >= len(time):
        raise PostError("the rail is below 90% of its final value at the end")
    return max(time[last + 1] - start, 0.0)


def ok_rises_below(time, ok, rail, vdd, floor=OK_RAIL_MIN):
    """Rises of OK through half the supply that come while the rail is below floor."""
    rises = measure.crossings(time, ok, 0.5 * vdd, +1)
    return int(np.sum(np.interp(rises, time, rail) < floor))


def bench_startup(folder, vdd, vddl):
    data = load(folder, "startup_run.raw")
    time = data["time"]
    rail = need(data, "xdut.bst") - need(data, "sw")
    enable = measure.crossings(time, need(data, "en"), 0.5 * vddl, +1)
    if not len(enable):
        raise PostError("EN never rises")
    overlap = both_on_time(time, data)
    print(f"peak_pvdd_current_ma = {-need(data, 'i(vpvdd)').min() * 1e3:.4g}")
    print(f"overlap_ns = {overlap * 1e9:.4g}")

    # a run that starts charged shows the forced-set latches, not the rise of the rail
    if rail[0] >= 1.0:
        return
    print(f"missed_after_start = {missed_after_start(time, need(data, 'pwm'), need(data, 'sw'), vdd, enable[0])}")
    # a rail that never charges has no settled value: the rows on the rail figures get none
    # and fail as not measured, while the missed periods above already count every period
    if rail.max() < 1.0:
        print(f"the rail never charges (at most {rail.max():.3g} V), so no rail figure is printed",
              file=sys.stderr)
        return
    # the settled rail is the mean of the last four periods; their spread says whether it has
    # settled, and a row on it fails a run that ends unsettled
    means = period_means(time, rail, setting()["period"])
    final = float(means.mean())
    after = time >= enable[0]
    print(f"rail_final_v = {final:.4g}")
    print(f"rail_settle_mv = {(means.max() - means.min()) * 1e3:.4g}")
    print(f"rail_t90_us = {rail_rise_time(time, rail, enable[0], final) * 1e6:.4g}")
    print(f"rail_peak_v = {rail[after].max():.4g}")
    print(f"ok_rises_low = {ok_rises_below(time, need(data, 'xdut.ok'), rail, vdd)}")


def missed_after_start(time, v_in, v_sw, vdd, enable):
    """Input periods that the switch node misses from the one after its first rise to the
    end; a switch node that never rises after enable misses every period after it."""
    rises = measure.crossings(time, v_sw, 0.5 * vdd, +1)
    rises = rises[rises > enable]
    edges = measure.crossings(time, v_in, 0.5 * (v_in.max() + v_in.min()), +1)
    if not len(rises):
        return int(np.sum(edges > enable))
    # the first pulse may be cut short by OK rising inside it, so counting starts at the
    # next input edge
    after = edges[edges > rises[0]]
    if len(after) < 2:
        raise PostError("fewer than two input periods after the switch node first rises")
    bad, _ = measure.bad_cycles(time, v_in, v_sw, vdd, after[0] - 1e-12)
    return bad


def both_on_time(time, data):
    sw = need(data, "sw")
    both = ((need(data, "xdut.xps.hg0") - sw) > 0.5) & (need(data, "xdut.lg0") > 0.5)
    steps = np.diff(time)
    return float(np.sum(steps[both[:-1]]))


def bench_poweron(folder, vdd, vddl):
    data = load(folder, "poweron.raw")
    settle = follow_time(data["time"], need(data, "pwm"), need(data, "sw"), vdd, FAST["period"])
    print(f"settle_us = {settle * 1e6:.4g}")


def follow_time(time, v_in, v_sw, vdd, period, last=8):
    """Start of the first period from which every period is good to the end (at least last)."""
    edges = measure.crossings(time, v_in, 0.5 * (v_in.max() + v_in.min()), +1)
    if len(edges) < last + 1:
        raise PostError("too few input periods")
    good_from = None
    for k in range(len(edges) - 1, -1, -1):
        start = edges[k]
        try:
            bad, count = measure.bad_cycles(time, v_in, v_sw, vdd, start - 1e-12)
        except measure.MeasureError:
            continue
        if bad == 0 and count >= 1:
            good_from = start
        else:
            break
    if good_from is None or len(edges[edges >= good_from]) < last + 1:
        raise PostError(f"the switch node does not follow the input for {last} periods at the end")
    return good_from


def bench_spread(folder, vdd, vddl):
    data = load(folder, "spread.raw")
    time = data["time"]
    high, low = gates(data, True)
    pwm = need(data, "pwm")
    rising = measure.dead_times(time, pwm, low, high, +1, 0.25e-6)
    falling = measure.dead_times(time, pwm, high, low, -1, 0.25e-6)
    print(f"deadtime_rise_ns = {min(rising) * 1e9:.4g}")
    print(f"deadtime_fall_ns = {min(falling) * 1e9:.4g}")
    print(f"deadtime_min_ns = {min(rising + falling) * 1e9:.4g}")


BENCHES = {
    "fast": bench_fast,
    "low": bench_low,
    "function": bench_function,
    "rail": bench_rail,
    "loop": bench_loop,
    "dutystep": bench_dutystep,
    "startup": bench_startup,
    "poweron": bench_poweron,
    "spread": bench_spread,
}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in BENCHES:
        print(f"usage: python3 -m ostler.post {{{','.join(BENCHES)}}} [FOLDER]", file=sys.stderr)
        return 2
    folder = argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        BENCHES[argv[1]](folder, signoff_number("VDD"), signoff_number("VDDL"))
    except (PostError, measure.MeasureError, raw.RawError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
