`timescale 1ns/1ps
// Reset test of the power sequencer (rtl/sequencer.sv) in Icarus: rst_n is low from time 0, the
// clock runs at 40 MHz, and every other input sits at X or at a fixed value, one copy of the design
// for each combination:
//   en in {0, 1, X}, bias_ok in {0, 1, X}, cnt in {0, 63, X}       27 sequencers alone
//   en in {0, 1, X}, cnt in {0, 63, X}, bias_ok from the channel    9 sequencers with the channel
//                                                                      model and out_n's pull-up
// An output is counted once for each phase in which it is ever unknown (X or Z) when sampled 1 ns
// after a clock edge:
//   reset     every output of every copy, from the first clock edge in reset to its release (the
//             sequencer's five; with the channel also bias_ok and out_n)
//   released  the copies whose inputs are all known, over 170 cycles after rst_n rises with the
//             inputs held (a full wake-up takes at most 133 cycles, at cnt 63 with the channel's
//             flag)
// An unknown input may leave outputs unknown after release (what it is, the design cannot know),
// so those copies are judged during reset only. Prints "reset_x = N", each unknown output before.
`include "params_tt.svh"

module reset_tb;
    localparam real TCLK = 25.0;
    localparam int  NSEQ = 27;   // alone
    localparam int  NCH  = 9;    // with the channel

    logic clk = 1'b0;
    logic rst_n;
    always #(TCLK / 2.0) clk = ~clk;

    initial rst_n = 1'b0;        // asserted from time 0

    // one input value from its index: 0, 1 or X
    function automatic logic lv(input int i);
        return (i == 0) ? 1'b0 : (i == 1) ? 1'b1 : 1'bx;
    endfunction
    function automatic logic [5:0] cv(input int i);
        return (i == 0) ? 6'd0 : (i == 1) ? 6'd63 : 6'bxxxxxx;
    endfunction

    // ---- the sequencer alone ----
    wire [5*NSEQ-1:0] o_seq;     // bias_en, rst, blr_fast, mask, ready of each copy
    bit         known_seq [NSEQ];
    genvar g;
    generate
        for (g = 0; g < NSEQ; g++) begin : alone
            localparam int IE = g % 3, IO = (g / 3) % 3, IC = g / 9;
            wire bias_en, rst, blr_fast, mask, ready;
            sequencer dut (
                .clk(clk), .rst_n(rst_n), .en(lv(IE)), .bias_ok(lv(IO)), .cnt(cv(IC)),
                .bias_en(bias_en), .rst(rst), .blr_fast(blr_fast), .mask(mask), .ready(ready)
            );
            assign o_seq[5*g +: 5] = {bias_en, rst, blr_fast, mask, ready};
            initial known_seq[g] = (IE < 2 && IO < 2 && IC < 2);
        end
    endgenerate

    // ---- with the channel: bias_ok from the model, out_n pulled up ----
    wire [7*NCH-1:0] o_ch;       // the five, then bias_ok and out_n, of each copy
    bit         known_ch [NCH];
    real        q_fc = 0.0;
    real        vth_mv = `GF_VTH_MV;
    generate
        for (g = 0; g < NCH; g++) begin : wired
            localparam int IE = g % 3, IC = g / 3;
            wire bias_en, rst, blr_fast, mask, ready, bias_ok, out_n;
            real v_mv;
            pullup (out_n);
            sequencer dut (
                .clk(clk), .rst_n(rst_n), .en(lv(IE)), .bias_ok(bias_ok), .cnt(cv(IC)),
                .bias_en(bias_en), .rst(rst), .blr_fast(blr_fast), .mask(mask), .ready(ready)
            );
            goosefe_channel #(
                .GAIN_MV_FC(`GF_GAIN_MV_FC), .TPEAK_NS(`GF_TPEAK_NS), .BASE_MV(`GF_BASE_MV),
                .ENC_E(`GF_ENC_E), .THR_OFS_MV(`GF_THR_OFS_MV), .HYST_MV(`GF_HYST_MV),
                .DELAY_NS(`GF_DELAY_NS), .TSTART_NS(`GF_TSTART_NS), .SEED(21 + g)
            ) ch (
                .bias_en(bias_en), .rst(rst), .blr_fast(blr_fast), .mask(mask), .inj(1'b0),
                .q_fc(q_fc), .vth_mv(vth_mv), .bias_ok(bias_ok), .out_n(out_n), .v_mv(v_mv)
            );
            assign o_ch[7*g +: 7] = {bias_en, rst, blr_fast, mask, ready, bias_ok, out_n};
            initial known_ch[g] = (IE < 2 && IC < 2);
        end
    endgenerate

    // ---- counting ----
    localparam int RESET = 0, RELEASED = 1;
    bit seen_seq [2][NSEQ][5];
    bit seen_ch [2][NCH][7];
    int phase = -1;
    int reset_x = 0;
    string names [7] = '{"bias_en", "rst", "blr_fast", "mask", "ready", "bias_ok", "out_n"};

    // X or Z (a plain comparison: Icarus's $isunknown reads a variable bit-select as unknown)
    function automatic bit unknown(input logic v);
        return v !== 1'b0 && v !== 1'b1;
    endfunction

    always @(posedge clk) begin
        string ph;
        #1.0;
        ph = (phase == RESET) ? "in reset" : "after release";
        if (phase >= 0) begin
            for (int i = 0; i < NSEQ; i++)
                if (phase == RESET || known_seq[i])
                    for (int b = 0; b < 5; b++)
                        if (unknown(o_seq[5 * i + 4 - b]) && !seen_seq[phase][i][b]) begin
                            seen_seq[phase][i][b] = 1;
                            reset_x++;
                            $display("unknown %s: alone, en %b bias_ok %b cnt %b: %s = %b at %0.1f ns",
                                     ph, lv(i % 3),
                                     lv((i / 3) % 3), cv(i / 9), names[b], o_seq[5 * i + 4 - b], $realtime);
                        end
            for (int i = 0; i < NCH; i++)
                if (phase == RESET || known_ch[i])
                    for (int b = 0; b < 7; b++)
                        if (unknown(o_ch[7 * i + 6 - b]) && !seen_ch[phase][i][b]) begin
                            seen_ch[phase][i][b] = 1;
                            reset_x++;
                            $display("unknown %s: with the channel, en %b cnt %b: %s = %b at %0.1f ns",
                                     ph, lv(i % 3),
                                     cv(i / 3), names[b], o_ch[7 * i + 6 - b], $realtime);
                        end
        end
    end

    initial begin
        repeat (1) @(posedge clk);       // the first edge in reset (rst_n falls at time 0, maybe before the flops'
        phase = RESET;                   // processes wait for it)
        repeat (6) @(posedge clk);
        #12.0 rst_n = 1'b1;              // released between edges
        phase = RELEASED;
        repeat (170) @(posedge clk);
        #2.0;
        $display("reset test: %0d sequencers alone, %0d with the channel", NSEQ, NCH);
        $display("reset_x = %0d", reset_x);
        $finish;
    end
endmodule
