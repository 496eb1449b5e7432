// Source output falling onto its clamp at the longest step: held at 2.5 V for 2 us, then freed with
// the sense input 200 mV above vddq/2, so its amplifier pulls idn; its lowest level on each step is
// kept
`timescale 1ns / 1ps
module tb;
    parameter real STEP = 50e-9;
    real vddq = 1.8, vtt, lowest = 10.0, first = 0.0;
    kreg_model #(.DT_MIN(STEP), .DT_MAX(STEP)) dut(.vcc(3.3), .vddq(vddq), .vddqp(vddq),
                                                  .vttsns(vddq / 2 + 0.2), .vss(0.0), .iload(0.0), .vtt(vtt));
    initial begin
        force dut.vo_src = 2.5;
        #2000 release dut.vo_src;
        @(dut.steps) first = dut.vo_src;
        repeat (200) @(dut.steps) if (dut.vo_src < lowest) lowest = dut.vo_src;
        $display("first_step = %.9f", first);
        $display("lowest = %.9f", lowest);
        $display("final = %.9f", dut.vo_src);
        $display("idio_na = %.6f", dut.idio * 1e9);
        $display("idcl_na = %.6f", dut.idcl * 1e9);
        $finish;
    end
endmodule
