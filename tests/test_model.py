"""Tests of the real-number model (model/kreg_model.sv) in Verilator and Icarus Verilog.

Each test builds the model with a testbench from tests/cases/ and a parameter file made from
tests/cases/model_base.params, and checks a figure with a known answer. The long runs go through
Verilator; the integrator's own tests and the parameter file's checks run in both simulators.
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
SIMULATORS = ("verilator", "icarus")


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


class Builds:
    """Testbenches built once a session, for each simulator and set of testbench parameters."""

    def __init__(self, folder):
        self.folder = folder
        self.commands = {}

    def command(self, bench, simulator, parameters):
        key = (bench, simulator, tuple(sorted(parameters.items())))
        if key not in self.commands:
            folder = self.folder / f"build{len(self.commands)}"
            folder.mkdir()
            sources = [os.path.join(CASES, bench), MODEL]
            if simulator == "icarus":
                binary = folder / "sim.vvp"
                build = ["iverilog", "-g2012", "-o", str(binary)]
                build += [f"-Ptb.{name}={value!r}" for name, value in parameters.items()]
                self.commands[key] = ["vvp", "-n", str(binary)]
            else:
                build = ["verilator", "--binary", "--timing", "-Wno-fatal", "--top-module", "tb",
                         "--Mdir", str(folder), "-o", "sim"]
                build += [f"-G{name}={value!r}" for name, value in parameters.items()]
                self.commands[key] = [str(folder / "sim")]
            subprocess.run(build + sources, check=True, capture_output=True, text=True)
        return self.commands[key]


@pytest.fixture(scope="session")
def builds(tmp_path_factory):
    return Builds(tmp_path_factory.mktemp("builds"))


def run(builds, bench, params_path, simulator="verilator", **parameters):
    """Run one testbench; return its printed figures, or raise with its output."""
    command = builds.command(bench, simulator, parameters)
    result = subprocess.run(command + [f"+kreg_params={params_path}"], capture_output=True, text=True,
                            timeout=600)
    output = result.stdout + result.stderr
    if result.returncode != 0 or "fatal" in output.lower():
        raise RuntimeError(output)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    return {name: float(value) for name, value in figures.items()}


def test_output_capacitor_step(builds, tmp_path):
    """1 mA out of 1 nF falls by 1 V/us; through 0.4 Ohm into a 1 F capacitor it steps by 0.4 mV."""
    values = base_params()
    values.update(is_src=0.0, is_snk=0.0, esr=0.0)
    write_params(tmp_path / "ramp.params", values)
    figures = run(builds, "model_rc.sv", tmp_path / "ramp.params")
    assert figures["ramp_mv_per_us"] == pytest.approx(1000.0, rel=0.01)
    values.update(cout=1.0, esr=0.4)
    write_params(tmp_path / "step.params", values)
    figures = run(builds, "model_rc.sv", tmp_path / "step.params")
    assert figures["esr_step_mv"] == pytest.approx(0.4, rel=0.01)


def logit(p):
    return math.log(p / (1.0 - p))


def amp_current(values, side, error):
    """The model's amplifier into one output at the error e = vddq/2 + vos - vttsns."""
    sign = 1.0 if side == "src" else -1.0
    current = values[f"ia_{side}"] / (1.0 + math.exp(-sign * error / values["va"])) - values[f"ic_{side}"]
    return min(max(current, -values[f"idn_{side}"]), values[f"iup_{side}"])


def test_dead_band_crossed_by_a_ramp(builds, tmp_path):
    """The sink output turns on at vos + va logit(ic_snk / ia_snk) above vddq/2 and the source output
    at vos - va logit(ic_src / ia_src): 9.5 mV and 3.8 mV below vddq/2 here, a band of 5.7 mV."""
    values = base_params()
    write_params(tmp_path / "p.params", values)
    figures = run(builds, "model_band.sv", tmp_path / "p.params")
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


def drive_law(values, vd, vcc=3.3):
    """The drive's diode and clamp currents with drvg at vd."""
    def ekv(is_, vov, n):
        u = vov / (2.0 * n * UT)
        return is_ * (u if u > 40.0 else math.log1p(math.exp(u))) ** 2
    return (ekv(values["is_dio"], vcc - vd - values["vth_dio"], values["n_dio"]),
            ekv(values["is_dcl"], vd - vcc + values["vth_dcl"], values["n_dcl"]))


def mirror_law(values, vd, vcc=3.3):
    """The mirror's current into the sink output with drvg at vd."""
    u = (vcc - vd - values["vth_mir"]) / (2.0 * values["n_mir"] * UT)
    return values["km_drv"] * values["is_dio"] * math.log1p(math.exp(u)) ** 2


def drive_share(values):
    return values["cd_drv"] / (values["cd_drv"] + values["cg_drv"])


def rest_of_drvg(values, vcc=3.3):
    low, high = vcc - 3.0, vcc + 1.0
    for _ in range(100):
        middle = 0.5 * (low + high)
        dio, dcl = drive_law(values, middle, vcc)
        low, high = (middle, high) if dio + values["ib_drv"] > dcl else (low, middle)
    return middle


def drive_branch(values, s):
    """The admittance that the source output sees through the coupling capacitor, with drvg at rest."""
    rest, step = rest_of_drvg(values), 1e-6
    high, low = drive_law(values, rest + step), drive_law(values, rest - step)
    g = ((low[0] - high[0]) + (high[1] - low[1])) / (2.0 * step)
    cd, cg = values["cd_drv"], values["cg_drv"]
    return s * cd * (s * cg + g) / (s * (cd + cg) + g)


def source_loop_gain(values, current, freq):
    """The model's source loop, linearised at the source device's current, at freq (Hz)."""
    s = 2j * math.pi * freq
    # the source output's current is zero at rest, where its share is ic_src / ia_src
    share = values["ic_src"] / values["ia_src"]
    gm = values["ia_src"] * share * (1.0 - share) / values["va"] / (1.0 + s * values["ta_src"])
    gp = ekv_slope(values["is_src"], values["n_src"], values["rs_src"], current)
    r = 1.0 / (1.0 / values["rc_src"] + diode(current, values["ik_src"]) / values["kt_src"])
    series = r + 1.0 / (s * values["cc_src"])
    node = 1.0 / (s * values["cp_src"] + 1.0 / series + drive_branch(values, s))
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


def test_source_loop_phase_margin(builds, tmp_path):
    """At the crossover of the linearised loop, the simulated loop gain is 1 with its phase margin."""
    values = base_params()
    write_params(tmp_path / "p.params", values)
    current = 1.0e-3 + 5.0e-6
    freq = unity_crossing(values, current)
    margin = 180.0 + math.degrees(cmath.phase(source_loop_gain(values, current, freq)))
    assert 30.0 < margin < 80.0, "the test's loop should have a two-pole margin"
    figures = run(builds, "model_loop.sv", tmp_path / "p.params", FREQ=freq)
    vtt = complex(figures["vtt_re"], figures["vtt_im"])
    sense = complex(figures["sns_re"], figures["sns_im"])
    gain = -vtt / sense
    # linearised at the simulated current
    expected = source_loop_gain(values, figures["ipass_ma"] * 1e-3, freq)
    assert abs(gain) == pytest.approx(abs(expected), rel=0.05)
    assert abs(gain) == pytest.approx(1.0, rel=0.1)
    assert 180.0 + math.degrees(cmath.phase(gain)) == pytest.approx(margin, abs=3.0)


def test_clamp_and_boost(builds, tmp_path):
    """The source output rests where its clamp, behind its series resistance, supplies idn_src, less
    what drvg's net current (diode and bias less clamp) still passes into it; with the drive's mirror
    off the sink output rises with iup_snk and the boost."""
    values = base_params()
    values.update(is_src=0.0, is_snk=0.0, km_drv=0.0)
    write_params(tmp_path / "p.params", values)
    figures = run(builds, "model_clamp.sv", tmp_path / "p.params")
    assert amp_current(values, "src", values["vos"] - 0.2) == -values["idn_src"]
    assert amp_current(values, "snk", values["vos"] - 0.2) == values["iup_snk"]
    coupled = drive_share(values) * ((figures["idio_na"] - figures["idcl_na"]) * 1e-9 + values["ib_drv"])
    assert 0.0 < coupled < 0.01 * values["idn_src"], "drvg should still be recovering"
    supplied = values["idn_src"] - coupled
    assert figures["src_clamp_ua"] == pytest.approx(supplied * 1e6, rel=1e-4)
    n = values["cl_n_src"]
    level = (values["cl_v_src"] - values["cl_rs_src"] * supplied
             - 2 * n * UT * math.log(math.exp(math.sqrt(supplied / values["cl_is_src"])) - 1))
    assert figures["src_level"] == pytest.approx(level, abs=1e-5)
    boost = values["kb"] * (values["idn_src"] - values["ibth"])
    slope = (values["iup_snk"] + boost) / (values["cp_snk"] + values["cc_snk"]) * 1e-6
    assert figures["snk_slope_v_per_us"] == pytest.approx(slope, rel=0.01)


def test_rising_source_output_carries_the_coupling_capacitor(builds, tmp_path):
    """With drvg held by its clamp, the source output rises at
    (iup_src + kb (icl_snk - ibth)) / (cp_src + cd_drv + cc_src), and the clamp sinks cd_drv times
    that rate on top of its bias ib_drv."""
    values = base_params()
    values.update(is_src=0.0, is_snk=0.0)
    write_params(tmp_path / "p.params", values)
    figures = run(builds, "model_rise.sv", tmp_path / "p.params")
    assert amp_current(values, "src", values["vos"] + 0.2) == values["iup_src"]
    boost = values["kb"] * (figures["snk_clamp_ua"] * 1e-6 - values["ibth"])
    slope = (values["iup_src"] + boost) / (values["cp_src"] + values["cd_drv"] + values["cc_src"])
    assert figures["src_slope_v_per_us"] == pytest.approx(slope * 1e-6, rel=0.01)
    assert figures["dcl_ua"] == pytest.approx((values["cd_drv"] * slope + values["ib_drv"]) * 1e6, rel=0.01)
    # the series capacitance alone would give a far steeper rise
    series = values["cd_drv"] * values["cg_drv"] / (values["cd_drv"] + values["cg_drv"])
    assert (values["iup_src"] + boost) / (values["cp_src"] + series + values["cc_src"]) > 1.2 * slope


def test_drive_rest_fall_and_rise(builds, tmp_path):
    """drvg rests where its diode and the clamp's bias ib_drv supply what its clamp sinks. On a long
    fall of the source output at rate r the diode carries cd_drv r less the bias and the sink output
    gets the mirror's current at that level; on a long rise the clamp sinks cd_drv r and the bias.
    Each level is where the law gives that current."""
    values = base_params()
    values.update(is_src=0.0, is_snk=0.0)
    write_params(tmp_path / "p.params", values)
    figures = run(builds, "model_drive.sv", tmp_path / "p.params", RATE=0.5e6, SWING=1.5)
    rest = rest_of_drvg(values)
    dio, dcl = drive_law(values, rest)
    assert figures["rest_vd"] == pytest.approx(rest, abs=1e-6)
    assert figures["rest_idio_na"] == pytest.approx(dio * 1e9, rel=1e-4)
    assert figures["rest_idcl_na"] == pytest.approx(dcl * 1e9, rel=1e-4)
    assert dcl == pytest.approx(dio + values["ib_drv"], rel=1e-6) and dio < 0.1 * dcl
    assert figures["rest_drive_ua"] == pytest.approx(mirror_law(values, rest) * 1e6, rel=1e-4)

    current = values["cd_drv"] * 0.5e6 - values["ib_drv"]
    assert figures["fall_idio_ua"] == pytest.approx(current * 1e6, rel=1e-3)
    n = values["n_dio"]
    level = 3.3 - values["vth_dio"] - 2 * n * UT * math.log(math.expm1(math.sqrt(current / values["is_dio"])))
    assert figures["fall_vd"] == pytest.approx(level, abs=0.2e-3)
    assert figures["fall_drive_ua"] == pytest.approx(mirror_law(values, level) * 1e6, rel=0.01)
    assert 15.0 < figures["fall_drive_ua"] / figures["fall_idio_ua"] < 35.0, "the test's mirror should be near 1:24"

    current = values["cd_drv"] * 0.5e6 + values["ib_drv"]
    n = values["n_dcl"]
    level = 3.3 - values["vth_dcl"] + 2 * n * UT * math.log(math.expm1(math.sqrt(current / values["is_dcl"])))
    assert figures["rise_idcl_ua"] == pytest.approx(current * 1e6, rel=1e-3)
    assert figures["rise_vd"] == pytest.approx(level, abs=0.2e-3)
    assert figures["rise_idio_na"] < 1e-3 * current * 1e9


def test_drive_recovers_on_its_own_current(builds, tmp_path):
    """After a fall, drvg recovers on the diode's current alone when the clamp has no bias; deep in
    weak inversion that is i0 / (1 + i0 t / ((cd_drv + cg_drv) n_dio ut)), the drive's 1/t tail. The
    clamp is weakened here, so it stays out of the recovery, and the mirror is off."""
    values = base_params()
    values.update(is_src=0.0, is_snk=0.0, is_dio=0.1, vth_dio=1.3, is_dcl=65e-12, ib_drv=0.0, km_drv=0.0)
    write_params(tmp_path / "p.params", values)
    figures = run(builds, "model_drive.sv", tmp_path / "p.params", RATE=0.5e6, SWING=1.0, PAUSE=2000.0)
    start = figures["fall_idio_ua"] * 1e-6
    assert start == pytest.approx(values["cd_drv"] * 0.5e6, rel=1e-3)
    scale = (values["cd_drv"] + values["cg_drv"]) * values["n_dio"] * UT
    for name, time in (("after_500ns_idio_ua", 500e-9), ("after_pause_idio_ua", 2000e-9)):
        expected = start / (1.0 + start * time / scale)
        assert figures[name] == pytest.approx(expected * 1e6, rel=0.005), name
    assert figures["after_pause_idio_ua"] * 1e-6 < 0.1 * start, "the test should reach the 1/t tail"


def test_drive_recovers_on_the_bias_and_the_diode(builds, tmp_path):
    """Below its rest level drvg rises at (ib_drv + idio) / (cd_drv + cg_drv). With the diode deep in
    weak inversion, idio = i0 e^(-(vd - vd0) / (n_dio ut)), that gives vd = vd0 + n_dio ut ln w and
    idio = i0 / w, w = (1 + i0 / ib_drv) e^(t / tau) - i0 / ib_drv, tau = (cd_drv + cg_drv) n_dio ut /
    ib_drv: about 1 us here, against the diode's 1/t tail alone. The clamp is made steep, so it
    stays off until drvg is near its rest level, and the mirror is off."""
    values = base_params()
    values.update(is_src=0.0, is_snk=0.0, is_dio=0.1, vth_dio=1.3, is_dcl=0.5e-6, vth_dcl=0.423, n_dcl=0.5,
                  ib_drv=45e-9, km_drv=0.0)
    write_params(tmp_path / "p.params", values)
    figures = run(builds, "model_drive.sv", tmp_path / "p.params", RATE=0.5e6, SWING=1.0, PAUSE=2000.0)
    rest = rest_of_drvg(values)
    assert figures["rest_vd"] == pytest.approx(rest, abs=1e-6)
    # on the fall the diode takes what the bias does not supply
    start = figures["fall_idio_ua"] * 1e-6
    bias = values["ib_drv"]
    assert start == pytest.approx(values["cd_drv"] * 0.5e6 - bias, rel=1e-3)
    slope = values["n_dio"] * UT
    tau = (values["cd_drv"] + values["cg_drv"]) * slope / bias
    for label, time in (("after_500ns", 500e-9), ("after_pause", 2000e-9)):
        w = (1.0 + start / bias) * math.exp(time / tau) - start / bias
        assert figures[f"{label}_idio_ua"] == pytest.approx(start / w * 1e6, rel=0.005), label
        assert figures[f"{label}_vd"] - figures["fall_vd"] == pytest.approx(slope * math.log(w), abs=0.2e-3), label
        # the clamp is still off
        assert figures[f"{label}_idcl_na"] < 1e-3 * bias * 1e9, label
    # the diode's current alone would leave three times as much
    alone = start / (1.0 + start * 2000e-9 / ((values["cd_drv"] + values["cg_drv"]) * slope))
    assert figures["after_pause_idio_ua"] * 1e-6 < 0.5 * alone
    assert figures["after_pause_vd"] < rest - 0.05, "drvg should still be below its rest level"


@pytest.mark.parametrize("simulator", SIMULATORS)
def test_missing_parameter_file_fails(builds, tmp_path, simulator):
    with pytest.raises(RuntimeError, match="cannot open parameter file"):
        run(builds, "model_rc.sv", tmp_path / "none.params", simulator)


@pytest.mark.parametrize("simulator", SIMULATORS)
@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("va = ", "vax = "), "no parameter named vax"),
    (lambda text: re.sub(r"^cout = .*$", "cout = 1 nF", text, flags=re.M), "unreadable line"),
    (lambda text: re.sub(r"^esr = .*$", "esr = x", text, flags=re.M), "unreadable line"),
    (lambda text: re.sub(r"^esr = .*$", "", text, flags=re.M), "no value for esr"),
    (lambda text: text + "va = 0.05\n", "va given twice"),
    (lambda text: text.replace("cc_src = ", "cc_src = -"), "cc_src is negative"),
    (lambda text: text.replace("km_drv = ", "km_drv = -"), "km_drv is negative"),
    (lambda text: re.sub(r"^is_dcl = .*$", "", text, flags=re.M), "no value for is_dcl"),
    (lambda text: re.sub(r"^cg_drv = .*$", "cg_drv = 0", text, flags=re.M), "capacitance or a slope of zero"),
    (lambda text: re.sub(r"^n_dio = .*$", "n_dio = 0", text, flags=re.M), "capacitance or a slope of zero"),
    (lambda text: re.sub(r"^n_mir = .*$", "n_mir = 0", text, flags=re.M), "capacitance or a slope of zero"),
    (lambda text: re.sub(r"^vth_mir = .*$", "", text, flags=re.M), "no value for vth_mir"),
    (lambda text: re.sub(r"^ib_drv = .*$", "", text, flags=re.M), "no value for ib_drv"),
    (lambda text: text.replace("ib_drv = ", "ib_drv = -"), "ib_drv is negative"),
    (lambda text: re.sub(r"^is_dcl = .*$", "is_dcl = 0", text, flags=re.M), "no common rest level"),
    (lambda text: re.sub(r"^ik_src = .*$", "ik_src = 0", text, flags=re.M), "knee or slope is zero"),
    (lambda text: re.sub(r"^nt_snk = .*$", "nt_snk = 0", text, flags=re.M), "knee or slope is zero"),
    (lambda text: re.sub(r"^ic_snk = .*$", "ic_snk = 10e-6", text, flags=re.M), "no dead band"),
    (lambda text: re.sub(r"^vos = .*$", "vos = 0.2", text, flags=re.M), "does not pull down at rest"),
    (lambda text: re.sub(r"^rs_src = .*$", "", text, flags=re.M), "no value for rs_src"),
    (lambda text: re.sub(r"^ta_snk = .*$", "ta_snk = 0", text, flags=re.M), "amplifier time constant is zero"),
    (lambda text: text.replace("cl_rs_src = ", "cl_rs_src = -"), "cl_rs_src is negative"),
    (lambda text: re.sub(r"^body_src = .*$", "body_src = -0.2", text, flags=re.M), "body_src is negative"),
    (lambda text: re.sub(r"^tau_snk = .*$", "tau_snk = 0", text, flags=re.M), "time constant is zero"),
    (lambda text: re.sub(r"^cc_src = .*$", "cc_src = 0", text, flags=re.M), "resistance, delay or slope is zero"),
    (lambda text: re.sub(r"^va = .*$", "va=0.055", text, flags=re.M), "unreadable line"),
    (lambda text: re.sub(r"^va = .*$", "va = 0.055 0.06", text, flags=re.M), "unreadable line"),
    (lambda text: re.sub(r"^va = .*$", "va = 5.5e-2V", text, flags=re.M), "unreadable line"),
])
def test_garbled_parameter_file_fails(builds, tmp_path, change, message, simulator):
    write_params(tmp_path / "good.params", base_params())
    text = (tmp_path / "good.params").read_text(encoding="ascii")
    garbled = change(text)
    assert garbled != text
    (tmp_path / "bad.params").write_text(garbled, encoding="ascii")
    with pytest.raises(RuntimeError, match=message):
        run(builds, "model_rc.sv", tmp_path / "bad.params", simulator)


@pytest.mark.parametrize("simulator", SIMULATORS)
def test_follower_and_zero_node_move_exactly_at_ten_time_constants(builds, tmp_path, simulator):
    """At a fixed step of 5 ns, ten time constants of the sink follower and of its zero node, a step
    of the output leaves each exactly e^-10 of its swing from its target after one step, as the
    exponential gives; forward Euler would overshoot by nine swings."""
    values = base_params()
    values.update(is_src=0.0, is_snk=0.0, fs_snk=0.0, tau_snk=0.5e-9, rc_snk=500.0, cc_snk=1e-12)
    write_params(tmp_path / "p.params", values)
    figures = run(builds, "model_steps.sv", tmp_path / "p.params", simulator)
    elapsed = figures["elapsed_ns"] * 1e-9
    assert elapsed == pytest.approx(4.999e-9, abs=1e-13), "the step should end 4.999 ns after the swing"
    target = values["fa_snk"] * figures["level"] - values["vsh_snk"]
    for name, settled, tau in (("gate", target, values["tau_snk"]),
                               ("zero", figures["level"], values["rc_snk"] * values["cc_snk"])):
        start = figures[f"{name}_start"] - settled
        assert abs(start) > 0.1, f"the {name} should start far from its target"
        left = figures[f"{name}_end"] - settled
        assert left == pytest.approx(start * math.exp(-elapsed / tau), rel=0.01), name


@pytest.mark.parametrize("simulator", SIMULATORS)
def test_clamp_node_never_passes_its_clamp_at_the_longest_step(builds, tmp_path, simulator):
    """Freed from 2.5 V with idn pulling it, the source output falls in 50 ns steps onto the level
    where its clamp, behind its series resistance, supplies idn, less what drvg's net current still
    passes into it, and no step takes it below that level."""
    values = base_params()
    values.update(is_src=0.0, is_snk=0.0)
    write_params(tmp_path / "p.params", values)
    figures = run(builds, "model_fall.sv", tmp_path / "p.params", simulator)
    net = (figures["idio_na"] - figures["idcl_na"]) * 1e-9 + values["ib_drv"]
    supplied = values["idn_src"] - drive_share(values) * net
    n = values["cl_n_src"]
    level = (values["cl_v_src"] - values["cl_rs_src"] * supplied
             - 2 * n * UT * math.log(math.exp(math.sqrt(supplied / values["cl_is_src"])) - 1))
    assert figures["final"] == pytest.approx(level, abs=1e-5)
    assert figures["first_step"] < 2.0, "the first step should take the node most of the way down"
    assert figures["lowest"] >= figures["final"] - 1e-6
    assert figures["first_step"] >= figures["final"] - 1e-6


def test_steps_grow_at_rest_and_shrink_on_a_load_step(builds, tmp_path):
    """At rest the model steps at DT_MAX (200 steps of 50 ns in 10 us); a 5 mA load step, 25 times
    the step's current tolerance at that load, cuts the next step to 50 ns / 25 = 2 ns."""
    values = base_params()
    write_params(tmp_path / "p.params", values)
    figures = run(builds, "model_rest.sv", tmp_path / "p.params")
    assert figures["rest_steps"] == pytest.approx(200, abs=2)
    jump = 5e-3 / (20e-6 + 0.02 * 5e-3)
    assert figures["step_after_load_ns"] == pytest.approx(50.0 / jump, rel=0.01)
    assert figures["load_steps"] > 20
