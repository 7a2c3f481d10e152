`timescale 1ns/1ps
// Count test of the power sequencer (rtl/sequencer.sv) in Icarus, clocked at 40 MHz: the count on
// the pins, cnt, must set how long the channel's output stays masked. Each bit b of cnt, set alone,
// must move the end of the mask (mask's fall) and ready's rise by exactly its weight, 2^b clock
// cycles, against cnt = 0, and cnt = 63 must move them by 63 cycles, with the same bias_ok timing.
// Two flags, each with its own cnt = 0 reference:
//   model   the channel model's flag (model/channel.sv, typical-corner parameters from
//           model/params_tt.svh): bias_ok GF_TSTART_NS after bias_en
//   at once a flag that is high as soon as bias_en is (bias_ok = bias_en)
// Every wake-up starts from idle with en raised 9 ns after a clock edge, so that the clock's phase
// is the same in every case and each move is a whole number of cycles. Prints, for each case, when
// bias_en, the release, mask's fall and ready's rise came; a case whose mask's fall or ready's rise
// does not move by its weight (or does not come within 250 cycles) is a miss, listed as
// "MISS ...". Prints "count_misses = N", N of the 14 cases (7 for each flag).
`include "params_tt.svh"

module count_tb;
    localparam real TCLK   = 25.0;    // 40 MHz
    localparam int  MAXCYC = 250;     // cycles from en to ready before a case is given up
    localparam int  NCASE  = 7;       // cnt = 1, 2, 4, 8, 16, 32, then 63

    logic       clk = 1'b0;
    logic       rst_n;
    logic       en;
    logic [5:0] cnt;
    int         ok_mode;    // 0: the channel model's flag, 1: high at once with bias_en
    logic       bias_ok_seq;
    real        q_fc = 0.0, vth_mv = `GF_VTH_MV, v_mv;
    wire        bias_en, rst, blr_fast, mask, ready;
    wire        ch_ok;
    wire        out_n;

    pullup (out_n);

    always #(TCLK / 2.0) clk = ~clk;

    sequencer dut (
        .clk(clk), .rst_n(rst_n), .en(en), .bias_ok(bias_ok_seq), .cnt(cnt),
        .bias_en(bias_en), .rst(rst), .blr_fast(blr_fast), .mask(mask), .ready(ready)
    );

    goosefe_channel #(
        .GAIN_MV_FC(`GF_GAIN_MV_FC), .TPEAK_NS(`GF_TPEAK_NS), .BASE_MV(`GF_BASE_MV),
        .ENC_E(`GF_ENC_E), .THR_OFS_MV(`GF_THR_OFS_MV), .HYST_MV(`GF_HYST_MV),
        .DELAY_NS(`GF_DELAY_NS), .TSTART_NS(`GF_TSTART_NS), .SEED(31)
    ) ch (
        .bias_en(bias_en), .rst(rst), .blr_fast(blr_fast), .mask(mask), .inj(1'b0), .q_fc(q_fc),
        .vth_mv(vth_mv), .bias_ok(ch_ok), .out_n(out_n), .v_mv(v_mv)
    );

    always_comb bias_ok_seq = (ok_mode == 0) ? ch_ok : bias_en;

    // the times of the edges that a case measures (-1: not seen in this case)
    real t_be, t_ok, t_rel, t_mask, t_rdy;
    always @(posedge bias_en)     t_be = $realtime;
    always @(posedge bias_ok_seq) t_ok = $realtime;
    always @(negedge rst)         t_rel = $realtime;
    always @(negedge mask)        t_mask = $realtime;
    always @(posedge ready)       t_rdy = $realtime;

    int count_misses = 0;

    // one wake-up from idle at count N: the times of its edges after en (ns, -1 when not seen)
    task automatic wake(input int n, output real be, output real ok, output real rel,
                        output real mk, output real rdy);
        real t_en;
        int k;
        cnt = n[5:0];
        t_be = -1.0; t_ok = -1.0; t_rel = -1.0; t_mask = -1.0; t_rdy = -1.0;
        @(posedge clk);
        #9.0;
        t_en = $realtime;
        en = 1'b1;
        for (k = 0; k < MAXCYC && !(t_mask >= 0.0 && t_rdy >= 0.0); k++) @(posedge clk);
        #2.0;
        be = (t_be >= 0.0) ? t_be - t_en : -1.0;
        ok = (t_ok >= 0.0) ? t_ok - t_en : -1.0;
        rel = (t_rel >= 0.0) ? t_rel - t_en : -1.0;
        mk = (t_mask >= 0.0) ? t_mask - t_en : -1.0;
        rdy = (t_rdy >= 0.0) ? t_rdy - t_en : -1.0;
        // back to idle: bias_en falls two cycles after the disable, the flag with it
        en = 1'b0;
        repeat (12) @(posedge clk);
    endtask

    // MOVE ns against the reference, WANT cycles: exact to a picosecond
    function automatic bit moved_by(input real t, input real t0, input int want);
        real d;
        d = t - t0 - want * TCLK;
        return t >= 0.0 && t0 >= 0.0 && d < 0.001 && d > -0.001;
    endfunction

    function automatic string cyc(input real t, input real from);
        if (t < 0.0 || from < 0.0) return "none";
        return $sformatf("%0.1f", (t - from) / TCLK);
    endfunction

    // the case's line: each edge in cycles after bias_en, ready also in us after en
    task automatic report(input string name, input real be, input real ok, input real rel,
                          input real mk, input real rdy);
        string us;
        us = "none";
        if (rdy >= 0.0) us = $sformatf("%0.3f", rdy / 1000.0);
        $display("%s: bias_en %s cycles after en; bias_ok %s, release %s, mask's fall %s, ready %s cycles after bias_en; ready %s us after en",
                 name, cyc(be, 0.0), cyc(ok, be), cyc(rel, be), cyc(mk, be), cyc(rdy, be),
                 us);
    endtask

    initial begin
        real be0, ok0, rel0, mk0, rdy0, be, ok, rel, mk, rdy;
        int m, c, n;
        string flag, name;
        en = 1'b0; cnt = 6'd0; ok_mode = 0;
        rst_n = 1'b0;
        repeat (3) @(posedge clk);
        #5.0 rst_n = 1'b1;
        repeat (4) @(posedge clk);
        for (m = 0; m < 2; m++) begin
            ok_mode = m;
            if (m == 0) flag = "model flag";
            else flag = "flag at once";
            wake(0, be0, ok0, rel0, mk0, rdy0);
            report($sformatf("cnt 0, %s", flag), be0, ok0, rel0, mk0, rdy0);
            for (c = 0; c < NCASE; c++) begin
                n = (c < 6) ? (1 << c) : 63;
                if (c < 6) name = $sformatf("cnt %0d (bit %0d), %s", n, c, flag);
                else name = $sformatf("cnt %0d (all bits), %s", n, flag);
                wake(n, be, ok, rel, mk, rdy);
                report(name, be, ok, rel, mk, rdy);
                if (!(moved_by(mk, mk0, n) && moved_by(rdy, rdy0, n))) begin
                    count_misses++;
                    $display("MISS  %s: mask's fall moved %s, ready's rise %s cycles against cnt 0, %0d expected",
                             name, cyc(mk, mk0), cyc(rdy, rdy0), n);
                end
            end
        end
        $display("count_misses = %0d", count_misses);
        $finish;
    end

    // a bench that cannot finish prints no figure
    initial begin
        #2000000.0;
        $fatal(1, "timeout: the count cases did not finish within 2 ms");
    end
endmodule
