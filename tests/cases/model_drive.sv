// Handover drive: the source output forced down by SWING at RATE, held, forced up again, open loop
`timescale 1ns / 1ps
module tb;
    parameter real RATE = 0.5e6;
    parameter real SWING = 1.0;
    parameter real PAUSE = 2000.0;
    real vddq = 1.8, vtt, level;
    int steps;
    kreg_model dut(.vcc(3.3), .vddq(vddq), .vddqp(vddq), .vttsns(vddq / 2), .vss(0.0),
                                      .iload(0.0), .vtt(vtt));

    // move the forced source output by delta every 0.1 ns
    task automatic ramp(input real delta);
        repeat (steps) #0.1 level = level + delta;
    endtask

    initial begin
        steps = $rtoi(SWING / RATE / 0.1e-9 + 0.5);
        #500 $display("rest_vd = %.9f", dut.vd);
        $display("rest_idio_na = %.9f", dut.idio * 1e9);
        $display("rest_idcl_na = %.9f", dut.idcl * 1e9);
        $display("rest_drive_ua = %.9f", dut.idrv * 1e6);
        $display("rest_src = %.9f", dut.vo_src);

        level = dut.vo_src;
        force dut.vo_src = level;
        ramp(-SWING / steps);
        $display("fall_vd = %.9f", dut.vd);
        $display("fall_idio_ua = %.9f", dut.idio * 1e6);
        $display("fall_drive_ua = %.9f", dut.idrv * 1e6);
        #500 $display("after_500ns_idio_ua = %.9f", dut.idio * 1e6);
        $display("after_500ns_vd = %.9f", dut.vd);
        $display("after_500ns_idcl_na = %.9f", dut.idcl * 1e9);
        #(PAUSE - 500) $display("after_pause_idio_ua = %.9f", dut.idio * 1e6);
        $display("after_pause_vd = %.9f", dut.vd);
        $display("after_pause_idcl_na = %.9f", dut.idcl * 1e9);

        ramp(SWING / steps);
        $display("rise_vd = %.9f", dut.vd);
        $display("rise_idcl_ua = %.9f", dut.idcl * 1e6);
        $display("rise_idio_na = %.9f", dut.idio * 1e9);
        $finish;
    end
endmodule
