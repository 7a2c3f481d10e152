`timescale 1ns/1ps
// Power sequencer of one goosefe channel (VDDD domain, sg13g2_stdcell).
//
// Enable (en, asynchronous) and the bias-good flag (bias_ok, asynchronous, from the bias block)
// each pass a 2-flop synchroniser; cnt (pins, held static) is the count N, 0 to 63. In clk cycles:
//   enable      bias_en 1; rst, blr_fast, mask held 1; ready 0
//   release     rst 0 (integrator reset and the CSA's load-bias filter bypass end) at the first
//               cycle at which both hold:
//                 - bias_ok has been high (synchronised) for OK_SETTLE cycles in a row, and
//                 - at least RST_MIN cycles have passed since bias_en rose.
//   +NB cycles  blr_fast 0 (baseline holder back to its slow time constant), NB = 36
//   +NM + N     mask 0, ready 1, NM = 3
// A count is one clock cycle more of mask (25 ns at 40 MHz): bit b of cnt moves mask's fall and
// ready's rise by 2^b cycles; the count moves neither the release nor blr_fast. Ready comes
// NB + NM + N = 39 + N cycles after the release.
// OK_SETTLE = 21 cycles (0.53 us at 40 MHz): the start-up bench puts both bias cores and the CSA's
// load bias within 0.1 % of their final values 1.01 us after bias_ok at ss_cold, the slowest
// corner (0.71 us at tt, 0.47 us at ff_hot); what is left at the release settles within the fast
// window, where the baseline holder follows it, and the load-bias filter stays bypassed through
// that window. RST_MIN = 16 cycles (0.4 us) is a floor on the reset whatever the flag does; the
// flag's count starts no sooner than bias_en, so while OK_SETTLE >= RST_MIN the flag sets the
// release.
// NB = 36 (0.9 us, six times Rf x Cf at ss_cold): after the release x climbs by Ib x Rf (0.25 to 0.32 V) with Rf x Cf (100 to
// 170 ns); what of it is left at the hand-over reaches the baseline through Rpz, about 12 mV at
// sp - sn per mV of x, which the slow awake servo takes microseconds to remove. With NB = 15 (and
// OK_SETTLE = 46) x was still 3 to 50 mV from its level at the hand-over at ss_cold, and with
// NB = 30 (OK_SETTLE = 31) 2.6 mV: 4.1 % on the first pulse's gain, against 0.5 % with NB = 36
// (wake bench).
// NB and NM are the shortest mask that the analog schedule needs, at N = 0: shorter ones left the
// baseline unsettled at ready (wake bench, N = 0 with NB = NM = 1, and with NB = 8 or 12, NM = 3:
// one false hit at ss_cold).
// At 40 MHz: en to bias_en 2 to 3 cycles, bias_ok 0.04 to 0.08 us after bias_en (at ss_cold it drops
// for 11 ns and rises again 0.15 us after bias_en: wake bench), the release OK_SETTLE + 1 to 2
// cycles after its last rise; ready 1.64 to 1.76 us + N x 25 ns after en
// (wake bench at N = 0, 4 and 63: 1.66 / 1.76 / 1.64 us at N = 0 at tt / ss_cold / ff_hot, 3.21 to
// 3.34 us at N = 63), so within 2 us of en for N up to 9 at every corner. In Icarus with the typical
// model's flag (bias_ok 62.9 ns after bias_en, en 9 ns after a clock edge): release 25 cycles and
// ready 64 + N cycles after bias_en, 1.666 us + N x 25 ns after en (benches/logic/count_tb.sv).
// If bias_ok never rises (or never stays high for OK_SETTLE cycles), reset is never released and
// ready never rises. A drop of bias_ok before release restarts its count; after release the flag
// is not watched: the channel stays awake until en falls. Once low, mask stays low until en falls.
// Disable: rst, blr_fast, mask 1 and ready 0 at once; bias_en 0 two cycles later, so the
// integrator is in reset before its bias goes.
// rst_n (asynchronous, active low) puts every output at its safe level.
// Counters saturate: c and k of 6 bits (at 63), p of 7 bits (at 127, over the longest count from
// the release, NB + NM + 63 = 102 cycles); every output is a flop, so the analog switches see no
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
    localparam logic [6:0] NB        = 7'd36;  // release to blr_fast low
    localparam logic [6:0] NM        = 7'd3;   // blr_fast low to mask low and ready high, at N = 0

    logic       en_s1, en_s2;  // enable synchroniser
    logic       en_d;          // en_s2 one cycle late: a change clears the counters
    logic       ok_s1, ok_s2;  // bias_ok synchroniser
    logic [5:0] c, c_nxt;      // cycles since the enable changed
    logic [5:0] k, k_nxt;      // cycles of bias_ok high in a row while enabled
    logic [6:0] p, p_nxt;      // cycles since release
    logic [6:0] n_mask;        // release to mask low: NB + NM + N
    logic       rst_nxt, mask_nxt;

    assign n_mask = NB + NM + {1'b0, cnt};

    assign c_nxt    = (en_s2 != en_d) ? 6'd0 : (&c) ? c : c + 6'd1;
    assign k_nxt    = !(en_s2 && en_d && ok_s2) ? 6'd0 : (&k) ? k : k + 6'd1;
    assign rst_nxt  = rst && !((c_nxt >= RST_MIN) && (k_nxt >= OK_SETTLE));
    assign p_nxt    = rst ? 7'd0 : (&p) ? p : p + 7'd1;
    assign mask_nxt = rst_nxt || (mask && (p_nxt < n_mask));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            en_s1    <= 1'b0;
            en_s2    <= 1'b0;
            en_d     <= 1'b0;
            ok_s1    <= 1'b0;
            ok_s2    <= 1'b0;
            c        <= 6'd0;
            k        <= 6'd0;
            p        <= 7'd0;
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
                mask     <= mask_nxt;
                ready    <= !mask_nxt;
            end else begin
                k        <= 6'd0;
                p        <= 7'd0;
                bias_en  <= bias_en & (c_nxt < 6'd2);
                rst      <= 1'b1;
                blr_fast <= 1'b1;
                mask     <= 1'b1;
                ready    <= 1'b0;
            end
        end
    end
endmodule
