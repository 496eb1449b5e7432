// Source output rising: the sense input 200 mV under vddq/2, open loop, pass devices off.
// The source amplifier pushes iup and the boost from the sink clamp; the drive's clamp holds drvg,
// so the whole coupling capacitor loads the source output.
`timescale 1ns / 1ps
module tb;
    real vddq = 1.8, vtt, v1, v2;
    kreg_model dut(.vcc(3.3), .vddq(vddq), .vddqp(vddq), .vttsns(vddq / 2 - 0.2), .vss(0.0),
                                      .iload(0.0), .vtt(vtt));
    initial begin
        #5000 v1 = dut.vo_src;
        #1000 v2 = dut.vo_src;
        $display("src_slope_v_per_us = %.6f", v2 - v1);
        $display("snk_clamp_ua = %.6f", dut.icl_snk * 1e6);
        $display("dcl_ua = %.6f", dut.idcl * 1e6);
        $finish;
    end
endmodule
