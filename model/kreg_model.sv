// KoltermReg real-number model
//
// The ports are kreg_top's, as real voltages, plus the load current drawn from vtt (positive when
// the regulator sources). Every parameter comes from a parameter file of "name = value" lines in SI
// units, named by PARAMS or by the plusarg +kreg_params=FILE. model/fit.py writes that file from
// runs of the blocks. A missing file, an unknown or repeated name, an unreadable line, a missing
// parameter or a negative one (other than vos, fs and vsh of either side), a follower or amplifier
// time constant of zero, a triode knee or slope of zero, an amplifier law without a dead band or
// with an output that does not pull down at rest, a drive whose gate line has no capacitance or no
// rest level, or a capacitance, resistance, delay or slope of zero that an update divides by, stops
// the simulation. The model runs in Icarus Verilog and in Verilator (--binary --timing).
//
// Equations, for each loop x in {src, snk} and its opposite y, with e = vddq/2 + vos - vttsns,
// f(u) = ln(1 + e^u)^2, the law of every device in the model, and s(u) = 1 / (1 + e^-u):
//   amplifier    ta_src di_src/dt = clamp(ia_src s(e / va) - ic_src, -idn_src, iup_src) - i_src
//                ta_snk di_snk/dt = clamp(ia_snk s(-e / va) - ic_snk, -idn_snk, iup_snk) - i_snk
//                (s is the pair's share of its tail on the sense side; each output gets the part
//                that its own input device takes, less its fold group's standing current beyond its
//                pull-up, so both outputs pull down inside the dead band, which exists while
//                ic_src / ia_src + ic_snk / ia_snk > 1; ta_x is the pole of the fold nodes)
//   rest clamp   icl_x = cl_is_x f((cl_v_x - vo_x - cl_rs_x icl_x) / (2 cl_n_x ut)), which at rest
//                supplies what its amplifier pulls at e = vos (on the sink output, less the drive's
//                rest current)
//   output node  cp_x dvo_x/dt = i_x + icl_x + ib_x - vz_x / rc_x - it_x   (+ the drive's terms below)
//                cc_x dvc_x/dt = vz_x / rc_x + it_x,   vz_x = vo_x - vc_x (the zero node)
//   triode       it_x = (nt_x ut sqrt(ik_x) / kt_x) (l_x^2 - ln(1 + e^(w_x - vz_x / (2 nt_x ut)))^2)
//                with l_x = sqrt(ipf_x / ik_x) and w_x = ln(e^l_x - 1): a device of law f on the
//                gate of the sense diode, which carries ipf_x (ik_x is the pass current at the
//                diode's knee); at vz = 0 its conductance is h(ipf_x, ik_x) / kt_x,
//                h(i, ik) = sqrt(i) (1 - e^(-sqrt(i / ik)))
//   sense diode  dipf_x/dt = (ipass_x - ipf_x) h(ipf_x, ik_x) / ks_x
//   slew boost   ib_x = kb max(0, icl_y - ibth)
//   drive        drvg holds the charge qd = cd_drv (vd - vo_src) + cg_drv vd, so
//                dqd/dt = idio + ib_drv - idcl,   vd = (qd + cd_drv vo_src) / (cd_drv + cg_drv)
//                idio = is_dio f((vcc - vd - vth_dio) / (2 n_dio ut))   (the PMOS diode from vcc)
//                idcl = is_dcl f((vd - vcc + vth_dcl) / (2 n_dcl ut))   (the PMOS follower clamp)
//                ib_drv is the clamp's bias, a copy of the replica's current that flows into drvg
//                from vcc. At rest the clamp sinks it with the diode's small current. A lift above
//                rest decays on the clamp, and below rest the clamp is off and drvg recovers on
//                idio + ib_drv.
//                idrv = km_drv is_dio f((vcc - vd - vth_mir) / (2 n_mir ut))   (the 1:24 mirror into
//                the sink output, with a threshold and slope of its own, because its fingers are
//                twice the diode's width)
//                The source output sees the coupling capacitor in series with cg_drv and the
//                net current of drvg through it: its node equation gains
//                cd_drv cg_drv / (cd_drv + cg_drv) on cp_src and
//                cd_drv / (cd_drv + cg_drv) (idio + ib_drv - idcl) on its current.
//   follower     tau_x dvg_x/dt = fa_x vo_x - vsh_x - fs_x (vo_x - vs_x) - vg_x
//                ts_x dvs_x/dt = vo_x - vs_x
//                (a line of gain fa_x at DC, whose gain is fa_x - fs_x for times under ts_x)
//   pass devices ipass_src = is_src f((vg_src - vtt - vth_src - body_src (vtt - vddq/2) - rs_src ipass_src)
//                                    / (2 n_src ut))
//                ipass_snk = is_snk f((vg_snk - vth_snk - rs_snk ipass_snk) / (2 n_snk ut))
//                (rs is each device's series resistance, with its wiring and the sink's degeneration;
//                body_src is the rise of the source device's threshold with its source)
//   output       cout dvp/dt = ipass_src - ipass_snk - iload,   vtt = vp + esr (ipass_src - ipass_snk - iload)
//
// Integration. A step of length h moves the states in the order of the signal, each by an update
// that stays exact or stable at steps far above its time constant:
//   i_x          exponential towards its law at the error of the step's start.
//   vo_src, qd   backward Euler, solved together. The source output on its clamp (0.1 ns), with
//                drvg on its diode (5 ns), is the stiffest pair. Its residual rises with the
//                level, so Newton kept inside the bracket of the residual's signs finds the one
//                root, which lies between the old level and the level where the currents balance,
//                and the node never steps past its clamp. drvg is solved inside it for each trial
//                level, from (cd_drv + cg_drv) vd - cd_drv vo_src = qd + h (idio + ib_drv - idcl), and the
//                clamp's current behind cl_rs_src by a Newton solve of its own.
//   vo_snk       backward Euler in the same way, with the mirror's current at the new drvg and
//                the boost from the new source clamp current.
//                On both outputs the branch to Cc carries, averaged over the step, the charge that
//                the exponential below puts on Cc: (1 - e^-x) / x of its current, x = h G / cc_x,
//                G = 1 / rc_x + dit_x/dvz. Without it a step of 1 ns cost 0.7% of the step peak.
//   vc_x         exponential over the step at the conductance G, with vo_x held at its new level:
//                exact for Rc alone, and it never moves past the level that it tends to.
//   ipf_x        exponential towards ipass_x, at the rate h(i) / ks_x of the level that half a step
//                at the starting rate reaches.
//   vs_x, vg_x   exponential towards their targets from the new vo_x: exact for a follower whose
//                input holds over the step, at any step.
//   vp, vtt      backward Euler on the source device's slope at the step's start, then each pass
//                current solved by Newton at the new vtt.
// The amplifier reads the sense line at each step's start, as the model's own vtt plus the offset
// that vttsns showed from vtt at the last event, so the loop closes inside every step.
//
// Step length. After each step the largest move of the output nodes, drvg and the gates (against
// VMOVE), of vtt (VTTMOVE) and of the pass currents (IMOVE plus 2%) sets the next length, where that
// move would meet its tolerance, at most GROW times the last, between DT_MIN and DT_MAX. A step that
// moved more than REJECT times its tolerance is taken again from its start at that length. The
// model wakes when its next step is due, looking every POLL at most, and at once when the load or a
// supply moves. It then steps through the time since the last event with the load it held there,
// and applies the new load, whose step reaches vtt at once through esr; a move of the load beyond
// the current tolerance shortens the next step by as much.

`timescale 1ns / 1ps

module kreg_model #(
    parameter string PARAMS = "kreg_params.txt",
    parameter real DT_MIN = 0.05e-9,
    parameter real DT_MAX = 50e-9,
    // the step's tolerances: a move of the output nodes, drvg and the pass gates (V), of vtt (V),
    // and of a pass current or the load, beyond 2% of it (A)
    parameter real VMOVE = 0.5e-3,
    parameter real VTTMOVE = 0.02e-3,
    parameter real IMOVE = 20e-6
) (
    input real vcc,
    input real vddq,
    input real vddqp,
    input real vttsns,
    input real vss,
    input real iload,
    output real vtt
);
    localparam int NPAR = 69;
    localparam real UT = 0.02585;
    localparam real GROW = 1.5;
    localparam real REJECT = 2.0;
    localparam real POLL = 2e-9;
    localparam int NEWTON = 60;
    localparam real TOL = 1e-7;      // the Newton solves' resolution (V)

    // parameters, read by name from the file
    real va, vos, ia_src, ic_src, iup_src, idn_src, ta_src, ia_snk, ic_snk, iup_snk, idn_snk, ta_snk;
    real kb, ibth;
    real cd_drv, cg_drv, is_dio, vth_dio, n_dio, is_dcl, vth_dcl, n_dcl, ib_drv, km_drv, vth_mir, n_mir;
    real cl_is_src, cl_v_src, cl_n_src, cl_rs_src, cp_src, cc_src, rc_src, kt_src, ik_src, nt_src, ks_src;
    real fa_src, vsh_src, fs_src, ts_src, tau_src;
    real cl_is_snk, cl_v_snk, cl_n_snk, cl_rs_snk, cp_snk, cc_snk, rc_snk, kt_snk, ik_snk, nt_snk, ks_snk;
    real fa_snk, vsh_snk, fs_snk, ts_snk, tau_snk;
    real is_src, vth_src, n_src, rs_src, body_src, is_snk, vth_snk, n_snk, rs_snk;
    real cout, esr;
    string names [0:NPAR-1] = '{
        "va", "vos", "ia_src", "ic_src", "iup_src", "idn_src", "ta_src", "ia_snk", "ic_snk", "iup_snk",
        "idn_snk", "ta_snk",
        "kb", "ibth",
        "cd_drv", "cg_drv", "is_dio", "vth_dio", "n_dio", "is_dcl", "vth_dcl", "n_dcl", "ib_drv", "km_drv",
        "vth_mir", "n_mir",
        "cl_is_src", "cl_v_src", "cl_n_src", "cl_rs_src", "cp_src", "cc_src", "rc_src", "kt_src", "ik_src",
        "nt_src", "ks_src",
        "fa_src", "vsh_src", "fs_src", "ts_src", "tau_src",
        "cl_is_snk", "cl_v_snk", "cl_n_snk", "cl_rs_snk", "cp_snk", "cc_snk", "rc_snk", "kt_snk", "ik_snk",
        "nt_snk", "ks_snk",
        "fa_snk", "vsh_snk", "fs_snk", "ts_snk", "tau_snk",
        "is_src", "vth_src", "n_src", "rs_src", "body_src", "is_snk", "vth_snk", "n_snk", "rs_snk",
        "cout", "esr"
    };

    // state
    real vo_src, vc_src, vg_src, vs_src, ipf_src, vo_snk, vc_snk, vg_snk, vs_snk, ipf_snk, qd, vd, vp;
    real ipass_src, ipass_snk, i_src, i_snk, icl_src, icl_snk, it_src, it_snk, idio, idcl, idrv, e;
    real cs_drv, share_drv, rest_vd, rest_vcc, vd_last;
    // the step: its length, the count of steps, and the last step's inputs
    real dt, due, last_time, last_iload;
    bit due_step = 0;
    real kept [0:20];
    longint steps = 0, rejected = 0, solves = 0;
    bit ready = 0;

    function automatic int index(input string name);
        for (int k = 0; k < NPAR; k++) if (names[k] == name) return k;
        $fatal(1, "kreg_model: no parameter named %s", name);
        return 0;
    endfunction

    function automatic real clamp(input real x, input real low, input real high);
        return x < low ? low : (x > high ? high : x);
    endfunction

    function automatic real max0(input real x);
        return x > 0.0 ? x : 0.0;
    endfunction

    function automatic real absr(input real x);
        return x < 0.0 ? -x : x;
    endfunction

    // ln(1 + e^u), without overflow, and exact where e^u is below the double's resolution
    function automatic real softplus(input real u); /*verilator no_inline_task*/
        real x;
        if (u > 40.0) return u;
        x = $exp(u);
        return u < -30.0 ? x : $ln(1.0 + x);
    endfunction

    function automatic real share(input real u); /*verilator no_inline_task*/
        return 1.0 / (1.0 + $exp(-u));
    endfunction

    // the law is f(vov / (2 n ut))
    function automatic real ekv(input real is, input real vov, input real n); /*verilator no_inline_task*/
        real level;
        level = softplus(vov / (2.0 * n * UT));
        return is * level * level;
    endfunction

    // the law and its slope against vov, from one exponential
    task automatic law(input real is, input real vov, input real n, output real current, output real slope); /*verilator no_inline_task*/
        real u, x, level, part;
        u = vov / (2.0 * n * UT);
        if (u > 40.0) begin
            level = u;
            part = 1.0;
        end else begin
            x = $exp(u);
            level = u < -30.0 ? x : $ln(1.0 + x);
            part = x / (1.0 + x);
        end
        current = is * level * level;
        slope = is * level * part / (n * UT);
    endtask

    // the law's current behind a series resistance rs, by Newton from current: the law less the
    // current is convex and falling in the current, so steps from below the solution stay below it
    // and a step past zero restarts from zero
    function automatic real ekv_rs(input real is, input real vov, input real n, input real rs,
                                   input real current); /*verilator no_inline_task*/
        real u, level, slope, next;
        if (current < 0.0) current = 0.0;
        for (int k = 0; k < NEWTON; k++) begin
            u = (vov - rs * current) / (2.0 * n * UT);
            level = softplus(u);
            slope = share(u);
            next = current + (is * level * level - current) / (1.0 + is * level * slope * rs / (n * UT));
            if (next < 0.0) next = 0.0;
            if (absr(next - current) <= 1e-15 + 1e-10 * current) return next;
            current = next;
        end
        return current;
    endfunction

    // the output level at which a clamp of law is f((v - vo - rs current) / (2 n ut)) supplies current
    function automatic real rest_level(input real is, input real v, input real n, input real rs,
                                       input real current);
        return v - rs * current - 2.0 * n * UT * $ln($exp($sqrt(current / is)) - 1.0);
    endfunction

    // the clamp's current behind its series resistance at the output level v, and its slope against
    // the output's fall
    task automatic clamp_law(input real is, input real v, input real n, input real rs, input real vo,
                             output real current, output real slope);
        real drop;
        current = ekv_rs(is, v - vo, n, rs, 0.0);
        law(is, v - vo - rs * current, n, current, drop);
        slope = drop / (1.0 + drop * rs);
    endtask

    // the triode's current at the zero node's voltage vz with its sense diode at ipf, and its slope
    task automatic triode(input real ipf, input real ik, input real nt, input real kt, input real vz,
                          output real current, output real slope); /*verilator no_inline_task*/
        real root, drain, u;
        current = 0.0;
        slope = 0.0;
        if (ipf > 0.0) begin
            root = $sqrt(ipf / ik);
            // drain = ln(1 + (e^root - 1) e^(-vz / (2 nt ut))), as softplus of its exponent
            u = $ln($exp(root) - 1.0) - vz / (2.0 * nt * UT);
            drain = softplus(u);
            slope = $sqrt(ik) / kt * drain * share(u);
            current = nt * UT * $sqrt(ik) / kt * (root * root - drain * drain);
        end
    endtask

    // the drive's net current into drvg, idio + ib_drv - idcl, at v, and its slope (negative)
    function automatic real drive_net(input real v);
        return ekv(is_dio, vcc - v - vth_dio, n_dio) + ib_drv - ekv(is_dcl, v - vcc + vth_dcl, n_dcl);
    endfunction

    task automatic drive_law(input real v, output real net, output real slope);
        real dio, dio_slope, dcl, dcl_slope;
        law(is_dio, vcc - v - vth_dio, n_dio, dio, dio_slope);
        law(is_dcl, v - vcc + vth_dcl, n_dcl, dcl, dcl_slope);
        net = dio + ib_drv - dcl;
        slope = -dio_slope - dcl_slope;
    endtask

    // drvg's rest level, where the diode and the clamp's bias supply what the clamp sinks, by bisection
    function automatic real drive_rest();
        real low, high, middle;
        low = vcc - 3.0;
        high = vcc + 1.0;
        for (int k = 0; k < 100; k++) begin
            middle = 0.5 * (low + high);
            if (drive_net(middle) > 0.0) low = middle;
            else high = middle;
        end
        return middle;
    endfunction

    // drvg at the end of a step h with the source output at v: the root x of
    // (cd + cg) x - cd v - qd - h (idio + ib_drv - idcl)(x), which lies between the level that holds
    // qd and the rest level, by Newton from the last root where that lies between them; net is
    // drvg's current at x and dvdv the root's slope against v
    task automatic drive_level(input real v, input real h, output real x, output real net,
                               output real dvdv);
        real low, high, residual, slope, next;
        bit done;
        x = (qd + cd_drv * v) / (cd_drv + cg_drv);
        low = x < rest_vd ? x : rest_vd;
        high = x < rest_vd ? rest_vd : x;
        if (vd_last > low && vd_last < high) x = vd_last;
        done = 0;
        for (int k = 0; k < NEWTON && !done; k++) begin
            drive_law(x, net, slope);
            residual = (cd_drv + cg_drv) * x - cd_drv * v - qd - h * net;
            if (residual > 0.0) high = x; else low = x;
            next = x - residual / ((cd_drv + cg_drv) - h * slope);
            if (!(next > low && next < high)) next = 0.5 * (low + high);
            done = absr(next - x) < TOL || high - low < TOL;
            x = next;
        end
        drive_law(x, net, slope);
        dvdv = cd_drv / ((cd_drv + cg_drv) - h * slope);
        vd_last = x;
    endtask

    // The residual of backward Euler on one output node at level v, and its slope: the node's
    // capacitance cap moved from vold over h against the fixed current fixed, its clamp, and the
    // compensation branch to vc through Rc and the triode; with drive set, the source output's
    // share of drvg's current at drvg's own level for v.
    task automatic node_residual(input real v, input real vold, input real h, input real cap,
                                 input real fixed, input real cl_is, input real cl_v, input real cl_n,
                                 input real cl_rs, input real vc, input real rc, input real cc,
                                 input real ipf, input real ik, input real nt, input real kt, input bit drive,
                                 output real residual, output real slope);
        real current, tslope, conductance, part, clamp_current, clamp_slope, x, net, dvdv;
        triode(ipf, ik, nt, kt, v - vc, current, tslope);
        clamp_law(cl_is, cl_v, cl_n, cl_rs, v, clamp_current, clamp_slope);
        // the compensation branch carries, on average over the step, the charge that its
        // exponential puts on Cc, (1 - e^-x) / x of its current at the step's end, x = h G / cc
        conductance = 1.0 / rc + tslope;
        part = conductance * h / cc;
        part = part > 1e-6 ? (1.0 - $exp(-part)) / part : 1.0 - 0.5 * part;
        residual = cap * (v - vold) / h - fixed - clamp_current + ((v - vc) / rc + current) * part;
        slope = cap / h + clamp_slope + conductance * part;
        if (drive) begin
            drive_level(v, h, x, net, dvdv);
            residual = residual - share_drv * net;
            // h d(net)/dv = (cd + cg) dvdv - cd, from the root's own equation
            slope = slope + share_drv * (cd_drv - (cd_drv + cg_drv) * dvdv) / h;
        end
    endtask

    // Backward Euler on one output node: Newton kept inside the bracket that the residual's signs
    // give, since the residual rises with v; a step leaves the bracket only for its midpoint, and
    // no step moves more than 0.5 V while one side of the bracket is still open.
    task automatic node_step(input real vold, input real h, input real cap, input real fixed,
                             input real cl_is, input real cl_v, input real cl_n, input real cl_rs,
                             input real vc, input real rc, input real cc, input real ipf, input real ik,
                             input real nt, input real kt, input bit drive, output real v);
        real low, high, residual, slope, next;
        bit has_low, has_high, done;
        v = vold;
        has_low = 0; has_high = 0; done = 0;
        low = 0.0; high = 0.0;
        for (int k = 0; k < NEWTON && !done; k++) begin
            node_residual(v, vold, h, cap, fixed, cl_is, cl_v, cl_n, cl_rs, vc, rc, cc, ipf, ik, nt, kt,
                          drive, residual, slope);
            if (residual > 0.0) begin high = v; has_high = 1; end
            else begin low = v; has_low = 1; end
            next = v - residual / slope;
            if (has_low && has_high) begin
                if (!(next > low && next < high)) next = 0.5 * (low + high);
            end else if (absr(next - v) > 0.5) next = v + (next > v ? 0.5 : -0.5);
            solves++;
            done = absr(next - v) < TOL || (has_low && has_high && high - low < TOL);
            v = next;
        end
        if (!done) $fatal(1, "kreg_model: an output node found no level at t = %g ns", $realtime);
    endtask

    // The sense diode's current moved towards the pass current over h: exponentially, at the rate
    // h(i) / ks of the level that a half step at the starting rate reaches, since the rate falls
    // with the current.
    function automatic real sense_step(input real ipf, input real ipass, input real h, input real ks,
                                       input real ik);
        real middle;
        if (ipf <= 0.0) return ipf;
        middle = toward(ipf, ipass, 0.5 * h, ks / ($sqrt(ipf) * (1.0 - $exp(-$sqrt(ipf / ik)))));
        return toward(ipf, ipass, h, ks / ($sqrt(middle) * (1.0 - $exp(-$sqrt(middle / ik)))));
    endfunction

    // the source device's gate drive at the present vtt, its threshold raised by the body effect
    function automatic real source_drive();
        return vg_src - vtt - vth_src - body_src * (vtt - vddq / 2.0);
    endfunction

    // a state that tends to target with time constant tau, moved exactly over h
    function automatic real toward(input real x, input real target, input real h, input real tau);
        return target + (x - target) * $exp(-h / tau);
    endfunction

    // the largest of a step's moves, each against its tolerance
    function automatic real moves(input real d_vo_src, input real d_vo_snk, input real d_vd, input real d_vg_src,
                                  input real d_vg_snk, input real d_vtt, input real d_src, input real d_snk);
        real worst;
        worst = absr(d_vo_src) / VMOVE;
        if (absr(d_vo_snk) / VMOVE > worst) worst = absr(d_vo_snk) / VMOVE;
        if (absr(d_vd) / VMOVE > worst) worst = absr(d_vd) / VMOVE;
        if (absr(d_vg_src) / VMOVE > worst) worst = absr(d_vg_src) / VMOVE;
        if (absr(d_vg_snk) / VMOVE > worst) worst = absr(d_vg_snk) / VMOVE;
        if (absr(d_vtt) / VTTMOVE > worst) worst = absr(d_vtt) / VTTMOVE;
        if (absr(d_src) / (IMOVE + 0.02 * ipass_src) > worst) worst = absr(d_src) / (IMOVE + 0.02 * ipass_src);
        if (absr(d_snk) / (IMOVE + 0.02 * ipass_snk) > worst) worst = absr(d_snk) / (IMOVE + 0.02 * ipass_snk);
        return worst;
    endfunction

    // one parameter line: code 0 for a blank or comment line, 1 for "name = number", -1 otherwise
    task automatic parse(input string line, output int code, output string name, output real value);
        string words [0:3];
        string number;
        int count, at;
        byte c;
        bit digit;
        count = 0;
        at = -1;
        for (int k = 0; k <= line.len(); k++) begin
            c = k < line.len() ? line[k] : 8'd32;
            if (c == 8'd32 || c == 8'd9 || c == 8'd10 || c == 8'd13) begin
                if (at >= 0) begin
                    if (count < 4) words[count] = line.substr(at, k - 1);
                    count++;
                    at = -1;
                end
            end else if (at < 0) at = k;
        end
        name = "";
        if (count > 0) name = words[0];
        value = 0.0;
        code = 1;
        if (count == 0) code = 0;
        else if (name[0] == 8'd35) code = 0;                   // "#"
        else if (count != 3 || words[1] != "=") code = -1;
        else begin
            // (the word is copied first: Icarus takes len() of an array's element as the array's size)
            number = words[2];
            digit = 0;
            for (int k = 0; k < number.len(); k++) begin
                c = number[k];
                // digits, then "+", "-", ".", "e" and "E"
                if (c >= 8'd48 && c <= 8'd57) digit = 1;
                else if (c != 8'd43 && c != 8'd45 && c != 8'd46 && c != 8'd101 && c != 8'd69) code = -1;
            end
            if (code == 1 && (!digit || $sscanf(number, "%f", value) != 1)) code = -1;
        end
    endtask

    // read the parameter file
    task automatic load();
        int fd, code, k;
        string file, line, name;
        real value;
        bit seen [0:NPAR-1];
        for (k = 0; k < NPAR; k++) seen[k] = 0;
        file = PARAMS;
        if ($value$plusargs("kreg_params=%s", file)) ;
        fd = $fopen(file, "r");
        if (fd == 0) $fatal(1, "kreg_model: cannot open parameter file %s", file);
        while (!$feof(fd)) begin
            code = $fgets(line, fd);
            if (code == 0) break;
            parse(line, code, name, value);
            if (code == 0) continue;
            if (code < 0) $fatal(1, "kreg_model: %s: unreadable line: %s", file, line);
            k = index(name);
            if (seen[k]) $fatal(1, "kreg_model: %s: %s given twice", file, name);
            if (name != "vos" && name != "vsh_src" && name != "vsh_snk" && name != "fs_src"
                && name != "fs_snk" && value < 0.0) $fatal(1, "kreg_model: %s: %s is negative", file, name);
            seen[k] = 1;
            if (name == "va") va = value;
            else if (name == "vos") vos = value;
            else if (name == "ia_src") ia_src = value;
            else if (name == "ic_src") ic_src = value;
            else if (name == "iup_src") iup_src = value;
            else if (name == "idn_src") idn_src = value;
            else if (name == "ta_src") ta_src = value;
            else if (name == "ia_snk") ia_snk = value;
            else if (name == "ic_snk") ic_snk = value;
            else if (name == "iup_snk") iup_snk = value;
            else if (name == "idn_snk") idn_snk = value;
            else if (name == "ta_snk") ta_snk = value;
            else if (name == "kb") kb = value;
            else if (name == "ibth") ibth = value;
            else if (name == "cd_drv") cd_drv = value;
            else if (name == "cg_drv") cg_drv = value;
            else if (name == "is_dio") is_dio = value;
            else if (name == "vth_dio") vth_dio = value;
            else if (name == "n_dio") n_dio = value;
            else if (name == "is_dcl") is_dcl = value;
            else if (name == "vth_dcl") vth_dcl = value;
            else if (name == "n_dcl") n_dcl = value;
            else if (name == "ib_drv") ib_drv = value;
            else if (name == "km_drv") km_drv = value;
            else if (name == "vth_mir") vth_mir = value;
            else if (name == "n_mir") n_mir = value;
            else if (name == "cl_is_src") cl_is_src = value;
            else if (name == "cl_v_src") cl_v_src = value;
            else if (name == "cl_n_src") cl_n_src = value;
            else if (name == "cl_rs_src") cl_rs_src = value;
            else if (name == "cp_src") cp_src = value;
            else if (name == "cc_src") cc_src = value;
            else if (name == "rc_src") rc_src = value;
            else if (name == "kt_src") kt_src = value;
            else if (name == "ik_src") ik_src = value;
            else if (name == "nt_src") nt_src = value;
            else if (name == "ks_src") ks_src = value;
            else if (name == "fa_src") fa_src = value;
            else if (name == "vsh_src") vsh_src = value;
            else if (name == "fs_src") fs_src = value;
            else if (name == "ts_src") ts_src = value;
            else if (name == "tau_src") tau_src = value;
            else if (name == "cl_is_snk") cl_is_snk = value;
            else if (name == "cl_v_snk") cl_v_snk = value;
            else if (name == "cl_n_snk") cl_n_snk = value;
            else if (name == "cl_rs_snk") cl_rs_snk = value;
            else if (name == "cp_snk") cp_snk = value;
            else if (name == "cc_snk") cc_snk = value;
            else if (name == "rc_snk") rc_snk = value;
            else if (name == "kt_snk") kt_snk = value;
            else if (name == "ik_snk") ik_snk = value;
            else if (name == "nt_snk") nt_snk = value;
            else if (name == "ks_snk") ks_snk = value;
            else if (name == "fa_snk") fa_snk = value;
            else if (name == "vsh_snk") vsh_snk = value;
            else if (name == "fs_snk") fs_snk = value;
            else if (name == "ts_snk") ts_snk = value;
            else if (name == "tau_snk") tau_snk = value;
            else if (name == "is_src") is_src = value;
            else if (name == "vth_src") vth_src = value;
            else if (name == "n_src") n_src = value;
            else if (name == "rs_src") rs_src = value;
            else if (name == "body_src") body_src = value;
            else if (name == "is_snk") is_snk = value;
            else if (name == "vth_snk") vth_snk = value;
            else if (name == "n_snk") n_snk = value;
            else if (name == "rs_snk") rs_snk = value;
            else if (name == "cout") cout = value;
            else if (name == "esr") esr = value;
        end
        $fclose(fd);
        for (k = 0; k < NPAR; k++)
            if (!seen[k]) $fatal(1, "kreg_model: %s: no value for %s", file, names[k]);
        // the exponential updates divide by each time constant
        if (tau_src <= 0.0 || tau_snk <= 0.0 || ts_src <= 0.0 || ts_snk <= 0.0)
            $fatal(1, "kreg_model: %s: a follower time constant is zero", file);
        if (ta_src <= 0.0 || ta_snk <= 0.0)
            $fatal(1, "kreg_model: %s: an amplifier time constant is zero", file);
        if (ik_src <= 0.0 || ik_snk <= 0.0 || nt_src <= 0.0 || nt_snk <= 0.0)
            $fatal(1, "kreg_model: %s: a triode's knee or slope is zero", file);
        if (va <= 0.0 || ia_src <= 0.0 || ia_snk <= 0.0 || ic_src / ia_src + ic_snk / ia_snk <= 1.0)
            $fatal(1, "kreg_model: %s: the amplifier's outputs have no dead band", file);
        if (cd_drv <= 0.0 || cg_drv <= 0.0 || n_dio <= 0.0 || n_dcl <= 0.0 || n_mir <= 0.0)
            $fatal(1, "kreg_model: %s: the drive's gate line has a capacitance or a slope of zero", file);
        if (cp_src <= 0.0 || cp_snk <= 0.0 || cc_src <= 0.0 || cc_snk <= 0.0 || rc_src <= 0.0
            || rc_snk <= 0.0 || ks_src <= 0.0 || ks_snk <= 0.0 || cout <= 0.0 || kt_src <= 0.0 || kt_snk <= 0.0
            || cl_n_src <= 0.0 || cl_n_snk <= 0.0 || n_src <= 0.0 || n_snk <= 0.0)
            $fatal(1, "kreg_model: %s: a capacitance, resistance, delay or slope is zero", file);
        if (!(DT_MIN > 0.0) || DT_MAX < DT_MIN)
            $fatal(1, "kreg_model: the step's bounds %g and %g s do not hold a step", DT_MIN, DT_MAX);
    endtask

    // One step of length h, to the load and the sensed level at its end; worst is its largest move
    // against the tolerances.
    task automatic step(input real h, input real load, input real sensed, output real worst);
        real old_vo_src, old_vo_snk, old_vd, old_vg_src, old_vg_snk, old_vtt, old_src, old_snk;
        real sense, level, dvdv, slope, g, branch, gs, inet, vov;

        old_vo_src = vo_src; old_vo_snk = vo_snk; old_vd = vd; old_vg_src = vg_src; old_vg_snk = vg_snk;
        old_vtt = vtt; old_src = ipass_src; old_snk = ipass_snk;
        // amplifier outputs with the dead band, behind the fold nodes' pole
        e = vddq / 2.0 + vos - sensed;
        sense = share(e / va);
        i_src = toward(i_src, clamp(ia_src * sense - ic_src, -idn_src, iup_src), h, ta_src);
        i_snk = toward(i_snk, clamp(ia_snk * (1.0 - sense) - ic_snk, -idn_snk, iup_snk), h, ta_snk);

        // the source output and drvg, then the sink output with the mirror's current at the new drvg
        node_step(vo_src, h, cp_src + cs_drv, i_src + kb * max0(icl_snk - ibth), cl_is_src, cl_v_src,
                  cl_n_src, cl_rs_src, vc_src, rc_src, cc_src, ipf_src, ik_src, nt_src, kt_src, 1, level);
        vo_src = level;
        drive_level(vo_src, h, level, slope, dvdv);
        vd = level;
        qd = (cd_drv + cg_drv) * vd - cd_drv * vo_src;
        idio = ekv(is_dio, vcc - vd - vth_dio, n_dio);
        idcl = ekv(is_dcl, vd - vcc + vth_dcl, n_dcl);
        idrv = ekv(km_drv * is_dio, vcc - vd - vth_mir, n_mir);
        icl_src = ekv_rs(cl_is_src, cl_v_src - vo_src, cl_n_src, cl_rs_src, icl_src);
        node_step(vo_snk, h, cp_snk, i_snk + kb * max0(icl_src - ibth) + idrv, cl_is_snk, cl_v_snk,
                  cl_n_snk, cl_rs_snk, vc_snk, rc_snk, cc_snk, ipf_snk, ik_snk, nt_snk, kt_snk, 0, level);
        vo_snk = level;
        icl_snk = ekv_rs(cl_is_snk, cl_v_snk - vo_snk, cl_n_snk, cl_rs_snk, icl_snk);

        // zero nodes: Cc charged through Rc and the triode
        triode(ipf_src, ik_src, nt_src, kt_src, vo_src - vc_src, it_src, slope);
        branch = (vo_src - vc_src) / rc_src + it_src;
        g = 1.0 / rc_src + slope;
        vc_src = vc_src + branch / g * (1.0 - $exp(-g * h / cc_src));
        triode(ipf_snk, ik_snk, nt_snk, kt_snk, vo_snk - vc_snk, it_snk, slope);
        branch = (vo_snk - vc_snk) / rc_snk + it_snk;
        g = 1.0 / rc_snk + slope;
        vc_snk = vc_snk + branch / g * (1.0 - $exp(-g * h / cc_snk));

        // sense diodes behind the pass currents
        ipf_src = sense_step(ipf_src, ipass_src, h, ks_src, ik_src);
        ipf_snk = sense_step(ipf_snk, ipass_snk, h, ks_snk, ik_snk);

        // followers
        vs_src = toward(vs_src, vo_src, h, ts_src);
        vs_snk = toward(vs_snk, vo_snk, h, ts_snk);
        vg_src = toward(vg_src, fa_src * vo_src - vsh_src - fs_src * (vo_src - vs_src), h, tau_src);
        vg_snk = toward(vg_snk, fa_snk * vo_snk - vsh_snk - fs_snk * (vo_snk - vs_snk), h, tau_snk);

        // pass devices and the output capacitor: the source device's current falls with vtt at the
        // slope gs of its law, body effect and series resistance
        ipass_snk = ekv_rs(is_snk, vg_snk - vth_snk, n_snk, rs_snk, ipass_snk);
        vov = source_drive();
        ipass_src = ekv_rs(is_src, vov, n_src, rs_src, ipass_src);
        law(is_src, vov - rs_src * ipass_src, n_src, level, slope);
        gs = -(1.0 + body_src) * slope / (1.0 + slope * rs_src);
        inet = (ipass_src - ipass_snk - load + gs * (vp - vtt)) / (1.0 - gs * (h / cout + esr));
        vp = vp + h * inet / cout;
        vtt = vp + esr * inet;
        ipass_src = ekv_rs(is_src, source_drive(), n_src, rs_src, ipass_src);

        worst = moves(vo_src - old_vo_src, vo_snk - old_vo_snk, vd - old_vd, vg_src - old_vg_src,
                      vg_snk - old_vg_snk, vtt - old_vtt, ipass_src - old_src, ipass_snk - old_snk);
    endtask

    // the states that a step moves, kept so that a step can be taken again
    task automatic keep();
        kept = '{vo_src, vc_src, vg_src, vs_src, ipf_src, vo_snk, vc_snk, vg_snk, vs_snk, ipf_snk, qd, vd, vp,
                 vtt, ipass_src, ipass_snk, icl_src, icl_snk, vd_last, i_src, i_snk};
    endtask

    task automatic restore();
        vo_src = kept[0]; vc_src = kept[1]; vg_src = kept[2]; vs_src = kept[3]; ipf_src = kept[4];
        vo_snk = kept[5]; vc_snk = kept[6]; vg_snk = kept[7]; vs_snk = kept[8]; ipf_snk = kept[9];
        qd = kept[10]; vd = kept[11]; vp = kept[12]; vtt = kept[13]; ipass_src = kept[14];
        ipass_snk = kept[15]; icl_src = kept[16]; icl_snk = kept[17]; vd_last = kept[18];
        i_src = kept[19]; i_snk = kept[20];
    endtask

    // From the last event to this one, in steps of length dt, with the load held since that event
    // and the sense input read as the model's own vtt plus the offset that it showed there. A step
    // that moved more than REJECT times its tolerance is taken again, shorter.
    task automatic advance(input real span);
        real done_s, h, offset, worst;
        if (vcc != rest_vcc) begin
            rest_vd = drive_rest();
            rest_vcc = vcc;
        end
        offset = vttsns - vtt;
        done_s = 0.0;
        while (span - done_s > 1e-15) begin
            h = dt < span - done_s ? dt : span - done_s;
            keep();
            step(h, last_iload, vtt + offset, worst);
            if (worst > REJECT && h > DT_MIN) begin
                restore();
                dt = h / worst > DT_MIN ? h / worst : DT_MIN;
                rejected++;
            end else begin
                // the next length: where the last step's move would meet its tolerance, and no more
                // than GROW times the length planned, which a step cut short by the event keeps
                done_s = done_s + h;
                dt = worst * GROW * dt > h ? h / worst : GROW * dt;
                dt = clamp(dt, DT_MIN, DT_MAX);
                steps++;
            end
        end
    endtask

    // Step through the time since the last event, which the simulator rounds to its precision. A
    // load that moved since then reaches vtt at once through the capacitor's series resistance, and
    // a move beyond its tolerance starts the steps again from a shorter length.
    task automatic catch_up();
        real jump;
        if ($realtime > last_time) advance(($realtime - last_time) * 1e-9);
        last_time = $realtime;
        if (iload != last_iload) begin
            jump = absr(iload - last_iload) / (IMOVE + 0.02 * absr(iload));
            if (jump > 1.0) dt = dt / jump > DT_MIN ? dt / jump : DT_MIN;
            last_iload = iload;
            vtt = vp + esr * (ipass_src - ipass_snk - iload);
            ipass_src = ekv_rs(is_src, source_drive(), n_src, rs_src, ipass_src);
        end
    endtask

    initial begin
        load();
        // the testbench sets the supplies at time 0, so the rest is taken a picosecond later
        #0.001;
        // start at rest: each output where its clamp supplies what its amplifier pulls, the pass
        // gates at their rest levels and vtt at vddq/2
        i_src = clamp(ia_src * share(vos / va) - ic_src, -idn_src, iup_src);
        i_snk = clamp(ia_snk * share(-vos / va) - ic_snk, -idn_snk, iup_snk);
        rest_vd = drive_rest();
        rest_vcc = vcc;
        vd = rest_vd;
        vd_last = vd;
        idio = ekv(is_dio, vcc - vd - vth_dio, n_dio);
        idcl = ekv(is_dcl, vd - vcc + vth_dcl, n_dcl);
        if (!(idio > 0.0) || absr(idio + ib_drv - idcl) > 1e-6 * idcl)
            $fatal(1, "kreg_model: the drive's diode and clamp have no common rest level");
        idrv = ekv(km_drv * is_dio, vcc - vd - vth_mir, n_mir);
        if (i_src >= 0.0 || i_snk + idrv >= 0.0)
            $fatal(1, "kreg_model: an output does not pull down at rest (%g and %g A)", i_src, i_snk + idrv);
        vo_src = rest_level(cl_is_src, cl_v_src, cl_n_src, cl_rs_src, -i_src);
        vo_snk = rest_level(cl_is_snk, cl_v_snk, cl_n_snk, cl_rs_snk, -i_snk - idrv);
        qd = cd_drv * (vd - vo_src) + cg_drv * vd;
        cs_drv = cd_drv * cg_drv / (cd_drv + cg_drv);
        share_drv = cd_drv / (cd_drv + cg_drv);
        vc_src = vo_src; vs_src = vo_src; vg_src = fa_src * vo_src - vsh_src;
        vc_snk = vo_snk; vs_snk = vo_snk; vg_snk = fa_snk * vo_snk - vsh_snk;
        ipf_src = ekv_rs(is_src, vg_src - vddq / 2.0 - vth_src, n_src, rs_src, 0.0);
        ipf_snk = ekv_rs(is_snk, vg_snk - vth_snk, n_snk, rs_snk, 0.0);
        ipass_src = ipf_src; ipass_snk = ipf_snk;
        icl_src = -i_src; icl_snk = -i_snk - idrv;
        vp = vddq / 2.0;
        vtt = vp;
        last_iload = iload;
        dt = DT_MIN;
        last_time = $realtime;
        ready = 1;
        // Wake when the next step is due, looking every POLL at most, so that a step shortened by a
        // move of the load is not left waiting; the block below also wakes the model at once when
        // the load or a supply moves.
        forever begin
            due = dt - ($realtime - last_time) * 1e-9;
            if (due > 1e-12) #((due < POLL ? due : POLL) * 1e9);
            // within the simulator's 1 ps, the step is due
            if (($realtime - last_time) * 1e-9 > dt - 1e-12) begin
                due_step = !due_step;
                wait (last_time == $realtime);
            end
        end
    end

    // one place steps the model, so that Verilator builds it once
    always @(due_step, iload, vcc, vddq) if (ready) catch_up();

    final $display("kreg_model: %0d steps, %0d taken again, %0d node iterations", steps, rejected, solves);
endmodule
