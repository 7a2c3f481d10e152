`timescale 1ns/1ps
// The model's shaper peak for 2 fC (model/params.py compares it with the transistors'): the
// channel model with its parameters from params.svh and no noise, awake, one 2 fC charge; prints
// peak_mv, the highest v_mv less the baseline, and tpeak_ns, from the charge to that peak.
`include "params.svh"
module peak_tb;
    logic bias_en = 1'b0, rst = 1'b1, blr_fast = 1'b1, mask = 1'b1, inj = 1'b0;
    real  q_fc = 2.0, vth_mv = `GF_VTH_MV, v_mv, peak, t0, tpk;
    logic bias_ok;
    wire  out_n;
    pullup (out_n);
    goosefe_channel #(
        .GAIN_MV_FC(`GF_GAIN_MV_FC), .TPEAK_NS(`GF_TPEAK_NS), .BASE_MV(`GF_BASE_MV), .ENC_E(0.0),
        .THR_OFS_MV(`GF_THR_OFS_MV), .HYST_MV(`GF_HYST_MV), .DELAY_NS(`GF_DELAY_NS),
        .TSTART_NS(`GF_TSTART_NS)
    ) dut (.bias_en, .rst, .blr_fast, .mask, .inj, .q_fc, .vth_mv, .bias_ok, .out_n, .v_mv);
    initial begin
        #10 bias_en = 1'b1;
        wait (bias_ok);
        #100 rst = 1'b0;
        blr_fast = 1'b0;
        mask = 1'b0;
        #1000 t0 = $realtime;
        inj = 1'b1;
        #1 inj = 1'b0;
        peak = -1.0e9;
        repeat (2000) begin
            #0.1;
            if (v_mv - `GF_BASE_MV > peak) begin
                peak = v_mv - `GF_BASE_MV;
                tpk = $realtime - t0;
            end
        end
        $display("peak_mv = %.6g", peak);
        $display("tpeak_ns = %.6g", tpk);
        $finish;
    end
endmodule
