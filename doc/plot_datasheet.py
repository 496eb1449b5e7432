"""Datasheet curves of KoltermReg from runs of the project's benches.

Runs step, loop, dc, psrr and startup at typical and at fastn_slowp_hot (the worst corner of the
step), with the extracted core as signoff/koltermreg.toml simulates it and no mismatch samples, and
plots the step at both corners and the other curves at typical as small PNG files in doc/datasheet/.
Give --runs DIR to plot the results of an earlier run of this script instead of simulating.
"""

import argparse
import os
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402

CONFIG = "signoff/koltermreg.toml"
WORST_STEP = "fastn_slowp_hot"
LOOP_LOADS = ["100u", "1m", "10m", "-100u", "-1m", "-10m"]
# the dc bench's plateaus: -10 mA to +10 mA in 1 mA steps, each read 0.1 us before its end
DC_LOADS_MA = np.arange(-10, 11)
DC_READ_US = 44.9 + 8.0 * np.arange(21)
SIZE = (5.0, 3.2)


def simulate(out):
    """Run the benches that the plots need; stop on the first failure."""
    command = ["signoff", "sim", CONFIG, "step", "loop", "dc", "psrr", "startup",
               "--corner", "typical," + WORST_STEP, "--samples", "0", "--out", out]
    print(" ".join(command), flush=True)
    # signoff sim exits with 1 when a row is missed (the step is), and with more on an error; a run
    # that wrote no data is caught when its file is read
    status = subprocess.run(command, check=False).returncode
    if status not in (0, 1):
        raise SystemExit(f"plot_datasheet: signoff sim exited with {status}")


def folder(runs, bench, case):
    path = os.path.join(runs, "spec", bench, case)
    if not os.path.isdir(path):
        raise SystemExit(f"plot_datasheet: no run folder {path}")
    return path


def save(figure, name, target):
    figure.tight_layout()
    path = os.path.join(target, name)
    figure.savefig(path, dpi=90)
    plt.close(figure)
    print(f"wrote {path}")


def plot_step(runs, target):
    figure, axes = plt.subplots(1, 2, figsize=(SIZE[0] * 1.6, SIZE[1]))
    for corner, colour in (("typical", "C0"), (WORST_STEP, "C3")):
        data = measure.read_wrdata(os.path.join(folder(runs, "step", corner), "step.dat"), "time", 2)
        time_us = data[:, 0] * 1e6
        for axis, (start, stop) in zip(axes, ((29.0, 35.0), (60.0, 66.0))):
            keep = (time_us >= start) & (time_us <= stop)
            axis.plot(time_us[keep], data[keep, 1] * 1e3, colour, label=corner)
    axes[0].set_title("-10 mA to +10 mA in 1 us")
    axes[1].set_title("+10 mA to -10 mA in 1 us")
    for axis in axes:
        axis.set_xlabel("time (us)")
        axis.grid(True, alpha=0.3)
    axes[0].set_ylabel("VTT (mV)")
    axes[1].legend(loc="upper right", fontsize=8)
    save(figure, "step.png", target)


def plot_loop(runs, target):
    figure, axes = plt.subplots(2, 1, figsize=(SIZE[0], SIZE[1] * 1.6), sharex=True)
    for number, load in enumerate(LOOP_LOADS):
        data = measure.read_wrdata(os.path.join(folder(runs, "loop", f"typical_iload_{load}"), "loop.dat"),
                                   "frequency", 4)
        freq, gain = measure.loop_gain(data)
        ugf, pm, _, _ = measure.loop_margins(freq, gain)
        style = "-" if not load.startswith("-") else "--"
        label = f"{'source' if style == '-' else 'sink'} {load.lstrip('-')}A: {pm:.0f} deg"
        axes[0].semilogx(freq, 20 * np.log10(np.abs(gain)), style, color=f"C{number % 3}", label=label)
        axes[1].semilogx(freq, np.degrees(np.unwrap(np.angle(gain))), style, color=f"C{number % 3}")
    axes[0].axhline(0, color="k", linewidth=0.5)
    axes[1].axhline(-180, color="k", linewidth=0.5)
    axes[0].set_ylabel("|T| (dB)")
    axes[1].set_ylabel("phase of T (deg)")
    axes[1].set_xlabel("frequency (Hz)")
    axes[0].legend(fontsize=7, ncol=2)
    for axis in axes:
        axis.grid(True, which="both", alpha=0.3)
    axes[0].set_ylim(-60, 100)
    save(figure, "loop.png", target)


def plot_dc(runs, target):
    data = measure.read_wrdata(os.path.join(folder(runs, "dc", "typical"), "dc.dat"), "time", 2)
    time_us = data[:, 0] * 1e6
    error_mv = []
    for read in DC_READ_US:
        index = np.searchsorted(time_us, read)
        if index >= len(time_us):
            raise SystemExit(f"plot_datasheet: dc run ends before {read} us")
        error_mv.append((data[index, 1] - data[index, 2] / 2) * 1e3)
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(DC_LOADS_MA, error_mv, "o-")
    axis.axhline(15, color="C3", linewidth=0.8)
    axis.axhline(-15, color="C3", linewidth=0.8)
    axis.set_xlabel("load current, positive sourced (mA)")
    axis.set_ylabel("VTT - VDDQ/2 (mV)")
    axis.set_title("DC regulation, typical")
    axis.grid(True, alpha=0.3)
    save(figure, "dc.png", target)


def plot_psrr(runs, target):
    data = measure.read_wrdata(os.path.join(folder(runs, "psrr", "typical"), "psrr.dat"), "frequency", 4)
    freq = data[:, 0]
    vtt = data[:, 1] + 1j * data[:, 2]
    vcc = data[:, 3] + 1j * data[:, 4]
    figure, axis = plt.subplots(figsize=SIZE)
    axis.semilogx(freq, -20 * np.log10(np.abs(vtt / vcc)))
    axis.axhline(26, color="C3", linewidth=0.8)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("VCC rejection (dB)")
    axis.set_title("VCC rejection at 5 mA sourced, typical")
    axis.grid(True, which="both", alpha=0.3)
    save(figure, "psrr.png", target)


def plot_startup(runs, target):
    data = measure.read_wrdata(os.path.join(folder(runs, "startup", "typical"), "startup.dat"), "time", 2)
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(data[:, 0] * 1e6, data[:, 2], label="VCC")
    axis.plot(data[:, 0] * 1e6, data[:, 1], label="VTT")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("V")
    axis.set_title("Start-up with VDDQ present, typical")
    axis.legend(fontsize=8)
    axis.grid(True, alpha=0.3)
    save(figure, "startup.png", target)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--runs", help="plot an earlier run folder instead of simulating")
    parser.add_argument("--target", default="doc/datasheet", help="folder for the PNG files")
    arguments = parser.parse_args(argv)
    runs = arguments.runs
    if runs is None:
        runs = "build/datasheet"
        simulate(runs)
    os.makedirs(arguments.target, exist_ok=True)
    for plot in (plot_step, plot_loop, plot_dc, plot_psrr, plot_startup):
        plot(runs, arguments.target)
    return 0


if __name__ == "__main__":
    sys.exit(main())
