`timescale 1ns/1ps
// Efficiency S-curve of the channel model at the 0.7 fC threshold: for each charge from 0.30 to
// 1.10 fC in steps of 0.05 fC, N_PULSES charges 1 us apart (the CR-RC has fallen to e^-27 of its
// peak by the next one), noise on; a charge is found when the output falls within 150 ns of it.
// Prints one line a charge: "q_fc = Q hits = H n = N". Parameters: params.svh (model/params.py).
`include "params.svh"
module scurve_tb;
    parameter int N_PULSES = 400;
    parameter int SEED = 7;
    logic bias_en = 1'b0, rst = 1'b1, blr_fast = 1'b1, mask = 1'b1, inj = 1'b0;
    real  q_fc = 0.0, vth_mv = `GF_VTH_MV, v_mv;
    logic bias_ok;
    wire  out_n;
    int   hits;
    logic seen;
    pullup (out_n);
    goosefe_channel #(
        .GAIN_MV_FC(`GF_GAIN_MV_FC), .TPEAK_NS(`GF_TPEAK_NS), .BASE_MV(`GF_BASE_MV),
        .ENC_E(`GF_ENC_E), .THR_OFS_MV(`GF_THR_OFS_MV), .HYST_MV(`GF_HYST_MV),
        .DELAY_NS(`GF_DELAY_NS), .TSTART_NS(`GF_TSTART_NS), .SEED(SEED), .DT_NS(0.5)
    ) dut (.bias_en, .rst, .blr_fast, .mask, .inj, .q_fc, .vth_mv, .bias_ok, .out_n, .v_mv);
    always @(negedge out_n) seen = 1'b1;
    initial begin
        #10 bias_en = 1'b1;
        wait (bias_ok);
        #100 rst = 1'b0;
        blr_fast = 1'b0;
        mask = 1'b0;
        #1000;
        for (int k = 0; k <= 16; k++) begin
            q_fc = 0.30 + 0.05 * k;
            hits = 0;
            repeat (N_PULSES) begin
                seen = 1'b0;
                inj = 1'b1;
                #1 inj = 1'b0;
                #149;
                if (seen) hits++;
                #850;
            end
            $display("q_fc = %.3f hits = %0d n = %0d", q_fc, hits, N_PULSES);
        end
        $finish;
    end
endmodule
