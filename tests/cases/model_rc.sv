// Output capacitor alone: both pass devices off, a 1 mA load step at 1 us
`timescale 1ns / 1ps
module tb;
    real vddq = 1.8, iload = 0.0, vtt, v0, v1, v2;
    kreg_model dut(.vcc(3.3), .vddq(vddq), .vddqp(vddq), .vttsns(0.9), .vss(0.0),
                                      .iload(iload), .vtt(vtt));
    initial begin
        #999.95 v0 = vtt;
        #0.05 iload = 1e-3;
        #0.15 v1 = vtt;
        #1000 v2 = vtt;
        $display("esr_step_mv = %.6f", (v0 - v1) * 1e3);
        $display("ramp_mv_per_us = %.6f", (v1 - v2) * 1e3 / 1.0);
        $finish;
    end
endmodule
