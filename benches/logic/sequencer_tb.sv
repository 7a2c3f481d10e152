`timescale 1ns/1ps
// Self-checking bench of the power sequencer (rtl/sequencer.sv) around one channel model
// (model/channel.sv, typical-corner parameters from model/params_tt.svh), clocked at 40 MHz, with a
// pull-up on the channel's open-drain out_n.
//
// Two kinds of check, each counted once when it fails, with its time and what was expected:
//  - a monitor, every clock cycle, holds the five outputs to the sequencer's header comment: en and
//    bias_ok each seen through a 2-flop synchroniser; on enable bias_en 1 with rst, blr_fast and
//    mask 1 and ready 0; rst released at the first cycle at which the synchronised bias_ok has been
//    high OK_SETTLE = 21 cycles in a row and RST_MIN = 16 cycles have passed since bias_en rose,
//    whatever the count; blr_fast 0 NB = 36 cycles later, mask 0 and ready 1 NM + N cycles after
//    that (NM = 3, N = cnt), mask low until the disable; on disable rst, blr_fast and mask 1 and
//    ready 0 at once, bias_en 0 two cycles later; rst_n low puts every output at its safe level at
//    once. Beside that: every output changes only at a clock edge (or
//    at rst_n's fall), the outputs' order holds in every cycle (no release without bias, mask low
//    only with ready), and out_n never sinks while mask is high or with no charge in flight.
//  - the cases below measure each step's timing and the channel through the model: a 10 fC charge
//    while masked gives no hit (though the model's comparator fires), in the fast window and, at
//    counts of 20 or more, again in the count's part of the mask after blr_fast fell; 2 fC after
//    ready one hit, 0.2 fC none (the threshold, (VTH_MV + THR_OFS_MV) / GAIN_MV_FC, is 0.67 fC at
//    tt).
// Cases: counts 0, 32, 60 and 63 with the model's flag (TSTART_NS after bias_en) and with a quick
// flag (5 ns after bias_en: the release then comes at the flag's count, the same at every count;
// the count test, benches/logic/count_tb.sv, holds each bit's weight); a disable in each phase of
// the wake-up; enable glitches shorter than a clock, high and low, that miss a clock edge and that
// straddle one; rst_n asserted in each state; bias_ok never rising; bias_ok dropping before release
// (its count restarts) and after it (not watched); the count raised while ready.
// Prints "failures = N"; a case that cannot finish (timeout) is a failure too.
`include "params_tt.svh"

module sequencer_tb;
    localparam real TCLK      = 25.0;   // 40 MHz
    localparam int  OK_SETTLE = 21;
    localparam int  RST_MIN   = 16;
    localparam int  NB        = 36;
    localparam int  NM        = 3;
    localparam real Q_MASKED  = 10.0;   // fC, injected in the masked window: fires the comparator
    localparam real Q_HIT     = 2.0;    // fC, after ready: one hit
    localparam real Q_UNDER   = 0.2;    // fC, under the threshold: no hit
    localparam real T_HIT     = 400.0;  // ns from a charge to the end of its hit window

    // ---- the device, its channel and the bench's flag sources ----
    logic       clk = 1'b0;
    logic       rst_n;
    logic       en;
    logic [5:0] cnt;
    logic       bias_ok_seq;   // the flag as the sequencer sees it
    logic       ok_quick;      // a flag 5 ns after bias_en
    int         ok_mode;       // 0: the channel's flag, 1: the quick flag, 2: never high
    logic       ok_kill;       // a drop of the flag, forced by the bench
    logic       inj;
    real        q_fc, vth_mv, v_mv;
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
        .DELAY_NS(`GF_DELAY_NS), .TSTART_NS(`GF_TSTART_NS), .SEED(11)
    ) ch (
        .bias_en(bias_en), .rst(rst), .blr_fast(blr_fast), .mask(mask), .inj(inj), .q_fc(q_fc),
        .vth_mv(vth_mv), .bias_ok(ch_ok), .out_n(out_n), .v_mv(v_mv)
    );

    always @(bias_en) begin
        if (!bias_en) ok_quick = 1'b0;
        else begin
            #5.0;
            if (bias_en) ok_quick = 1'b1;
        end
    end

    always_comb
        bias_ok_seq = !ok_kill && (ok_mode == 0 ? ch_ok : ok_mode == 1 ? ok_quick : 1'b0);

    // the outputs and the flag by number, with the time of each one's last change
    real tlast [6];
    always @(bias_en)     tlast[0] = $realtime;
    always @(rst)         tlast[1] = $realtime;
    always @(blr_fast)    tlast[2] = $realtime;
    always @(mask)        tlast[3] = $realtime;
    always @(ready)       tlast[4] = $realtime;
    always @(bias_ok_seq) tlast[5] = $realtime;
    localparam int BIAS_EN = 0, RST = 1, BLR_FAST = 2, MASK = 3, READY = 4, OK = 5;
    function automatic logic sig(input int which);
        case (which)
            BIAS_EN: return bias_en;
            RST: return rst;
            BLR_FAST: return blr_fast;
            MASK: return mask;
            READY: return ready;
            default: return bias_ok_seq;
        endcase
    endfunction

    // ---- failures ----
    int failures = 0;
    int checks = 0;

    task automatic fail(input string what);
        failures++;
        $display("FAIL  %0.1f ns: %s", $realtime, what);
    endtask

    // check COND WHAT: one check, a failure when COND is false
    task automatic check(input bit cond, input string what);
        checks++;
        if (!cond) fail(what);
    endtask

    // ---- the monitor: the header's promises, cycle by cycle ----
    int  ncyc = 0;                       // clock edges since time 0
    real t_edge = -1.0;                  // time of the last rising clock edge
    real t_rstn_fall = -1.0;             // time of the last fall of rst_n
    logic en_q1, en_q2, en_q3;           // en at the last three edges (q1 the latest)
    logic ok_q1, ok_q2;                  // bias_ok at the last two edges
    int  on_cyc, off_cyc, ok_run, rel_cyc;
    bit  released;
    logic x_bias_en, x_rst, x_blr_fast, x_mask, x_ready;  // expected after the edge
    bit  mism [5];

    // release to mask low at count N
    function automatic int n_mask(input logic [5:0] n);
        return NB + NM + n;
    endfunction

    task automatic monitor_clear();
        en_q1 = 0; en_q2 = 0; en_q3 = 0; ok_q1 = 0; ok_q2 = 0;
        on_cyc = 0; off_cyc = 63; ok_run = 0; rel_cyc = 0; released = 0;
        x_bias_en = 0; x_rst = 1; x_blr_fast = 1; x_mask = 1; x_ready = 0;
    endtask

    initial monitor_clear();

    always @(posedge clk) begin
        logic seen, seen_prev, ok_seen;
        ncyc++;
        t_edge = $realtime;
        if (rst_n === 1'b1) begin
            // what the synchronisers present at this edge: the inputs two edges ago
            seen = en_q2;
            seen_prev = en_q3;
            ok_seen = ok_q2;
            if (seen) begin
                on_cyc = seen_prev ? (on_cyc < 63 ? on_cyc + 1 : 63) : 0;
                ok_run = (seen_prev && ok_seen) ? (ok_run < 63 ? ok_run + 1 : 63) : 0;
                if (released) rel_cyc = rel_cyc < 127 ? rel_cyc + 1 : 127;
                else if (on_cyc >= RST_MIN && ok_run >= OK_SETTLE) begin
                    released = 1;
                    rel_cyc = 0;
                end
                x_bias_en = 1;
                x_rst = !released;
                x_blr_fast = !released || rel_cyc < NB;
                x_mask = !released || (x_mask && rel_cyc < n_mask(cnt));
                x_ready = !x_mask;
            end else begin
                off_cyc = seen_prev ? 0 : (off_cyc < 63 ? off_cyc + 1 : 63);
                ok_run = 0;
                released = 0;
                x_bias_en = x_bias_en && off_cyc < 2;
                x_rst = 1; x_blr_fast = 1; x_mask = 1; x_ready = 0;
            end
            en_q3 = en_q2; en_q2 = en_q1; en_q1 = en;
            ok_q2 = ok_q1; ok_q1 = bias_ok_seq;
        end else monitor_clear();
        #1.0;
        compare(0, bias_en, x_bias_en, "bias_en");
        compare(1, rst, x_rst, "rst");
        compare(2, blr_fast, x_blr_fast, "blr_fast");
        compare(3, mask, x_mask, "mask");
        compare(4, ready, x_ready, "ready");
        // the order that holds in every cycle
        checks++;
        if (!bias_en && !(rst && blr_fast && mask && !ready))
            fail("bias_en 0 with rst, blr_fast, mask not all 1 or ready 1");
        if (!mask && blr_fast) fail("mask 0 with blr_fast 1");
        if (!rst && !bias_en) fail("rst 0 (released) with bias_en 0");
        if (!blr_fast && rst) fail("blr_fast 0 with rst 1");
        if (ready !== !mask) fail("ready is not the inverse of mask");
    end

    // a disagreement counts once, at its first cycle
    task automatic compare(input int i, input logic got, input logic want, input string name);
        checks++;
        if (got !== want) begin
            if (!mism[i]) fail($sformatf("%s = %b, the header promises %b", name, got, want));
            mism[i] = 1;
        end else mism[i] = 0;
    endtask

    // rst_n: every output at its safe level at once
    always @(negedge rst_n) begin
        t_rstn_fall = $realtime;
        #0.1;
        check(bias_en === 0 && rst === 1 && blr_fast === 1 && mask === 1 && ready === 0,
              $sformatf("rst_n fell: outputs %b%b%b%b%b (bias_en rst blr_fast mask ready), safe 01110",
                        bias_en, rst, blr_fast, mask, ready));
    end

    // every output is a flop: it changes only at a clock edge or at rst_n's fall
    always @(bias_en or rst or blr_fast or mask or ready) begin
        if ($realtime > 0.0 && $realtime != t_edge && $realtime != t_rstn_fall)
            fail($sformatf("an output changed %0.2f ns after the last clock edge, away from it",
                           $realtime - t_edge));
    end

    // ---- the channel: hits ----
    int  hits = 0;
    bit  in_flight = 0;   // a charge's hit window is open
    real v_peak = 0.0;

    always @(negedge out_n) begin
        hits++;
        if (mask !== 1'b0) fail("out_n sank while mask was high");
        if (!in_flight) fail("out_n sank with no charge in flight (a false hit)");
    end
    always @(posedge mask) if (out_n === 1'b0) fail("out_n still sinking as mask rose");
    always @(v_mv) if (v_mv > v_peak) v_peak = v_mv;

    // inject Q fC now and count the hits in the next T_HIT ns
    task automatic charge(input real q, output int n, output real peak);
        int h0;
        h0 = hits;
        v_peak = -1.0e9;
        in_flight = 1;
        q_fc = q;
        inj = 1'b1;
        #1.0 inj = 1'b0;
        #(T_HIT - 1.0);
        in_flight = 0;
        n = hits - h0;
        peak = v_peak;
    endtask

    // ---- stepping ----
    // to the next rising edge, then DT ns on (inputs change between edges, never at one)
    task automatic after_edge(input real dt);
        @(posedge clk);
        #(dt);
    endtask

    // wait for SIG to become VAL within MAXCYC cycles; the time it did, or -1
    task automatic wait_for(input int which, input logic val, input int maxcyc, output real t);
        int k;
        t = -1.0;
        for (k = 0; k < maxcyc; k++) begin
            if (sig(which) === val) begin
                t = tlast[which];
                return;
            end
            @(posedge clk);
            #2.0;
        end
        if (sig(which) === val) t = tlast[which];
    endtask

    // the first rising clock edge at or after T
    function automatic real edge_after(input real t);
        real e;
        e = TCLK / 2.0;
        while (e < t) e += TCLK;
        return e;
    endfunction

    function automatic int cycles(input real dt);
        return $rtoi(dt / TCLK + 0.5);
    endfunction

    // ---- a wake-up, measured step by step; returns with ready high (or after a failure) ----
    task automatic wake(input string name, input int n, input int mode, output bit ok);
        real t_en, t_be, t_ok, t_rel, t_blr, t_mask, t_rdy, e_rel, peak;
        int  nh;
        ok = 0;
        cnt = n[5:0];
        ok_mode = mode;
        after_edge(9.0);
        t_en = $realtime;
        en = 1'b1;
        wait_for(BIAS_EN, 1, 5, t_be);
        check(t_be == edge_after(t_en) + 2.0 * TCLK,
              $sformatf("%s: en to bias_en %0.1f ns, the third clock edge after en expected", name, t_be - t_en));
        if (t_be < 0.0) return;
        check(rst === 1 && blr_fast === 1 && mask === 1 && ready === 0,
              $sformatf("%s: at bias_en, rst blr_fast mask ready = %b%b%b%b, 1110 expected",
                        name, rst, blr_fast, mask, ready));
        if (mode == 2) return;
        wait_for(OK, 1, 60, t_ok);
        check(t_ok > t_be, $sformatf("%s: bias_ok at %0.1f ns, after bias_en at %0.1f ns expected",
                                     name, t_ok, t_be));
        if (t_ok < 0.0) return;
        wait_for(RST, 0, 80, t_rel);
        if (t_rel < 0.0) begin
            fail($sformatf("%s: no release within 80 cycles of bias_ok", name));
            return;
        end
        // the first edge at which both hold: the floor of RST_MIN cycles from bias_en, and OK_SETTLE
        // cycles of the synchronised flag (its first edge + 1 + 21); the count does not enter
        e_rel = edge_after(t_ok) + (OK_SETTLE + 1) * TCLK;
        if (t_be + RST_MIN * TCLK > e_rel) e_rel = t_be + RST_MIN * TCLK;
        check(t_rel == e_rel,
              $sformatf("%s: release %0d cycles after bias_en, %0d expected (flag at +%0.1f ns)",
                        name, cycles(t_rel - t_be), cycles(e_rel - t_be), t_ok - t_be));
        check(t_rel - t_be >= RST_MIN * TCLK - 0.01,
              $sformatf("%s: release before the floor of %0d cycles", name, RST_MIN));
        // a large charge in the masked window: the model fires, out_n stays released
        after_edge(3.0);
        after_edge(3.0);
        after_edge(3.0);
        charge(Q_MASKED, nh, peak);
        check(peak > vth_mv + `GF_THR_OFS_MV, $sformatf("%s: the masked charge peaked at %0.1f mV, under the trip",
                                                       name, peak));
        check(nh == 0, $sformatf("%s: %0d hits for a charge while masked, 0 expected", name, nh));
        wait_for(BLR_FAST, 0, NB + 2, t_blr);
        check(t_blr == t_rel + NB * TCLK,
              $sformatf("%s: blr_fast 0 %0d cycles after release, %0d expected", name, cycles(t_blr - t_rel), NB));
        // at counts of 20 or more, a large charge in the count's part of the mask: its hit window
        // (16 cycles) ends before mask falls
        if (n >= 20 && t_blr > 0.0) begin
            repeat (NM) @(posedge clk);
            after_edge(3.0);
            charge(Q_MASKED, nh, peak);
            check(mask === 1 && peak > vth_mv + `GF_THR_OFS_MV,
                  $sformatf("%s: the charge in the count's mask peaked at %0.1f mV, mask %b", name, peak, mask));
            check(nh == 0, $sformatf("%s: %0d hits for a charge in the count's mask, 0 expected", name, nh));
        end
        wait_for(MASK, 0, NM + n + 2, t_mask);
        wait_for(READY, 1, 2, t_rdy);
        check(t_mask == t_blr + (NM + n) * TCLK && t_rdy == t_mask,
              $sformatf("%s: mask 0 and ready 1 %0d and %0d cycles after blr_fast, %0d expected",
                        name, cycles(t_mask - t_blr), cycles(t_rdy - t_blr), NM + n));
        check(bias_en === 1 && rst === 0, $sformatf("%s: at ready bias_en %b rst %b", name, bias_en, rst));
        $display("case  %s: cnt %0d, flag %s: en to bias_en %0.1f ns, bias_en to flag %0.1f ns, to release %0d cycles, to ready %0d cycles, ready %0.3f us after en",
                 name, n, mode == 0 ? "model" : "quick", t_be - t_en, t_ok - t_be, cycles(t_rel - t_be),
                 cycles(t_rdy - t_be), (t_rdy - t_en) / 1000.0);
        ok = (t_rdy > 0.0);
    endtask

    // the channel after ready: 2 fC gives one hit, 0.2 fC none
    task automatic awake_hits(input string name);
        int nh;
        real peak;
        after_edge(7.0);
        charge(Q_HIT, nh, peak);
        check(nh == 1, $sformatf("%s: %0d hits for %0.1f fC after ready, 1 expected", name, nh, Q_HIT));
        charge(Q_UNDER, nh, peak);
        check(nh == 0, $sformatf("%s: %0d hits for %0.1f fC (under the threshold), 0 expected",
                                 name, nh, Q_UNDER));
    endtask

    // disable now (between edges): the synchronised fall is seen at the third edge after en fell,
    // where rst, blr_fast, mask go 1 and ready 0 together; bias_en 0 two cycles later, and the
    // channel's flag down with it
    task automatic turn_off(input string name);
        real t_dis, e_dis, t_be;
        logic was_rst, was_blr_fast, was_mask;
        was_rst = rst; was_blr_fast = blr_fast; was_mask = mask;
        t_dis = $realtime;
        e_dis = edge_after(t_dis) + 2.0 * TCLK;
        en = 1'b0;
        repeat (3) @(posedge clk);
        #1.0;
        check(rst === 1 && blr_fast === 1 && mask === 1 && ready === 0,
              $sformatf("%s: 3 cycles after disable rst blr_fast mask ready = %b%b%b%b, 1110 expected",
                        name, rst, blr_fast, mask, ready));
        check((was_rst || tlast[RST] == e_dis) && (was_blr_fast || tlast[BLR_FAST] == e_dis) &&
              (was_mask || (tlast[MASK] == e_dis && tlast[READY] == e_dis)),
              $sformatf("%s: rst, blr_fast, mask and ready not all at the third edge after en fell", name));
        wait_for(BIAS_EN, 0, 4, t_be);
        check(t_be == e_dis + 2.0 * TCLK,
              $sformatf("%s: bias_en 0 %0.1f ns after en fell, two cycles after the disable edge expected",
                        name, t_be - t_dis));
        #1.0;
        check(ch_ok === 0, $sformatf("%s: the channel's flag still high with bias_en 0", name));
        repeat (4) @(posedge clk);
        #3.0;
    endtask

    // nothing changes for N cycles
    task automatic quiet(input string name, input int n);
        real t0;
        t0 = $realtime;
        repeat (n) @(posedge clk);
        #2.0;
        check(tlast[BIAS_EN] < t0 && tlast[RST] < t0 && tlast[BLR_FAST] < t0 && tlast[MASK] < t0 &&
              tlast[READY] < t0, $sformatf("%s: an output changed within %0d cycles", name, n));
    endtask

    // ---- the cases ----
    initial begin
        bit ok;
        real t, t0;
        int k;
        string nm;
        en = 1'b0; cnt = 6'd60; ok_mode = 0; ok_kill = 1'b0; inj = 1'b0; q_fc = 0.0;
        vth_mv = `GF_VTH_MV;
        for (k = 0; k < 6; k++) tlast[k] = 0.0;
        rst_n = 1'b0;
        repeat (3) @(posedge clk);
        #5.0 rst_n = 1'b1;
        quiet("idle after reset", 4);

        // counts on the pins, each flag, a full wake-up, the channel awake, and a disable
        for (k = 0; k < 8; k++) begin
            int n;
            n = (k % 4 == 0) ? 0 : (k % 4 == 1) ? 32 : (k % 4 == 2) ? 60 : 63;
            nm = $sformatf("wake cnt %0d %s flag", n, k < 4 ? "model" : "quick");
            wake(nm, n, k < 4 ? 0 : 1, ok);
            if (ok) awake_hits(nm);
            turn_off(nm);
        end
        ok_mode = 0;
        cnt = 6'd60;

        // a disable in each phase of the wake-up
        en = 1'b1;                                       // before bias_ok
        wait_for(BIAS_EN, 1, 5, t);
        // halfway to the model's flag (GF_TSTART_NS after bias_en; 120 ns at tt, under five clocks)
        #(`GF_TSTART_NS / 2.0);
        check(ch_ok === 0 && rst === 1, "disable before bias_ok: the flag is already up");
        turn_off("disable before bias_ok");
        en = 1'b1;                                       // while reset is held after bias_ok
        wait_for(OK, 1, 60, t);
        repeat (10) @(posedge clk);
        #9.0;
        check(rst === 1, "disable in reset: released already");
        turn_off("disable in reset");
        en = 1'b1;                                       // in the fast window
        wait_for(RST, 0, 120, t);
        repeat (10) @(posedge clk);
        #9.0;
        check(rst === 0 && blr_fast === 1, "disable in the fast window: not in it");
        turn_off("disable in the fast window");
        en = 1'b1;                                       // masked, with blr_fast low
        wait_for(BLR_FAST, 0, 160, t);
        @(posedge clk);
        #9.0;
        check(blr_fast === 0 && mask === 1, "disable while masked: not in that window");
        turn_off("disable while masked");
        en = 1'b1;                                       // a full wake-up after them
        wait_for(READY, 1, 160, t);
        check(t > 0.0, "wake-up after the aborted ones: no ready");
        awake_hits("wake-up after the aborted ones");
        turn_off("wake-up after the aborted ones");

        // enable glitches shorter than a clock
        after_edge(5.0);                                 // 10 ns, between two edges: unseen
        en = 1'b1;
        #10.0 en = 1'b0;
        quiet("en glitch of 10 ns between edges", 8);
        after_edge(15.0);                                // 20 ns across an edge: one enabled cycle
        en = 1'b1;
        #20.0 en = 1'b0;
        wait_for(BIAS_EN, 1, 5, t0);
        wait_for(BIAS_EN, 0, 6, t);
        check(t0 > 0.0 && t > 0.0 && cycles(t - t0) == 3,
              $sformatf("en glitch across an edge: bias_en high %0d cycles, 3 expected (enable, then disable)",
                        cycles(t - t0)));
        check(rst === 1 && mask === 1 && ready === 0 && tlast[RST] < t0 && tlast[READY] < t0,
              "en glitch across an edge: rst, mask or ready moved");
        quiet("after the en glitch across an edge", 30);
        check(ch_ok === 0, "en glitch across an edge: the channel's flag rose");
        en = 1'b1;                                       // low glitches while ready
        wait_for(READY, 1, 160, t);
        after_edge(5.0);                                 // 10 ns low, between edges: unseen
        en = 1'b0;
        #10.0 en = 1'b1;
        quiet("en low glitch of 10 ns between edges", 8);
        after_edge(15.0);                                // 20 ns low across an edge: one disabled cycle
        en = 1'b0;
        #20.0 en = 1'b1;
        wait_for(READY, 0, 5, t0);
        check(t0 > 0.0 && rst === 1 && mask === 1, "en low glitch across an edge: ready not dropped with reset and mask");
        check(tlast[BIAS_EN] < t0 - 10.0 * TCLK, "en low glitch across an edge: bias_en moved");
        wait_for(READY, 1, 160, t);
        check(t > 0.0, "en low glitch across an edge: no new ready");
        check(tlast[BIAS_EN] < t0 - 10.0 * TCLK, "en low glitch across an edge: bias_en moved");
        awake_hits("after the en low glitch");
        turn_off("after the en low glitch");

        // rst_n asserted in each state, then released with en held: a new wake-up from the start
        for (k = 0; k < 9; k++) begin
            string st;
            case (k)
                0: st = "idle";
                1: st = "enable in the synchroniser";
                2: st = "waiting for bias_ok";
                3: st = "counting bias_ok";
                4: st = "fast window";
                5: st = "masked";
                6: st = "ready";
                7: st = "disable, bias still on";
                default: st = "idle after the disable";
            endcase
            if (k >= 1 && k <= 7) begin
                after_edge(9.0);
                en = 1'b1;
            end
            case (k)
                1: #(TCLK);
                2: begin wait_for(BIAS_EN, 1, 5, t); repeat (3) @(posedge clk); end
                3: begin wait_for(OK, 1, 60, t); repeat (5) @(posedge clk); end
                4: begin wait_for(RST, 0, 120, t); repeat (5) @(posedge clk); end
                5: begin wait_for(BLR_FAST, 0, 160, t); @(posedge clk); end
                6: begin wait_for(READY, 1, 160, t); repeat (5) @(posedge clk); end
                7: begin wait_for(READY, 1, 160, t); en = 1'b0; repeat (3) @(posedge clk); end
                default: repeat (3) @(posedge clk);
            endcase
            #11.0;
            rst_n = 1'b0;
            repeat (3) begin
                @(posedge clk);
                #1.0;
                check(bias_en === 0 && rst === 1 && blr_fast === 1 && mask === 1 && ready === 0,
                      $sformatf("rst_n low in %s: outputs left their safe levels", st));
            end
            #7.0 rst_n = 1'b1;
            if (en) begin
                wait_for(READY, 1, 170, t);
                check(t > 0.0, $sformatf("rst_n in %s: no ready after its release", st));
                turn_off($sformatf("after rst_n in %s", st));
            end else quiet($sformatf("rst_n in %s, en low", st), 10);
        end

        // bias_ok never rising: no release, no ready
        ok_mode = 2;
        after_edge(9.0);
        en = 1'b1;
        repeat (200) @(posedge clk);
        #2.0;
        check(bias_en === 1 && rst === 1 && mask === 1 && ready === 0 && tlast[RST] < $realtime - 190.0 * TCLK,
              "bias_ok never high: the reset or the mask moved");
        turn_off("bias_ok never high");
        ok_mode = 0;

        // bias_ok dropping before release: its count restarts from its return
        cnt = 6'd0;
        after_edge(9.0);
        en = 1'b1;
        wait_for(OK, 1, 60, t);
        repeat (10) @(posedge clk);
        #5.0 ok_kill = 1'b1;
        #(1.5 * TCLK) ok_kill = 1'b0;
        t0 = $realtime;
        wait_for(RST, 0, 80, t);
        check(t > 0.0 && t == edge_after(t0) + (OK_SETTLE + 1) * TCLK,
              $sformatf("bias_ok dropped before release: release %0d cycles after its return, %0d expected",
                        cycles(t - edge_after(t0)), OK_SETTLE + 1));
        // after release the flag is not watched
        repeat (5) @(posedge clk);
        #5.0 ok_kill = 1'b1;
        #(3.0 * TCLK) ok_kill = 1'b0;
        wait_for(READY, 1, 60, t0);
        check(t0 == t + (NB + NM) * TCLK, "bias_ok dropped after release: ready moved");
        repeat (5) @(posedge clk);
        #5.0 ok_kill = 1'b1;
        #(3.0 * TCLK) ok_kill = 1'b0;
        repeat (5) @(posedge clk);
        #2.0;
        check(ready === 1 && tlast[READY] == t0, "bias_ok dropped while ready: ready moved");
        // once low, mask stays low until the disable: a count raised while ready moves nothing
        cnt = 6'd63;
        quiet("cnt raised while ready", 5);
        cnt = 6'd0;
        awake_hits("bias_ok dropped while ready");
        turn_off("bias_ok dropped while ready");

        $display("logic bench: %0d checks, %0d clock cycles", checks, ncyc);
        $display("failures = %0d", failures);
        $finish;
    end

    // a case that never ends is a failure of the bench
    initial begin
        #500000.0;
        fail("timeout: the cases did not finish within 500 us");
        $display("failures = %0d", failures);
        $fatal(1, "timeout");
    end
endmodule
