// Dead band: the sense input ramps through vddq/2 and back, open loop, 1 mV/us
`timescale 1ns / 1ps
module tb;
    real vddq = 1.8, vsns, vtt;
    real snk_on = 0.0, src_on = 0.0;
    kreg_model dut(.vcc(3.3), .vddq(vddq), .vddqp(vddq), .vttsns(vsns), .vss(0.0),
                                      .iload(0.0), .vtt(vtt));
    initial begin
        vsns = 0.89;
        repeat (20000) begin
            #1 vsns = vsns + 1e-6;
            if (snk_on == 0.0 && dut.i_snk > 0.0) snk_on = vsns;
        end
        repeat (20000) begin
            #1 vsns = vsns - 1e-6;
            if (src_on == 0.0 && dut.i_src > 0.0) src_on = vsns;
        end
        $display("snk_edge_mv = %.6f", (snk_on - vddq / 2) * 1e3);
        $display("src_edge_mv = %.6f", (src_on - vddq / 2) * 1e3);
        $finish;
    end
endmodule
