// Rest clamp and slew boost: the sense input 200 mV above vddq/2, open loop, pass devices off.
// The source amplifier pulls idn, which its clamp supplies less what the drive's diode still passes
// through the coupling capacitor; with the drive's mirror off the sink output rises at
// (iup + kb (idn - ibth)) / (cp_snk + cc_snk) once its Rc has charged.
`timescale 1ns / 1ps
module tb;
    real vddq = 1.8, vtt, v1, v2;
    kreg_model dut(.vcc(3.3), .vddq(vddq), .vddqp(vddq), .vttsns(vddq / 2 + 0.2), .vss(0.0),
                                      .iload(0.0), .vtt(vtt));
    initial begin
        #5000 v1 = dut.vo_snk;
        #1000 v2 = dut.vo_snk;
        $display("src_level = %.9f", dut.vo_src);
        $display("src_clamp_ua = %.6f", dut.icl_src * 1e6);
        $display("snk_slope_v_per_us = %.6f", v2 - v1);
        $display("idio_na = %.6f", dut.idio * 1e9);
        $display("idcl_na = %.6f", dut.idcl * 1e9);
        $finish;
    end
endmodule
