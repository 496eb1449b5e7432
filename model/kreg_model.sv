// KoltermReg real-number model
//
// The ports are kreg_top's, as real voltages, plus the load current drawn from vtt (positive when
// the regulator sources). The state is integrated by forward Euler at a fixed step DT; every
// parameter comes from a parameter file of "name = value" lines in SI units, named by PARAMS or
// by the plusarg +kreg_params=FILE. A missing file, an unknown or repeated name, an unreadable
// line, a missing parameter or a negative one (other than vos) stops the simulation.
//
// Equations, for each loop x in {src, snk}, with e = vddq/2 + vos - vttsns:
//   amplifier    i_x   = clamp(s_x gm e - istep, -idn, iup),   s_src = +1, s_snk = -1
//                (the 40:38 step istep pulls each output to its rest clamp inside the dead band
//                |e| < istep/gm)
//   output node  cp dvo_x/dt = i_x - (vo_x - vc_x)/r_x,   vo_x >= vrest_x (rest clamp)
//                cc_x dvc_x/dt = (vo_x - vc_x)/r_x
//                r_x = rc_x || kt_x / sqrt(ipass_x + ion)   (the triode follows the pass current)
//   follower     tau_f dvg_x/dt = (vo_x - vsh_x) - vg_x
//   pass devices ipass_src = is_src f((vg_src - vtt - vth_src) / (2 n_src ut))
//                ipass_snk = is_snk f((vg_snk - vth_snk) / (2 n_snk ut)),   f(u) = ln(1 + e^u)^2
//   output       cout dvp/dt = ipass_src - ipass_snk - iload,   vtt = vp + esr (ipass_src - ipass_snk - iload)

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
    localparam int NPAR = 26;
    localparam real UT = 0.02585;

    // parameters, read by name from the file
    real gm, istep, iup, idn, vos, cp;
    real vrest_src, vsh_src, cc_src, rc_src, kt_src;
    real vrest_snk, vsh_snk, cc_snk, rc_snk, kt_snk;
    real tau_f, ion;
    real is_src, vth_src, n_src, is_snk, vth_snk, n_snk;
    real cout, esr;
    string names [0:NPAR-1] = '{
        "gm", "istep", "iup", "idn", "vos", "cp",
        "vrest_src", "vsh_src", "cc_src", "rc_src", "kt_src",
        "vrest_snk", "vsh_snk", "cc_snk", "rc_snk", "kt_snk",
        "tau_f", "ion",
        "is_src", "vth_src", "n_src", "is_snk", "vth_snk", "n_snk",
        "cout", "esr"
    };

    // state
    real vo_src, vc_src, vg_src, vo_snk, vc_snk, vg_snk, vp;
    real ipass_src, ipass_snk, i_src, i_snk, e;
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

    function automatic real parallel(input real a, input real b);
        return a * b / (a + b);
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
            if (name != "vos" && value < 0.0) $fatal(1, "kreg_model: %s: %s is negative", file, name);
            seen[k] = 1;
            if (name == "gm") gm = value;
            else if (name == "istep") istep = value;
            else if (name == "iup") iup = value;
            else if (name == "idn") idn = value;
            else if (name == "vos") vos = value;
            else if (name == "cp") cp = value;
            else if (name == "vrest_src") vrest_src = value;
            else if (name == "vsh_src") vsh_src = value;
            else if (name == "cc_src") cc_src = value;
            else if (name == "rc_src") rc_src = value;
            else if (name == "kt_src") kt_src = value;
            else if (name == "vrest_snk") vrest_snk = value;
            else if (name == "vsh_snk") vsh_snk = value;
            else if (name == "cc_snk") cc_snk = value;
            else if (name == "rc_snk") rc_snk = value;
            else if (name == "kt_snk") kt_snk = value;
            else if (name == "tau_f") tau_f = value;
            else if (name == "ion") ion = value;
            else if (name == "is_src") is_src = value;
            else if (name == "vth_src") vth_src = value;
            else if (name == "n_src") n_src = value;
            else if (name == "is_snk") is_snk = value;
            else if (name == "vth_snk") vth_snk = value;
            else if (name == "n_snk") n_snk = value;
            else if (name == "cout") cout = value;
            else if (name == "esr") esr = value;
        end
        $fclose(fd);
        for (k = 0; k < NPAR; k++)
            if (!seen[k]) $fatal(1, "kreg_model: %s: no value for %s", file, names[k]);
    endtask

    initial begin
        load();
        // start at rest with the pass gates at their rest levels and vtt at vddq/2
        vo_src = vrest_src; vc_src = vo_src; vg_src = vo_src - vsh_src;
        vo_snk = vrest_snk; vc_snk = vo_snk; vg_snk = vo_snk - vsh_snk;
        vp = vddq / 2.0;
        vtt = vp;
        ready = 1;
    end

    always #(DT * 1e9) if (ready) begin
        real r_src, r_snk, ir_src, ir_snk, inet;

        // pass devices and the error
        ipass_src = ekv(is_src, vg_src - vtt - vth_src, n_src);
        ipass_snk = ekv(is_snk, vg_snk - vth_snk, n_snk);
        e = vddq / 2.0 + vos - vttsns;

        // amplifier outputs with the dead band
        i_src = clamp(gm * e - istep, -idn, iup);
        i_snk = clamp(-gm * e - istep, -idn, iup);

        // compensation: Cc in series with Rc shunted by the triode
        r_src = parallel(rc_src, kt_src / $sqrt(ipass_src + ion));
        r_snk = parallel(rc_snk, kt_snk / $sqrt(ipass_snk + ion));
        ir_src = (vo_src - vc_src) / r_src;
        ir_snk = (vo_snk - vc_snk) / r_snk;
        vc_src = vc_src + DT * ir_src / cc_src;
        vc_snk = vc_snk + DT * ir_snk / cc_snk;
        vo_src = vo_src + DT * (i_src - ir_src) / cp;
        vo_snk = vo_snk + DT * (i_snk - ir_snk) / cp;
        if (vo_src < vrest_src) vo_src = vrest_src;
        if (vo_snk < vrest_snk) vo_snk = vrest_snk;

        // followers
        vg_src = vg_src + DT * ((vo_src - vsh_src) - vg_src) / tau_f;
        vg_snk = vg_snk + DT * ((vo_snk - vsh_snk) - vg_snk) / tau_f;

        // output capacitor and its series resistance
        inet = ipass_src - ipass_snk - iload;
        vp = vp + DT * inet / cout;
        vtt = vp + esr * inet;
    end
endmodule
