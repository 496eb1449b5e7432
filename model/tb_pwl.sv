// KoltermReg model under a piecewise-linear load read from a file
//
// Plusargs: +kreg_params=FILE (the model's parameters), +load=FILE (lines "time current" in s
// and A, time rising; the load holds its last value after the last line), +out=FILE, +tstop=SECONDS,
// +vddq=VOLTS, +vcc=VOLTS, +every=N (one output line every N ns, default 1). The load moves every
// 1 ns. VTT is sensed at the load. The output has a header line "time v(vtt) i(vmon)", as ngspice's
// wrdata writes with wr_vecnames.
`timescale 1ns / 1ps
module tb_pwl;
    real vcc = 3.3, vddq = 1.8, tstop = 0.0;
    int every = 1, tick = 0;
    real iload = 0.0, vtt;
    real times [$];
    real loads [$];
    string load_file, out_file;
    int fd, out, code, k;
    real t, i, now;

    kreg_model dut(.vcc(vcc), .vddq(vddq), .vddqp(vddq), .vttsns(vtt), .vss(0.0), .iload(iload),
                   .vtt(vtt));

    initial begin
        if (!$value$plusargs("load=%s", load_file)) $fatal(1, "tb_pwl: no +load=FILE");
        if (!$value$plusargs("out=%s", out_file)) $fatal(1, "tb_pwl: no +out=FILE");
        if (!$value$plusargs("tstop=%f", tstop) || tstop <= 0.0) $fatal(1, "tb_pwl: no +tstop=SECONDS");
        if (!$value$plusargs("vddq=%f", vddq)) $fatal(1, "tb_pwl: no +vddq=VOLTS");
        if (!$value$plusargs("vcc=%f", vcc)) $fatal(1, "tb_pwl: no +vcc=VOLTS");
        if ($value$plusargs("every=%d", every) && every <= 0) $fatal(1, "tb_pwl: +every must be positive");

        // the load's corners
        fd = $fopen(load_file, "r");
        if (fd == 0) $fatal(1, "tb_pwl: cannot open load file %s", load_file);
        while (!$feof(fd)) begin
            code = $fscanf(fd, "%f %f\n", t, i);
            if (code == -1) break;
            if (code != 2) $fatal(1, "tb_pwl: %s: unreadable line %0d", load_file, times.size() + 1);
            if (times.size() > 0 && t <= times[times.size() - 1])
                $fatal(1, "tb_pwl: %s: time does not rise at line %0d", load_file, times.size() + 1);
            times.push_back(t);
            loads.push_back(i);
        end
        $fclose(fd);
        if (times.size() < 1) $fatal(1, "tb_pwl: %s holds no load", load_file);

        out = $fopen(out_file, "w");
        if (out == 0) $fatal(1, "tb_pwl: cannot write %s", out_file);
        $fdisplay(out, "time v(vtt) i(vmon)");
        k = 0;
        iload = loads[0];
        while (1) begin
            now = $realtime * 1e-9;
            // the load at this time, between its corners
            while (k + 1 < times.size() && times[k + 1] <= now) k = k + 1;
            if (now <= times[0]) iload = loads[0];
            else if (k + 1 >= times.size()) iload = loads[k];
            else iload = loads[k] + (loads[k + 1] - loads[k]) * (now - times[k]) / (times[k + 1] - times[k]);
            if (tick % every == 0) $fdisplay(out, "%.9e %.9e %.9e", now, vtt, iload);
            if (now + 0.5e-9 > tstop) break;
            tick = tick + 1;
            #1;
        end
        $fclose(out);
        $finish;
    end
endmodule
