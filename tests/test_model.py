"""Tests of the real-number model (model/kreg_model.sv) in Icarus Verilog.

Each test compiles the model with a testbench from tests/cases/ and a parameter file made from
tests/cases/model_base.params, and checks a figure with a known answer.
"""

import cmath
import math
import os
import re
import subprocess

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
MODEL = os.path.join(ROOT, "model", "kreg_model.sv")
CASES = os.path.join(os.path.dirname(__file__), "cases")
UT = 0.02585


def base_params():
    values = {}
    with open(os.path.join(CASES, "model_base.params"), encoding="ascii") as handle:
        for line in handle:
            line = line.strip()
            if not line or line.startswith("#"):
                continue
            name, value = (part.strip() for part in line.split("="))
            values[name] = float(value)
    return values


def write_params(path, values):
    with open(path, "w", encoding="ascii") as handle:
        for name, value in values.items():
            handle.write(f"{name} = {value!r}\n")


def run(tmp_path, bench, params_path, **parameters):
    """Compile and run one testbench; return its printed figures, or raise with its output."""
    binary = tmp_path / "sim.vvp"
    command = ["iverilog", "-g2012", "-o", str(binary)]
    command += [f"-Ptb.{name}={value!r}" for name, value in parameters.items()]
    command += [os.path.join(CASES, bench), MODEL]
    subprocess.run(command, check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(binary), f"+kreg_params={params_path}"],
                            capture_output=True, text=True, timeout=600)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise RuntimeError(result.stdout + result.stderr)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    return {name: float(value) for name, value in figures.items()}


def test_output_capacitor_step(tmp_path):
    """1 mA out of 1 nF falls by 1 V/us; through 0.4 Ohm into a 1 F capacitor it steps by 0.4 mV."""
    values = base_params()
    values.update(is_src=0.0, is_snk=0.0, esr=0.0)
    write_params(tmp_path / "ramp.params", values)
    figures = run(tmp_path, "model_rc.sv", tmp_path / "ramp.params")
    assert figures["ramp_mv_per_us"] == pytest.approx(1000.0, rel=0.01)
    values.update(cout=1.0, esr=0.4)
    write_params(tmp_path / "step.params", values)
    figures = run(tmp_path, "model_rc.sv", tmp_path / "step.params")
    assert figures["esr_step_mv"] == pytest.approx(0.4, rel=0.01)


def logit(p):
    return math.log(p / (1.0 - p))


def amp_current(values, side, error):
    """The model's amplifier into one output at the error e = vddq/2 + vos - vttsns."""
    sign = 1.0 if side == "src" else -1.0
    current = values[f"ia_{side}"] / (1.0 + math.exp(-sign * error / values["va"])) - values[f"ic_{side}"]
    return min(max(current, -values[f"idn_{side}"]), values[f"iup_{side}"])


def test_dead_band_crossed_by_a_ramp(tmp_path):
    """The sink output turns on at vos + va logit(ic_snk / ia_snk) above vddq/2 and the source output
    at vos - va logit(ic_src / ia_src): 9.5 mV and 3.8 mV below vddq/2 here, a band of 5.7 mV."""
    values = base_params()
    write_params(tmp_path / "p.params", values)
    figures = run(tmp_path, "model_band.sv", tmp_path / "p.params")
    snk = values["vos"] + values["va"] * logit(values["ic_snk"] / values["ia_snk"])
    src = values["vos"] - values["va"] * logit(values["ic_src"] / values["ia_src"])
    assert snk - src > 5e-3, "the test's law should have a dead band"
    assert figures["snk_edge_mv"] == pytest.approx(snk * 1e3, abs=0.01)
    assert figures["src_edge_mv"] == pytest.approx(src * 1e3, abs=0.01)


def ekv_slope(is_, n, rs, current):
    """dI/dv of the law is ln(1 + e^u)^2, u = (v - rs I) / (2 n ut), at the given current."""
    root = math.sqrt(current / is_)
    u = math.log(math.exp(root) - 1.0)
    slope = is_ * 2.0 * root * (1.0 / (1.0 + math.exp(-u))) / (2.0 * n * UT)
    return slope / (1.0 + slope * rs)


def diode(current, ik):
    return math.sqrt(current) * (1.0 - math.exp(-math.sqrt(current / ik)))


def source_loop_gain(values, current, freq):
    """The model's source loop, linearised at the source device's current, at freq (Hz)."""
    s = 2j * math.pi * freq
    # the source output's current is zero at rest, where its share is ic_src / ia_src
    share = values["ic_src"] / values["ia_src"]
    gm = values["ia_src"] * share * (1.0 - share) / values["va"]
    gp = ekv_slope(values["is_src"], values["n_src"], values["rs_src"], current)
    r = 1.0 / (1.0 / values["rc_src"] + diode(current, values["ik_src"]) / values["kt_src"])
    series = r + 1.0 / (s * values["cc_src"])
    node = series / (1.0 + s * values["cp_src"] * series)
    out = 1.0 / (s * values["cout"]) + values["esr"]
    slow = s * values["ts_src"] / (1.0 + s * values["ts_src"])
    follower = (values["fa_src"] - values["fs_src"] * slow) / (1.0 + s * values["tau_src"])
    # the source device follows its gate, its threshold rising with vtt by body_src
    return gm * node * follower * gp * out / (1.0 + (1.0 + values["body_src"]) * gp * out)


def unity_crossing(values, current):
    low, high = 1e3, 1e9
    for _ in range(100):
        middle = math.sqrt(low * high)
        if abs(source_loop_gain(values, current, middle)) > 1.0:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def test_source_loop_phase_margin(tmp_path):
    """At the crossover of the linearised loop, the simulated loop gain is 1 with its phase margin."""
    values = base_params()
    write_params(tmp_path / "p.params", values)
    current = 1.0e-3 + 5.0e-6
    freq = unity_crossing(values, current)
    margin = 180.0 + math.degrees(cmath.phase(source_loop_gain(values, current, freq)))
    assert 30.0 < margin < 80.0, "the test's loop should have a two-pole margin"
    figures = run(tmp_path, "model_loop.sv", tmp_path / "p.params", FREQ=freq)
    vtt = complex(figures["vtt_re"], figures["vtt_im"])
    sense = complex(figures["sns_re"], figures["sns_im"])
    gain = -vtt / sense
    # linearised at the simulated current
    expected = source_loop_gain(values, figures["ipass_ma"] * 1e-3, freq)
    assert abs(gain) == pytest.approx(abs(expected), rel=0.05)
    assert abs(gain) == pytest.approx(1.0, rel=0.1)
    assert 180.0 + math.degrees(cmath.phase(gain)) == pytest.approx(margin, abs=3.0)


def test_clamp_and_boost(tmp_path):
    """The source output rests where its clamp supplies idn_src; the sink output rises with iup_snk,
    the boost and the drive's cap."""
    values = base_params()
    values.update(is_src=0.0, is_snk=0.0)
    write_params(tmp_path / "p.params", values)
    figures = run(tmp_path, "model_clamp.sv", tmp_path / "p.params")
    assert amp_current(values, "src", values["vos"] - 0.2) == -values["idn_src"]
    assert amp_current(values, "snk", values["vos"] - 0.2) == values["iup_snk"]
    assert figures["src_clamp_ua"] == pytest.approx(values["idn_src"] * 1e6, rel=1e-3)
    n = values["cl_n_src"]
    level = values["cl_v_src"] - 2 * n * UT * math.log(math.exp(math.sqrt(values["idn_src"] / values["cl_is_src"])) - 1)
    assert figures["src_level"] == pytest.approx(level, abs=1e-4)
    boost = values["kb"] * (values["idn_src"] - values["ibth"])
    # 200 mV holds the drive at its cap
    assert values["kd"] * (values["iup_snk"] - values["idth"]) > 1.2 * values["idmax"]
    slope = (values["iup_snk"] + boost + values["idmax"]) / (values["cp_snk"] + values["cc_snk"]) * 1e-6
    assert figures["snk_slope_v_per_us"] == pytest.approx(slope, rel=0.01)


def drive_level(values, current):
    """The drive's law, min(kd idw ln(1 + e^((current - idth) / idw)), idmax)."""
    z = (current - values["idth"]) / values["idw"]
    return min(values["kd"] * values["idw"] * math.log1p(math.exp(z)), values["idmax"])


def drive_rise(values, level, start, time):
    """did/dt = (level - id) sqrt(id + idon) / ksd from start: with y = sqrt(id + idon) and
    y_end = sqrt(level + idon), y = y_end tanh(y_end t / (2 ksd) + atanh(y0 / y_end))."""
    end = math.sqrt(level + values["idon"])
    y = end * math.tanh(end * time / (2.0 * values["ksd"]) + math.atanh(math.sqrt(start + values["idon"]) / end))
    return y * y - values["idon"]


def test_drive_follows_its_law_and_lag(tmp_path):
    """30 mV above vddq/2 from rest: the drive rises to its law's level along the closed-form lag."""
    values = base_params()
    values.update(is_src=0.0, is_snk=0.0)
    write_params(tmp_path / "p.params", values)
    figures = run(tmp_path, "model_drive.sv", tmp_path / "p.params", OFFSET=0.03)
    current = amp_current(values, "snk", values["vos"] - 0.03)
    assert figures["amp_snk_ua"] == pytest.approx(current * 1e6, rel=1e-6)
    level = drive_level(values, current)
    assert 0.1 * values["idmax"] < level < 0.9 * values["idmax"], "the test should sit on the law's line"
    assert figures["drive_ua"] == pytest.approx(level * 1e6, rel=1e-4)
    start = drive_level(values, amp_current(values, "snk", values["vos"]))
    assert figures["drive_start_ua"] == pytest.approx(start * 1e6, abs=1e-3)
    for name, time in (("drive_10ns_ua", 10e-9), ("drive_20ns_ua", 20e-9), ("drive_40ns_ua", 40e-9)):
        assert figures[name] == pytest.approx(drive_rise(values, level, start, time) * 1e6, rel=0.03), name


def test_drive_cap_and_threshold(tmp_path):
    """200 mV: the drive stops at idmax; at vddq/2, under the threshold: nearly nothing flows."""
    values = base_params()
    values.update(is_src=0.0, is_snk=0.0)
    write_params(tmp_path / "p.params", values)
    figures = run(tmp_path, "model_drive.sv", tmp_path / "p.params", OFFSET=0.2)
    assert figures["drive_ua"] == pytest.approx(values["idmax"] * 1e6, rel=1e-4)
    figures = run(tmp_path, "model_drive.sv", tmp_path / "p.params", OFFSET=0.0)
    current = amp_current(values, "snk", values["vos"])
    assert current < values["idth"] - 2.0 * values["idw"]
    assert figures["drive_ua"] == pytest.approx(drive_level(values, current) * 1e6, rel=1e-3)
    assert figures["drive_ua"] < 0.02 * values["kd"] * values["idw"] * 1e6


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(RuntimeError, match="cannot open parameter file"):
        run(tmp_path, "model_rc.sv", tmp_path / "none.params")


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("va = ", "vax = "), "no parameter named vax"),
    (lambda text: re.sub(r"^cout = .*$", "cout = 1 nF", text, flags=re.M), "unreadable line"),
    (lambda text: re.sub(r"^esr = .*$", "esr = x", text, flags=re.M), "unreadable line"),
    (lambda text: re.sub(r"^esr = .*$", "", text, flags=re.M), "no value for esr"),
    (lambda text: text + "va = 0.05\n", "va given twice"),
    (lambda text: text.replace("cc_src = ", "cc_src = -"), "cc_src is negative"),
    (lambda text: text.replace("kd = ", "kd = -"), "kd is negative"),
    (lambda text: re.sub(r"^idon = .*$", "", text, flags=re.M), "no value for idon"),
    (lambda text: re.sub(r"^ksd = .*$", "ksd = 1e-14", text, flags=re.M), "lag at the cap under two steps"),
    (lambda text: re.sub(r"^idw = .*$", "idw = 0", text, flags=re.M), "knee is zero"),
    (lambda text: re.sub(r"^ik_src = .*$", "ik_src = 0", text, flags=re.M), "knee or slope is zero"),
    (lambda text: re.sub(r"^nt_snk = .*$", "nt_snk = 0", text, flags=re.M), "knee or slope is zero"),
    (lambda text: re.sub(r"^ic_snk = .*$", "ic_snk = 10e-6", text, flags=re.M), "no dead band"),
    (lambda text: re.sub(r"^vos = .*$", "vos = 0.2", text, flags=re.M), "does not pull down at rest"),
    (lambda text: re.sub(r"^rs_src = .*$", "", text, flags=re.M), "no value for rs_src"),
    (lambda text: re.sub(r"^body_src = .*$", "body_src = -0.2", text, flags=re.M), "body_src is negative"),
])
def test_garbled_parameter_file_fails(tmp_path, change, message):
    write_params(tmp_path / "good.params", base_params())
    text = (tmp_path / "good.params").read_text(encoding="ascii")
    garbled = change(text)
    assert garbled != text
    (tmp_path / "bad.params").write_text(garbled, encoding="ascii")
    with pytest.raises(RuntimeError, match=message):
        run(tmp_path, "model_rc.sv", tmp_path / "bad.params")
