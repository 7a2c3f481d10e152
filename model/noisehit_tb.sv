`timescale 1ns/1ps
// Noise-hit rate of the channel model against threshold: eight copies of the model, awake, no
// charge, each with its own noise sequence and a threshold of 1.0 to 4.5 times the noise rms at
// the shaper output (sigma_v = GAIN x ENC x qe); over T_US microseconds each counts its output's
// falls. Prints one line a copy: "k = K u_mv = U hits = H t_us = T". Parameters: params.svh.
`include "params.svh"
module noisehit_tb;
    parameter real T_US = 10000.0;
    localparam real QE = 1.602176634e-4;
    localparam real SIGMA_MV = `GF_GAIN_MV_FC * `GF_ENC_E * QE;
    logic bias_en = 1'b0, rst = 1'b1, blr_fast = 1'b1, mask = 1'b1;
    logic [7:0] ok;
    wire  [7:0] out_n;
    int   hits[8];
    real  u[8];
    real  vm[8];
    genvar g;
    generate
        for (g = 0; g < 8; g++) begin : ch
            // the threshold as the benches set it, less the trip offset, so that the copy trips
            // at k sigma above the baseline: vth + ofs - base = k sigma
            real vth;
            initial vth = (1.0 + 0.5 * g) * SIGMA_MV - `GF_THR_OFS_MV + `GF_BASE_MV;
            pullup (out_n[g]);
            goosefe_channel #(
                .GAIN_MV_FC(`GF_GAIN_MV_FC), .TPEAK_NS(`GF_TPEAK_NS), .BASE_MV(`GF_BASE_MV),
                .ENC_E(`GF_ENC_E), .THR_OFS_MV(`GF_THR_OFS_MV), .HYST_MV(`GF_HYST_MV),
                .DELAY_NS(`GF_DELAY_NS), .TSTART_NS(`GF_TSTART_NS), .SEED(101 + 17 * g),
                .DT_NS(1.0)
            ) dut (.bias_en, .rst, .blr_fast, .mask, .inj(1'b0), .q_fc(0.0), .vth_mv(vth),
                   .bias_ok(ok[g]), .out_n(out_n[g]), .v_mv(vm[g]));
            always @(negedge out_n[g]) if (!mask) hits[g]++;
        end
    endgenerate
    initial begin
        for (int k = 0; k < 8; k++) hits[k] = 0;
        #10 bias_en = 1'b1;
        wait (&ok);
        #100 rst = 1'b0;
        blr_fast = 1'b0;
        #1000 mask = 1'b0;
        #(T_US * 1000.0);
        for (int k = 0; k < 8; k++)
            $display("k = %.1f u_mv = %.4g hits = %0d t_us = %.1f", 1.0 + 0.5 * k,
                     (1.0 + 0.5 * k) * SIGMA_MV, hits[k], T_US);
        $finish;
    end
endmodule
