"""KoltermReg load traffic: long seeded profiles of reads and writes on the real-number model.

    python3 model/traffic.py --params FILE --out DIR [--cells DIR] [--seeds 1 ... 10] [--length 1e-3]

Each seed makes a profile of bursts between -10 and +10 mA and idle gaps, joined by 1 us edges, and
runs the model under it (model/tb_pwl.sv, built by Verilator). For each run it records the peak
deviation of VTT from VDDQ/2 and the time spent more than 15 mV and 45 mV away, after the first idle
stretch. With --cells (a folder holding the header.spice and cells.spice of a signoff run at the
same corner), the first seed also runs on the transistors, so the two can be compared in deviation
and in speed; each model run's speed ratio is then the transistors' time on the first seed over its
own. The results go to DIR/results.txt and are printed.
"""

import argparse
import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.normpath(os.path.join(HERE, ".."))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))
import bench  # noqa: E402
import fit  # noqa: E402

EDGE = 1e-6          # every change of load takes 1 us (s)
SETTLE = 20e-6       # idle stretch at the start, left out of the figures (s)
BURST = (2e-6, 20e-6)
IDLE_SHARE = 0.25
LIMIT = 10e-3        # load range, either way (A)
BANDS_MV = (15.0, 45.0)


class TrafficError(Exception):
    pass


def profile(seed, length):
    """Corners (time, current) of one seeded profile: idle, then bursts and idle gaps."""
    random = np.random.default_rng(seed)
    corners = [(0.0, 0.0), (SETTLE, 0.0)]
    now, level = SETTLE, 0.0
    while now < length:
        new = 0.0 if random.random() < IDLE_SHARE else float(random.uniform(-LIMIT, LIMIT))
        hold = float(random.uniform(*BURST))
        corners.append((now + EDGE, new))
        corners.append((now + EDGE + hold, new))
        now, level = now + EDGE + hold, new
    return corners


def figures(time_s, vtt, vddq, start=SETTLE, bands=BANDS_MV):
    """Peak |vtt - vddq/2| (mV) and the time spent beyond each band (us), from start on.

    Samples may be uneven: each interval counts as far outside as its mean deviation lies.
    """
    time_s, vtt = np.asarray(time_s, float), np.asarray(vtt, float)
    keep = time_s >= start
    if keep.sum() < 2:
        raise TrafficError("no samples after the settling stretch")
    t, deviation = time_s[keep], np.abs(vtt[keep] - vddq / 2.0) * 1e3
    middle = 0.5 * (deviation[1:] + deviation[:-1])
    step = np.diff(t)
    result = {"peak_mv": float(deviation.max())}
    for band in bands:
        result[f"outside_{band:g}mv_us"] = float(step[middle > band].sum() * 1e6)
    return result


def run_transistors(folder, corners, stop, cells):
    """The first seed's profile on the transistors, from a signoff run's header and cells."""
    folder, cells = os.path.abspath(folder), os.path.abspath(cells)
    return bench.run_transistors(folder, os.path.join(cells, "header.spice"),
                                 os.path.join(cells, "cells.spice"), "traffic", corners, stop,
                                 timeout=36000)


def read(path):
    try:
        return fit.read(path, "time", 2)
    except fit.FitError as error:
        raise TrafficError(str(error)) from None


def row(run, seed, got, took, stop, ratio=None):
    ratio = "-" if ratio is None else f"{ratio:.4g}"
    return (f"{run:12s}  {seed:4d}  {got['peak_mv']:7.2f}  {got['outside_15mv_us']:15.3f}  "
            f"{got['outside_45mv_us']:15.3f}  {took:8.3f}  {stop * 1e6 / took:17.2f}  {ratio:>11s}")


def check_params(params):
    """A parameter file written by model/fit.py (the model itself checks every value)."""
    with open(params, encoding="ascii") as handle:
        if not handle.readline().startswith("# KoltermReg model parameters"):
            raise TrafficError(f"{params} is not a parameter file written by model/fit.py")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--params", required=True, help="the model's fitted parameter file")
    parser.add_argument("--out", required=True, help="folder for the runs and results.txt")
    parser.add_argument("--cells", help="signoff run folder with header.spice and cells.spice")
    parser.add_argument("--seeds", type=int, nargs="+", default=list(range(1, 11)))
    parser.add_argument("--length", type=float, default=1e-3, help="profile length (s)")
    parser.add_argument("--vddq", type=float, default=1.8)
    parser.add_argument("--vcc", type=float, default=3.3)
    arguments = parser.parse_args(argv)
    os.makedirs(arguments.out, exist_ok=True)
    lines = [f"# KoltermReg load traffic on the model; parameters {arguments.params}",
             f"# {arguments.length * 1e3:g} ms a seed, bursts of {BURST[0] * 1e6:g} to {BURST[1] * 1e6:g} us "
             f"between -10 and +10 mA, {IDLE_SHARE:.0%} idle, {EDGE * 1e6:g} us edges; figures from "
             f"{SETTLE * 1e6:g} us on",
             "# run         seed  peak_mv  outside_15mv_us  outside_45mv_us    wall_s  sim_us_per_wall_s  speed_ratio"]
    status = 0
    try:
        check_params(arguments.params)
        command, build_s = bench.build_model(os.path.abspath(arguments.out), "verilator")
        lines.insert(2, f"# model built by Verilator in {build_s:.1f} s, not counted in its wall times")
        print(lines[2], flush=True)
        transistor_s = None
        for seed in arguments.seeds:
            corners = profile(seed, arguments.length)
            stop = corners[-1][0]
            data, took = bench.run_model(arguments.out, command, arguments.params, corners, stop,
                                         arguments.vddq, arguments.vcc, f"model_seed{seed}")
            rows = read(data)
            got = figures(rows[:, 0], rows[:, 1], arguments.vddq)
            transistors = None
            if arguments.cells and seed == arguments.seeds[0]:
                data, transistor_s = run_transistors(arguments.out, corners, stop, arguments.cells)
                rows = read(data)
                transistors = row("transistors", seed, figures(rows[:, 0], rows[:, 1], arguments.vddq),
                                  transistor_s, stop)
            ratio = None if transistor_s is None else bench.speed_ratio(transistor_s, took)
            for line in (row("model", seed, got, took, stop, ratio), transistors):
                if line:
                    lines.append(line)
                    print(line, flush=True)
    except (TrafficError, bench.BenchError, fit.FitError, OSError) as error:
        lines.append(f"# failed: {error}")
        print(f"traffic.py: error: {error}", file=sys.stderr)
        status = 1
    with open(os.path.join(arguments.out, "results.txt"), "w", encoding="ascii") as handle:
        handle.write("\n".join(lines) + "\n")
    return status


if __name__ == "__main__":
    sys.exit(main())
