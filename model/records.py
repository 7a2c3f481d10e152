"""Long records of the channel model: the efficiency S-curve and the noise-hit rate against threshold.

    python3 model/records.py PARAMS.svh OUTDIR

PARAMS.svh holds the model's parameters at one corner (model/params.py, run by the signoff bench
`model`; `make records` takes model/params_tt.svh). The script compiles and runs model/scurve_tb.sv
and model/noisehit_tb.sv in Icarus and writes to OUTDIR:

  scurve.csv    charge (fC), hits, pulses, efficiency; then the curve's 50 % point and its width,
                found by fitting the normal distribution's integral, against the model's own
                threshold (vth + trip offset - baseline) / gain and its ENC in fC
  noisehit.csv  threshold over the noise rms, threshold (mV), hits, time (us), rate (Hz), Rice's
                rate exp(-u^2 / 2 sigma^2) / (2 pi tpeak) for this noise shape, and their ratio

Each file starts with the command that made it. The script exits non-zero if a run fails or prints
a line it cannot read, and when a check fails: the fitted width more than 25 % off the ENC, the
50 % point more than 0.1 fC off the threshold, or a rate with at least 30 hits more than a factor 1.5
off Rice's (all printed as FAIL lines; the files are written either way).
"""
import math
import os
import re
import subprocess
import sys
import tempfile

QE = 1.602176634e-4  # fC


def fail(msg):
    print("records: " + msg, file=sys.stderr)
    sys.exit(1)


def read_params(path):
    p = {}
    for line in open(path):
        m = re.match(r"\s*`define\s+(GF_\w+)\s+(\S+)", line)
        if m:
            try:
                p[m.group(1)] = float(m.group(2))
            except ValueError:
                fail("%s: %s is not a number: %r" % (path, m.group(1), m.group(2)))
    for k in ("GF_GAIN_MV_FC", "GF_TPEAK_NS", "GF_BASE_MV", "GF_ENC_E", "GF_THR_OFS_MV", "GF_VTH_MV"):
        if k not in p:
            fail("%s: %s missing" % (path, k))
    return p


def run_tb(tb, params_dir):
    vvp = os.path.join(params_dir, os.path.basename(tb) + ".vvp")
    r = subprocess.run(["iverilog", "-g2012", "-I", params_dir, "-o", vvp, tb, "model/channel.sv"],
                       capture_output=True, text=True)
    if r.returncode != 0:
        fail("iverilog %s: %s%s" % (tb, r.stdout, r.stderr))
    r = subprocess.run(["vvp", "-n", vvp], capture_output=True, text=True)
    if r.returncode != 0:
        fail("vvp %s: %s%s" % (tb, r.stdout, r.stderr))
    return r.stdout


def phi(x):
    return 0.5 * (1.0 + math.erf(x / math.sqrt(2.0)))


def fit_scurve(rows):
    """Least squares of the normal integral over (q50, sigma) on a grid then refined: robust and
    needs no library. rows: (q, eff)."""
    best = None
    for i in range(201):
        q50 = 0.2 + i * 0.005
        for j in range(1, 151):
            s = j * 0.002
            e = sum((phi((q - q50) / s) - f) ** 2 for q, f in rows)
            if best is None or e < best[0]:
                best = (e, q50, s)
    return best[1], best[2]


def main():
    if len(sys.argv) != 3:
        fail("usage: records.py PARAMS.svh OUTDIR")
    params, out = sys.argv[1], sys.argv[2]
    if not os.path.isfile(params):
        fail("no parameter file " + params)
    p = read_params(params)
    os.makedirs(out, exist_ok=True)
    # the testbenches include "params.svh": give them this file under that name, in a scratch
    # folder that also takes the compiled benches (only the records go to OUTDIR)
    tmp = tempfile.mkdtemp(prefix="records.")
    with open(os.path.join(tmp, "params.svh"), "w") as f:
        f.write(open(params).read())
    cmd = "python3 model/records.py %s %s" % (params, out)
    bad = []

    # ---- S-curve
    text = run_tb("model/scurve_tb.sv", tmp)
    rows = []
    for line in text.splitlines():
        if line.startswith("q_fc"):
            m = re.match(r"q_fc = (\S+) hits = (\d+) n = (\d+)$", line)
            try:
                rows.append((float(m.group(1)), int(m.group(2)), int(m.group(3))))
            except (AttributeError, ValueError):
                fail("scurve: unread line %r" % line)
    if len(rows) != 17:
        fail("scurve: %d charges, expected 17" % len(rows))
    q50, s = fit_scurve([(q, h / n) for q, h, n in rows])
    thr_fc = (p["GF_VTH_MV"] + p["GF_THR_OFS_MV"] - p["GF_BASE_MV"]) / p["GF_GAIN_MV_FC"]
    enc_fc = p["GF_ENC_E"] * QE
    with open(os.path.join(out, "scurve.csv"), "w") as f:
        f.write("# made by: %s (parameters: %s)\n" % (cmd, params))
        f.write("q_fc,hits,pulses,efficiency\n")
        for q, h, n in rows:
            f.write("%.3f,%d,%d,%.4f\n" % (q, h, n, h / n))
        f.write("# fit: q50_fc = %.4f, sigma_fc = %.4f (%.0f e)\n" % (q50, s, s / QE))
        f.write("# model: threshold_fc = %.4f, enc_fc = %.4f (%.0f e)\n" % (thr_fc, enc_fc, p["GF_ENC_E"]))
    print("scurve: q50 %.4f fC (threshold %.4f fC), sigma %.4f fC = %.0f e (ENC %.0f e)"
          % (q50, thr_fc, s, s / QE, p["GF_ENC_E"]))
    if abs(s - enc_fc) > 0.25 * enc_fc:
        bad.append("scurve width %.4f fC against ENC %.4f fC" % (s, enc_fc))
    if abs(q50 - thr_fc) > 0.1:
        bad.append("scurve 50 %% point %.4f fC against threshold %.4f fC" % (q50, thr_fc))

    # ---- noise-hit rate
    text = run_tb("model/noisehit_tb.sv", tmp)
    sigma = p["GF_GAIN_MV_FC"] * p["GF_ENC_E"] * QE
    tau = p["GF_TPEAK_NS"] * 1e-9
    nrows = []
    for line in text.splitlines():
        if line.startswith("k ="):
            m = re.match(r"k = (\S+) u_mv = (\S+) hits = (\d+) t_us = (\S+)$", line)
            try:
                nrows.append((float(m.group(1)), float(m.group(2)), int(m.group(3)), float(m.group(4))))
            except (AttributeError, ValueError):
                fail("noisehit: unread line %r" % line)
    if len(nrows) != 8:
        fail("noisehit: %d thresholds, expected 8" % len(nrows))
    with open(os.path.join(out, "noisehit.csv"), "w") as f:
        f.write("# made by: %s (parameters: %s)\n" % (cmd, params))
        f.write("# noise rms at the shaper output %.3f mV (ENC %.0f e x gain %.2f mV/fC); tpeak %.2f ns\n"
                % (sigma, p["GF_ENC_E"], p["GF_GAIN_MV_FC"], p["GF_TPEAK_NS"]))
        f.write("k_sigma,u_mv,hits,t_us,rate_hz,rice_hz,ratio\n")
        for k, u, h, t in nrows:
            rate = h / (t * 1e-6)
            rice = math.exp(-k * k / 2.0) / (2.0 * math.pi * tau)
            ratio = rate / rice
            f.write("%.1f,%.4g,%d,%.1f,%.5g,%.5g,%.3f\n" % (k, u, h, t, rate, rice, ratio))
            print("noisehit: %.1f sigma: %d hits, %.4g Hz against Rice %.4g Hz (ratio %.3f)"
                  % (k, h, rate, rice, ratio))
            if h >= 30 and not (1 / 1.5 <= ratio <= 1.5):
                bad.append("noise-hit rate at %.1f sigma %.4g Hz against Rice %.4g Hz" % (k, rate, rice))
    for b in bad:
        print("FAIL " + b)
    if bad:
        sys.exit(1)


if __name__ == "__main__":
    main()
