"""KoltermReg waveform measurements."""

import argparse
import os
import sys
from dataclasses import dataclass

import numpy as np


class MeasureError(Exception):
    pass


# Loads that change by less than this are solver noise, not a step (A)
EXACT_FRACTION = 1e-6
MIN_LOAD_SPAN = 1e-9

# A reference current below this has not started (A)
MIN_BIAS_CURRENT = 1e-9


def read_wrdata(path, scale, columns):
    """Read an ngspice wrdata file into an array of rows, scale first."""
    try:
        with open(path, encoding="ascii") as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from None

    numbered = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not numbered:
        raise MeasureError(f"{path} is empty")

    # check the header
    number, names = numbered[0]
    if _is_number(names[0]):
        raise MeasureError(f"{path}:{number}: no header line (the deck must set wr_vecnames)")
    if names[0] != scale:
        raise MeasureError(f"{path}:{number}: scale is '{names[0]}', expected '{scale}'")
    if len(names) != 1 + columns:
        raise MeasureError(
            f"{path}:{number}: header has {len(names) - 1} columns after the scale, expected {columns}")

    # parse the rows
    rows = []
    for number, fields in numbered[1:]:
        if len(fields) != 1 + columns:
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {1 + columns}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: unreadable number in '{' '.join(fields)}'") from None
        if not all(np.isfinite(row)):
            raise MeasureError(f"{path}:{number}: value is not finite")
        rows.append(row)
    if len(rows) < 3:
        raise MeasureError(f"{path}: {len(rows)} data rows, at least 3 are needed")

    data = np.array(rows)
    stalled = np.nonzero(np.diff(data[:, 0]) <= 0)[0]
    if stalled.size:
        number = numbered[stalled[0] + 2][0]
        raise MeasureError(f"{path}:{number}: {scale} does not increase")
    return data


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def window_samples(time, values, start, stop):
    """Samples of values over [start, stop], with interpolated end points."""
    inside = (time > start) & (time < stop)
    times = np.concatenate(([start], time[inside], [stop]))
    return times, np.interp(times, time, values)


def window_mean(time, values, start, stop):
    """Time average over [start, stop], because ngspice steps are uneven."""
    times, samples = window_samples(time, values, start, stop)
    area = np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(times))
    return area / (stop - start)


def settled(time, values, stop, window, settle_limit, label):
    """Mean over the window that ends at stop, refused if still moving."""
    start = stop - window
    _, samples = window_samples(time, values, start, stop)
    ripple = samples.max() - samples.min()
    if ripple > settle_limit:
        raise MeasureError(
            f"{label}: not settled, vtt moves {ripple * 1e3:.3f} mV peak to peak "
            f"from {start * 1e6:.3f} to {stop * 1e6:.3f} us (limit {settle_limit * 1e3:g} mV)")
    return window_mean(time, values, start, stop)


@dataclass
class Edge:
    start: int
    end: int
    rising: bool


def find_edges(time, load, window, edge_fraction):
    """Edges of a piecewise constant load, as sample indices."""
    span = load.max() - load.min()
    if span <= MIN_LOAD_SPAN:
        raise MeasureError("no edge: the load never changes")
    threshold = edge_fraction * span

    # Take the load as resting once it holds within the threshold for a tenth of the window.
    # A 1 us ramp crosses the threshold every few tens of ns, so it never holds that long.
    rest = window / 10

    edges = []
    level = load[0]
    index = 0
    while True:
        # find where the load leaves its resting level
        moved = np.nonzero(np.abs(load[index:] - level) > threshold)[0]
        if moved.size == 0:
            break
        departure = index + moved[0]

        # start the edge at its last sample still on the old level, so no settling window
        # reaches into the ramp (1% of a 20 mA span is 14 ns into a 1 us edge)
        start = departure - 1
        while start > index and abs(load[start] - level) > EXACT_FRACTION * span:
            start -= 1

        # follow the edge until the load holds still
        anchor = departure
        resting = None
        for sample in range(departure + 1, len(load)):
            if abs(load[sample] - load[anchor]) > threshold:
                anchor = sample
            elif time[sample] - time[anchor] >= rest:
                resting = sample
                break
        if resting is None:
            raise MeasureError(
                f"the load does not come to rest after the edge at {time[start] * 1e6:.3f} us")

        # end the edge where the load enters its new level for good
        new_level = load[resting]
        if abs(new_level - level) <= threshold:
            raise MeasureError(
                f"the load leaves its level at {time[start] * 1e6:.3f} us and returns without a plateau")
        away = np.nonzero(np.abs(load[start:resting + 1] - new_level) > threshold)[0]
        end = start + away[-1] + 1
        while end < resting and abs(load[end] - new_level) > EXACT_FRACTION * span:
            end += 1
        edges.append(Edge(start, end, new_level > level))
        level = new_level
        index = resting

    if not edges:
        raise MeasureError("no edge found in the load")
    return edges


def find_plateaus(time, edges, window):
    """Sample ranges (begin, stop) of the stretches between edges."""
    bounds = [0] + [index for edge in edges for index in (edge.start, edge.end)] + [len(time) - 1]
    plateaus = list(zip(bounds[0::2], bounds[1::2]))
    for number, (begin, stop) in enumerate(plateaus):
        length = time[stop] - time[begin]
        if length < window:
            raise MeasureError(
                f"plateau {number} from {time[begin] * 1e6:.3f} us lasts {length * 1e6:.3f} us, "
                f"shorter than the {window * 1e6:g} us settling window")
    return plateaus


def excursion(values, low, high):
    """Largest distance of values outside [low, high], 0 inside."""
    return max(0.0, values.max() - high, low - values.min())


def crossing_time(time, values, index, level):
    """Time at which values pass level between samples index and index + 1."""
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def vcc_t90(time, vcc, window, rise="first"):
    """Time at which VCC rises through 90% of its final value, on its first or last rise."""
    final = window_mean(time, vcc, time[-1] - window, time[-1])
    if final <= 0:
        raise MeasureError(f"final vcc is {final:g} V, not positive")
    level = 0.9 * final
    if rise == "first":
        if vcc[0] >= level:
            raise MeasureError("vcc starts at 90% of its final value already, so there is no ramp to time")
        above = np.nonzero(vcc >= level)[0]
        if above.size == 0:
            raise MeasureError("vcc never reaches 90% of its final value")
        return crossing_time(time, vcc, above[0] - 1, level)
    if rise == "last":
        rising = np.nonzero((vcc[:-1] < level) & (vcc[1:] >= level))[0]
        if rising.size == 0:
            raise MeasureError("vcc never rises through 90% of its final value")
        return crossing_time(time, vcc, rising[-1], level)
    raise MeasureError(f"rise must be 'first' or 'last', got '{rise}'")


def check_positive(**options):
    for name, value in options.items():
        if not value > 0:
            raise MeasureError(f"{name} must be positive, got {value:g}")


def check_window(window, time):
    check_positive(window=window)
    if window >= time[-1] - time[0]:
        length = (time[-1] - time[0]) * 1e6
        raise MeasureError(f"the data last {length:.3f} us, not longer than the window")


def measure_step(data, window=2e-6, settle_mv=2.0, edge_pct=1.0):
    """Peak VTT excursion beyond the settled band at each load edge."""
    time, vtt, load = data.T
    check_window(window, time)
    check_positive(settle_mv=settle_mv, edge_pct=edge_pct)
    edges = find_edges(time, load, window, edge_pct / 100)
    plateaus = find_plateaus(time, edges, window)

    # settle each plateau
    levels = [settled(time, vtt, time[stop], window, settle_mv * 1e-3, f"plateau {number}")
              for number, (_, stop) in enumerate(plateaus)]

    # measure from the edge start to the end of the plateau that follows
    peaks = {True: [], False: []}
    for number, edge in enumerate(edges):
        before, after = levels[number], levels[number + 1]
        stop = plateaus[number + 1][1]
        peak = excursion(vtt[edge.start:stop + 1], min(before, after), max(before, after))
        peaks[edge.rising].append(peak)
        kind = "rise" if edge.rising else "fall"
        print(f"edge {number} ({kind}) at {time[edge.start] * 1e6:.3f} us: settled "
              f"{before * 1e3:.3f} then {after * 1e3:.3f} mV, excursion {peak * 1e3:.3f} mV",
              file=sys.stderr)

    figures = {"peak_mv": max(peaks[True] + peaks[False]) * 1e3}
    for rising, name in ((True, "peak_rise_mv"), (False, "peak_fall_mv")):
        if peaks[rising]:
            figures[name] = max(peaks[rising]) * 1e3
        else:
            print(f"no {'rising' if rising else 'falling'} edge, {name} is not printed", file=sys.stderr)
    return figures


def measure_func(data, window=2e-6, settle_mv=2.0, edge_pct=1.0):
    """Settled VTT error from VDDQ/2 on every load plateau."""
    time, vtt, vddq, load = data.T
    check_window(window, time)
    check_positive(settle_mv=settle_mv, edge_pct=edge_pct)
    edges = find_edges(time, load, window, edge_pct / 100)
    plateaus = find_plateaus(time, edges, window)

    errors = []
    for number, (begin, stop) in enumerate(plateaus):
        label = f"plateau {number}"
        level = settled(time, vtt, time[stop], window, settle_mv * 1e-3, label)
        half = window_mean(time, vddq, time[stop] - window, time[stop]) / 2
        errors.append(abs(level - half))
        print(f"{label} from {time[begin] * 1e6:.3f} to {time[stop] * 1e6:.3f} us, "
              f"load {load[(begin + stop) // 2] * 1e3:.3f} mA: vtt {level * 1e3:.3f} mV, "
              f"vddq/2 {half * 1e3:.3f} mV", file=sys.stderr)

    figures = {"vtt_err_mv": max(errors) * 1e3}
    for number, error in enumerate(errors):
        figures[f"vtt_err_mv_p{number}"] = error * 1e3
    return figures


def measure_startup(data, window=1e-6, after=20e-6):
    """Largest VTT error from its final value once VCC is up."""
    time, vtt, vcc = data.T
    check_window(window, time)
    if after < 0:
        raise MeasureError(f"after must not be negative, got {after:g}")

    t90 = vcc_t90(time, vcc, window)
    start = t90 + after
    if time[-1] < start + window:
        raise MeasureError(
            f"data end at {time[-1] * 1e6:.3f} us, before t90 + after + window = "
            f"{(start + window) * 1e6:.3f} us")

    final = window_mean(time, vtt, time[-1] - window, time[-1])
    if final <= 0:
        raise MeasureError(f"final vtt is {final * 1e3:.3f} mV, not positive")

    _, samples = window_samples(time, vtt, start, time[-1])
    error = np.max(np.abs(samples - final)) / final * 100
    print(f"vcc at 90% at {t90 * 1e6:.3f} us, final vtt {final * 1e3:.3f} mV", file=sys.stderr)
    return {"err_pct": error, "t90_us": t90 * 1e6}


def loop_gain(data):
    """T = -vtt/vttsns from the AC columns."""
    freq = data[:, 0]
    vtt = data[:, 1] + 1j * data[:, 2]
    sense = data[:, 3] + 1j * data[:, 4]
    if np.any(freq <= 0):
        raise MeasureError("frequencies must be positive")
    if np.any(sense == 0):
        raise MeasureError("vttsns is zero, the loop gain is undefined")
    return freq, -vtt / sense


def loop_margins(freq, gain):
    """Unity-gain frequency, phase margin and gain margin of a loop gain."""
    magnitude_db = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    logf = np.log10(freq)

    # check that the sweep starts below the loop dynamics
    if magnitude_db[0] <= 0:
        raise MeasureError(f"|T| is {abs(gain[0]):.3g} at the lowest frequency, not above 1")
    if abs(phase[0]) >= 90:
        raise MeasureError(f"phase of T is {phase[0]:.1f} deg at the lowest frequency, "
                           "outside +-90 deg of 0")

    # find the first fall through unity
    below = np.nonzero(magnitude_db < 0)[0]
    if below.size == 0:
        raise MeasureError(f"|T| never falls through 1 up to {freq[-1]:g} Hz")
    upper = below[0]
    lower = upper - 1
    fraction = magnitude_db[lower] / (magnitude_db[lower] - magnitude_db[upper])
    log_ugf = logf[lower] + fraction * (logf[upper] - logf[lower])
    phase_ugf = phase[lower] + fraction * (phase[upper] - phase[lower])
    pm = 180 + phase_ugf

    # find the first -180 deg point from the unity-gain frequency up
    logs = np.concatenate(([log_ugf], logf[upper:]))
    phases = np.concatenate(([phase_ugf], phase[upper:]))
    gains = np.concatenate(([0.0], magnitude_db[upper:]))
    reached = np.nonzero(phases <= -180)[0]
    if reached.size == 0:
        return 10 ** log_ugf, pm, None, None
    if reached[0] == 0:
        return 10 ** log_ugf, pm, 0.0, 10 ** log_ugf
    hit = reached[0]
    fraction = (phases[hit - 1] + 180) / (phases[hit - 1] - phases[hit])
    gm = -(gains[hit - 1] + fraction * (gains[hit] - gains[hit - 1]))
    f180 = 10 ** (logs[hit - 1] + fraction * (logs[hit] - logs[hit - 1]))
    return 10 ** log_ugf, pm, gm, f180


def measure_loop(data):
    """Phase margin, unity-gain frequency and gain margin of the VTT loop."""
    freq, gain = loop_gain(data)
    ugf, pm, gm, f180 = loop_margins(freq, gain)
    figures = {"pm_deg": pm, "ugf_mhz": ugf / 1e6}
    if gm is None:
        print(f"phase never reaches -180 deg up to {freq[-1]:g} Hz, no gain margin", file=sys.stderr)
        figures["gm_found"] = 0
    else:
        print(f"phase reaches -180 deg at {f180:g} Hz", file=sys.stderr)
        figures["gm_db"] = gm
        figures["gm_found"] = 1
    return figures


def measure_bias(data, window=2e-6, tol_pct=2.0, rise="first"):
    """Start-up time of the bias current reference, from a rise of VCC through 90%."""
    time, vcc, current = data.T
    check_window(window, time)
    check_positive(tol_pct=tol_pct)

    final = window_mean(time, current, time[-1] - window, time[-1])
    if abs(final) < MIN_BIAS_CURRENT:
        raise MeasureError(f"final current is {final:.3g} A, the reference did not start")
    t90 = vcc_t90(time, vcc, window, rise)

    # find the last exit from the band
    band = abs(final) * tol_pct / 100
    outside = np.nonzero(np.abs(current - final) > band)[0]
    if outside.size == 0:
        t_settle = time[0]
    elif outside[-1] == len(time) - 1:
        raise MeasureError(f"current is outside final +-{tol_pct:g}% at the end of the data")
    else:
        last = outside[-1]
        edge = final + np.sign(current[last] - final) * band
        t_settle = crossing_time(time, current, last, edge)
    if t_settle > time[-1] - window:
        raise MeasureError(f"current is outside final +-{tol_pct:g}% at {t_settle * 1e6:.3f} us, "
                           "inside the last window")

    print(f"vcc at 90% at {t90 * 1e6:.3f} us, current settled at {t_settle * 1e6:.3f} us",
          file=sys.stderr)
    return {"start_us": max(0.0, t_settle - t90) * 1e6, "final_ua": abs(final) * 1e6}


def measure_bias_dip(data, window=2e-6, tol_pct=2.0):
    """Restart time of the bias current reference after VCC dips and returns."""
    figures = measure_bias(data, window, tol_pct, rise="last")
    return {"restart_us": figures["start_us"], "final_ua": figures["final_ua"]}


# kind: scale, columns after the scale, measurement
KINDS = {
    "step": ("time", 2, measure_step),
    "func": ("time", 3, measure_func),
    "startup": ("time", 2, measure_startup),
    "loop": ("frequency", 4, measure_loop),
    "bias": ("time", 2, measure_bias),
    "bias_ramp": ("time", 2, measure_bias),
    "bias_dip": ("time", 2, measure_bias_dip),
}


def measure(kind, path, **options):
    """Read the data file of one kind and return its figures."""
    scale, columns, function = KINDS[kind]
    data = read_wrdata(path, scale, columns)
    return function(data, **options)


def parse_arguments(argv):
    parser = argparse.ArgumentParser(description="Measure a KoltermReg bench waveform.")
    kinds = parser.add_subparsers(dest="kind", required=True)

    def add_kind(name, help_text):
        sub = kinds.add_parser(name, help=help_text)
        sub.add_argument("file", nargs="?", help="wrdata file, default $SIGNOFF_DIR/KIND.dat")
        return sub

    step = add_kind("step", "peak VTT excursion at load steps")
    func = add_kind("func", "settled VTT error from VDDQ/2 per load plateau")
    for sub in (step, func):
        sub.add_argument("--window", type=float, default=2e-6, help="settling window (s)")
        sub.add_argument("--settle-mv", type=float, default=2.0, help="peak to peak allowed in it (mV)")
        sub.add_argument("--edge-pct", type=float, default=1.0,
                         help="load change that marks an edge (%% of the load's range)")

    startup = add_kind("startup", "VTT error after VCC start-up")
    startup.add_argument("--window", type=float, default=1e-6, help="final value window (s)")
    startup.add_argument("--after", type=float, default=20e-6, help="delay after VCC reaches 90%% (s)")

    add_kind("loop", "phase and gain margin from an AC loop-gain sweep")

    bias = add_kind("bias", "start-up time of the bias current reference")
    ramp = add_kind("bias_ramp", "start-up time of the bias current reference on a slow VCC ramp")
    dip = add_kind("bias_dip", "restart time of the bias current reference after a VCC dip")
    for sub in (bias, ramp, dip):
        sub.add_argument("--window", type=float, default=2e-6, help="final value window (s)")
        sub.add_argument("--tol-pct", type=float, default=2.0, help="settling band (%% of final)")
    for sub in (bias, ramp):
        sub.add_argument("--rise", choices=("first", "last"), default="first",
                         help="rise of VCC through 90%% that starts the timing")
    return parser.parse_args(argv)


def main(argv=None):
    arguments = parse_arguments(argv)
    options = {key: value for key, value in vars(arguments).items() if key not in ("kind", "file")}

    # locate the data file
    path = arguments.file
    if path is None:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print(f"measure.py {arguments.kind}: error: no data file given and SIGNOFF_DIR is not set",
                  file=sys.stderr)
            return 1
        path = os.path.join(folder, f"{arguments.kind}.dat")

    try:
        figures = measure(arguments.kind, path, **options)
    except MeasureError as error:
        print(f"measure.py {arguments.kind}: error: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
