"""Tests of the model's parameter fits (model/fit.py) and its benches' helpers (model/bench.py).

Each fit gets a signal made from its own law with known parameters, and must give them back closely
enough that a factor of 2 or a swapped sign shows; where a fit picks a side or a worst, both orders
are given; a garbled input must fail.
"""

import math
import re
import os
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "model"))
import bench  # noqa: E402
import fit  # noqa: E402

AMP = dict(va=0.055, vos=11.3e-3, ia_src=32.0e-6, ic_src=18.3e-6, iup_src=12.0e-6, idn_src=12.7e-6,
           ia_snk=40.0e-6, ic_snk=18.7e-6, iup_snk=14.0e-6, idn_snk=16.6e-6)


def amp_currents(**change):
    law = dict(AMP, **change)
    x = np.linspace(-0.15, 0.15, 601)
    return x, fit.amp_law(x, *fit.amp_side(law, "src")), fit.amp_law(x, *fit.amp_side(law, "snk"))


def test_amp_law_recovered():
    x, i_src, i_snk = amp_currents()
    got = fit.fit_amp(x, i_src, i_snk)
    for name in AMP:
        if name == "vos":
            assert got[name] == pytest.approx(AMP[name], abs=20e-6)
        else:
            assert got[name] == pytest.approx(AMP[name], rel=0.01), name
    assert got["rms"] < 1e-9


def test_amp_limits_are_the_sweeps_extremes():
    """Without clipping in the sweep, each limit is the law's own current at the sweep's end."""
    x, i_src, i_snk = amp_currents(iup_src=1.0, idn_src=1.0, iup_snk=1.0, idn_snk=1.0)
    got = fit.fit_amp(x, i_src, i_snk)
    assert got["iup_src"] == pytest.approx(i_src[0]) and got["idn_snk"] == pytest.approx(-i_snk[0])
    assert got["ia_snk"] == pytest.approx(AMP["ia_snk"], rel=0.01)


def test_amp_offset_sign():
    x, i_src, i_snk = amp_currents(vos=-4e-3)
    assert fit.fit_amp(x, i_src, i_snk)["vos"] == pytest.approx(-4e-3, abs=20e-6)


def test_amp_swapped_outputs_fail():
    x, i_src, i_snk = amp_currents()
    with pytest.raises(fit.FitError):
        fit.fit_amp(x, i_snk, i_src)


def test_amp_overlapping_outputs_fail():
    x, i_src, i_snk = amp_currents(ic_src=12e-6, ic_snk=12e-6)
    with pytest.raises(fit.FitError, match="overlap"):
        fit.fit_amp(x, i_src, i_snk)


def test_amp_unsaturated_or_garbled_sweep_fails():
    x, i_src, i_snk = amp_currents()
    middle = np.abs(x) < 0.05
    with pytest.raises(fit.FitError, match="limit"):
        fit.fit_amp(x[middle], i_src[middle], i_snk[middle])
    with pytest.raises(fit.FitError):
        fit.fit_amp(x, np.where(np.abs(x) < 0.01, np.nan, i_src), i_snk)
    with pytest.raises(fit.FitError):
        fit.fit_amp(x[::-1], i_src, i_snk)


def test_ekv_recovered():
    v = np.linspace(0.5, 1.6, 200)
    current = fit.ekv(v, 1.4e-3, 0.81, 1.88)
    keep = (current > 10e-6) & (current < 12e-3)
    got = fit.fit_ekv(v[keep], current[keep])
    assert got["is"] == pytest.approx(1.4e-3, rel=0.01)
    assert got["vth"] == pytest.approx(0.81, abs=2e-3)
    assert got["n"] == pytest.approx(1.88, rel=0.01)


def test_ekv_needs_positive_current():
    with pytest.raises(fit.FitError):
        fit.fit_ekv(np.linspace(0, 1, 10), np.linspace(-1e-6, 1e-3, 10))


def test_ekv_rs_solves_its_law():
    """The current returned satisfies i = is f((v - vth - rs i) / (2 n UT)) and falls with rs."""
    v = np.linspace(0.6, 1.4, 9)
    current = fit.ekv_rs(v, 1.4e-3, 0.81, 1.88, 12.0)
    assert np.allclose(current, fit.ekv(v - 12.0 * current, 1.4e-3, 0.81, 1.88), rtol=1e-8)
    assert np.all(current < fit.ekv(v, 1.4e-3, 0.81, 1.88))
    assert np.allclose(fit.ekv_rs(v, 1.4e-3, 0.81, 1.88, 0.0), fit.ekv(v, 1.4e-3, 0.81, 1.88), rtol=1e-8)


@pytest.mark.parametrize("rs", [12.0, 0.0])
def test_ekv_rs_recovered(rs):
    current = np.geomspace(10e-6, 12e-3, 200)
    # the law inverted: the gate voltage for each current
    v = 0.81 + rs * current + 2.0 * 1.88 * fit.UT * np.log(np.expm1(np.sqrt(current / 1.4e-3)))
    got = fit.fit_ekv_rs(v, current)
    assert got["is"] == pytest.approx(1.4e-3, rel=0.01)
    assert got["vth"] == pytest.approx(0.81, abs=2e-3)
    assert got["n"] == pytest.approx(1.88, rel=0.01)
    assert got["rs"] == pytest.approx(rs, abs=0.1)
    assert got["rms_log"] < 1e-3


def test_ekv_rs_garbled_fails():
    current = np.geomspace(10e-6, 12e-3, 50)
    v = 0.81 + 2.0 * 1.88 * fit.UT * np.log(np.expm1(np.sqrt(current / 1.4e-3)))
    with pytest.raises(fit.FitError):
        fit.fit_ekv_rs(v, -current)
    with pytest.raises(fit.FitError):
        fit.fit_ekv_rs(v[:5], current[:5])
    with pytest.raises(fit.FitError):
        fit.fit_ekv_rs(np.where(current > 1e-3, np.nan, v), current)
    # a gate that falls as the current rises has no law of positive slope
    with pytest.raises(fit.FitError, match="no pass device law"):
        fit.fit_ekv_rs(v[::-1], current)


def held_source(body, rs=13.0):
    """The source device under a held gate of 1.95 V as vtt moves 150 mV either side of 0.9 V, from
    the law with its threshold rising by body per volt of vtt."""
    law = dict(i_s=0.36, vth=1.32, n=1.92, rs=rs)
    offset = np.linspace(-0.15, 0.15, 301)
    vgs = 1.95 - 0.9 - offset
    current = fit.ekv_rs(vgs - body * offset, **law)
    return offset, vgs, current, law


def test_body_recovered():
    for body in (0.21, 0.0):
        offset, vgs, current, law = held_source(body)
        got = fit.fit_body(offset, vgs, current, **law)
        assert got["body"] == pytest.approx(body, abs=1e-3)
        assert got["rms_v"] < 1e-5


def test_body_garbled_fails():
    offset, vgs, current, law = held_source(0.21)
    with pytest.raises(fit.FitError):
        fit.fit_body(offset, vgs, np.where(offset > 0, np.nan, current), **law)
    with pytest.raises(fit.FitError, match="short"):
        fit.fit_body(offset[:5], vgs[:5], current[:5], **law)
    with pytest.raises(fit.FitError):
        fit.fit_body(offset, vgs[:-1], current, **law)


def test_clamp_recovered():
    vo = np.linspace(1.0, 1.3, 60)
    current = fit.ekv(1.33 - vo, 0.75e-6, 0.0, 0.7)
    got = fit.fit_clamp(current, vo)
    assert got["v"] == pytest.approx(1.33, abs=2e-3)
    assert got["is"] == pytest.approx(0.75e-6, rel=0.02)
    assert got["rs"] < 50.0


def test_clamp_behind_resistance_recovered():
    """A clamp that leaves its law above a few uA, as the native followers do at cold: the rest
    points near 1 uA and the sweep's points up to 30 uA give back its series resistance."""
    current = np.geomspace(0.8e-6, 30e-6, 400)
    # the level at which the law behind 4 kOhm supplies each current
    vo = 1.45 - 4e3 * current - 2 * 1.3 * fit.UT * np.log(np.expm1(np.sqrt(current / 1e-4)))
    got = fit.fit_clamp(current, vo)
    assert got["rs"] == pytest.approx(4e3, rel=0.05)
    assert got["n"] == pytest.approx(1.3, rel=0.03)
    assert got["rms_log"] < 0.01
    assert fit.ekv_rs(-1.40, got["is"], -got["v"], got["n"], got["rs"]) == pytest.approx(
        fit.ekv_rs(-1.40, 1e-4, -1.45, 1.3, 4e3), rel=0.02)


TRIODE = dict(kt=460.0, ik=1.1e-4, nt=0.86)


def triode_sweep(**law):
    """The triode's current against the pass current at the two zero-node levels of the sweep deck."""
    current = np.geomspace(10e-6, 12e-3, 60)
    vz = np.repeat([fit.ZERO_HIGH, fit.ZERO_LOW], len(current))
    current = np.tile(current, 2)
    return current, vz, fit.triode_law(vz, current, **law)


def test_triode_law_limits():
    """At vz = 0 the conductance is h(i, ik) / kt; a high zero node saturates; a low one conducts more."""
    current = np.array([30e-6, 1e-3, 10e-3])
    small = fit.triode_law(1e-6, current, **TRIODE) / 1e-6
    assert small == pytest.approx(fit.diode(current, TRIODE["ik"]) / TRIODE["kt"], rel=1e-3)
    ceiling = TRIODE["nt"] * fit.UT * current / (math.sqrt(TRIODE["ik"]) * TRIODE["kt"])
    assert fit.triode_law(2.0, current, **TRIODE) == pytest.approx(ceiling, rel=1e-6)
    assert np.all(-fit.triode_law(-0.1, current, **TRIODE) > fit.triode_law(0.1, current, **TRIODE))
    # h is sqrt(i) far above the knee and i / sqrt(ik) far below it
    assert fit.diode(1.0, 1e-6) == pytest.approx(1.0, rel=1e-6)
    assert fit.diode(1e-12, 1e-4) == pytest.approx(1e-12 / math.sqrt(1e-4), rel=1e-3)


def test_triode_recovered():
    current, vz, itriode = triode_sweep(**TRIODE)
    got = fit.fit_triode(current, vz, itriode)
    assert got["kt"] == pytest.approx(TRIODE["kt"], rel=0.02)
    assert got["ik"] == pytest.approx(TRIODE["ik"], rel=0.05)
    assert got["nt"] == pytest.approx(TRIODE["nt"], abs=0.01)
    assert got["rms_log"] < 0.01
    law = dict(TRIODE, nt=1.6, ik=3e-5)
    got = fit.fit_triode(*triode_sweep(**law))
    assert got["nt"] == pytest.approx(1.6, abs=0.02) and got["ik"] == pytest.approx(3e-5, rel=0.05)


def test_triode_garbled_fails():
    current, vz, itriode = triode_sweep(**TRIODE)
    high = vz > 0
    with pytest.raises(fit.FitError, match="two levels"):
        fit.fit_triode(current[high], vz[high], itriode[high])
    with pytest.raises(fit.FitError, match="wrong sign"):
        fit.fit_triode(current, vz, np.abs(itriode))
    with pytest.raises(fit.FitError):
        fit.fit_triode(current, vz, np.where(current > 1e-3, np.nan, itriode))
    with pytest.raises(fit.FitError):
        fit.fit_triode(current[:5], vz[:5], itriode[:5])


def sense_run(ks, kt=460.0, ik=1.1e-4, nt=0.86):
    """The sense deck's fall from 10 mA to 6 uA at 0.5 us and the rise back at 2.5 us, 2 ns samples,
    with the model's own lag and triode at 10 mV."""
    time = np.arange(0.0, 3e-6, 2e-9)
    ipass = np.where((time >= 0.5e-6) & (time < 2.5e-6), 6e-6, 10e-3)
    ipf = fit.follow(time, ipass, lambda level: fit.diode(level, ik) / ks, 10e-3)
    return time, ipass, fit.triode_law(10e-3, ipf, kt, ik, nt)


def test_sense_delay_recovered():
    for ks in (8e-11, 3e-10):
        time, ipass, itriode = sense_run(ks)
        got = fit.fit_sense(time, ipass, itriode, 10e-3, 460.0, 1.1e-4, 0.86)
        assert got["ks"] == pytest.approx(ks, rel=0.03)
        assert got["rms_log"] < 0.02


def test_sense_without_fall_or_current_fails():
    time = np.linspace(0, 1e-6, 100)
    with pytest.raises(fit.FitError, match="does not fall"):
        fit.fit_sense(time, np.full(100, 1e-3), np.full(100, 1e-7), 10e-3, 460.0, 1.1e-4, 0.86)
    time, ipass, itriode = sense_run(8e-11)
    with pytest.raises(fit.FitError, match="no current"):
        fit.fit_sense(time, ipass, -itriode, 10e-3, 460.0, 1.1e-4, 0.86)


def test_follower_recovered():
    freq = np.geomspace(1e3, 1e9, 61)
    response = fit.follower_response(freq, 0.735, 0.045, 60e-9, 1.3e-9)
    got = fit.fit_follower(freq, response.real, response.imag)
    assert got["fa"] == pytest.approx(0.735, rel=1e-3)
    assert got["fs"] == pytest.approx(0.045, rel=0.03)
    assert got["ts"] == pytest.approx(60e-9, rel=0.05)
    assert got["tau"] == pytest.approx(1.3e-9, rel=0.05)


def test_follower_slow_part_sign():
    freq = np.geomspace(1e3, 1e9, 61)
    response = fit.follower_response(freq, 0.815, -0.017, 250e-9, 3.7e-9)
    got = fit.fit_follower(freq, response.real, response.imag)
    assert got["fs"] == pytest.approx(-0.017, rel=0.05)


def test_pole_recovered():
    freq = np.geomspace(1e3, 1e9, 61)
    response = -1.8e-4 / (1.0 + 2j * math.pi * freq * 4.4e-9)
    got = fit.fit_pole(freq, response.real, response.imag)
    assert got["tau"] == pytest.approx(4.4e-9, rel=0.01)
    with pytest.raises(fit.FitError, match="outside"):
        fit.fit_pole(freq, *(lambda h: (h.real, h.imag))(1.0 / (1.0 + 2j * math.pi * freq * 1e-6)))
    with pytest.raises(fit.FitError, match="not flat"):
        fit.fit_pole(freq, response.imag, response.real)


def test_series_rc_and_capacitance():
    freq = np.geomspace(1e3, 1e8, 51)
    s = 2j * math.pi * freq
    y = 1.0 / (61e3 + 1.0 / (s * 6.8e-12))
    c, r = fit.series_rc(freq, y.real, y.imag, 1e3, 1e4)
    assert c == pytest.approx(6.8e-12, rel=0.01)
    assert r == pytest.approx(61e3, rel=0.01)
    assert fit.capacitance(freq, (s * 1e-9).imag, 1e6) == pytest.approx(1e-9, rel=1e-6)
    with pytest.raises(fit.FitError, match="not capacitive"):
        fit.capacitance(freq, -(s * 1e-9).imag, 1e6)
    with pytest.raises(fit.FitError, match="outside"):
        fit.capacitance(freq, (s * 1e-9).imag, 1e9)


def test_boost_recovered():
    clamp = np.linspace(0, 16e-6, 50)
    boost = np.maximum(0.0, 0.77 * (clamp - 5.4e-6))
    got = fit.fit_boost(clamp, boost)
    assert got["kb"] == pytest.approx(0.77, rel=0.01)
    assert got["ibth"] == pytest.approx(5.4e-6, rel=0.02)
    # a boost that never leaves the floor: none at this corner
    assert fit.fit_boost(clamp, -boost) == {"kb": 0.0, "ibth": pytest.approx(16e-6)}
    # one that falls as the clamp current rises has its sign wrong
    with pytest.raises(fit.FitError, match="falls"):
        fit.fit_boost(clamp, np.maximum(0.0, 0.77 * (11e-6 - clamp)))
    with pytest.raises(fit.FitError):
        fit.fit_boost(-clamp, boost)


DRIVE = dict(cd_drv=0.98e-12, cg_drv=24e-15, is_dio=0.11e-6, vth_dio=0.93, n_dio=1.66, is_dcl=0.51e-6,
             vth_dcl=0.663, n_dcl=1.22, ib_drv=40e-9, km_drv=26.7, vth_mir=0.95, n_mir=1.69)
VCC = 3.3


def drive_run(law=DRIVE, copy_cgd=6e-15, standing=-0.6e-9):
    """The drive deck's run made from the model's own gate line: the source output rises from 1.3 to
    1.93 V and falls back in 2 us, 0.6 us and 0.2 us, with pauses, 1 ns samples; the drive read
    through a copy whose gate-drain capacitance is copy_cgd, and the held gate line's current."""
    corners = [(0.0, 1.3), (1e-6, 1.3), (3e-6, 1.93), (5e-6, 1.93), (7e-6, 1.3), (11e-6, 1.3),
               (11.6e-6, 1.93), (13.6e-6, 1.93), (14.2e-6, 1.3), (18e-6, 1.3), (18.2e-6, 1.93),
               (20.2e-6, 1.93), (20.4e-6, 1.3), (24e-6, 1.3)]
    time = np.arange(0.0, 24e-6 + 0.5e-9, 1e-9)
    vo = np.interp(time, *zip(*corners))
    vd = fit.drive_node(time, vo, VCC, law, fit.drive_rest(VCC, law))
    drive = fit.mirror_current(vd, VCC, law) + copy_cgd * np.gradient(vd, time)
    icd = law["cd_drv"] * np.gradient(vo, time) + standing
    return time, vo, vd, drive, icd


def test_drive_node_known_levels():
    """A long fall at 0.5 V/us settles the diode and the clamp's bias at cd_drv times the rate and a
    long rise the clamp; after the fall without a bias the diode's current decays as
    i0 / (1 + i0 t / ((cd + cg) n UT)) in weak inversion, here with a diode deep in it and the clamp
    weakened."""
    time = np.arange(0.0, 8e-6, 1e-9)
    vo = np.interp(time, [0.0, 1e-6, 4e-6, 6e-6], [2.0, 2.0, 0.5, 0.5])
    vd = fit.drive_node(time, vo, VCC, DRIVE, fit.drive_rest(VCC, DRIVE))
    dio, dcl = fit.drive_currents(vd, VCC, DRIVE)
    end = np.searchsorted(time, 4e-6)
    assert dio[end] + DRIVE["ib_drv"] - dcl[end] == pytest.approx(DRIVE["cd_drv"] * 0.5e6, rel=1e-3)
    rising = np.interp(time, [0.0, 1e-6, 4e-6, 6e-6], [0.5, 0.5, 2.0, 2.0])
    vd = fit.drive_node(time, rising, VCC, DRIVE, fit.drive_rest(VCC, DRIVE))
    dio, dcl = fit.drive_currents(vd, VCC, DRIVE)
    assert dcl[end] - dio[end] - DRIVE["ib_drv"] == pytest.approx(DRIVE["cd_drv"] * 0.5e6, rel=1e-3)

    weak = dict(DRIVE, is_dio=0.1, vth_dio=1.3, is_dcl=65e-12, ib_drv=0.0)
    vd = fit.drive_node(time, vo, VCC, weak, fit.drive_rest(VCC, weak))
    dio = fit.drive_currents(vd, VCC, weak)[0]
    start = dio[end]
    scale = (weak["cd_drv"] + weak["cg_drv"]) * weak["n_dio"] * fit.UT
    later = time > 4.5e-6
    assert dio[later] == pytest.approx(start / (1.0 + start * (time[later] - time[end]) / scale), rel=0.005)


def test_drive_rest_level():
    rest = fit.drive_rest(VCC, DRIVE)
    dio, dcl = fit.drive_currents(rest, VCC, DRIVE)
    assert dio + DRIVE["ib_drv"] == pytest.approx(dcl, rel=1e-6) and 0.1e-9 < dio < 10e-9
    with pytest.raises(fit.FitError, match="no common rest"):
        fit.drive_rest(VCC, dict(DRIVE, is_dcl=0.0))


def test_coupling_recovered():
    time, vo, _, _, icd = drive_run()
    got = fit.fit_coupling(time, vo, icd)
    assert got["cd_drv"] == pytest.approx(DRIVE["cd_drv"], rel=1e-3)
    assert got["rms"] < 1e-3
    with pytest.raises(fit.FitError, match="against"):
        fit.fit_coupling(time, vo, -icd)
    with pytest.raises(fit.FitError, match="does not move"):
        fit.fit_coupling(time, np.full_like(vo, 1.3), icd)
    with pytest.raises(fit.FitError, match="not a number"):
        fit.fit_coupling(time, vo, np.where(time > 5e-6, np.nan, icd))
    with pytest.raises(fit.FitError):
        fit.fit_coupling(time[::-1], vo, icd)


@pytest.mark.parametrize("change", [{}, {"km_drv": 12.0, "cg_drv": 80e-15, "n_dcl": 1.4, "vth_dio": 1.02,
                                         "vth_mir": 0.9, "n_mir": 1.5},
                                    {"ib_drv": 15e-9, "is_dcl": 0.3e-6, "n_dcl": 1.1},
                                    {"ib_drv": 0.0, "is_dcl": 65e-9, "vth_dcl": 0.58, "n_dcl": 1.14}])
def test_drive_recovered(change):
    """The drive's laws and the clamp's bias come back from a run of the model's own gate line; a
    clamp without a bias gives a bias of zero."""
    law = dict(DRIVE, **change)
    time, vo, vd, drive, icd = drive_run(law)
    cd = fit.fit_coupling(time, vo, icd)["cd_drv"]
    got, notes = fit.fit_drive(time, vo, vd, drive, VCC, cd)
    assert got["cd_drv"] == pytest.approx(law["cd_drv"], rel=1e-3)
    assert got["cg_drv"] == pytest.approx(law["cg_drv"], rel=0.01)
    assert got["km_drv"] == pytest.approx(law["km_drv"], rel=0.01)
    for name in ("is_dio", "is_dcl"):
        assert got[name] == pytest.approx(law[name], rel=0.01), name
    for name in ("vth_dio", "vth_dcl", "vth_mir"):
        assert got[name] == pytest.approx(law[name], abs=0.5e-3), name
    for name in ("n_dio", "n_dcl", "n_mir"):
        assert got[name] == pytest.approx(law[name], rel=0.005), name
    assert got["ib_drv"] == pytest.approx(law["ib_drv"], rel=0.01, abs=0.1e-9)
    assert abs(notes["rest_err_mv"]) < 0.1
    assert notes["copy_cgd"] == pytest.approx(6e-15, rel=0.01)
    assert notes["run_rms_mv"] < 0.05 and notes["run_drive_rms_log"] < 0.002


@pytest.mark.parametrize("bias", [0.0, 45e-9])
def test_diode_and_capacitance_from_the_charge_balance(bias):
    """Points of the gate line's balance with drvg falling, resting and rising give the diode's law,
    cg_drv and the clamp's bias back; a balance of the wrong sign has no law."""
    rng = np.random.default_rng(3)
    vsg = rng.uniform(0.75, 1.2, 3000)
    rate = rng.uniform(-1e6, 1e6, 3000)
    current = fit.ekv(vsg, 0.11e-6, 0.93, 1.66)
    balance = 24e-15 * rate - current - bias
    got = fit.fit_diode(vsg, rate, balance)
    assert got["cg"] == pytest.approx(24e-15, rel=1e-3)
    assert got["is"] == pytest.approx(0.11e-6, rel=0.01)
    assert got["vth"] == pytest.approx(0.93, abs=0.5e-3)
    assert got["n"] == pytest.approx(1.66, rel=0.002)
    assert got["ib"] == pytest.approx(bias, rel=0.01, abs=0.1e-9)
    assert got["rms_log"] < 1e-3
    with pytest.raises(fit.FitError, match="no diode law"):
        fit.fit_diode(vsg, rate, -24e-15 * rate + current)


def test_drive_garbled_fails():
    time, vo, vd, drive, _ = drive_run()
    with pytest.raises(fit.FitError, match="no current"):
        fit.fit_drive(time, vo, vd, -drive, VCC, DRIVE["cd_drv"])
    with pytest.raises(fit.FitError, match="does not move"):
        fit.fit_drive(time, vo, np.full_like(vd, vd[0]), drive, VCC, DRIVE["cd_drv"])
    with pytest.raises(fit.FitError, match="finite"):
        fit.fit_drive(time, vo, np.where(time > 5e-6, np.nan, vd), drive, VCC, DRIVE["cd_drv"])
    with pytest.raises(fit.FitError):
        fit.fit_drive(time[::-1], vo, vd, drive, VCC, DRIVE["cd_drv"])
    with pytest.raises(fit.FitError):
        fit.fit_drive(time[:100], vo[:100], vd[:100], drive[:100], VCC, DRIVE["cd_drv"])
    # a source output that only rises leaves the diode unexercised
    rising = time < 5e-6
    with pytest.raises(fit.FitError, match="does not move"):
        fit.fit_drive(time[rising], vo[rising], vd[rising], drive[rising], VCC, DRIVE["cd_drv"])


def test_mirror_size_read_from_the_cell(tmp_path):
    size = fit.mirror_size()
    assert size["mirror_m"] >= 1 and size["mirror_w"] > 0 and size["mirror_l"] > 0
    cell = tmp_path / "kreg_drive.sp"
    cell.write_text("xpo outsnk drvg vcc vcc pfet w=2 l=0.5 m=6 mult=6\n", encoding="ascii")
    assert fit.mirror_size(str(cell)) == {"mirror_w": 2.0, "mirror_l": 0.5, "mirror_m": 6}
    cell.write_text("xpd drvg drvg vcc vcc pfet w=1 l=1\n", encoding="ascii")
    with pytest.raises(fit.FitError, match="no output group"):
        fit.mirror_size(str(cell))
    cell.write_text("xpo outsnk drvg vcc vcc pfet l=1 m=6\n", encoding="ascii")
    with pytest.raises(fit.FitError, match="unreadable"):
        fit.mirror_size(str(cell))


def test_level_at_and_window():
    level = np.linspace(1.0, 2.0, 11)
    current = np.linspace(0.0, 10e-3, 11)
    assert fit.level_at(current, level, 7.5e-3) == pytest.approx(1.75)
    with pytest.raises(fit.FitError):
        fit.level_at(current, level, 1.0)
    kept, = fit.window(current, low=2e-3, high=5e-3)[:1]
    assert list(kept) == pytest.approx([2e-3, 3e-3, 4e-3, 5e-3])


def test_garbled_data_fails(tmp_path):
    path = tmp_path / "sweep.dat"
    path.write_text("time a b\n0 1 2\n1e-9 1 x\n2e-9 1 2\n", encoding="ascii")
    with pytest.raises(fit.FitError):
        fit.read(str(path), "time", 2)
    with pytest.raises(fit.FitError):
        fit.read(str(tmp_path / "missing.dat"), "time", 2)


def test_failed_deck_fails(tmp_path):
    """A fit deck whose cells are missing fails in ngspice, and the fit says so."""
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n", encoding="ascii")
    with pytest.raises(fit.FitError, match="simulation failed"):
        fit.run_deck("idle.sp", str(tmp_path), str(empty), str(empty), timeout=120)


def test_wire_load():
    assert fit.wire_load("outsrc") == pytest.approx(10e-15)
    with pytest.raises(fit.FitError):
        fit.wire_load("nonet")


def test_step_error_both_orders():
    assert bench.step_error(112.0, 100.0) == pytest.approx(12.0)
    assert bench.step_error(88.0, 100.0) == pytest.approx(12.0)
    assert bench.step_error(100.0, 50.0) == pytest.approx(100.0)
    with pytest.raises(bench.BenchError):
        bench.step_error(10.0, 0.0)


def test_span_known_ratio_in_either_order():
    current = np.geomspace(1e-6, 20e-3, 80)
    resistance = 740.0 / np.sqrt(current)
    assert bench.span(current, resistance) == pytest.approx(10.0, rel=0.01)
    assert bench.span(current[::-1], resistance[::-1]) == pytest.approx(10.0, rel=0.01)
    with pytest.raises(bench.BenchError):
        bench.span(current[current < 5e-3], resistance[current < 5e-3])


def test_step_profile_read_from_deck():
    deck = "title\niload load 0 pwl(0 -10m 30u -10m 31u 10m)\n.control\ntran 5n 92u 0 5n\n.endc\n"
    corners, stop = bench.step_profile(deck)
    assert np.array(corners) == pytest.approx(np.array([(0.0, -10e-3), (30e-6, -10e-3), (31e-6, 10e-3)]))
    assert stop == pytest.approx(92e-6)
    with pytest.raises(bench.BenchError):
        bench.step_profile(deck.replace("pwl(0 -10m", "pwl(0"))
    with pytest.raises(bench.BenchError):
        bench.step_profile(deck.replace("-10m 30u", "-10x 30u"))
    with pytest.raises(bench.BenchError):
        bench.step_profile("title\n")


def test_step_deck_in_the_project_reads():
    with open(bench.STEP_DECK, encoding="ascii") as handle:
        corners, stop = bench.step_profile(handle.read())
    assert min(current for _, current in corners) == pytest.approx(-10e-3)
    assert max(current for _, current in corners) == pytest.approx(10e-3)
    assert stop > corners[-1][0]


def test_model_run_with_garbled_load_fails(tmp_path):
    params = os.path.join(ROOT, "tests", "cases", "model_base.params")
    command, _ = bench.build_model(str(tmp_path), "icarus")
    with pytest.raises(bench.BenchError, match="model run failed"):
        bench.run_model(str(tmp_path), command, params, [(0.0, 0.0), (0.0, 1e-3)], 1e-6, 1.8, 3.3, "bad")


def test_model_build_of_an_unknown_simulator_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="no simulator"):
        bench.build_model(str(tmp_path), "nosim")


def test_speed_ratio_both_orders():
    assert bench.speed_ratio(20.0, 0.1) == pytest.approx(200.0)
    assert bench.speed_ratio(0.1, 20.0) == pytest.approx(0.005)
    with pytest.raises(bench.BenchError):
        bench.speed_ratio(20.0, 0.0)
    with pytest.raises(bench.BenchError):
        bench.speed_ratio(float("nan"), 1.0)


import traffic  # noqa: E402


def test_traffic_profile_is_seeded_and_in_range():
    first, again, other = traffic.profile(1, 200e-6), traffic.profile(1, 200e-6), traffic.profile(2, 200e-6)
    assert first == again and first != other
    times = [when for when, _ in first]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    assert max(abs(current) for _, current in first) <= 10e-3
    assert times[-1] >= 200e-6
    # every change of level takes the 1 us edge
    for (t0, i0), (t1, i1) in zip(first, first[1:]):
        if i0 != i1:
            assert t1 - t0 == pytest.approx(1e-6)


def test_traffic_figures_known_signal():
    """20 mV above VDDQ/2 for 3 us and 50 mV below for 1 us, from t = 30 us."""
    time_s = np.arange(0, 40e-6, 1e-9)
    vtt = np.full_like(time_s, 0.9)
    vtt[(time_s >= 30e-6) & (time_s < 33e-6)] = 0.92
    vtt[(time_s >= 34e-6) & (time_s < 35e-6)] = 0.85
    got = traffic.figures(time_s, vtt, 1.8)
    assert got["peak_mv"] == pytest.approx(50.0)
    assert got["outside_15mv_us"] == pytest.approx(4.0, abs=0.01)
    assert got["outside_45mv_us"] == pytest.approx(1.0, abs=0.01)
    # the same with the deviations in the other order and of the other sign
    swapped = np.full_like(time_s, 0.9)
    swapped[(time_s >= 30e-6) & (time_s < 31e-6)] = 0.95
    swapped[(time_s >= 32e-6) & (time_s < 35e-6)] = 0.88
    assert traffic.figures(time_s, swapped, 1.8) == pytest.approx(got, abs=0.01)
    with pytest.raises(traffic.TrafficError):
        traffic.figures(time_s[:10], vtt[:10], 1.8)


def test_transistor_deck_takes_the_profile(tmp_path):
    name = bench.transistor_deck(str(tmp_path), "h.spice", "c.spice", "traffic",
                                 [(0.0, 0.0), (1e-6, 5e-3)], 2e-6)
    deck = (tmp_path / name).read_text(encoding="ascii")
    assert "pwl(0.0 0.0 1e-06 0.005)" in deck
    assert re.search(r"^tran 5n 2e-06", deck, re.M)
    assert ".include h.spice" in deck and "wrdata traffic.dat" in deck
    assert ".include" not in (tmp_path / "kreg_top.sp").read_text(encoding="ascii")
    # the step bench itself keeps its load and stop time
    name = bench.transistor_deck(str(tmp_path), "h.spice", "c.spice", "tran_step")
    deck = (tmp_path / name).read_text(encoding="ascii")
    assert "pwl(0 -10m 30u" in deck and re.search(r"^tran 5n 92u", deck, re.M)


def test_parameter_names_read_from_the_model():
    assert len(fit.NAMES) == 69 and len(set(fit.NAMES)) == 69
    assert fit.NAMES[:3] == ("va", "vos", "ia_src") and fit.NAMES[-1] == "esr"
    with open(os.path.join(ROOT, "tests", "cases", "model_base.params"), encoding="ascii") as handle:
        given = [line.split("=")[0].strip() for line in handle if "=" in line and not line.startswith("#")]
    assert sorted(given) == sorted(fit.NAMES)
