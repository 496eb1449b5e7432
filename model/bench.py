"""KoltermReg model benches, run by signoff as commands at one corner and sample.

    python3 model/bench.py model   fit the model from the blocks, run the model's load step in
                                   Verilator and in Icarus and the transistors' (benches/step.sp),
                                   print step_err_pct and the times and speed ratio of the runs
    python3 model/bench.py zero    the triodes' resistance against the pass current: the span of the
                                   adaptive zero and the fitted triode law

Both take the corner's header and cells from $SIGNOFF_HEADER and $SIGNOFF_NETLIST and work in
$SIGNOFF_DIR. A failed simulation, fit or measurement exits non-zero; nothing is read from an
earlier run.
"""

import math
import os
import re
import subprocess
import sys
import time

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.normpath(os.path.join(HERE, ".."))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))
import fit  # noqa: E402
from measure import MeasureError, measure_step, read_wrdata  # noqa: E402

STEP_DECK = os.path.join(ROOT, "benches", "step.sp")
TOP = os.path.join(ROOT, "cells", "kreg_top.sp")
MODEL = fit.MODEL
TESTBENCH = os.path.join(ROOT, "model", "tb_pwl.sv")
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}

# pass currents between which the zero's span is read (A)
SPAN_LOW = 0.1e-3
SPAN_HIGH = 10e-3
# the triode's conductance is read no lower than this (S): 1 GOhm, far above Rc, stands for off
G_FLOOR = 1e-9


class BenchError(Exception):
    pass


def number(text):
    """A SPICE number with an optional scale letter (10m, 31u, 5n)."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnum]?)", text.strip().lower())
    if not match:
        raise BenchError(f"unreadable number '{text}'")
    scale = 1e6 if match.group(2) == "meg" else UNITS[match.group(2)]
    return float(match.group(1)) * scale


def step_profile(deck_text):
    """The load's corners (time, current) and the transient's stop time from the step deck."""
    match = re.search(r"^iload\s+\S+\s+\S+\s+pwl\(([^)]*)\)", deck_text, re.M | re.I)
    if not match:
        raise BenchError("the step deck has no iload pwl line")
    values = [number(field) for field in match.group(1).split()]
    if len(values) < 4 or len(values) % 2:
        raise BenchError("the step deck's pwl has no whole pairs")
    corners = list(zip(values[0::2], values[1::2]))
    stop = re.search(r"^tran\s+\S+\s+(\S+)", deck_text, re.M | re.I)
    if not stop:
        raise BenchError("the step deck has no tran line")
    return corners, number(stop.group(1))


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDDQ", "SIGNOFF_VDD",
             "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)} (run by signoff)")
    return {name: os.environ[name] for name in names}


def transistor_deck(folder, header, netlist, name, corners=None, stop=None):
    """benches/step.sp on the corner's cells, written to folder as name.sp: kreg_top without its
    includes, the header and the cells in place of the include; optionally another load (corners)
    and stop time. The deck writes name.dat."""
    with open(TOP, encoding="ascii") as handle:
        top = [line for line in handle if not line.lower().startswith(".include")]
    with open(os.path.join(folder, "kreg_top.sp"), "w", encoding="ascii") as handle:
        handle.writelines(top)
    with open(STEP_DECK, encoding="ascii") as handle:
        text = handle.read()

    def replace(pattern, new, what):
        nonlocal text
        text, count = re.subn(pattern, new, text, flags=re.M | re.I)
        if count != 1:
            raise BenchError(f"the step deck has no single {what}")

    replace(r"^\.include\s+\.\./cells/kreg_top\.sp\s*$",
            lambda _: f".include {header}\n.include {netlist}\n.include kreg_top.sp", "include of kreg_top")
    if corners is not None:
        pairs = " ".join(f"{when!r} {current!r}" for when, current in corners)
        replace(r"^(iload\s+\S+\s+\S+\s+)pwl\([^)]*\)", lambda m: m.group(1) + f"pwl({pairs})",
                "iload pwl line")
    if stop is not None:
        replace(r"^tran\s+(\S+)\s+\S+", lambda m: f"tran {m.group(1)} {stop!r}", "tran line")
    replace(r"^wrdata step\.dat", lambda _: f"wrdata {name}.dat", "wrdata line")
    with open(os.path.join(folder, f"{name}.sp"), "w", encoding="ascii") as handle:
        handle.write(text)
    return f"{name}.sp"


def run_transistors(folder, header, netlist, name, corners=None, stop=None, timeout=3600):
    """The step bench's circuit on the transistors (see transistor_deck); returns its data file
    and the time it took (s)."""
    deck = transistor_deck(folder, header, netlist, name, corners, stop)
    started = time.monotonic()
    data = fit.run_ngspice(deck, folder, f"{name}.dat", timeout)
    return data, time.monotonic() - started


def build_model(folder, simulator="verilator"):
    """The model under model/tb_pwl.sv, built in folder by Verilator or Icarus; returns the command
    that runs it and the time the build took (s)."""
    started = time.monotonic()
    if simulator == "verilator":
        objects = os.path.join(folder, "verilator")
        build = ["verilator", "--binary", "--timing", "-Wno-fatal", "-j", "2", "--top-module", "tb_pwl",
                 "--Mdir", objects, "-o", "kreg_tb", TESTBENCH, MODEL]
        command = [os.path.join(objects, "kreg_tb")]
    elif simulator == "icarus":
        binary = os.path.join(folder, "kreg_model.vvp")
        build = ["iverilog", "-g2012", "-o", binary, TESTBENCH, MODEL]
        command = ["vvp", "-n", binary]
    else:
        raise BenchError(f"no simulator named {simulator}")
    try:
        built = subprocess.run(build, capture_output=True, text=True, timeout=1800)
    except OSError as error:
        raise BenchError(f"{build[0]} did not run: {error}") from None
    if built.returncode != 0:
        raise BenchError(f"{build[0]} failed: {(built.stdout + built.stderr).strip()[-500:]}")
    return command, time.monotonic() - started


def run_model(folder, command, params, corners, stop, vddq, vcc, out, every=5):
    """The built model under a piecewise-linear load, one line of output every `every` ns; returns
    its data file and the time it took (s)."""
    load = os.path.join(folder, f"{out}.load")
    with open(load, "w", encoding="ascii") as handle:
        for when, current in corners:
            handle.write(f"{when!r} {current!r}\n")
    data = os.path.join(folder, f"{out}.dat")
    if os.path.exists(data):
        os.remove(data)
    started = time.monotonic()
    result = subprocess.run(command + [f"+kreg_params={params}", f"+load={load}", f"+out={data}",
                                       f"+tstop={stop!r}", f"+vddq={vddq!r}", f"+vcc={vcc!r}", f"+every={every}"],
                            capture_output=True, text=True, timeout=36000)
    took = time.monotonic() - started
    output = result.stdout + result.stderr
    if result.returncode != 0 or "fatal" in output.lower() or "error" in output.lower() or not os.path.exists(data):
        raise BenchError(f"model run failed: {output.strip()[-500:]}")
    return data, took


def peak(data):
    try:
        return measure_step(read_wrdata(data, "time", 2))["peak_mv"]
    except MeasureError as error:
        raise BenchError(f"{os.path.basename(data)}: {error}") from None


def step_error(model_mv, transistor_mv):
    """Error of the model's peak against the transistors', in percent of the transistors'."""
    if transistor_mv <= 0:
        raise BenchError("the transistors' step has no excursion")
    return abs(model_mv - transistor_mv) / transistor_mv * 100.0


def model_bench():
    env = environment()
    folder = env["SIGNOFF_DIR"]
    vddq, vcc = float(env["SIGNOFF_VDDQ"]), float(env["SIGNOFF_VDD"])

    started = time.monotonic()
    params, notes = fit.fit_blocks(folder, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], vddq, vcc)
    fitted = time.monotonic() - started
    path = os.path.join(folder, "kreg_params.txt")
    fit.write_params(path, params, env["SIGNOFF_CORNER"])
    for name, value in notes.items():
        print(f"fit note: {name}: {value}", file=sys.stderr)

    with open(STEP_DECK, encoding="ascii") as handle:
        corners, stop = step_profile(handle.read())
    verilator, build_s = build_model(folder, "verilator")
    icarus, _ = build_model(folder, "icarus")
    model_data, model_s = run_model(folder, verilator, path, corners, stop, vddq, vcc, "model_step")
    icarus_data, icarus_s = run_model(folder, icarus, path, corners, stop, vddq, vcc, "icarus_step")
    tran_data, tran_s = run_transistors(folder, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], "tran_step")

    model_mv, icarus_mv, tran_mv = peak(model_data), peak(icarus_data), peak(tran_data)
    print(f"model_peak_mv = {model_mv:.6g}")
    print(f"icarus_peak_mv = {icarus_mv:.6g}")
    print(f"tran_peak_mv = {tran_mv:.6g}")
    print(f"step_err_pct = {step_error(model_mv, tran_mv):.6g}")
    print(f"fit_s = {fitted:.3g}")
    print(f"build_s = {build_s:.3g}")
    print(f"model_s = {model_s:.3g}")
    print(f"icarus_s = {icarus_s:.3g}")
    print(f"tran_s = {tran_s:.3g}")
    print(f"speed_ratio = {speed_ratio(tran_s, model_s):.4g}")
    print(f"icarus_ratio = {speed_ratio(tran_s, icarus_s):.4g}")


def speed_ratio(tran_s, model_s):
    """How many times faster the model ran than the transistors on the same load."""
    if not (model_s > 0 and tran_s > 0):
        raise BenchError(f"no speed ratio from times of {tran_s} and {model_s} s")
    return tran_s / model_s


def span(current, resistance, low=SPAN_LOW, high=SPAN_HIGH):
    """Ratio of the triode's resistance at the low pass current to that at the high one."""
    current, resistance = np.asarray(current, float), np.asarray(resistance, float)
    order = np.argsort(current)
    current, resistance = current[order], resistance[order]
    if current[0] > low or current[-1] < high:
        raise BenchError(f"the sweep does not reach from {low:g} to {high:g} A")
    at = lambda level: math.exp(np.interp(math.log(level), np.log(current), np.log(resistance)))
    return at(low) / at(high)


def zero_bench():
    env = environment()
    data = fit.run_deck("sweep.sp", env["SIGNOFF_DIR"], env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"])
    rows = fit.read(data, "time", 14)
    _, _, ip_src, it_src, _, ip_snk, it_snk = rows.T[1:8]
    ip_src_low, it_src_low, ip_snk_low, it_snk_low = rows.T[10:14]
    for side, ipass, itriode, ipass_low, itriode_low in (("src", ip_src, it_src, ip_src_low, it_src_low),
                                                         ("snk", ip_snk, it_snk, ip_snk_low, it_snk_low)):
        keep = ipass > 0
        # an off triode leaks either way; below the floor it counts as off
        resistance = 1.0 / np.maximum(itriode[keep] / fit.ZERO_HIGH, G_FLOOR)
        print(f"span_{side} = {span(ipass[keep], resistance):.6g}")
        current, itr = fit.window(ipass, itriode)
        current_low, itr_low = fit.window(ipass_low, itriode_low)
        try:
            law = fit.fit_triode(np.concatenate([current, current_low]),
                                 np.concatenate([np.full(len(current), fit.ZERO_HIGH),
                                                 np.full(len(current_low), fit.ZERO_LOW)]),
                                 np.concatenate([itr, itr_low]))
        except fit.FitError as error:
            print(f"zero: {side}: no triode law: {error}", file=sys.stderr)
            continue
        print(f"kt_{side} = {law['kt']:.6g}")


def main(argv):
    benches = {"model": model_bench, "zero": zero_bench}
    if len(argv) != 2 or argv[1] not in benches:
        print(f"usage: {argv[0]} {'|'.join(benches)}", file=sys.stderr)
        return 2
    try:
        benches[argv[1]]()
    except (BenchError, fit.FitError, subprocess.TimeoutExpired) as error:
        print(f"bench.py {argv[1]}: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
