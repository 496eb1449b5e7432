"""Tests of the waveform measurements."""

import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "measure.py"

spec = importlib.util.spec_from_file_location("measure", SCRIPT)
measure = importlib.util.module_from_spec(spec)
sys.modules["measure"] = measure
spec.loader.exec_module(measure)

FIGURE = re.compile(r"^\s*\S+\s*=\s*\S+")


def write_dat(path, names, columns):
    """Write columns the way ngspice wrdata does with wr_singlescale and wr_vecnames."""
    lines = ["".join(f" {name:<15}" for name in names)]
    for row in zip(*columns):
        lines.append("".join(f"{value: .8e} " for value in row))
    path.write_text("\n".join(lines) + "\n")
    return path


def run_cli(*arguments, env=None):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    environment.update(env or {})
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=30)


def assert_refused(result):
    assert result.returncode != 0
    assert not [line for line in result.stdout.splitlines() if FIGURE.match(line)]
    assert "error" in result.stderr


def gaussian(time, centre, height, width=0.2e-6):
    return height * np.exp(-0.5 * ((time - centre) / width) ** 2)


# ---- synthetic waveforms ----------------------------------------------------------------------

def staircase(loads, levels, bumps_mv, hold=20e-6, ramp=1e-6, step=10e-9):
    """Load plateaus joined by linear ramps, vtt settling to levels with a bump after each edge."""
    knots, load_knots, vtt_knots = [], [], []
    for number, (load, level) in enumerate(zip(loads, levels)):
        begin = number * (hold + ramp)
        knots += [begin, begin + hold]
        load_knots += [load, load]
        vtt_knots += [level, level]
    time = np.linspace(0, knots[-1], int(round(knots[-1] / step)) + 1)
    load = np.interp(time, knots, load_knots)
    vtt = np.interp(time, knots, vtt_knots)
    for number, bump in enumerate(bumps_mv):
        vtt += gaussian(time, (number + 1) * (hold + ramp) + 1e-6, bump * 1e-3)
    return time, vtt, load


def step_file(path, rise_bump_mv, fall_bump_mv):
    # load steps -10 to +10 mA and back, vtt droops 3 mV under the sourced load
    time, vtt, load = staircase([-10e-3, 10e-3, -10e-3], [0.900, 0.897, 0.900],
                                [rise_bump_mv, fall_bump_mv])
    return write_dat(path, ["time", "vtt", "load"], [time, vtt, load])


def func_waveform(errors_mv, vddq=1.62):
    loads = [0, 10e-3, 0, -10e-3, 0]
    levels = [vddq / 2 + error * 1e-3 for error in errors_mv]
    time, vtt, load = staircase(loads, levels, [0] * 4)

    # power-up in the first plateau
    vtt *= np.clip(time / 3e-6, 0, 1)
    supply = vddq * np.clip(time / 2e-6, 0, 1)
    return time, vtt, supply, load


def startup_waveform(dip_mv, bump_mv, end=60e-6):
    # vcc ramps from 1 to 11 us, so it reaches 90% at 10 us
    time = np.linspace(0, end, int(round(end / 10e-9)) + 1)
    vcc = 3.3 * np.clip((time - 1e-6) / 10e-6, 0, 1)
    vtt = 0.9 * np.clip((time - 2e-6) / 3e-6, 0, 1)
    vtt += gaussian(time, 20e-6, 0.1)
    vtt += gaussian(time, 40e-6, -dip_mv * 1e-3)
    vtt += gaussian(time, 45e-6, bump_mv * 1e-3)
    return time, vtt, vcc


def bias_waveform(final=20e-6, tau=2e-6, bump_pct=0.0):
    # vcc ramps from 5 to 15 us (90% at 14 us), the reference wakes up at 12 us
    time = np.linspace(0, 60e-6, 6001)
    vcc = 3.3 * np.clip((time - 5e-6) / 10e-6, 0, 1)
    current = final * np.where(time > 12e-6, 1 - np.exp(-(time - 12e-6) / tau), 0)
    current += gaussian(time, 35e-6, final * bump_pct / 100, width=0.3e-6)
    return time, vcc, current


def bias_dip_waveform(final=20e-6, tau=2e-6, low=0.1):
    # vcc up as in bias_waveform, then 1.5 V from 41 to 51 us with 1 us edges (90% again at 51.82 us);
    # the current falls to low times final in the dip and recovers from 52 us
    time = np.linspace(0, 100e-6, 10001)
    vcc = np.interp(time, [0, 5e-6, 15e-6, 40e-6, 41e-6, 51e-6, 52e-6, 100e-6],
                    [0, 0, 3.3, 3.3, 1.5, 1.5, 3.3, 3.3])
    current = final * np.where(time > 12e-6, 1 - np.exp(-(time - 12e-6) / tau), 0)
    current = np.where(time > 41e-6, final * low, current)
    current = np.where(time > 52e-6, final * (1 - (1 - low) * np.exp(-(time - 52e-6) / tau)), current)
    return time, vcc, current


def bias_ramp_waveform(final=20e-6, wake=950e-6, tau=5e-6):
    # vcc ramps 0 to 3.3 V from 1 us to 1001 us (90% at 901 us)
    time = np.linspace(0, 1040e-6, 10401)
    vcc = 3.3 * np.clip((time - 1e-6) / 1000e-6, 0, 1)
    current = final * np.where(time > wake, 1 - np.exp(-(time - wake) / tau), 0)
    return time, vcc, current


def loop_file(path, gain, start=10.0, stop=1e9, per_decade=40):
    """AC data of a loop broken by a series source: vttsns = vtt + 1, vtt = -T vttsns."""
    freq = np.logspace(np.log10(start), np.log10(stop), int(per_decade * np.log10(stop / start)) + 1)
    loop = gain(2j * np.pi * freq)
    sense = 1 / (1 + loop)
    vtt = -loop * sense
    return write_dat(path, ["frequency", "v(vtt)", "v(vtt)", "v(vttsns)", "v(vttsns)"],
                     [freq, vtt.real, vtt.imag, sense.real, sense.imag])


# ---- parsing ----------------------------------------------------------------------------------

def test_reads_ngspice_ac_layout(tmp_path):
    path = tmp_path / "ac.dat"
    path.write_text(" frequency       v(b)            v(b)           \n"
                    " 1.00000000e+03  9.99960523e-01 -6.28293727e-03 \n"
                    " 3.16227766e+03  9.99605372e-01 -1.98613356e-02 \n"
                    " 1.00000000e+04  9.96067682e-01 -6.25847783e-02 \n")
    data = measure.read_wrdata(path, "frequency", 2)
    assert data.shape == (3, 3)
    assert data[0, 2] == pytest.approx(-6.28293727e-03)


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    (" 0.0 1.0 2.0\n 1.0 1.0 2.0\n", "no header"),
    (" time vtt load\n 0 1 2\n 1e-6 1 2\n 2e-6 1\n", "fields"),
    (" time vtt load\n 0 1 2\n 1e-6 1 x2\n 2e-6 1 2\n", "unreadable"),
    (" time vtt load\n 0 1 2\n 1e-6 nan 2\n 2e-6 1 2\n", "not finite"),
    (" time vtt load\n 0 1 2\n 1e-6 1 inf\n 2e-6 1 2\n", "not finite"),
    (" time vtt load\n 0 1 2\n 2e-6 1 2\n 2e-6 1 2\n", "does not increase"),
    (" time vtt load\n 0 1 2\n 1e-6 1 2\n", "at least 3"),
    (" time vtt\n 0 1\n 1e-6 1\n 2e-6 1\n", "columns"),
    (" frequency vtt load\n 1 1 2\n 2 1 2\n 3 1 2\n", "scale"),
])
def test_refuses_bad_files(tmp_path, text, message):
    path = tmp_path / "step.dat"
    path.write_text(text)
    with pytest.raises(measure.MeasureError, match=message):
        measure.read_wrdata(path, "time", 2)


def test_window_mean_weights_by_time():
    # dense samples at the start must not pull the mean of a ramp down
    time = np.concatenate((np.linspace(0, 0.1, 50), np.linspace(0.2, 1, 5)))
    assert measure.window_mean(time, time, 0, 1) == pytest.approx(0.5)
    assert measure.window_mean(time, time, 0.5, 0.9) == pytest.approx(0.7)


# ---- step ---------------------------------------------------------------------------------------

@pytest.mark.parametrize("rise, fall", [(12, 7), (7, 12)])
def test_step_droop_and_overshoot(tmp_path, rise, fall):
    # droop below the lower band on the rising load, overshoot above the upper band on the falling one
    figures = measure.measure("step", step_file(tmp_path / "step.dat", -rise, fall))
    assert figures["peak_rise_mv"] == pytest.approx(rise, abs=0.01)
    assert figures["peak_fall_mv"] == pytest.approx(fall, abs=0.01)
    assert figures["peak_mv"] == pytest.approx(12, abs=0.01)


def test_step_measures_from_the_band_not_the_new_level(tmp_path):
    # rising edge overshoots 5 mV above its new level, which is 2 mV above the band
    figures = measure.measure("step", step_file(tmp_path / "step.dat", 5, 0))
    assert figures["peak_rise_mv"] == pytest.approx(2, abs=0.01)
    assert figures["peak_fall_mv"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("bumps, rise, fall", [
    ([-9, 3, -5, 8], 9, 8),
    ([-5, 8, -9, 3], 9, 8),
])
def test_step_worst_of_several_edges(tmp_path, bumps, rise, fall):
    time, vtt, load = staircase([-10e-3, 10e-3, -10e-3, 10e-3, -10e-3],
                                [0.900, 0.897, 0.900, 0.897, 0.900], bumps)
    path = write_dat(tmp_path / "step.dat", ["time", "vtt", "load"], [time, vtt, load])
    figures = measure.measure("step", path)
    assert figures["peak_rise_mv"] == pytest.approx(rise, abs=0.01)
    assert figures["peak_fall_mv"] == pytest.approx(fall, abs=0.01)
    assert figures["peak_mv"] == pytest.approx(9, abs=0.01)


def test_step_edges_survive_load_noise():
    time, vtt, load = staircase([-10e-3, 10e-3, -10e-3], [0.900, 0.897, 0.900], [-12, 7])
    load += np.random.default_rng(1).normal(0, 10e-6, load.size)
    figures = measure.measure_step(np.column_stack((time, vtt, load)))
    assert figures["peak_rise_mv"] == pytest.approx(12, abs=0.01)
    assert figures["peak_fall_mv"] == pytest.approx(7, abs=0.01)


def test_step_edge_positions():
    time, _, load = staircase([-10e-3, 10e-3, -10e-3], [0.9] * 3, [])
    edges = measure.find_edges(time, load, 2e-6, 0.01)
    assert [edge.rising for edge in edges] == [True, False]
    assert time[edges[0].start] == pytest.approx(20e-6, abs=30e-9)
    assert time[edges[0].end] == pytest.approx(21e-6, abs=30e-9)
    assert time[edges[1].start] == pytest.approx(41e-6, abs=30e-9)


def test_step_window_stops_at_the_ramp():
    # vtt starts to droop with the ramp; a window that reached 14 ns into it would see 3 mV move
    time, vtt, load = staircase([-10e-3, 10e-3, -10e-3], [0.9] * 3, [], step=2e-9)
    edges = measure.find_edges(time, load, 2e-6, 0.01)
    assert time[edges[0].start] == pytest.approx(20e-6, abs=2e-9)
    assert time[edges[0].end] == pytest.approx(21e-6, abs=2e-9)
    ramp = np.clip((time - 20e-6) / 20e-9, 0, 1) * (time < 22e-6)
    figures = measure.measure_step(np.column_stack((time, vtt - 4e-3 * ramp, load)))
    assert figures["peak_rise_mv"] == pytest.approx(4.0, abs=0.05)
    assert figures["peak_fall_mv"] == pytest.approx(0.0, abs=1e-9)


def test_step_refuses_unsettled_plateau():
    time, vtt, load = staircase([-10e-3, 10e-3, -10e-3], [0.900, 0.897, 0.900], [-12, 7])
    vtt += 2.5e-3 * np.sin(2 * np.pi * time / 0.5e-6) * (time > 35e-6) * (time < 41e-6)
    with pytest.raises(measure.MeasureError, match="plateau 1: not settled"):
        measure.measure_step(np.column_stack((time, vtt, load)))


def test_step_refuses_short_plateau():
    time, vtt, load = staircase([-10e-3, 10e-3, -10e-3], [0.900, 0.897, 0.900], [0, 0], hold=3e-6)
    with pytest.raises(measure.MeasureError, match="shorter than"):
        measure.measure_step(np.column_stack((time, vtt, load)), window=4e-6)


def test_step_refuses_constant_load():
    time, vtt, _ = staircase([0, 0], [0.9, 0.9], [0])
    with pytest.raises(measure.MeasureError, match="no edge"):
        measure.measure_step(np.column_stack((time, vtt, np.full_like(time, 5e-3))))


def test_step_refuses_load_glitch():
    time, vtt, load = staircase([-10e-3, 10e-3, -10e-3], [0.900, 0.897, 0.900], [0, 0])
    load += gaussian(time, 10e-6, 5e-3, width=20e-9)
    with pytest.raises(measure.MeasureError, match="without a plateau"):
        measure.measure_step(np.column_stack((time, vtt, load)))


# ---- func ---------------------------------------------------------------------------------------

@pytest.mark.parametrize("errors", [
    [1.0, -4.0, 2.5, 6.0, -3.0],
    [8.0, -4.0, 2.5, 6.0, -3.0],
    [1.0, -4.0, 2.5, 6.0, -9.0],
])
def test_func_errors_per_plateau(tmp_path, errors):
    path = write_dat(tmp_path / "func.dat", ["time", "vtt", "vddq", "load"], func_waveform(errors))
    figures = measure.measure("func", path)

    # zero load on three plateaus still gives five plateaus
    assert [figures[f"vtt_err_mv_p{number}"] for number in range(5)] == \
        pytest.approx([abs(error) for error in errors], abs=0.01)
    assert "vtt_err_mv_p5" not in figures
    assert figures["vtt_err_mv"] == pytest.approx(max(map(abs, errors)), abs=0.01)


def test_func_refuses_unsettled_power_up():
    time, vtt, supply, load = func_waveform([1, 1, 1, 1, 1])
    vtt += 0.2 * np.exp(-time / 8e-6)
    with pytest.raises(measure.MeasureError, match="plateau 0: not settled"):
        measure.measure_func(np.column_stack((time, vtt, supply, load)))


# ---- startup ------------------------------------------------------------------------------------

@pytest.mark.parametrize("dip, bump, expected", [(9.0, 13.5, 1.5), (18.0, 13.5, 2.0)])
def test_startup_error_after_vcc(tmp_path, dip, bump, expected):
    path = write_dat(tmp_path / "startup.dat", ["time", "vtt", "vcc"], startup_waveform(dip, bump))
    figures = measure.measure("startup", path)
    assert figures["t90_us"] == pytest.approx(10.0, abs=0.01)
    assert figures["err_pct"] == pytest.approx(expected, abs=0.01)


def test_startup_refuses_short_run():
    time, vtt, vcc = startup_waveform(9, 13.5, end=30.5e-6)
    with pytest.raises(measure.MeasureError, match="before t90"):
        measure.measure_startup(np.column_stack((time, vtt, vcc)))


def test_startup_refuses_missing_ramp():
    time, vtt, _ = startup_waveform(9, 13.5)
    with pytest.raises(measure.MeasureError, match="no ramp"):
        measure.measure_startup(np.column_stack((time, vtt, np.full_like(time, 3.3))))


# ---- loop ---------------------------------------------------------------------------------------

def test_loop_two_poles(tmp_path):
    dc, pole1, pole2 = 1000.0, 2 * np.pi * 1e3, 2 * np.pi * 1.5e6
    path = loop_file(tmp_path / "loop.dat", lambda s: dc / ((1 + s / pole1) * (1 + s / pole2)))

    # |T| = 1 solves a quadratic in w^2
    a, b, c = 1 / (pole1 * pole2) ** 2, 1 / pole1 ** 2 + 1 / pole2 ** 2, 1 - dc ** 2
    unity = np.sqrt((-b + np.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - np.degrees(np.arctan(unity / pole1) + np.arctan(unity / pole2))

    figures = measure.measure("loop", path)
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.2)
    assert figures["ugf_mhz"] == pytest.approx(unity / 2 / np.pi / 1e6, rel=0.01)
    assert figures["gm_found"] == 0
    assert "gm_db" not in figures


def test_loop_three_poles(tmp_path):
    # three equal poles cross -180 deg at sqrt(3) p, where |T| = dc / 8
    dc, pole = 4.0, 2 * np.pi * 1e5
    path = loop_file(tmp_path / "loop.dat", lambda s: dc / (1 + s / pole) ** 3)
    unity = pole * np.sqrt(dc ** (2 / 3) - 1)

    figures = measure.measure("loop", path)
    assert figures["pm_deg"] == pytest.approx(180 - 3 * np.degrees(np.arctan(unity / pole)), abs=0.2)
    assert figures["ugf_mhz"] == pytest.approx(unity / 2 / np.pi / 1e6, rel=0.01)
    assert figures["gm_found"] == 1
    assert figures["gm_db"] == pytest.approx(20 * np.log10(8 / dc), abs=0.05)


def test_loop_refuses_inverted_sign(tmp_path):
    path = loop_file(tmp_path / "loop.dat", lambda s: -1000 / (1 + s / 2e4))
    with pytest.raises(measure.MeasureError, match="phase"):
        measure.measure("loop", path)


def test_loop_refuses_sweep_without_crossing(tmp_path):
    path = loop_file(tmp_path / "loop.dat", lambda s: 1000 / (1 + s / 2e4), stop=1e5)
    with pytest.raises(measure.MeasureError, match="never falls through 1"):
        measure.measure("loop", path)


def test_loop_refuses_sweep_starting_above_unity_gain(tmp_path):
    path = loop_file(tmp_path / "loop.dat", lambda s: 1000 / (1 + s / 2e4), start=1e7)
    with pytest.raises(measure.MeasureError, match="lowest frequency"):
        measure.measure("loop", path)


# ---- bias ---------------------------------------------------------------------------------------

@pytest.mark.parametrize("final", [20e-6, -20e-6])
def test_bias_settle_time(tmp_path, final):
    path = write_dat(tmp_path / "bias.dat", ["time", "vcc", "current"], bias_waveform(final))
    figures = measure.measure("bias", path)
    assert figures["start_us"] == pytest.approx(12 + 2 * np.log(50) - 14, abs=0.02)
    assert figures["final_ua"] == pytest.approx(20, rel=1e-3)


def test_bias_settle_time_is_last_exit():
    # a 5% bump at 35 us falls back inside 2% 0.3 us * sqrt(2 ln 2.5) later
    figures = measure.measure_bias(np.column_stack(bias_waveform(bump_pct=5)))
    assert figures["start_us"] == pytest.approx(35 + 0.3 * np.sqrt(2 * np.log(2.5)) - 14, abs=0.02)


def test_bias_refuses_dead_reference():
    time, vcc, current = bias_waveform()
    with pytest.raises(measure.MeasureError, match="did not start"):
        measure.measure_bias(np.column_stack((time, vcc, current * 1e-5)))


def test_bias_refuses_current_still_moving():
    time, vcc, current = bias_waveform()
    current += 1e-6 * np.sin(2 * np.pi * time / 1e-6) * (time > 50e-6)
    with pytest.raises(measure.MeasureError, match="inside the last window"):
        measure.measure_bias(np.column_stack((time, vcc, current)))


def test_bias_ramp_settle_time(tmp_path):
    path = write_dat(tmp_path / "bias_ramp.dat", ["time", "vcc", "current"], bias_ramp_waveform())
    figures = measure.measure("bias_ramp", path)
    assert figures["start_us"] == pytest.approx(950 + 5 * np.log(50) - 901, abs=0.05)


def test_bias_ramp_settled_before_vcc_is_zero():
    figures = measure.measure_bias(np.column_stack(bias_ramp_waveform(wake=500e-6)))
    assert figures["start_us"] == 0


def test_bias_dip_restart_time(tmp_path):
    path = write_dat(tmp_path / "bias_dip.dat", ["time", "vcc", "current"], bias_dip_waveform())
    figures = measure.measure("bias_dip", path)
    restart = 52 + 2 * np.log(0.9 / 0.02) - (51 + 1.47 / 1.8)
    assert figures["restart_us"] == pytest.approx(restart, abs=0.02)
    assert figures["final_ua"] == pytest.approx(20, rel=1e-3)


def test_bias_dip_times_from_the_last_rise():
    data = np.column_stack(bias_dip_waveform())
    settle = 52 + 2 * np.log(0.9 / 0.02)
    first = measure.measure_bias(data)["start_us"]
    last = measure.measure_bias(data, rise="last")["start_us"]
    assert first == pytest.approx(settle - 14, abs=0.02)
    assert last == pytest.approx(settle - (51 + 1.47 / 1.8), abs=0.02)


def test_bias_dip_that_keeps_the_current_in_band_is_zero():
    figures = measure.measure_bias_dip(np.column_stack(bias_dip_waveform(low=0.99)))
    assert figures["restart_us"] == 0


def test_bias_dip_refuses_supply_without_rise():
    time, _, current = bias_dip_waveform()
    vcc = np.full_like(time, 3.3)
    with pytest.raises(measure.MeasureError, match="never rises"):
        measure.measure_bias_dip(np.column_stack((time, vcc, current)))


def test_bias_refuses_unknown_rise():
    with pytest.raises(measure.MeasureError, match="rise must be"):
        measure.measure_bias(np.column_stack(bias_dip_waveform()), rise="middle")


# ---- command line -------------------------------------------------------------------------------

def test_cli_reads_signoff_dir(tmp_path):
    step_file(tmp_path / "step.dat", -12, 7)
    result = run_cli("step", env={"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert set(figures) == {"peak_mv", "peak_rise_mv", "peak_fall_mv"}
    assert float(figures["peak_rise_mv"]) == pytest.approx(12, abs=0.01)


def test_cli_bias_dip_reads_signoff_dir(tmp_path):
    write_dat(tmp_path / "bias_dip.dat", ["time", "vcc", "current"], bias_dip_waveform())
    result = run_cli("bias_dip", env={"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert set(figures) == {"restart_us", "final_ua"}


def test_cli_loop_prints_gain_margin(tmp_path):
    path = loop_file(tmp_path / "loop.dat", lambda s: 4 / (1 + s / 6e5) ** 3)
    result = run_cli("loop", path)
    assert result.returncode == 0, result.stderr
    assert [line.split(" = ")[0] for line in result.stdout.splitlines()] == \
        ["pm_deg", "ugf_mhz", "gm_db", "gm_found"]


def write_case(tmp_path, case):
    """A refused input for the command line, as (kind, file)."""
    path = tmp_path / "case.dat"
    if case == "missing":
        return "step", tmp_path / "absent.dat"
    if case == "empty":
        path.write_text("")
    elif case == "garbled":
        step_file(path, -12, 7)
        lines = path.read_text().splitlines()
        lines[100] = lines[100][:20] + "#garbled"
        path.write_text("\n".join(lines) + "\n")
    elif case == "columns":
        write_dat(path, ["time", "vtt", "load", "vddq"], func_waveform([1] * 5))
    elif case == "nan":
        time, vtt, load = staircase([-10e-3, 10e-3, -10e-3], [0.9] * 3, [0, 0])
        vtt[2000] = np.nan
        write_dat(path, ["time", "vtt", "load"], [time, vtt, load])
    elif case == "unsettled":
        time, vtt, load = staircase([-10e-3, 10e-3, -10e-3], [0.9] * 3, [0, 0])
        vtt += 0.01 * np.sin(2 * np.pi * time / 1e-6)
        write_dat(path, ["time", "vtt", "load"], [time, vtt, load])
    elif case == "no_edge":
        time, vtt, load = staircase([1e-3, 1e-3], [0.9] * 2, [0])
        write_dat(path, ["time", "vtt", "load"], [time, vtt, load])
    elif case == "no_crossing":
        loop_file(path, lambda s: 1000 / (1 + s / 2e4), stop=1e5)
        return "loop", path
    elif case == "dip_garbled":
        write_dat(path, ["time", "vcc", "current"], bias_dip_waveform())
        lines = path.read_text().splitlines()
        lines[5000] = lines[5000].replace("e", "x", 1)
        path.write_text("\n".join(lines) + "\n")
        return "bias_dip", path
    elif case == "dip_columns":
        time, vcc, current = bias_dip_waveform()
        write_dat(path, ["time", "current"], [time, current])
        return "bias_dip", path
    elif case == "ramp_missing":
        return "bias_ramp", tmp_path / "absent.dat"
    elif case == "dead_bias":
        time, vcc, current = bias_waveform()
        write_dat(path, ["time", "vcc", "current"], [time, vcc, current * 1e-6])
        return "bias", path
    return "step", path


@pytest.mark.parametrize("case", ["missing", "empty", "garbled", "columns", "nan", "unsettled",
                                  "no_edge", "no_crossing", "dead_bias", "dip_garbled",
                                  "dip_columns", "ramp_missing"])
def test_cli_refuses(tmp_path, case):
    assert_refused(run_cli(*write_case(tmp_path, case)))


def test_cli_refuses_without_file_or_signoff_dir():
    assert_refused(run_cli("func"))
