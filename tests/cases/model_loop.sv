// Source loop broken at the sense input: vttsns = vtt + a small sine at FREQ, 1 mA sourced.
// Prints the phasors of vtt and vttsns at FREQ, correlated over 20 periods with their means taken
// out, so a window that is not a whole number of samples does not leak the 0.9 V into them.
`timescale 1ns / 1ps
module tb #(parameter real FREQ = 1e6);
    localparam real PI = 3.14159265358979;
    real vddq = 1.8, vtt, vsns, t, c, q, ci_t, cq_t, ci_s, cq_s, st, ss, sc, sq, amp = 0.1e-3;
    integer k, n, periods;
    kreg_model #(.DT_MAX(0.2e-9)) dut(.vcc(3.3), .vddq(vddq), .vddqp(vddq), .vttsns(vsns), .vss(0.0),
                                      .iload(1e-3), .vtt(vtt));
    always @(vtt) vsns = vtt + amp * $sin(2.0 * PI * FREQ * $realtime * 1e-9);
    initial begin
        ci_t = 0; cq_t = 0; ci_s = 0; cq_s = 0; st = 0; ss = 0; sc = 0; sq = 0;
        #40000;
        periods = 20;
        n = $rtoi(periods / FREQ / 0.1e-9);
        for (k = 0; k < n; k++) begin
            #0.1;
            t = $realtime * 1e-9;
            c = $cos(2.0 * PI * FREQ * t);
            q = $sin(2.0 * PI * FREQ * t);
            ci_t += vtt * c;  cq_t += vtt * q;  ci_s += vsns * c;  cq_s += vsns * q;
            st += vtt;  ss += vsns;  sc += c;  sq += q;
        end
        ci_t -= st / n * sc;  cq_t -= st / n * sq;  ci_s -= ss / n * sc;  cq_s -= ss / n * sq;
        $display("ipass_ma = %.6f", dut.ipass_src * 1e3);
        $display("vtt_re = %.9e", ci_t);  $display("vtt_im = %.9e", -cq_t);
        $display("sns_re = %.9e", ci_s);  $display("sns_im = %.9e", -cq_s);
        $finish;
    end
endmodule
