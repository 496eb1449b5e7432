// Follower and zero node at a fixed step of 5 ns, ten of their time constants: the sink output is
// forced up by SWING 1 ps after an event, and both are read after the next step
`timescale 1ns / 1ps
module tb;
    parameter real SWING = 0.3;
    real vddq = 1.8, vtt, level;
    kreg_model #(.DT_MIN(5e-9), .DT_MAX(5e-9)) dut(.vcc(3.3), .vddq(vddq), .vddqp(vddq), .vttsns(vddq / 2),
                                                  .vss(0.0), .iload(0.0), .vtt(vtt));
    initial begin
        // events fall at 0.001 ns and every 5 ns after it
        #1000.002;
        level = dut.vo_snk + SWING;
        $display("level = %.12f", level);
        $display("gate_start = %.12f", dut.vg_snk);
        $display("zero_start = %.12f", dut.vc_snk);
        force dut.vo_snk = level;
        @(dut.steps);
        $display("elapsed_ns = %.6f", $realtime - 1000.002);
        $display("gate_end = %.12f", dut.vg_snk);
        $display("zero_end = %.12f", dut.vc_snk);
        $finish;
    end
endmodule
