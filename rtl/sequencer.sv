`timescale 1ns/1ps
// Power sequencer of one goosefe channel (VDDD domain, sg13g2_stdcell).
//
// Enable (en, asynchronous) passes a 2-flop synchroniser. With N = cnt, counted in clk cycles
// from the edge at which bias_en rises:
//   0      bias_en 1; rst, blr_fast, mask held 1; ready 0
//   N/2    rst 0          (integrator reset and bias filter bypass released)
//   7N/8   blr_fast 0     (baseline holder back to its slow time constant)
//   N      mask 0, ready 1
// Disable: rst, blr_fast, mask 1 and ready 0 at once; bias_en 0 two cycles later, so the
// integrator is in reset before its bias goes.
// rst_n (asynchronous, active low) puts every output at its safe level.
// One 6-bit counter, cleared whenever the synchronised enable changes, saturating at 63;
// every output is a flop, so the analog switches see no decode glitches.
module sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic [5:0] cnt,
    output logic       bias_en,
    output logic       rst,
    output logic       blr_fast,
    output logic       mask,
    output logic       ready
);
    logic       en_s1, en_s2;  // synchroniser
    logic       en_d;          // en_s2 one cycle late: a change clears the counter
    logic [5:0] c, c_nxt;
    logic [5:0] n_rst, n_blr;

    assign n_rst = cnt >> 1;             // N/2
    assign n_blr = cnt - (cnt >> 3);     // 7N/8
    assign c_nxt = (en_s2 != en_d) ? 6'd0 : (&c) ? c : c + 6'd1;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            en_s1    <= 1'b0;
            en_s2    <= 1'b0;
            en_d     <= 1'b0;
            c        <= 6'd0;
            bias_en  <= 1'b0;
            rst      <= 1'b1;
            blr_fast <= 1'b1;
            mask     <= 1'b1;
            ready    <= 1'b0;
        end else begin
            en_s1 <= en;
            en_s2 <= en_s1;
            en_d  <= en_s2;
            c     <= c_nxt;
            if (en_s2) begin
                bias_en  <= 1'b1;
                rst      <= c_nxt < n_rst;
                blr_fast <= c_nxt < n_blr;
                mask     <= c_nxt < cnt;
                ready    <= c_nxt >= cnt;
            end else begin
                bias_en  <= bias_en & (c_nxt < 6'd2);
                rst      <= 1'b1;
                blr_fast <= 1'b1;
                mask     <= 1'b1;
                ready    <= 1'b0;
            end
        end
    end
endmodule
