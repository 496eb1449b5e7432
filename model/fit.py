"""KoltermReg model: the real-number model's parameters, fitted from runs of the blocks.

The decks in model/fit/ run the blocks as kreg_top wires them (kreg_div, kreg_bias, kreg_core,
kreg_pass, kreg_comp, kreg_cout), at one corner, from the header and cells that signoff gives a
command bench ($SIGNOFF_HEADER, $SIGNOFF_NETLIST), so the core is the one that signoff simulates.

    sweep.sp  one amplifier output swept while the other rests: pass devices, followers, triodes
              (at two levels of the zero node); a current pulled out of each output: the rest clamps
    idle.sp   vtt on vref: the rest level of each output
    sense.sp  the pass current stepped down and up: the triodes' delay
    amp.sp    vtt swept across VDDQ/2 with held and free outputs: each output's share of the pair,
              offset, output current limits, the slew boosts and the source device's threshold
              against its source
    drive.sp  the source output ramped up and down with drvg free and held: the handover drive's
              coupling capacitor, gate line, diode, clamp, the clamp's bias and mirror
    ac.sp     admittances: each output node's capacitance, the followers' pole, Cc and Rc, the
              output capacitor and its series resistance; the amplifier's transconductance into
              held outputs: the pole of its fold nodes

Every fit below is a plain function of arrays, so the tests can give it a signal with a known answer.
"""

import math
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
DECKS = os.path.join(ROOT, "model", "fit")
sys.path.insert(0, os.path.join(ROOT, "benches"))
from measure import MeasureError, read_wrdata  # noqa: E402

UT = 0.02585

MODEL = os.path.join(ROOT, "model", "kreg_model.sv")


def model_names(path=MODEL):
    """The model's parameter names, in the order of its names list, read from model/kreg_model.sv."""
    with open(path, encoding="ascii") as handle:
        match = re.search(r"string names \[0:NPAR-1\] = '\{(.*?)\};", handle.read(), re.S)
    if not match:
        raise RuntimeError(f"{path}: no names list")
    return tuple(re.findall(r'"(\w+)"', match.group(1)))


# the model's parameters, as the model lists them
NAMES = model_names()

# pass currents over which the pass devices, shifts and triodes are fitted (A)
FIT_LOW = 10e-6
FIT_HIGH = 12e-3
# the pass current at which the held outputs sit in the amplifier and AC decks (A)
HELD_CURRENT = 1e-3
# the two levels of the zero node in the sweep deck (V)
ZERO_HIGH = 10e-3
ZERO_LOW = -100e-3


class FitError(Exception):
    pass


# ---- fits of arrays -----------------------------------------------------------------------------

def share(u):
    """The share of the pair's tail on its sense side, 1 / (1 + e^-u)."""
    return 0.5 * (1.0 + np.tanh(0.5 * np.asarray(u, float)))


def amp_law(x, va, vos, ia, ic, iup, idn, sign):
    """One output of the model's amplifier against x = vttsns - vddq/2:
    clamp(ia s(sign (vos - x) / va) - ic, -idn, iup), sign +1 for the source output, -1 for the sink."""
    return np.clip(ia * share(sign * (vos - np.asarray(x, float)) / va) - ic, -idn, iup)


def amp_side(params, side):
    """The arguments of amp_law for one output ("src" or "snk") from the model's parameters."""
    return (params["va"], params["vos"], params[f"ia_{side}"], params[f"ic_{side}"], params[f"iup_{side}"],
            params[f"idn_{side}"], 1.0 if side == "src" else -1.0)


def fit_amp(x, i_src, i_snk, flat=0.02, inner=0.9):
    """Amplifier law from its output currents against x = vttsns - vddq/2.

    The model has i_src = ia_src s((vos - x) / va) - ic_src and i_snk = ia_snk s((x - vos) / va) -
    ic_snk, each limited to the largest currents of its own output in the sweep; the currents are
    those driven into held outputs (positive pulls the output up). va and vos are common to both,
    because both outputs read one pair; ia and ic come in closed form for each (va, vos) of a grid,
    least squares on the points inside inner times each limit.
    """
    x, i_src, i_snk = (np.asarray(a, float) for a in (x, i_src, i_snk))
    if not (np.all(np.diff(x) > 0) and len(x) >= 10 and np.all(np.isfinite(i_src + i_snk))):
        raise FitError("the error sweep must rise and have at least 10 points of finite current")
    for name, current in (("source", i_src), ("sink", i_snk)):
        for part in (current[:5], current[-5:]):
            if np.ptp(part) > flat * abs(part.mean()):
                raise FitError(f"the {name} output current does not reach its limit in the sweep")
    if not (i_src[0] > 0 > i_src[-1] and i_snk[0] < 0 < i_snk[-1]):
        raise FitError("the source output must pull up below vddq/2 and the sink output above it")
    limits = {"src": (float(i_src.max()), float(-i_src.min())), "snk": (float(i_snk.max()), float(-i_snk.min()))}
    keep = {side: (current < inner * limits[side][0]) & (current > -inner * limits[side][1])
            for side, current in (("src", i_src), ("snk", i_snk))}
    span = float(np.ptp(x))

    def solve(vos, va):
        # ia and ic of each output for every (vos, va), and the summed square error
        vos, va = vos[..., None], va[..., None]
        total, found = 0.0, {}
        for side, current, sign in (("src", i_src, 1.0), ("snk", i_snk, -1.0)):
            u = share(sign * (vos - x[keep[side]]) / va)
            y = current[keep[side]]
            count = u.shape[-1]
            su, suu, sy, suy = u.sum(-1), (u * u).sum(-1), y.sum(), (u * y).sum(-1)
            det = count * suu - su * su
            ia = (count * suy - su * sy) / det
            ic = (su * suy - suu * sy) / det
            total = total + np.sum((ia[..., None] * u - ic[..., None] - y) ** 2, axis=-1)
            found[side] = (ia, ic)
        return total, found

    def best(offsets, widths):
        vos, va = np.meshgrid(offsets, widths, indexing="ij")
        with np.errstate(divide="ignore", invalid="ignore"):
            error, found = solve(vos, va)
        # a share that stays flat over the sweep leaves ia and ic undefined
        error = np.where(np.isfinite(error), error, np.inf)
        k = np.unravel_index(np.argmin(error), error.shape)
        return vos[k], va[k], error[k], {side: (ia[k], ic[k]) for side, (ia, ic) in found.items()}

    vos, va, _, _ = best(np.linspace(x.min(), x.max(), 121), np.geomspace(1e-3, 1.0, 121) * span)
    for step in (0.05, 0.005, 0.0005):
        vos, va, error, found = best(vos + np.linspace(-20, 20, 41) * step * va, va * np.logspace(-20 * step, 20 * step, 41))
    params = {"va": float(va), "vos": float(vos)}
    for side in ("src", "snk"):
        ia, ic = found[side]
        if ia <= 0 or ic <= 0:
            raise FitError(f"the {side} output's law has a share of {ia:g} A and a standing current of {ic:g} A")
        params.update({f"ia_{side}": float(ia), f"ic_{side}": float(ic), f"iup_{side}": limits[side][0],
                       f"idn_{side}": limits[side][1]})
    if params["ic_src"] / params["ia_src"] + params["ic_snk"] / params["ia_snk"] <= 1.0:
        raise FitError("the outputs overlap: both pull up at once around vddq/2")
    count = sum(int(keep[side].sum()) for side in ("src", "snk"))
    params["rms"] = float(math.sqrt(error / count))
    return params


def fit_boost(i_clamp, i_boost, floor=0.1e-6):
    """Slew boost: i_boost = kb (i_clamp - ibth) where positive, from points above floor.

    Where the boost stays under the floor over the whole sweep, the clamp never reaches the boost's
    threshold at this corner: kb = 0, with the threshold at the largest clamp current seen.
    """
    i_clamp, i_boost = np.asarray(i_clamp, float), np.asarray(i_boost, float)
    if i_clamp.max() <= 0:
        raise FitError("the clamp supplies no current in the sweep")
    if np.all(i_boost <= floor):
        return {"kb": 0.0, "ibth": float(i_clamp.max())}
    on = (i_boost > floor) & (i_clamp > 0)
    if on.sum() < 5:
        raise FitError(f"{on.sum()} points with a boost above {floor:g} A, at least 5 are needed")
    kb, intercept = np.polyfit(i_clamp[on], i_boost[on], 1)
    if kb <= 0:
        raise FitError(f"boost falls as the clamp current rises (gain {kb:g})")
    ibth = -intercept / kb
    if ibth < 0:
        raise FitError(f"boost threshold below zero ({ibth:g} A)")
    return {"kb": float(kb), "ibth": float(ibth)}


def follow(time, target, rate, start, step=0.1e-9):
    """A level that follows target at d(level)/dt = (target - level) rate(level), by forward Euler in
    steps of at most step, target linear between the samples; rate may return an array, one run each."""
    time, target = np.asarray(time, float), np.asarray(target, float)
    level = np.asarray(start, float) * np.ones_like(np.asarray(rate(np.asarray(start, float)), float))
    out = np.empty((len(time),) + level.shape)
    out[0] = level
    for k in range(1, len(time)):
        count = max(1, int(math.ceil((time[k] - time[k - 1]) / step)))
        h = (time[k] - time[k - 1]) / count
        for j in range(count):
            goal = target[k - 1] + (target[k] - target[k - 1]) * (j + 0.5) / count
            level = level + h * (goal - level) * rate(level)
        out[k] = level
    return out


def ekv(v, i_s, vth, n):
    """Pass device law of the model: i_s ln(1 + e^u)^2 with u = (v - vth) / (2 n UT)."""
    u = (np.asarray(v, float) - vth) / (2.0 * n * UT)
    return i_s * np.logaddexp(0.0, u) ** 2


def fit_ekv(v, current):
    """i_s, vth and n of the model's pass device law, least squares on log current."""
    v, current = np.asarray(v, float), np.asarray(current, float)
    if len(v) < 8 or np.any(current <= 0):
        raise FitError("the pass device fit needs at least 8 points of positive current")
    target = np.log(current)

    def best(vths, ns):
        vth, n = np.meshgrid(vths, ns, indexing="ij")
        u = (v[None, None, :] - vth[..., None]) / (2.0 * n[..., None] * UT)
        shape = 2.0 * np.log(np.logaddexp(0.0, u))
        log_is = np.mean(target - shape, axis=-1)
        error = np.sum((target - shape - log_is[..., None]) ** 2, axis=-1)
        k = np.unravel_index(np.argmin(error), error.shape)
        return vth[k], n[k], math.exp(log_is[k]), error[k]

    vth, n, i_s, _ = best(np.linspace(v.min() - 0.5, v.max(), 301), np.linspace(1.0, 3.0, 81))
    for step_v, step_n in ((0.01, 0.025), (0.001, 0.0025), (0.0001, 0.00025)):
        vth, n, i_s, _ = best(np.linspace(vth - 20 * step_v, vth + 20 * step_v, 41),
                              np.linspace(max(0.5, n - 20 * step_n), n + 20 * step_n, 41))
    rms = float(np.sqrt(np.mean((np.log(ekv(v, i_s, vth, n)) - target) ** 2)))
    return {"is": float(i_s), "vth": float(vth), "n": float(n), "rms_log": rms}


def ekv_rs(v, i_s, vth, n, rs):
    """Pass device law of the model behind its series resistance: the current i with
    i = i_s ln(1 + e^u)^2, u = (v - vth - rs i) / (2 n UT), by Newton's method from zero."""
    vov = np.asarray(v, float) - vth
    current = np.zeros_like(vov)
    for _ in range(200):
        u = (vov - rs * current) / (2.0 * n * UT)
        soft = np.logaddexp(0.0, u)
        step = (i_s * soft * soft - current) / (1.0 + i_s * soft * share(u) * rs / (n * UT))
        current = np.maximum(current + step, 0.0)
        if np.all(np.abs(step) <= 1e-15 + 1e-10 * current):
            break
    return current


def fit_ekv_rs(v, current):
    """i_s, vth, n and rs of the model's pass device law behind a series resistance.

    The law inverts in closed form, v = vth + rs i + 2 n UT ln(e^sqrt(i / i_s) - 1), which is linear in
    vth, rs and n for each i_s, so i_s is searched on a logarithmic grid and the rest is least squares
    on the gate voltage. A law whose threshold lies above the highest gate voltage fitted, which the
    data can prefer when the device leaves the square law, is held at that voltage, and rs at zero or
    more.
    """
    v, current = np.asarray(v, float), np.asarray(current, float)
    if len(v) < 8 or len(v) != len(current) or np.any(current <= 0) or not np.all(np.isfinite(v)):
        raise FitError("the pass device fit needs at least 8 points of positive current")
    top = float(v.max())

    def solve(i_s):
        shape = 2.0 * UT * np.log(np.expm1(np.sqrt(current / i_s)))
        options = []
        # free, then with the threshold held at the top, then without series resistance
        for columns, fixed in (((np.ones_like(v), current, shape), None), ((current, shape), top),
                               ((np.ones_like(v), shape), None)):
            matrix = np.column_stack(columns)
            target = v - (fixed or 0.0)
            coef = np.linalg.lstsq(matrix, target, rcond=None)[0]
            if len(columns) == 3:
                vth, rs, n = coef
            elif fixed is not None:
                vth, (rs, n) = top, coef
            else:
                (vth, n), rs = coef, 0.0
            error = float(np.sqrt(np.mean((vth + rs * current + n * shape - v) ** 2)))
            if rs >= 0 and n > 0 and vth <= top + 1e-12:
                options.append((error, float(vth), float(rs), float(n)))
        return min(options) if options else (math.inf, 0.0, 0.0, 0.0)

    grid = np.geomspace(1e-3, 1e3, 121) * current.max()
    errors = [solve(i_s)[0] for i_s in grid]
    for factor in (1.12, 1.01, 1.001):
        k = int(np.argmin(errors))
        grid = grid[k] * np.geomspace(1.0 / factor, factor, 21)
        errors = [solve(i_s)[0] for i_s in grid]
    k = int(np.argmin(errors))
    error, vth, rs, n = solve(grid[k])
    if not math.isfinite(error):
        raise FitError("no pass device law with a positive slope and resistance fits")
    i_s = float(grid[k])
    rms = float(np.sqrt(np.mean((np.log(np.maximum(ekv_rs(v, i_s, vth, n, rs), 1e-30)) - np.log(current)) ** 2)))
    return {"is": i_s, "vth": vth, "n": n, "rs": rs, "rms_v": error, "rms_log": rms}


def fit_body(offset, vgs, current, i_s, vth, n, rs):
    """Rise of the source device's threshold with its source, body = dvth/dvtt, from its current at a
    fixed gate while vtt moves offset from VDDQ/2: the gate voltage that the law fitted at VDDQ/2
    needs for each current, less the one measured, against offset, least squares."""
    offset, vgs, current = (np.asarray(a, float) for a in (offset, vgs, current))
    if not (len(offset) == len(vgs) == len(current)) or not np.all(np.isfinite(offset + vgs + current)):
        raise FitError("the body fit needs one finite offset, gate voltage and current a point")
    keep = (current >= FIT_LOW) & (current <= FIT_HIGH)
    if keep.sum() < 10 or np.ptp(offset[keep]) < 0.02:
        raise FitError(f"{keep.sum()} points of the source device in the fit window over too short a sweep")
    law = vth + rs * current[keep] + 2.0 * n * UT * np.log(np.expm1(np.sqrt(current[keep] / i_s)))
    body, shift = np.polyfit(offset[keep], vgs[keep] - law, 1)
    rms = float(np.sqrt(np.mean((vgs[keep] - law - body * offset[keep] - shift) ** 2)))
    return {"body": float(body), "rms_v": rms}


def fit_clamp(current, level):
    """Rest clamp: the current it supplies as the output falls, in the pass devices' law behind a
    series resistance, icl = is f((v - vo - rs icl) / (2 n UT)); returns is, v, n and rs. The points
    are binned in log current first, so the few near the rest current weigh as much as each decade
    above it."""
    device = fit_ekv_rs(*binned(-np.asarray(level, float), np.asarray(current, float)))
    model = ekv_rs(-np.asarray(level, float), device["is"], device["vth"], device["n"], device["rs"])
    rms = float(np.sqrt(np.mean(np.log(np.maximum(model, 1e-30) / np.asarray(current, float)) ** 2)))
    return {"is": device["is"], "v": -device["vth"], "n": device["n"], "rs": device["rs"], "rms_log": rms}


def diode(current, ik):
    """The sense diode's conductance in the model's units, h = sqrt(i) (1 - e^-sqrt(i / ik))."""
    current = np.maximum(np.asarray(current, float), 0.0)
    return np.sqrt(current) * -np.expm1(-np.sqrt(current / ik))


def triode_law(vz, current, kt, ik, nt):
    """The model's triode: its current out of the zero node at vz, on the gate of the sense diode
    that carries current, (nt UT sqrt(ik) / kt) (l^2 - ln(1 + e^(w - vz / (2 nt UT)))^2) with
    l = sqrt(current / ik) and w = ln(e^l - 1)."""
    root = np.sqrt(np.maximum(np.asarray(current, float), 1e-300) / ik)
    w = np.where(root > 30.0, root, np.log(np.expm1(np.minimum(root, 30.0))))
    drain = np.logaddexp(0.0, w - np.asarray(vz, float) / (2.0 * nt * UT))
    return nt * UT * np.sqrt(ik) / kt * (root * root - drain * drain)


def fit_triode(current, vz, itriode):
    """kt, ik and nt of the model's triode from its current at two or more levels of the zero node,
    each against the pass current; least squares on the log of the current, kt in closed form."""
    current, vz, itriode = (np.asarray(a, float) for a in (current, vz, itriode))
    if len(current) < 10 or not (len(current) == len(vz) == len(itriode)) or np.any(current <= 0):
        raise FitError("the triode fit needs at least 10 points of positive pass current")
    if len(np.unique(vz)) < 2:
        raise FitError("the triode fit needs the zero node at two levels at least")
    if np.any(itriode == 0) or not np.all(np.isfinite(itriode)):
        raise FitError("the triode carries no current at some point")
    measured = np.log(np.abs(itriode))

    def best(knees, slopes):
        ik, nt = np.meshgrid(knees, slopes, indexing="ij")
        shape = triode_law(vz, current, 1.0, ik[..., None], nt[..., None])
        agree = np.all(np.sign(shape) == np.sign(itriode), axis=-1)
        log_kt = np.mean(np.log(np.abs(shape)) - measured, axis=-1)
        error = np.sqrt(np.mean((np.log(np.abs(shape)) - log_kt[..., None] - measured) ** 2, axis=-1))
        error = np.where(agree, error, np.inf)
        k = np.unravel_index(np.argmin(error), error.shape)
        return ik[k], nt[k], math.exp(log_kt[k]), error[k]

    ik, nt, kt, error = best(np.geomspace(1e-4, 10.0, 101) * np.median(current), np.linspace(0.3, 3.0, 55))
    if not math.isfinite(error):
        raise FitError("the triode's current has the wrong sign for its zero node")
    for factor, spread in ((1.2, 0.05), (1.02, 0.005)):
        ik, nt, kt, error = best(ik * np.geomspace(1.0 / factor, factor, 21) ** 2,
                                 np.linspace(max(0.05, nt - 10 * spread), nt + 10 * spread, 21))
    return {"kt": float(kt), "ik": float(ik), "nt": float(nt), "rms_log": float(error)}


def fit_sense(time, ipass, itriode, vz, kt, ik, nt, settle=2.0):
    """Delay ks of the triode's gate behind a fall of the pass current.

    The model's sense diode carries ipf with dipf/dt = (ipass - ipf) h(ipf, ik) / ks. From the fall
    until the measured triode current comes within settle times its final value, the triode law on
    that ipf, started from the pass current before the fall, is matched to the measured current on
    a log scale, least squares on a logarithmic grid of ks.
    """
    time, ipass, itriode = (np.asarray(a, float) for a in (time, ipass, itriode))
    start = ipass[0]
    fallen = np.nonzero(ipass < 0.1 * start)[0]
    if start <= 0 or fallen.size == 0:
        raise FitError("the pass current does not fall in the sense run")
    edge = fallen[0]
    # the low stretch, under 1 % of the start, ends where the pass current rises past it again
    bottom = np.nonzero(ipass[edge:] < 0.01 * start)[0]
    if bottom.size == 0:
        raise FitError("the pass current does not fall under 1 % of its start in the sense run")
    risen = np.nonzero(ipass[edge + bottom[0]:] > 0.01 * start)[0]
    low = edge + bottom[0] + risen[0] if risen.size else len(time)
    final = itriode[low - 1]
    after = np.arange(len(time)) >= edge
    stop = np.nonzero(after & (itriode <= settle * final))[0]
    end = stop[0] if stop.size else low
    if final <= 0 or np.any(itriode[edge:end] <= 0):
        raise FitError("the triode carries no current in the sense run")
    if end - edge < 5:
        raise FitError(f"{end - edge} points of the triode's fall, at least 5 are needed")
    span = slice(0, end)
    measured = np.log(itriode[edge:end])

    def error(grid):
        run = follow(time[span], ipass[span], lambda level: diode(level, ik) / grid, start)
        model = triode_law(vz, run[edge:end], kt, ik, nt)
        return np.sqrt(np.mean((np.log(np.maximum(model, 1e-30)) - measured[:, None]) ** 2, axis=0))

    grid = np.geomspace(1e-13, 1e-7, 61)
    for factor in (1.26, 1.023):
        found = error(grid)
        k = int(np.argmin(found))
        if k in (0, len(grid) - 1):
            raise FitError("the triode's delay lies outside the fitted range")
        grid = grid[k] * np.geomspace(1.0 / factor, factor, 21)
    found = error(grid)
    k = int(np.argmin(found))
    return {"ks": float(grid[k]), "rms_log": float(found[k])}


# the handover drive's parameters, as the model names them
DRIVE_NAMES = ("cd_drv", "cg_drv", "is_dio", "vth_dio", "n_dio", "is_dcl", "vth_dcl", "n_dcl", "ib_drv",
               "km_drv", "vth_mir", "n_mir")


def drive_currents(vd, vcc, law):
    """The currents of the drive's diode and clamp with drvg at vd: is_dio f((vcc - vd - vth_dio) /
    (2 n_dio UT)) into drvg and is_dcl f((vd - vcc + vth_dcl) / (2 n_dcl UT)) out of it."""
    vd = np.asarray(vd, float)
    return (ekv(vcc - vd, law["is_dio"], law["vth_dio"], law["n_dio"]),
            ekv(vd - vcc, law["is_dcl"], -law["vth_dcl"], law["n_dcl"]))


def mirror_current(vd, vcc, law):
    """The mirror's current into the sink output with drvg at vd, km_drv is_dio f((vcc - vd - vth_mir) /
    (2 n_mir UT)): a law of its own, because the diode and the mirror's fingers differ in width."""
    return ekv(vcc - np.asarray(vd, float), law["km_drv"] * law["is_dio"], law["vth_mir"], law["n_mir"])


def drive_rest(vcc, law):
    """drvg's rest level, where the clamp sinks the diode's current and its own bias ib_drv, by
    bisection."""
    low, high = vcc - 3.0, vcc + 1.0
    for _ in range(100):
        middle = 0.5 * (low + high)
        dio, dcl = drive_currents(middle, vcc, law)
        if dio + law["ib_drv"] > dcl:
            low = middle
        else:
            high = middle
    dio, dcl = drive_currents(middle, vcc, law)
    if not (dio > 0 and abs(dio + law["ib_drv"] - dcl) <= 1e-6 * dcl):
        raise FitError("the drive's diode and clamp have no common rest level")
    return float(middle)


def drive_node(time, vo, vcc, law, start, step=0.1e-9):
    """drvg along a given source output, by the model's equations: the charge
    q = cd_drv (vd - vo) + cg_drv vd moves at the diode's current and the clamp's bias ib_drv less
    the clamp's current, and vd = (q + cd_drv vo) / (cd_drv + cg_drv); forward Euler in steps of at
    most step, vo linear between the samples. Returns vd at the samples, from start at the first."""
    time, vo = np.asarray(time, float), np.asarray(vo, float)
    cd, cg = law["cd_drv"], law["cg_drv"]
    dio = (law["is_dio"], law["vth_dio"], 2.0 * law["n_dio"] * UT)
    dcl = (law["is_dcl"], law["vth_dcl"], 2.0 * law["n_dcl"] * UT)
    bias = law["ib_drv"]

    def soft(u):
        return u if u > 40.0 else math.log1p(math.exp(u))

    vd = float(start)
    charge = cd * (vd - vo[0]) + cg * vd
    out = np.empty(len(time))
    out[0] = vd
    for k in range(1, len(time)):
        count = max(1, int(math.ceil((time[k] - time[k - 1]) / step)))
        h = (time[k] - time[k - 1]) / count
        for j in range(count):
            source = vo[k - 1] + (vo[k] - vo[k - 1]) * (j + 1) / count
            lift = dio[0] * soft((vcc - vd - dio[1]) / dio[2]) ** 2
            sink = dcl[0] * soft((vd - vcc + dcl[1]) / dcl[2]) ** 2
            charge += h * (lift + bias - sink)
            vd = (charge + cd * source) / (cd + cg)
        out[k] = vd
    return out


def binned(level, current, count=100):
    """Medians of level and current in count bins of equal width in log current, so that every
    decade of current weighs alike in a fit."""
    level, current = np.asarray(level, float), np.asarray(current, float)
    logs = np.log(current)
    edges = np.linspace(logs.min(), logs.max(), count + 1)
    index = np.clip(np.digitize(logs, edges) - 1, 0, count - 1)
    kept = [k for k in range(count) if np.any(index == k)]
    return (np.array([np.median(level[index == k]) for k in kept]),
            np.array([np.median(current[index == k]) for k in kept]))


def fit_coupling(time, vo, icd):
    """The coupling capacitor cd_drv from the current that it drives into a held drvg while the
    source output moves: icd = cd_drv dvo/dt plus a standing current, least squares."""
    time, vo, icd = (np.asarray(a, float) for a in (time, vo, icd))
    if not (len(time) == len(vo) == len(icd)) or len(time) < 100 or not np.all(np.diff(time) > 0):
        raise FitError("the coupling fit needs at least 100 samples of rising time, one of each signal")
    if not np.all(np.isfinite(vo + icd)):
        raise FitError("the coupling run has a sample that is not a number")
    if np.ptp(vo) < 0.1:
        raise FitError("the source output does not move in the coupling run")
    rate = np.gradient(vo, time)
    (cd, standing), *_ = np.linalg.lstsq(np.column_stack([rate, np.ones_like(rate)]), icd, rcond=None)
    if cd <= 0:
        raise FitError(f"the held gate line takes current against the source output's motion ({cd:g} F)")
    # agreement along the ramps, without the samples at their corners
    steady = np.abs(rate) > 0.1 * np.abs(rate).max()
    steady[1:-1] &= np.abs(rate[2:] - rate[:-2]) <= 0.01 * np.abs(rate[1:-1])
    steady[[0, -1]] = False
    rms = float(np.sqrt(np.mean((cd * rate[steady] + standing - icd[steady]) ** 2)) / np.mean(np.abs(icd[steady])))
    return {"cd_drv": float(cd), "rms": rms}


def fit_diode(vsg, rate, balance, floor=1e-9, points=4000):
    """The diode's law, drvg's capacitance cg_drv and the clamp's bias ib_drv where the clamp is off,
    from the charge balance balance = cd_drv (dvo/dt - dvd/dt) =
    cg_drv dvd/dt - is_dio f((vsg - vth_dio) / (2 n_dio UT)) - ib_drv, with rate = dvd/dt. For each
    threshold and slope of a grid, cg_drv, is_dio and ib_drv are least squares in closed form, each
    point weighed by the inverse of its capacitor current (plus floor), so every decade of current
    counts alike; ib_drv is held at zero where it would come out negative. At most points samples,
    evenly spread, are used."""
    vsg, rate, balance = (np.asarray(a, float) for a in (vsg, rate, balance))
    if len(vsg) > points:
        keep = np.linspace(0, len(vsg) - 1, points).round().astype(int)
        vsg, rate, balance = vsg[keep], rate[keep], balance[keep]
    weight = 1.0 / (np.abs(balance) + floor) ** 2

    def best(thresholds, slopes):
        found = (math.inf, 0.0, 0.0, 0.0, 0.0, 0.0)
        for n in slopes:
            shape = np.logaddexp(0.0, (vsg[None, :] - thresholds[:, None]) / (2.0 * n * UT)) ** 2
            columns = np.stack([np.broadcast_to(rate, shape.shape), -shape, -np.ones_like(shape)], axis=-1)
            normal = np.einsum("tki,tkj,k->tij", columns, columns, weight)
            right = np.einsum("tki,k->ti", columns, weight * balance)
            # the columns scaled to one, so that a shape that vanishes leaves no singular solve
            scale = np.sqrt(np.maximum(np.einsum("tii->ti", normal), 1e-300))
            normal = normal / (scale[:, :, None] * scale[:, None, :])
            right = right / scale
            # with the bias, then without it where the bias comes out negative
            coef = (np.linalg.pinv(normal) @ right[..., None])[..., 0] / scale
            pair = (np.linalg.pinv(normal[:, :2, :2]) @ right[:, :2, None])[..., 0] / scale[:, :2]
            coef = np.where(coef[:, 2:] >= 0, coef, np.concatenate([pair, np.zeros_like(pair[:, :1])], axis=1))
            error = np.sum(weight * (np.einsum("tki,ti->tk", columns, coef) - balance) ** 2, axis=1)
            cg, i_s, bias = coef.T
            error = np.where((cg > 0) & (i_s > 0) & np.isfinite(error), error, np.inf)
            k = int(np.argmin(error))
            if error[k] < found[0]:
                found = (error[k], thresholds[k], n, cg[k], i_s[k], bias[k])
        return found

    _, vth, n, cg, i_s, bias = best(np.linspace(vsg.min() - 0.5, vsg.max(), 121), np.linspace(1.0, 3.0, 41))
    for step_v, step_n in ((0.005, 0.025), (0.0005, 0.0025), (0.00005, 0.00025)):
        error, vth, n, cg, i_s, bias = best(np.linspace(vth - 20 * step_v, vth + 20 * step_v, 41),
                                            np.linspace(max(0.5, n - 20 * step_n), n + 20 * step_n, 41))
    if not math.isfinite(error):
        raise FitError("no diode law with a positive capacitance fits the gate line's charge balance")
    current = cg * rate - balance - bias
    on = current > floor
    rms = float(np.sqrt(np.mean(np.log(ekv(vsg[on], i_s, vth, n) / current[on]) ** 2)))
    return {"cg": float(cg), "is": float(i_s), "vth": float(vth), "n": float(n), "ib": float(bias),
            "rms_log": rms}


def fit_drive(time, vo, vd, drive, vcc, cd, margin=0.1, floor=2e-9):
    """The handover drive's gate line from a run that ramps the source output down and up from rest,
    with drvg free and the drive read through a copy of its output mirror. The run starts at rest.

    The copy's own gate-drain capacitance, fitted where the diode is off, is taken out of the drive,
    and the mirror's law is fitted on the drive against drvg below its rest level. Where drvg is more
    than margin below its rest level the clamp is nearly off, and the charge balance gives the
    diode's law, drvg's capacitance and the clamp's bias ib_drv (fit_diode), which alone lifts drvg
    back to rest once the diode has let go. Above its rest level the diode carries a few per cent of
    the bias at most, and the same balance, with the diode and the bias added back, gives the
    clamp's current. Its law is fitted where that exceeds floor and a quarter of the capacitor's
    current, down to the rest level, where the clamp sinks the bias, so the rest level ties the
    clamp's law to the bias. The clamp's law of each pass is taken out of the diode's balance in the
    next, three passes in all. The mirror's and the clamp's laws are least squares on log current,
    each decade of current weighed alike.
    """
    time, vo, vd, drive = (np.asarray(a, float) for a in (time, vo, vd, drive))
    if not (len(time) == len(vo) == len(vd) == len(drive)) or len(time) < 200:
        raise FitError("the drive fit needs at least 200 samples, one of each signal")
    if not np.all(np.diff(time) > 0) or not np.all(np.isfinite(vo + vd + drive)):
        raise FitError("the drive run needs rising time and finite samples")
    rest = vd[0]
    below, above = vd < rest - margin, vd > rest + margin
    if below.sum() < 50 or above.sum() < 50:
        raise FitError(f"drvg does not move {margin * 1e3:g} mV either side of its rest level long enough")
    rate_o, rate_d = np.gradient(vo, time), np.gradient(vd, time)

    # The copy's displacement current where the diode is off. With the clamp's bias a lift rarely
    # reaches twice the margin, at slown_fastp_cold never, so the points lie above one margin.
    off = vd > rest + margin
    copy_cgd = float(np.sum(drive[off] * rate_d[off]) / np.sum(rate_d[off] ** 2)) if off.sum() >= 20 else 0.0
    drive = drive - copy_cgd * rate_d

    # the mirror's law
    on = (vd <= rest) & (drive > floor)
    if on.sum() < 50:
        raise FitError("the drive carries no current below drvg's rest level")
    mirror = fit_ekv(*binned(vcc - vd[on], drive[on]))

    # The diode, drvg's capacitance and the clamp's bias, then the clamp above drvg's rest level. Just
    # below the margin the clamp still carries a few per cent of the bias, which biased the diode's law
    # by 20% in a run of the model's own equations, so the clamp's law of each pass is taken out of
    # the next; three passes recover that run's laws within 0.5%.
    balance = cd * (rate_o - rate_d)
    lower = np.zeros_like(vd)
    for _ in range(3):
        diode = fit_diode(vcc - vd[below], rate_d[below], balance[below] - lower[below])
        cg = diode["cg"]

        # Where the clamp carries little of the capacitor's current, as while the source output falls
        # or starts to rise, its current is a small difference of two large ones, so those points do
        # not count.
        sink = balance - cg * rate_d + ekv(vcc - vd, diode["is"], diode["vth"], diode["n"]) + diode["ib"]
        clamped = (vd > rest) & (sink > floor) & (sink > 0.25 * cd * np.abs(rate_o))
        if clamped.sum() < 50:
            raise FitError("the clamp sinks no current above drvg's rest level")
        clamp = fit_ekv(*binned(vd[clamped] - vcc, sink[clamped]))
        lower = ekv(vd - vcc, clamp["is"], clamp["vth"], clamp["n"])

    law = {"cd_drv": float(cd), "cg_drv": cg, "is_dio": diode["is"], "vth_dio": diode["vth"],
           "n_dio": diode["n"], "is_dcl": clamp["is"], "vth_dcl": -clamp["vth"], "n_dcl": clamp["n"],
           "ib_drv": diode["ib"], "km_drv": mirror["is"] / diode["is"], "vth_mir": mirror["vth"],
           "n_mir": mirror["n"]}

    # the model's own gate line along the run
    run = drive_node(time, vo, vcc, law, rest)
    modelled = mirror_current(run, vcc, law)
    strong = drive > 0.1e-6
    notes = {"copy_cgd": copy_cgd, "mirror_rms_log": mirror["rms_log"], "diode_rms_log": diode["rms_log"],
             "rest_err_mv": float(drive_rest(vcc, law) - rest) * 1e3,
             "clamp_rms_log": clamp["rms_log"], "run_rms_mv": float(np.sqrt(np.mean((run - vd) ** 2)) * 1e3),
             "run_drive_rms_log": float(np.sqrt(np.mean(np.log(np.maximum(modelled[strong], 1e-30) / drive[strong]) ** 2)))
             if strong.any() else math.nan}
    return law, notes


def fit_pole(freq, re, im, f_low=1e6, f_high=30e6):
    """Time constant tau of a single pole 1 / (1 + s tau) fitted to a response normalised to its
    value at the sweep's first point, least squares on the complex response from f_low to f_high."""
    freq = np.asarray(freq, float)
    response = np.asarray(re, float) + 1j * np.asarray(im, float)
    if not (response[0].real != 0 and abs(response[0].imag) <= 0.01 * abs(response[0].real)):
        raise FitError("the response is not flat at the sweep's start")
    keep = (freq >= f_low) & (freq <= f_high)
    if keep.sum() < 5:
        raise FitError(f"{keep.sum()} points of the response between {f_low:g} and {f_high:g} Hz")
    s = 2j * math.pi * freq[keep]
    h = response[keep] / response[0].real

    def error(tau):
        return np.sum(np.abs(1.0 / (1.0 + s[None, :] * tau[:, None]) - h[None, :]) ** 2, axis=1)

    grid = np.geomspace(*TA_RANGE, 81)
    k = int(np.argmin(error(grid)))
    if k in (0, len(grid) - 1):
        raise FitError("the pole lies outside the fitted range")
    for factor in (1.2, 1.01):
        grid = grid[k] * np.geomspace(1.0 / factor, factor, 41)
        found = error(grid)
        k = int(np.argmin(found))
    return {"tau": float(grid[k]), "rms": float(math.sqrt(found[k] / len(h)))}


def at_frequency(freq, values, f0):
    """values at f0, interpolated on a log frequency axis."""
    freq = np.asarray(freq, float)
    if not freq.min() <= f0 <= freq.max():
        raise FitError(f"{f0:g} Hz is outside the sweep")
    return float(np.interp(math.log(f0), np.log(freq), np.asarray(values, float)))


def capacitance(freq, y_im, f0):
    """Capacitance from the imaginary part of an admittance at f0."""
    c = at_frequency(freq, y_im, f0) / (2.0 * math.pi * f0)
    if c <= 0:
        raise FitError(f"admittance at {f0:g} Hz is not capacitive")
    return c


def series_rc(freq, y_re, y_im, f_c, f_r):
    """C and R of a series RC from its admittance: C at f_c, R as the real part of 1/Y at f_r."""
    c = capacitance(freq, y_im, f_c)
    z = 1.0 / complex(at_frequency(freq, y_re, f_r), at_frequency(freq, y_im, f_r))
    if z.real <= 0:
        raise FitError(f"series resistance at {f_r:g} Hz is not positive")
    return c, z.real


def fit_line(vo, vg):
    """Follower's DC line vg = fa vo - vsh, least squares."""
    fa, offset = np.polyfit(np.asarray(vo, float), np.asarray(vg, float), 1)
    if fa <= 0:
        raise FitError(f"follower gain of the wrong sign ({fa:g})")
    return float(fa), float(-offset)


def follower_response(freq, fa, fs, ts, tau):
    """The model's follower: (fa - fs s ts / (1 + s ts)) / (1 + s tau)."""
    s = 2j * math.pi * np.asarray(freq, float)
    return (fa - fs * s * ts / (1.0 + s * ts)) / (1.0 + s * tau)


# bounds of the follower's time constants (s): the pole stays two model steps or more, and the slow
# part at least five times slower than the pole, so the two cannot trade places
TAU_RANGE = (0.2e-9, 100e-9)
TS_RANGE = (10e-9, 10e-6)
# bounds of the amplifier's pole (s)
TA_RANGE = (0.05e-9, 100e-9)


def fit_follower(freq, re, im, f_max=30e6):
    """Follower gain fa (at the sweep's first point), its slow part fs with time constant ts and
    its pole tau, least squares on the complex response up to f_max, within TAU_RANGE and TS_RANGE
    and with ts at least 5 tau."""
    freq = np.asarray(freq, float)
    response = np.asarray(re, float) + 1j * np.asarray(im, float)
    keep = freq <= f_max
    if keep.sum() < 10:
        raise FitError(f"{keep.sum()} points of the follower's response under {f_max:g} Hz")
    if abs(response[0].imag) > 0.01 * abs(response[0].real):
        raise FitError("the follower's response is not flat at the sweep's start")
    fa = float(response[0].real)
    if fa <= 0:
        raise FitError(f"follower gain of the wrong sign ({fa:g})")
    s = 2j * math.pi * freq[keep]
    h = response[keep]

    def best(ts_grid, tau_grid):
        ts, tau = np.meshgrid(ts_grid, tau_grid, indexing="ij")
        y = h * (1.0 + s * tau[..., None])
        b = s * ts[..., None] / (1.0 + s * ts[..., None])
        # fs, for each pair, in closed form
        fs = -np.real(np.sum(np.conj(b) * (y - fa), axis=-1)) / np.sum(np.abs(b) ** 2, axis=-1)
        error = np.sum(np.abs((fa - fs[..., None] * b) / (1.0 + s * tau[..., None]) - h) ** 2, axis=-1)
        allowed = ((tau >= TAU_RANGE[0]) & (tau <= TAU_RANGE[1]) & (ts >= TS_RANGE[0])
                   & (ts <= TS_RANGE[1]) & (ts >= 5.0 * tau))
        error = np.where(allowed, error, np.inf)
        k = np.unravel_index(np.argmin(error), error.shape)
        return ts[k], tau[k], fs[k], error[k]

    ts, tau, fs, _ = best(np.geomspace(*TS_RANGE, 81), np.geomspace(*TAU_RANGE, 81))
    for span in (0.05, 0.005):
        ts, tau, fs, error = best(ts * np.logspace(-span, span, 41), tau * np.logspace(-span, span, 41))
    rms = math.sqrt(error / len(h)) / fa
    return {"fa": fa, "fs": float(fs), "ts": float(ts), "tau": float(tau), "rms": rms}


def window(current, *arrays, low=FIT_LOW, high=FIT_HIGH):
    """The points whose current lies in [low, high]."""
    current = np.asarray(current, float)
    keep = (current >= low) & (current <= high)
    return [np.asarray(a, float)[keep] for a in (current,) + arrays]


def level_at(current, level, target):
    """The swept level at which the current reaches target (the current rises with the level)."""
    current, level = np.asarray(current, float), np.asarray(level, float)
    above = np.nonzero(current >= target)[0]
    if above.size == 0 or above[0] == 0:
        raise FitError(f"the sweep does not cross {target:g} A")
    k = above[0]
    return float(np.interp(target, current[k - 1:k + 1], level[k - 1:k + 1]))


# ---- block runs ---------------------------------------------------------------------------------

def compose(deck, header, netlist, params=None):
    """A fit deck with the corner's header, the cells, the harness and the given .params."""
    with open(os.path.join(DECKS, deck), encoding="ascii") as handle:
        title, body = handle.read().split("\n", 1)
    lines = [title, f".include {header}", f".include {netlist}",
             f".include {os.path.join(DECKS, 'harness.sp')}"]
    lines += [f".param {name}={value!r}" for name, value in (params or {}).items()]
    return "\n".join(lines) + "\n" + body


def run_ngspice(deck, folder, data, timeout=1800):
    """Run deck (a file in folder) with ngspice in folder; return the path of the data file it must
    write. A non-zero exit, an error line in its log, a time-out or a missing data file fails."""
    data = os.path.join(folder, data)
    if os.path.exists(data):
        os.remove(data)
    log = os.path.join(folder, f"{deck[:-3]}.log")
    with open(log, "w", encoding="ascii") as handle:
        try:
            result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle,
                                    stderr=subprocess.STDOUT, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise FitError(f"{deck}: ngspice took longer than {timeout} s") from None
    with open(log, encoding="ascii", errors="replace") as handle:
        text = handle.read()
    errors = [line for line in text.splitlines() if re.match(r"\s*(error|fatal)", line, re.I)]
    if result.returncode != 0 or errors or not os.path.exists(data):
        detail = errors[0] if errors else f"exit {result.returncode}, see {log}"
        raise FitError(f"{deck}: simulation failed: {detail}")
    return data


def run_deck(deck, folder, header, netlist, params=None, timeout=1800):
    """Run one fit deck in folder and return the path of the data file it writes."""
    with open(os.path.join(folder, deck), "w", encoding="ascii") as handle:
        handle.write(compose(deck, header, netlist, params))
    return run_ngspice(deck, folder, f"{deck[:-3]}.dat", timeout)


def read(path, scale, columns):
    try:
        return read_wrdata(path, scale, columns)
    except MeasureError as error:
        raise FitError(str(error)) from None


def wire_load(node, top=os.path.join(ROOT, "cells", "kreg_top.sp")):
    """kreg_top's estimated wire load on one of its nets (F), for the nets outside the core."""
    scale = {"f": 1e-15, "p": 1e-12}
    with open(top, encoding="ascii") as handle:
        for line in handle:
            fields = line.split()
            if len(fields) == 4 and fields[0].lower().startswith("cw") and fields[1] == node:
                match = re.fullmatch(r"([0-9.]+)([fp])", fields[3].lower())
                if not match:
                    raise FitError(f"kreg_top.sp: unreadable wire load {fields[3]}")
                return float(match.group(1)) * scale[match.group(2)]
    raise FitError(f"kreg_top.sp has no wire load on {node}")


def mirror_size(cell=os.path.join(ROOT, "cells", "kreg_drive.sp")):
    """The width, length and finger count of the drive's output group xpo, which the decks copy."""
    with open(cell, encoding="ascii") as handle:
        for line in handle:
            if line.lower().startswith("xpo "):
                values = dict(re.findall(r"(\w+)=([0-9.]+)", line))
                try:
                    return {"mirror_w": float(values["w"]), "mirror_l": float(values["l"]),
                            "mirror_m": int(values.get("m", 1))}
                except (KeyError, ValueError):
                    raise FitError(f"{cell}: unreadable output group: {line.strip()}") from None
    raise FitError(f"{cell} has no output group xpo")


def fit_blocks(folder, header, netlist, vddq, vcc):
    """Run the six fit decks and return the model's parameters and notes on the fit."""
    notes = {}

    # pass devices, followers and triodes, the triodes at both levels of the zero node
    rows = read(run_deck("sweep.sp", folder, header, netlist), "time", 14)
    level, gsrc, ip_src, it_src, gsnk, ip_snk, it_snk, cl_src, cl_snk = rows.T[1:10]
    ip_src_low, it_src_low, ip_snk_low, it_snk_low, pull = rows.T[10:]
    params = {}
    held, full = {}, {}
    for side, gate, ipass, itriode, ipass_low, itriode_low, base in (
            ("src", gsrc, ip_src, it_src, ip_src_low, it_src_low, vddq / 2.0),
            ("snk", gsnk, ip_snk, it_snk, ip_snk_low, it_snk_low, 0.0)):
        current, vo, vg, itr = window(ipass, level, gate, itriode)
        if len(current) < 8:
            raise FitError(f"{side}: {len(current)} points of pass current in the fit window")
        fa, shift = fit_line(vo, vg)
        device = fit_ekv_rs(fa * vo - shift - base, current)
        current_low, itr_low = window(ipass_low, itriode_low)
        triode = fit_triode(np.concatenate([current, current_low]),
                            np.concatenate([np.full(len(current), ZERO_HIGH), np.full(len(current_low), ZERO_LOW)]),
                            np.concatenate([itr, itr_low]))
        params.update({f"fa_{side}": fa, f"vsh_{side}": shift, f"is_{side}": device["is"], f"vth_{side}": device["vth"],
                       f"n_{side}": device["n"], f"rs_{side}": device["rs"], f"kt_{side}": triode["kt"],
                       f"ik_{side}": triode["ik"], f"nt_{side}": triode["nt"]})
        notes[f"ekv_rms_log_{side}"] = device["rms_log"]
        notes[f"triode_rms_log_{side}"] = triode["rms_log"]
        held[side] = level_at(ipass, level, HELD_CURRENT)
        full[side] = level_at(ipass, level, 10e-3)

    # rest levels
    rows = read(run_deck("idle.sp", folder, header, netlist), "time", 7)
    last = rows[-1]
    rest = {"src": float(last[1]), "snk": float(last[2])}
    notes["rest_src_ua"], notes["rest_snk_ua"] = last[5] * 1e6, last[6] * 1e6

    # the triodes' delay
    steps = {"vh_src": full["src"], "vl_src": rest["src"], "vh_snk": full["snk"], "vl_snk": rest["snk"]}
    rows = read(run_deck("sense.sp", folder, header, netlist, steps), "time", 4)
    time, ip_src, it_src, ip_snk, it_snk = rows.T
    for side, ipass, itriode in (("src", ip_src, it_src), ("snk", ip_snk, it_snk)):
        law = [params[f"{name}_{side}"] for name in ("kt", "ik", "nt")]
        sense = fit_sense(time, ipass, itriode, ZERO_HIGH, *law)
        params[f"ks_{side}"] = sense["ks"]
        notes[f"sense_rms_log_{side}"] = sense["rms_log"]

    # amplifier and boosts
    levels = {"vh_src": held["src"], "vh_snk": held["snk"]}
    mirror = mirror_size()
    rows = read(run_deck("amp.sp", folder, header, netlist, dict(levels, **mirror)), "time", 11)
    x, i_src, i_snk, i_snk_b, i_src_c = rows.T[1:6]
    i_drive, ip_held, gate_held, i_drive_b = rows.T[8:]
    # the held sink output's current less the drive is the amplifier's own
    amplifier = fit_amp(x, i_src, i_snk - i_drive)
    notes["amp_rms_ua"] = amplifier.pop("rms") * 1e6
    params.update(amplifier)
    # the source device under its held gate as vtt moves
    body = fit_body(x, gate_held - vddq / 2.0 - x, ip_held,
                    *(params[f"{name}_src"] for name in ("is", "vth", "n", "rs")))
    params["body_src"] = body["body"]
    notes["body_rms_mv"] = body["rms_v"] * 1e3

    # the handover drive's gate line under ramps of the source output
    ramps = dict(mirror, vl_src=rest["src"], vh_src=full["src"], vh_snk=held["snk"])
    rows = read(run_deck("drive.sp", folder, header, netlist, ramps), "time", 4)
    time, source, gate, mirror, coupled = rows.T
    coupling = fit_coupling(time, source, coupled)
    law, found = fit_drive(time, source, gate, mirror, vcc, coupling["cd_drv"])
    params.update(law)
    notes["coupling_rms"] = coupling["rms"]
    notes.update({f"drive_{name}": value for name, value in found.items()})
    rest_drive = float(mirror_current(drive_rest(vcc, law), vcc, law))
    notes["drive_rest_ua"] = rest_drive * 1e6

    # Rest clamps. With vtt on vref each clamp supplies what its amplifier pulls, less the drive on
    # the sink side: alone at the rest point, and on top of the sweep's pulled current (10 uA per volt).
    for side, clamp in (("src", cl_src), ("snk", cl_snk)):
        pulled = -float(amp_law(0.0, *amp_side(params, side))) - (rest_drive if side == "snk" else 0.0)
        if pulled <= 0:
            raise FitError(f"the {side} output does not pull down at rest")
        law = fit_clamp(np.append(pulled, pulled + 1e-5 * pull), np.append(rest[side], clamp))
        params.update({f"cl_is_{side}": law["is"], f"cl_v_{side}": law["v"], f"cl_n_{side}": law["n"],
                       f"cl_rs_{side}": law["rs"]})
        notes[f"clamp_rms_log_{side}"] = law["rms_log"]
    # The free output's clamp supplies what its amplifier pulls; the held other output gets the boost.
    # The sink output also gets the drive, which the falling source output sets off. The copy reads
    # the drive within a few per cent, which would pass for a boost while the drive is strong, so
    # only the points where it carries under 0.1 uA count.
    quiet = i_drive_b < 0.1e-6
    boost_snk = fit_boost(-i_src[quiet], ((i_snk_b - i_drive_b) - (i_snk - i_drive))[quiet])
    boost_src = fit_boost(-i_snk, i_src_c - i_src)
    params["kb"] = 0.5 * (boost_snk["kb"] + boost_src["kb"])
    params["ibth"] = 0.5 * (boost_snk["ibth"] + boost_src["ibth"])
    notes["boost_snk"], notes["boost_src"] = boost_snk, boost_src

    # admittances
    rows = read(run_deck("ac.sp", folder, header, netlist, levels), "frequency", 18)
    freq = rows[:, 0]
    ysre, ysim, ykre, ykim, gsre, gsim, gkre, gkim, csre, csim, ckre, ckim, core, coim = rows.T[1:15]
    asre, asim, akre, akim = rows.T[15:]
    # The source output's admittance holds the coupling capacitor in series with drvg's own
    # capacitance, which the model adds on its own.
    series = params["cd_drv"] * params["cg_drv"] / (params["cd_drv"] + params["cg_drv"])
    params["cp_src"] = capacitance(freq, ysim, 1e6) + wire_load("outsrc") - series
    if params["cp_src"] <= 0:
        raise FitError("the source output's capacitance is less than the drive's coupling in series")
    params["cp_snk"] = capacitance(freq, ykim, 1e6) + wire_load("outsnk")
    for side, re, im in (("src", gsre, gsim), ("snk", gkre, gkim)):
        follower = fit_follower(freq, re, im)
        # the slow part is a share of the gain, so it scales to the DC line's gain
        scale = params[f"fa_{side}"] / follower["fa"]
        params[f"fs_{side}"] = follower["fs"] * scale
        params[f"ts_{side}"], params[f"tau_{side}"] = follower["ts"], follower["tau"]
        notes[f"follower_{side}"] = follower
    # the fold nodes' pole, on the amplifier's transconductance into its held outputs
    for side, re, im in (("src", asre, asim), ("snk", akre, akim)):
        pole = fit_pole(freq, re, im)
        params[f"ta_{side}"] = pole["tau"]
        notes[f"amp_pole_{side}"] = pole
    params["cc_src"], params["rc_src"] = series_rc(freq, csre, csim, 1e3, 1e4)
    params["cc_snk"], params["rc_snk"] = series_rc(freq, ckre, ckim, 1e3, 1e4)
    params["cout"] = capacitance(freq, coim, 1e3)
    z = 1.0 / complex(at_frequency(freq, core, 1e6), at_frequency(freq, coim, 1e6))
    params["esr"] = z.real

    missing = [name for name in NAMES if name not in params]
    if missing:
        raise FitError(f"no fit for {', '.join(missing)}")
    return {name: params[name] for name in NAMES}, notes


def write_params(path, params, corner):
    """The parameter file that the model reads: one 'name = value' line each, SI units."""
    with open(path, "w", encoding="ascii") as handle:
        handle.write(f"# KoltermReg model parameters at corner {corner}\n")
        handle.write("# generated by model/fit.py from runs of the blocks; not edited by hand\n")
        for name in NAMES:
            handle.write(f"{name} = {float(params[name])!r}\n")
