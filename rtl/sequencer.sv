`timescale 1ns/1ps
// Power sequencer of one goosefe channel (VDDD domain, sg13g2_stdcell).
//
// Enable (en, asynchronous) and the bias-good flag (bias_ok, asynchronous, from the bias block)
// each pass a 2-flop synchroniser. With N = cnt, in clk cycles:
//   enable      bias_en 1; rst, blr_fast, mask held 1; ready 0
//   release     rst 0 (integrator reset and the CSA's load-bias filter bypass end) at the first
//               cycle at which both hold:
//                 - bias_ok has been high (synchronised) for OK_SETTLE cycles in a row, and
//                 - at least max(RST_MIN, N/2) cycles have passed since bias_en rose.
//   +NB cycles  blr_fast 0 (baseline holder back to its slow time constant), NB = 36
//   +NM more    mask 0, ready 1, NM = 3
// OK_SETTLE = 21 cycles (0.53 us at 40 MHz): the start-up bench puts both bias cores and the CSA's
// load bias within 0.1 % of their final values 1.04 us after bias_ok at ss_cold, the slowest
// corner (0.59 us at tt, 0.46 us at ff_hot); what is left at the release settles within the fast
// window, where the baseline holder follows it, and the load-bias filter stays bypassed through
// that window. RST_MIN = 16 cycles (0.4 us) is a floor on the reset whatever the flag does, so that
// every cnt, 0 to 63, gives a reset.
// NB = 36 (0.9 us, six times Rf x Cf at ss_cold): after the release x climbs by Ib x Rf (0.25 to 0.32 V) with Rf x Cf (100 to
// 170 ns); what of it is left at the hand-over reaches the baseline through Rpz, about 12 mV at
// sp - sn per mV of x, which the slow awake servo takes microseconds to remove. With NB = 15 (and
// OK_SETTLE = 46) x was still 3 to 50 mV from its level at the hand-over at ss_cold, and with
// NB = 30 (OK_SETTLE = 31) 2.6 mV: 4.1 % on the first pulse's gain, against 0.5 % with NB = 36
// (wake bench).
// NB and NM are fixed: the release at OK_SETTLE leaves 39 cycles for them within the 2 us from en
// to ready at ss_cold; shorter ones left the baseline unsettled at ready (wake bench, N = 0
// with NB = NM = 1, and with NB = 8 or 12, NM = 3: one false hit at ss_cold). The count on the pins
// sets the reset floor, max(RST_MIN, N/2) = 16 to 31 cycles; with this bias the flag's count
// (OK_SETTLE + 1 to 2 cycles after bias_ok, 26 to 32 cycles after bias_en) or the floor
// releases the reset, whichever is later.
// At 40 MHz: en to bias_en 2 to 3 cycles, bias_ok 0.09 to 0.16 us after bias_en. Wake bench
// (N = 60): ready 1.79 us after en at ff_hot and ss_cold; N = 0: 1.69 / 1.76 us, N = 63: 1.81 us
// (ff_hot / ss_cold).
// If bias_ok never rises (or never stays high for OK_SETTLE cycles), reset is never released and
// ready never rises. A drop of bias_ok before release restarts its count; after release the flag
// is not watched: the channel stays awake until en falls.
// Disable: rst, blr_fast, mask 1 and ready 0 at once; bias_en 0 two cycles later, so the
// integrator is in reset before its bias goes.
// rst_n (asynchronous, active low) puts every output at its safe level.
// Counters of 6 bits, saturating at 63; every output is a flop, so the analog switches see no
// decode glitches.
module sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       bias_ok,
    input  logic [5:0] cnt,
    output logic       bias_en,
    output logic       rst,
    output logic       blr_fast,
    output logic       mask,
    output logic       ready
);
    localparam logic [5:0] RST_MIN   = 6'd16;  // reset floor, cycles from bias_en
    localparam logic [5:0] OK_SETTLE = 6'd21;  // cycles of bias_ok high before release
    localparam logic [5:0] NB        = 6'd36;  // release to blr_fast low
    localparam logic [5:0] NM        = 6'd3;   // blr_fast low to mask low and ready high

    logic       en_s1, en_s2;  // enable synchroniser
    logic       en_d;          // en_s2 one cycle late: a change clears the counters
    logic       ok_s1, ok_s2;  // bias_ok synchroniser
    logic [5:0] c, c_nxt;      // cycles since the enable changed
    logic [5:0] k, k_nxt;      // cycles of bias_ok high in a row while enabled
    logic [5:0] p, p_nxt;      // cycles since release
    logic [5:0] n_rst;
    logic       rst_nxt;

    assign n_rst = ((cnt >> 1) > RST_MIN) ? (cnt >> 1) : RST_MIN;  // max(RST_MIN, N/2)

    assign c_nxt   = (en_s2 != en_d) ? 6'd0 : (&c) ? c : c + 6'd1;
    assign k_nxt   = !(en_s2 && en_d && ok_s2) ? 6'd0 : (&k) ? k : k + 6'd1;
    assign rst_nxt = rst && !((c_nxt >= n_rst) && (k_nxt >= OK_SETTLE));
    assign p_nxt   = rst ? 6'd0 : (&p) ? p : p + 6'd1;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            en_s1    <= 1'b0;
            en_s2    <= 1'b0;
            en_d     <= 1'b0;
            ok_s1    <= 1'b0;
            ok_s2    <= 1'b0;
            c        <= 6'd0;
            k        <= 6'd0;
            p        <= 6'd0;
            bias_en  <= 1'b0;
            rst      <= 1'b1;
            blr_fast <= 1'b1;
            mask     <= 1'b1;
            ready    <= 1'b0;
        end else begin
            en_s1 <= en;
            en_s2 <= en_s1;
            en_d  <= en_s2;
            ok_s1 <= bias_ok;
            ok_s2 <= ok_s1;
            c     <= c_nxt;
            if (en_s2) begin
                k        <= k_nxt;
                p        <= p_nxt;
                bias_en  <= 1'b1;
                rst      <= rst_nxt;
                blr_fast <= rst_nxt || (p_nxt < NB);
                mask     <= rst_nxt || (p_nxt < NB + NM);
                ready    <= !rst_nxt && (p_nxt >= NB + NM);
            end else begin
                k        <= 6'd0;
                p        <= 6'd0;
                bias_en  <= bias_en & (c_nxt < 6'd2);
                rst      <= 1'b1;
                blr_fast <= 1'b1;
                mask     <= 1'b1;
                ready    <= 1'b0;
            end
        end
    end
endmodule
