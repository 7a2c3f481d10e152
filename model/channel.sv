`timescale 1ns/1ps
// Real-number timed model of one goosefe channel: charge amplifier and CR-RC shaper, baseline,
// noise, threshold comparator with hysteresis and delay, output mask and open-drain output, and
// the bias block's start-up flag. Every figure is a parameter that the caller takes from block
// runs at one corner (model/params.py writes them); the defaults are zero and give a dead channel.
//
// Shaper output, as sp - sn at the comparator (mV), for charges Q_i (fC) at times t_i:
//
//     v(t) = BASE_MV + GAIN_MV_FC * sum_i Q_i * e * (t - t_i)/TAU * exp(-(t - t_i)/TAU) + n(t)
//
// so that a charge Q peaks at GAIN_MV_FC * Q, TAU = TPEAK_NS after it arrives. The sum is kept in
// two states sampled every DT_NS, exact at the samples (with a = exp(-DT/TAU)):
//
//     s1[k+1] = a * s1[k] + q[k]                       (charge, decaying as the CR)
//     s2[k+1] = a * (s2[k] + s1[k] * DT/TAU)           (its RC integral: t/TAU exp(-t/TAU))
//     v[k]    = BASE_MV + GAIN_MV_FC * e * s2[k]
//
// Noise n(t): a seeded white charge sequence w[k] (normal, sigma_w fC a step) through the same two
// states, so it has the signal's shape; sigma_w makes the rms of its output ENC_E electrons:
//
//     sigma_v = GAIN_MV_FC * e * sigma_w * sqrt(sum_k (k DT/TAU)^2 a^(2k)) = GAIN_MV_FC * ENC_E * qe
//
// with qe = 1.602e-4 fC. Its upward crossings of a level u then come at Rice's rate
// nu(u) = exp(-u^2 / (2 sigma_v^2)) / (2 pi TAU) (the shape's rms slope over its rms is 1/TAU).
//
// Comparator: it fires when v rises above vth_mv + THR_OFS_MV and releases when v falls under that
// less HYST_MV; its decision reaches the output DELAY_NS later. The output sinks (out_n = 0) while
// the delayed decision is high and mask is low; otherwise it is released (z).
//
// Controls (the sequencer's): bias_en off holds everything at rest (no output, bias_ok low);
// bias_ok rises TSTART_NS after bias_en, as the bias block's flag; rst high holds the integrator in
// reset (charge and noise are lost: the states are cleared); blr_fast changes nothing here (the
// fast baseline window only moves the baseline, which BASE_MV stands for once awake).
module goosefe_channel #(
    parameter real GAIN_MV_FC = 0.0,  // peak of sp - sn per fC of input charge (mV/fC)
    parameter real TPEAK_NS   = 0.0,  // peaking time, TAU (ns)
    parameter real BASE_MV    = 0.0,  // baseline of sp - sn, awake (mV)
    parameter real ENC_E      = 0.0,  // equivalent noise charge (e rms)
    parameter real THR_OFS_MV = 0.0,  // comparator's trip less its threshold (mV)
    parameter real HYST_MV    = 0.0,  // comparator's hysteresis (mV)
    parameter real DELAY_NS   = 0.0,  // comparator and output delay (ns)
    parameter real TSTART_NS  = 0.0,  // bias_en to bias_ok (ns)
    parameter int  SEED       = 1,    // noise sequence
    parameter real DT_NS      = 0.5   // sample step (ns)
) (
    input  logic bias_en,
    input  logic rst,
    input  logic blr_fast,
    input  logic mask,
    input  logic inj,      // each rising edge injects q_fc
    input  real  q_fc,     // charge of the next injection (fC)
    input  real  vth_mv,   // threshold, as sp - sn (mV)
    output logic bias_ok,
    output wire  out_n,    // open drain: 0 or z
    output real  v_mv      // shaper output sp - sn (mV), for benches
);
    localparam real E  = 2.718281828459045;
    localparam real QE = 1.602176634e-4;  // electron charge in fC

    real a, sigma_w, s1, s2, q_in;
    int  seed;
    logic fired, hit;

    // noise step size from the ENC (a sum that has converged after 40 time constants)
    function automatic real noise_step(real dt, real tau, real enc_e);
        real acc, k_, ak;
        acc = 0.0;
        ak = 1.0;
        for (int k = 0; k * dt < 40.0 * tau; k++) begin
            k_ = k;
            acc += (k_ * dt / tau) ** 2 * ak * ak;
            ak *= $exp(-dt / tau);
        end
        return (acc > 0.0) ? enc_e * QE / (E * $sqrt(acc)) : 0.0;
    endfunction

    initial begin
        seed = SEED;
        a = (TPEAK_NS > 0.0) ? $exp(-DT_NS / TPEAK_NS) : 0.0;
        sigma_w = (TPEAK_NS > 0.0) ? noise_step(DT_NS, TPEAK_NS, ENC_E) : 0.0;
        s1 = 0.0;
        s2 = 0.0;
        q_in = 0.0;
        fired = 1'b0;
        hit = 1'b0;
        bias_ok = 1'b0;
        v_mv = 0.0;
    end

    // the bias block's flag: up TSTART_NS after bias_en, down at once with it
    always @(bias_en) begin
        if (!bias_en) bias_ok = 1'b0;
        else begin
            #(TSTART_NS);
            if (bias_en) bias_ok = 1'b1;
        end
    end

    // charge arrives between samples and is added at the next one
    always @(posedge inj) q_in += q_fc;

    // the shaper's states, every DT_NS while biased
    always #(DT_NS) begin
        if (!bias_en || rst) begin
            s1 = 0.0;
            s2 = 0.0;
            q_in = 0.0;
            v_mv = 0.0;
        end else begin
            s2 = a * (s2 + s1 * DT_NS / TPEAK_NS);
            s1 = a * s1 + q_in + sigma_w * ($dist_normal(seed, 0, 1000000) / 1.0e6);
            q_in = 0.0;
            v_mv = BASE_MV + GAIN_MV_FC * E * s2;
        end
        // comparator with hysteresis, on the sampled output
        if (!bias_en) fired = 1'b0;
        else if (!fired && v_mv > vth_mv + THR_OFS_MV) fired = 1'b1;
        else if (fired && v_mv < vth_mv + THR_OFS_MV - HYST_MV) fired = 1'b0;
    end

    // delay of the comparator and output stage (a transport delay: every edge passes)
    always @(fired) hit <= #(DELAY_NS) fired;

    assign out_n = (hit && !mask && bias_en) ? 1'b0 : 1'bz;
endmodule
