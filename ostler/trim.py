"""Dead-time trim: sweeps the 3-bit code at 27 C and picks the code nearest 2.5 ns.

  python3 -m ostler.trim signoff          the sign-off bench (SIGNOFF_* set by the tool)
  python3 -m ostler.trim sweep RANGE      production trim at tt, writes build/trim/RANGE.code
"""

import os
import subprocess
import sys

import numpy as np

from . import measure, raw

TARGET = 2.5e-9
RANGES = {"fast": {"fast": 1, "period": 250e-9, "stop": 0.6e-6, "settle": 0.2e-6},
          "low": {"fast": 0, "period": 1e-6, "stop": 1.1e-6, "settle": 0.3e-6}}
CODES = range(8)


class TrimError(Exception):
    pass


def deck(header, netlists, root, name, range_name, code, temp):
    setting = RANGES[range_name]
    lines = [f"* dead time, {range_name} range, code {code}",
             f".include {header}"]
    lines += [f".include {path}" for path in netlists]
    if temp is not None:
        lines.append(f".temp {temp}")
    lines += [f".include {root}/netlist/ostler_gate.spice",
              f".include {root}/bench/rig.spice",
              f".include {root}/bench/tank.spice",
              f".include {root}/bench/steady.spice",
              f".param range_fast={setting['fast']} fc={1 / setting['period']:.6g} "
              f"period={{1/fc}} rload={100 if setting['fast'] else 400}",
              f".param duty=0.5 tdin=5n code={code}",
              ".save v(pwm) v(sw) v(xdut.xps.hg0) v(xdut.xps.hg1) v(xdut.lg0) v(xdut.xps.lg1)",
              ".control",
              "set num_threads=1",
              f"tran 0.5n {setting['stop']:.6g}",
              f"write {name}.raw",
              ".endc",
              ".end", ""]
    return "\n".join(lines)


def simulate(folder, text, name):
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(text)
    with open(os.path.join(folder, f"{name}.log"), "w") as log:
        done = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise TrimError(f"ngspice failed on {path}, see {name}.log")
    return raw.read(os.path.join(folder, f"{name}.raw"))


def edges(data, range_name, vdd):
    """Dead times at rising and falling input edges, and the worst delay (fast range)."""
    setting = RANGES[range_name]
    time, pwm, sw = data["time"], data["pwm"], data["sw"]
    high = [data["xdut.xps.hg0"] - sw]
    low = [data["xdut.lg0"]]
    if setting["fast"]:
        high.append(data["xdut.xps.hg1"] - sw)
        low.append(data["xdut.xps.lg1"])
    rising = measure.dead_times(time, pwm, low, high, +1, setting["settle"])
    falling = measure.dead_times(time, pwm, high, low, -1, setting["settle"])
    delay = measure.delays(time, pwm, sw, vdd, setting["settle"])
    return rising, falling, max(delay.values())


def choose(table):
    """Code whose mean dead time lies nearest the target; table maps code to (rise, fall)."""
    if not table:
        raise TrimError("no code was simulated")
    return min(sorted(table), key=lambda code: abs(np.mean([min(table[code][0]), min(table[code][1])]) - TARGET))


def sweep(folder, header, netlists, root, range_name, vdd, report):
    table = {}
    for code in CODES:
        name = f"sweep_{range_name}_{code}"
        data = simulate(folder, deck(header, netlists, root, name, range_name, code, 27), name)
        rising, falling, _ = edges(data, range_name, vdd)
        table[code] = (rising, falling)
        report(f"{range_name} code {code}: dead time {min(rising) * 1e9:.3f} ns at PWM rising, "
               f"{min(falling) * 1e9:.3f} ns at PWM falling")
    return table, choose(table)


def run_signoff():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        raise TrimError(f"sign-off environment incomplete: {error}") from error
    root = os.getcwd()
    lowest, highest, delay_worst = np.inf, -np.inf, 0.0
    for range_name in RANGES:
        table, code = sweep(folder, header, [netlist], root, range_name, vdd, print)
        print(f"{range_name} chosen code {code}")
        name = f"trimmed_{range_name}"
        data = simulate(folder, deck(header, [netlist], root, name, range_name, code, None), name)
        rising, falling, delay = edges(data, range_name, vdd)
        lowest = min(lowest, min(rising + falling))
        highest = max(highest, max(rising + falling))
        if RANGES[range_name]["fast"]:
            delay_worst = delay
            for end in (0, 7):
                name = f"corner_fast_{end}"
                data = simulate(folder, deck(header, [netlist], root, name, "fast", end, None), name)
                rising, falling, _ = edges(data, "fast", vdd)
                print(f"deadtime_code{end}_ns = {min(rising + falling) * 1e9:.4g}")
    print(f"deadtime_min_ns = {lowest * 1e9:.4g}")
    print(f"deadtime_max_ns = {highest * 1e9:.4g}")
    print(f"delay_max_ns = {delay_worst * 1e9:.4g}")


def run_sweep(range_name):
    root = os.getcwd()
    folder = os.path.join(root, "build", "trim", range_name)
    os.makedirs(folder, exist_ok=True)
    library = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/sky130.lib.spice")
    header = os.path.join(folder, "header.spice")
    with open(header, "w") as handle:
        handle.write(f".lib {library} tt\n.param vdd=5.0 vddl=1.8\n")
    netlists = [os.path.join(root, "build", "netlist", f"{cell}.spice")
                for cell in ("level_shifter", "nonoverlap", "hs_driver", "power_stage", "uvlo")]
    missing = [path for path in netlists if not os.path.exists(path)]
    if missing:
        raise TrimError(f"netlists missing: {' '.join(missing)} (run make netlists)")
    table, code = sweep(folder, header, netlists, root, range_name, 5.0, print)
    print(f"code  rise_ns  fall_ns")
    for entry in sorted(table):
        print(f"{entry:4d}  {min(table[entry][0]) * 1e9:7.3f}  {min(table[entry][1]) * 1e9:7.3f}")
    target = os.path.join(root, "build", "trim", f"{range_name}.code")
    with open(target, "w") as handle:
        handle.write(f"{code}\n")
    print(f"chosen code {code} written to {os.path.relpath(target, root)}")


def main(argv):
    try:
        if argv[1:] == ["signoff"]:
            run_signoff()
        elif len(argv) == 3 and argv[1] == "sweep":
            if argv[2] not in RANGES:
                raise TrimError(f"unknown range {argv[2]!r}: use fast or low")
            run_sweep(argv[2])
        else:
            print(__doc__, file=sys.stderr)
            return 2
    except (TrimError, measure.MeasureError, raw.RawError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
