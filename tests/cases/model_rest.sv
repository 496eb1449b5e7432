// Step length: at rest the steps grow to DT_MAX; a 5 mA load step at 20 us cuts them short
`timescale 1ns / 1ps
module tb;
    real vddq = 1.8, vtt, iload = 0.0;
    longint counted;
    kreg_model dut(.vcc(3.3), .vddq(vddq), .vddqp(vddq), .vttsns(vtt), .vss(0.0), .iload(iload), .vtt(vtt));
    initial begin
        #5000 counted = dut.steps;
        #10000 $display("rest_steps = %0d", dut.steps - counted);
        #5000 iload = 5e-3;
        #0.001 $display("step_after_load_ns = %.6f", dut.dt * 1e9);
        counted = dut.steps;
        #100 $display("load_steps = %0d", dut.steps - counted);
        $finish;
    end
endmodule
