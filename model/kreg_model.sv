// KoltermReg real-number model
//
// The ports are kreg_top's, as real voltages, plus the load current drawn from vtt (positive when
// the regulator sources). The state is integrated by forward Euler at a fixed step DT; every
// parameter comes from a parameter file of "name = value" lines in SI units, named by PARAMS or
// by the plusarg +kreg_params=FILE. model/fit.py writes that file from runs of the blocks.
// A missing file, an unknown or repeated name, an unreadable line, a missing parameter or a
// negative one (other than vos, fs and vsh of either side), a follower time constant under two
// steps, a triode knee or slope of zero, an amplifier law without a dead band or with an output
// that does not pull down at rest, or a drive whose gate line has no capacitance or no rest level,
// stops the simulation.
//
// Equations, for each loop x in {src, snk} and its opposite y, with e = vddq/2 + vos - vttsns,
// f(u) = ln(1 + e^u)^2, the law of every device in the model, and s(u) = 1 / (1 + e^-u):
//   amplifier    i_src = clamp(ia_src s(e / va) - ic_src, -idn_src, iup_src)
//                i_snk = clamp(ia_snk s(-e / va) - ic_snk, -idn_snk, iup_snk)
//                (s is the pair's share of its tail on the sense side; each output gets the part
//                that its own input device takes, less its fold group's standing current beyond its
//                pull-up, so both outputs pull down inside the dead band, which exists while
//                ic_src / ia_src + ic_snk / ia_snk > 1)
//   rest clamp   icl_x = cl_is_x f((cl_v_x - vo_x) / (2 cl_n_x ut)), which at rest supplies what
//                its amplifier pulls at e = vos (on the sink output, less the drive's rest current)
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
//                dqd/dt = idio - idcl,   vd = (qd + cd_drv vo_src) / (cd_drv + cg_drv)
//                idio = is_dio f((vcc - vd - vth_dio) / (2 n_dio ut))   (the PMOS diode from vcc)
//                idcl = is_dcl f((vd - vcc + vth_dcl) / (2 n_dcl ut))   (the PMOS follower clamp)
//                idrv = km_drv is_dio f((vcc - vd - vth_mir) / (2 n_mir ut))   (the 1:24 mirror into
//                the sink output, with a threshold and slope of its own, because its fingers are
//                twice the diode's width)
//                The source output sees the coupling capacitor in series with cg_drv and the
//                diode's and clamp's current through it: its node equation gains
//                cd_drv cg_drv / (cd_drv + cg_drv) on cp_src and cd_drv / (cd_drv + cg_drv) (idio - idcl)
//                on its current.
//   follower     tau_x dvg_x/dt = fa_x vo_x - vsh_x - fs_x (vo_x - vs_x) - vg_x
//                ts_x dvs_x/dt = vo_x - vs_x
//                (a line of gain fa_x at DC, whose gain is fa_x - fs_x for times under ts_x)
//   pass devices ipass_src = is_src f((vg_src - vtt - vth_src - body_src (vtt - vddq/2) - rs_src ipass_src)
//                                    / (2 n_src ut))
//                ipass_snk = is_snk f((vg_snk - vth_snk - rs_snk ipass_snk) / (2 n_snk ut))
//                (rs is each device's series resistance, with its wiring and the sink's degeneration;
//                body_src is the rise of the source device's threshold with its source; one Newton
//                step a time step, from the last step's current, solves the law)
//   output       cout dvp/dt = ipass_src - ipass_snk - iload,   vtt = vp + esr (ipass_src - ipass_snk - iload)
// Every state moves by forward Euler; with DT = 0.1 ns the stiffest, an output node on its triode
// at 10 mA (cp near 0.06 pF, 0.2 to 0.3 mS), moves by under 0.6 of its time constant a step; drvg,
// near 1 pF on at most 0.1 mS of its clamp, by under 0.01.

`timescale 1ns / 1ps

module kreg_model #(
    parameter string PARAMS = "kreg_params.txt",
    parameter real DT = 0.1e-9
) (
    input real vcc,
    input real vddq,
    input real vddqp,
    input real vttsns,
    input real vss,
    input real iload,
    output real vtt
);
    localparam int NPAR = 64;
    localparam real UT = 0.02585;

    // parameters, read by name from the file
    real va, vos, ia_src, ic_src, iup_src, idn_src, ia_snk, ic_snk, iup_snk, idn_snk;
    real kb, ibth;
    real cd_drv, cg_drv, is_dio, vth_dio, n_dio, is_dcl, vth_dcl, n_dcl, km_drv, vth_mir, n_mir;
    real cl_is_src, cl_v_src, cl_n_src, cp_src, cc_src, rc_src, kt_src, ik_src, nt_src, ks_src;
    real fa_src, vsh_src, fs_src, ts_src, tau_src;
    real cl_is_snk, cl_v_snk, cl_n_snk, cp_snk, cc_snk, rc_snk, kt_snk, ik_snk, nt_snk, ks_snk;
    real fa_snk, vsh_snk, fs_snk, ts_snk, tau_snk;
    real is_src, vth_src, n_src, rs_src, body_src, is_snk, vth_snk, n_snk, rs_snk;
    real cout, esr;
    string names [0:NPAR-1] = '{
        "va", "vos", "ia_src", "ic_src", "iup_src", "idn_src", "ia_snk", "ic_snk", "iup_snk", "idn_snk",
        "kb", "ibth",
        "cd_drv", "cg_drv", "is_dio", "vth_dio", "n_dio", "is_dcl", "vth_dcl", "n_dcl", "km_drv", "vth_mir",
        "n_mir",
        "cl_is_src", "cl_v_src", "cl_n_src", "cp_src", "cc_src", "rc_src", "kt_src", "ik_src", "nt_src", "ks_src",
        "fa_src", "vsh_src", "fs_src", "ts_src", "tau_src",
        "cl_is_snk", "cl_v_snk", "cl_n_snk", "cp_snk", "cc_snk", "rc_snk", "kt_snk", "ik_snk", "nt_snk", "ks_snk",
        "fa_snk", "vsh_snk", "fs_snk", "ts_snk", "tau_snk",
        "is_src", "vth_src", "n_src", "rs_src", "body_src", "is_snk", "vth_snk", "n_snk", "rs_snk",
        "cout", "esr"
    };

    // state
    real vo_src, vc_src, vg_src, vs_src, ipf_src, vo_snk, vc_snk, vg_snk, vs_snk, ipf_snk, qd, vd, vp;
    real ipass_src, ipass_snk, i_src, i_snk, icl_src, icl_snk, it_src, it_snk, idio, idcl, idrv, e;
    real cs_drv, share_drv;
    bit ready = 0;

    function automatic int index(input string name);
        for (int k = 0; k < NPAR; k++) if (names[k] == name) return k;
        $fatal(1, "kreg_model: no parameter named %s", name);
        return 0;
    endfunction

    function automatic real clamp(input real x, input real low, input real high);
        return x < low ? low : (x > high ? high : x);
    endfunction

    function automatic real ekv(input real is, input real vov, input real n);
        real u;
        u = vov / (2.0 * n * UT);
        if (u > 40.0) return is * u * u;
        return is * $ln(1.0 + $exp(u)) ** 2;
    endfunction

    // one Newton step from current towards the current that the law gives behind a series
    // resistance rs
    function automatic real ekv_step(input real is, input real vov, input real n, input real rs,
                                     input real current);
        real u, level, slope, next;
        u = (vov - rs * current) / (2.0 * n * UT);
        if (u > 40.0) begin
            level = u;
            slope = 1.0;
        end else begin
            slope = $exp(u);
            level = $ln(1.0 + slope);
            slope = slope / (1.0 + slope);
        end
        // The law less the current is convex and falling in the current, so a step from below
        // the solution stays below it; a step past zero restarts from zero.
        next = current + (is * level * level - current) / (1.0 + is * level * slope * rs / (n * UT));
        return next > 0.0 ? next : 0.0;
    endfunction

    // the law's current behind rs, solved from zero
    function automatic real ekv_rs(input real is, input real vov, input real n, input real rs);
        real current, last;
        current = 0.0;
        for (int k = 0; k < 200; k++) begin
            last = current;
            current = ekv_step(is, vov, n, rs, current);
            if (current - last <= 1e-15 + 1e-12 * current) break;
        end
        return current;
    endfunction

    // the output level at which a clamp of law is f((v - vo) / (2 n ut)) supplies current
    function automatic real rest_level(input real is, input real v, input real n, input real current);
        return v - 2.0 * n * UT * $ln($exp($sqrt(current / is)) - 1.0);
    endfunction

    function automatic real share(input real u);
        return 1.0 / (1.0 + $exp(-u));
    endfunction

    function automatic real max0(input real x);
        return x > 0.0 ? x : 0.0;
    endfunction

    // drvg's rest level, where the diode supplies what the clamp sinks, by bisection
    function automatic real drive_rest();
        real low, high, middle;
        low = vcc - 3.0;
        high = vcc + 1.0;
        for (int k = 0; k < 100; k++) begin
            middle = 0.5 * (low + high);
            if (ekv(is_dio, vcc - middle - vth_dio, n_dio) > ekv(is_dcl, middle - vcc + vth_dcl, n_dcl))
                low = middle;
            else
                high = middle;
        end
        return middle;
    endfunction


    // read the parameter file
    task automatic load();
        int fd, code, k;
        string file, line, name, rest;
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
            code = $sscanf(line, "%s = %f %s", name, value, rest);
            if (code <= 0 || name.substr(0, 0) == "#") continue;
            if (code != 2) $fatal(1, "kreg_model: %s: unreadable line: %s", file, line);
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
            else if (name == "ia_snk") ia_snk = value;
            else if (name == "ic_snk") ic_snk = value;
            else if (name == "iup_snk") iup_snk = value;
            else if (name == "idn_snk") idn_snk = value;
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
            else if (name == "km_drv") km_drv = value;
            else if (name == "vth_mir") vth_mir = value;
            else if (name == "n_mir") n_mir = value;
            else if (name == "cl_is_src") cl_is_src = value;
            else if (name == "cl_v_src") cl_v_src = value;
            else if (name == "cl_n_src") cl_n_src = value;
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
        // forward Euler holds only for time constants of two steps or more
        if (tau_src < 2.0 * DT || tau_snk < 2.0 * DT || ts_src < 2.0 * DT || ts_snk < 2.0 * DT)
            $fatal(1, "kreg_model: %s: a follower time constant is under two steps of %g s", file, DT);
        if (ik_src <= 0.0 || ik_snk <= 0.0 || nt_src <= 0.0 || nt_snk <= 0.0)
            $fatal(1, "kreg_model: %s: a triode's knee or slope is zero", file);
        if (va <= 0.0 || ia_src <= 0.0 || ia_snk <= 0.0 || ic_src / ia_src + ic_snk / ia_snk <= 1.0)
            $fatal(1, "kreg_model: %s: the amplifier's outputs have no dead band", file);
        if (cd_drv <= 0.0 || cg_drv <= 0.0 || n_dio <= 0.0 || n_dcl <= 0.0 || n_mir <= 0.0)
            $fatal(1, "kreg_model: %s: the drive's gate line has a capacitance or a slope of zero", file);
    endtask

    initial begin
        load();
        // the testbench sets the supplies at time 0, so the rest is taken a picosecond later
        #0.001;
        // start at rest: each output where its clamp supplies what its amplifier pulls, the pass
        // gates at their rest levels and vtt at vddq/2
        i_src = clamp(ia_src * share(vos / va) - ic_src, -idn_src, iup_src);
        i_snk = clamp(ia_snk * share(-vos / va) - ic_snk, -idn_snk, iup_snk);
        vd = drive_rest();
        idio = ekv(is_dio, vcc - vd - vth_dio, n_dio);
        idcl = ekv(is_dcl, vd - vcc + vth_dcl, n_dcl);
        if (!(idio > 0.0) || idio - idcl > 1e-6 * idio || idcl - idio > 1e-6 * idio)
            $fatal(1, "kreg_model: the drive's diode and clamp have no common rest level");
        idrv = ekv(km_drv * is_dio, vcc - vd - vth_mir, n_mir);
        if (i_src >= 0.0 || i_snk + idrv >= 0.0)
            $fatal(1, "kreg_model: an output does not pull down at rest (%g and %g A)", i_src, i_snk + idrv);
        vo_src = rest_level(cl_is_src, cl_v_src, cl_n_src, -i_src);
        vo_snk = rest_level(cl_is_snk, cl_v_snk, cl_n_snk, -i_snk - idrv);
        qd = cd_drv * (vd - vo_src) + cg_drv * vd;
        cs_drv = cd_drv * cg_drv / (cd_drv + cg_drv);
        share_drv = cd_drv / (cd_drv + cg_drv);
        vc_src = vo_src; vs_src = vo_src; vg_src = fa_src * vo_src - vsh_src;
        vc_snk = vo_snk; vs_snk = vo_snk; vg_snk = fa_snk * vo_snk - vsh_snk;
        ipf_src = ekv_rs(is_src, vg_src - vddq / 2.0 - vth_src, n_src, rs_src);
        ipf_snk = ekv_rs(is_snk, vg_snk - vth_snk, n_snk, rs_snk);
        ipass_src = ipf_src; ipass_snk = ipf_snk;
        icl_src = -i_src; icl_snk = -i_snk - idrv;
        vp = vddq / 2.0;
        vtt = vp;
        ready = 1;
    end

    always #(DT * 1e9) if (ready) begin
        real sense, root, exp_root, drain, h_src, h_snk, ir_src, ir_snk, in_src, in_snk, inet;

        // pass devices and the error; the law moves so little in a step that one Newton step
        // from the last current solves it
        ipass_src = ekv_step(is_src, vg_src - vtt - vth_src - body_src * (vtt - vddq / 2.0), n_src, rs_src,
                             ipass_src);
        ipass_snk = ekv_step(is_snk, vg_snk - vth_snk, n_snk, rs_snk, ipass_snk);
        e = vddq / 2.0 + vos - vttsns;

        // amplifier outputs with the dead band
        sense = share(e / va);
        i_src = clamp(ia_src * sense - ic_src, -idn_src, iup_src);
        i_snk = clamp(ia_snk * (1.0 - sense) - ic_snk, -idn_snk, iup_snk);

        // Triodes, written out because a call here costs about 15% of the run time in Icarus;
        // root is l_x of the header, and e^w_x = e^root - 1.
        it_src = 0.0; h_src = 0.0;
        if (ipf_src > 0.0) begin
            root = $sqrt(ipf_src / ik_src);
            exp_root = $exp(root);
            drain = $ln(1.0 + (exp_root - 1.0) * $exp((vc_src - vo_src) / (2.0 * nt_src * UT)));
            it_src = nt_src * UT * $sqrt(ik_src) / kt_src * (root * root - drain * drain);
            h_src = $sqrt(ik_src) * root * (1.0 - 1.0 / exp_root);
        end
        it_snk = 0.0; h_snk = 0.0;
        if (ipf_snk > 0.0) begin
            root = $sqrt(ipf_snk / ik_snk);
            exp_root = $exp(root);
            drain = $ln(1.0 + (exp_root - 1.0) * $exp((vc_snk - vo_snk) / (2.0 * nt_snk * UT)));
            it_snk = nt_snk * UT * $sqrt(ik_snk) / kt_snk * (root * root - drain * drain);
            h_snk = $sqrt(ik_snk) * root * (1.0 - 1.0 / exp_root);
        end

        // sense diodes behind the pass currents, and Cc in series with Rc and the triode
        ipf_src = ipf_src + DT * (ipass_src - ipf_src) * h_src / ks_src;
        ipf_snk = ipf_snk + DT * (ipass_snk - ipf_snk) * h_snk / ks_snk;
        ir_src = (vo_src - vc_src) / rc_src + it_src;
        ir_snk = (vo_snk - vc_snk) / rc_snk + it_snk;
        vc_src = vc_src + DT * ir_src / cc_src;
        vc_snk = vc_snk + DT * ir_snk / cc_snk;

        // handover drive: the diode and the clamp on drvg charge it
        idio = ekv(is_dio, vcc - vd - vth_dio, n_dio);
        idcl = ekv(is_dcl, vd - vcc + vth_dcl, n_dcl);
        idrv = ekv(km_drv * is_dio, vcc - vd - vth_mir, n_mir);
        qd = qd + DT * (idio - idcl);

        // Output nodes: amplifier, the boost from the other side's clamp current of the last step,
        // the compensation branch and their own clamp; the source output also carries the
        // coupling capacitor and the sink output the drive.
        in_src = i_src + kb * max0(icl_snk - ibth) - ir_src + share_drv * (idio - idcl);
        in_snk = i_snk + kb * max0(icl_src - ibth) + idrv - ir_snk;
        icl_src = ekv(cl_is_src, cl_v_src - vo_src, cl_n_src);
        icl_snk = ekv(cl_is_snk, cl_v_snk - vo_snk, cl_n_snk);
        vo_src = vo_src + DT * (in_src + icl_src) / (cp_src + cs_drv);
        vo_snk = vo_snk + DT * (in_snk + icl_snk) / cp_snk;
        vd = (qd + cd_drv * vo_src) / (cd_drv + cg_drv);

        // followers
        vg_src = vg_src + DT * (fa_src * vo_src - vsh_src - fs_src * (vo_src - vs_src) - vg_src) / tau_src;
        vg_snk = vg_snk + DT * (fa_snk * vo_snk - vsh_snk - fs_snk * (vo_snk - vs_snk) - vg_snk) / tau_snk;
        vs_src = vs_src + DT * (vo_src - vs_src) / ts_src;
        vs_snk = vs_snk + DT * (vo_snk - vs_snk) / ts_snk;

        // output capacitor and its series resistance
        inet = ipass_src - ipass_snk - iload;
        vp = vp + DT * inet / cout;
        vtt = vp + esr * inet;
    end
endmodule
