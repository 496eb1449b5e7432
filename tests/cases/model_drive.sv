// Handover drive: the sense input held OFFSET above vddq/2 from the start, open loop, pass devices off
`timescale 1ns / 1ps
module tb;
    parameter real OFFSET = 0.03;
    real vddq = 1.8, vtt;
    kreg_model dut(.vcc(3.3), .vddq(vddq), .vddqp(vddq), .vttsns(vddq / 2 + OFFSET), .vss(0.0),
                                      .iload(0.0), .vtt(vtt));
    initial begin
        #0.05 $display("drive_start_ua = %.9f", dut.idrv * 1e6);
        #10 $display("drive_10ns_ua = %.9f", dut.idrv * 1e6);
        #10 $display("drive_20ns_ua = %.9f", dut.idrv * 1e6);
        #20 $display("drive_40ns_ua = %.9f", dut.idrv * 1e6);
        #1960 $display("drive_ua = %.9f", dut.idrv * 1e6);
        $display("amp_snk_ua = %.9f", dut.i_snk * 1e6);
        $finish;
    end
endmodule
