"""Post script of the soa bench: worst |Vgs|, |Vgd| and |Vds| of every transistor.

The kit's 5 V devices are symmetric, and an extracted netlist names their two diffusions
in either order, so the source is taken from the bias at each time point: the lower
diffusion of an nfet, the higher one of a pfet; the other is the drain.

Usage: python3 -m ostler.soa [FOLDER] [--raw PATTERN]
Reads run.sp and every raw file that matches PATTERN (soa_*.raw by default) in the run
folder (SIGNOFF_DIR by default). The deck's includes are followed from the project root,
the working folder.
"""

import glob
import os
import sys

import numpy as np

from . import netlist, raw


class SoaError(Exception):
    pass


def worst(devices, runs):
    """For each of vgs, vgd and vds: (largest magnitude, device, run name)."""
    result = {"vgs": (-1.0, None, None), "vgd": (-1.0, None, None), "vds": (-1.0, None, None)}
    bst = (-np.inf, None)
    for run_name, data in runs:
        def node(name):
            if name == "0":
                return 0.0
            if name not in data:
                raise SoaError(f"{run_name}: node {name} is not in the raw file")
            return data[name]

        for path, drain, gate, source, _body, polarity in devices:
            va, vg, vb = node(drain), node(gate), node(source)
            low, high = np.minimum(va, vb), np.maximum(va, vb)
            vs, vd = (low, high) if polarity == "n" else (high, low)
            for key, value in (("vgs", vg - vs), ("vgd", vg - vd), ("vds", vd - vs)):
                peak = float(np.max(np.abs(value)))
                if peak > result[key][0]:
                    result[key] = (peak, path, run_name)
        if "xdut.bst" in data:
            peak = float(np.max(data["xdut.bst"]))
            if peak > bst[0]:
                bst = (peak, run_name)
    return result, bst


def main(argv):
    args = list(argv[1:])
    pattern = "soa_*.raw"
    if "--raw" in args:
        where = args.index("--raw")
        if where + 1 >= len(args):
            print("error: --raw needs a pattern", file=sys.stderr)
            return 2
        pattern = args[where + 1]
        del args[where:where + 2]
    folder = args[0] if args else os.environ.get("SIGNOFF_DIR", ".")
    deck = os.path.join(folder, "run.sp")
    skip = [p for p in (os.environ.get("PDK_ROOT"),) if p]
    try:
        devices = netlist.transistors(deck, os.getcwd(), skip)
        if not devices:
            raise SoaError(f"{deck} holds no transistor")
        paths = sorted(glob.glob(os.path.join(folder, pattern)))
        if not paths:
            raise SoaError(f"no {pattern} in {folder}")
        runs = [(os.path.basename(p)[:-4], raw.read(p)) for p in paths]
        result, bst = worst(devices, runs)
    except (netlist.NetlistError, raw.RawError, SoaError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"{len(devices)} transistors over {len(runs)} runs")
    for key in ("vgs", "vgd", "vds"):
        peak, path, run_name = result[key]
        print(f"worst {key}: {path} in {run_name}")
        print(f"{key}_max_v = {peak:.4g}")
    if bst[1] is None:
        print("error: no run saved xdut.bst", file=sys.stderr)
        return 1
    print(f"bst_max_v = {bst[0]:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
