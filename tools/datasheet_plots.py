"""The datasheet's plots (doc/*.png), from fresh runs that `make datasheet` makes just before.

    python3 tools/datasheet_plots.py BUILD_DIR DOC_DIR

Reads, under BUILD_DIR (the --out folders of `make datasheet`'s signoff sim runs, corner tt):
  shapes/spec/shapes/tt/     shape_<q>.txt (time, sp - sn less baseline in mV) and run.log
                             (q_<q>_fc, peak_<q>_mv): pulse shapes and gain linearity
  enc/spec/noise/tt_cdet_*/  run.log (enc_e), the capacitance from the run's name: ENC against detector C
  wake/spec/wake/tt/         wake_waves.txt: the wake-up sequence
and model/records/scurve.csv, model/records/noisehit.csv (`make records`). Writes pulse_shapes.png,
linearity.png, enc_cdet.png, scurve.png, noisehit.png and wake.png into DOC_DIR; each names its run
in its title. A missing or unreadable input stops the script with an error (no plot is drawn from
part of its data).
"""
import csv
import glob
import math
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def die(msg):
    print("datasheet_plots: " + msg, file=sys.stderr)
    sys.exit(1)


def figures(log, names=None):
    vals = {}
    if not os.path.isfile(log):
        die("missing " + log)
    for line in open(log, errors="replace"):
        m = re.match(r"\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if m:
            vals[m.group(1)] = float(m.group(2))
    for n in names or []:
        if n not in vals:
            die("%s: no %s" % (log, n))
    return vals


def columns(path, ncol):
    if not os.path.isfile(path):
        die("missing " + path)
    rows = []
    for line in open(path):
        parts = line.split()
        if not parts:
            continue
        try:
            vals = [float(x) for x in parts]
        except ValueError:
            continue  # a header line
        if len(vals) < ncol:
            die("%s: a line of %d columns, expected %d" % (path, len(vals), ncol))
        rows.append(vals)
    if not rows:
        die(path + ": no data")
    return rows


def save(fig, doc, name):
    fig.tight_layout()
    fig.savefig(os.path.join(doc, name), dpi=90)
    plt.close(fig)


def main():
    if len(sys.argv) != 3:
        die("usage: datasheet_plots.py BUILD_DIR DOC_DIR")
    build, doc = sys.argv[1], sys.argv[2]
    os.makedirs(doc, exist_ok=True)
    src = "signoff sim signoff/goosefe.toml %s --corner tt, extracted core"

    # ---- pulse shapes and linearity
    sd = os.path.join(build, "shapes/spec/shapes/tt")
    names = ["05", "125", "2", "4", "6", "8", "10"]
    f = figures(os.path.join(sd, "run.log"), ["q_%s_fc" % n for n in names] + ["peak_%s_mv" % n for n in names])
    fig, ax = plt.subplots(figsize=(6, 3.6))
    for n in ["125", "2", "4", "10"]:
        rows = columns(os.path.join(sd, "shape_%s.txt" % n), 2)
        t = [(r[0] - 0.2005e-6) * 1e9 for r in rows]
        ax.plot(t, [r[1] for r in rows], label="%.2f fC" % f["q_%s_fc" % n])
    ax.set_xlim(-20, 300)
    ax.set_xlabel("time from the charge (ns)")
    ax.set_ylabel("sp - sn (mV)")
    ax.set_title("Pulse shapes (%s)" % (src % "shapes"), fontsize=8)
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=8)
    save(fig, doc, "pulse_shapes.png")

    q = [f["q_%s_fc" % n] for n in names]
    pk = [f["peak_%s_mv" % n] for n in names]
    g2 = f["peak_2_mv"] / f["q_2_fc"]
    fig, ax = plt.subplots(figsize=(6, 3.6))
    ax.plot(q, pk, "o-", label="channel")
    ax.plot([0, max(q)], [0, g2 * max(q)], "--", label="%.1f mV/fC (the gain at 2 fC)" % g2)
    ax.set_xlabel("charge (fC)")
    ax.set_ylabel("peak of sp - sn (mV)")
    ax.set_title("Gain linearity (%s)" % (src % "shapes"), fontsize=8)
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=8)
    save(fig, doc, "linearity.png")

    # ---- ENC against detector capacitance
    pts = []
    for run in sorted(glob.glob(os.path.join(build, "enc/spec/noise/tt_cdet_*"))):
        m = re.search(r"_cdet_([0-9.]+)p$", run)
        if not m:
            die(run + ": no detector capacitance in the run's name")
        e = figures(os.path.join(run, "run.log"), ["enc_e"])["enc_e"]
        pts.append((float(m.group(1)), e))
    if len(pts) != 5:
        die("ENC against capacitance: %d runs, expected 5 (5 to 30 pF)" % len(pts))
    pts.sort()
    fig, ax = plt.subplots(figsize=(6, 3.6))
    ax.plot([p[0] for p in pts], [p[1] for p in pts], "o-", label="noise bench, .noise")
    ax.axhline(1100, color="r", ls="--", label="limit 1100 e at 14 pF")
    ax.axvline(14, color="gray", ls=":")
    ax.set_xlabel("detector capacitance (pF)")
    ax.set_ylabel("ENC (e rms)")
    ax.set_title("ENC against detector capacitance (noise --corner tt --at cdet=..., extracted core)", fontsize=8)
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=8)
    save(fig, doc, "enc_cdet.png")

    # ---- S-curve and noise-hit rate (model records)
    rows = [r for r in csv.reader(l for l in open("model/records/scurve.csv") if not l.startswith("#"))]
    if not rows or rows[0][0] != "q_fc":
        die("model/records/scurve.csv: no header")
    sq = [float(r[0]) for r in rows[1:]]
    se = [float(r[3]) for r in rows[1:]]
    fit = re.search(r"q50_fc = (\S+), sigma_fc = (\S+)", open("model/records/scurve.csv").read())
    if not fit:
        die("model/records/scurve.csv: no fit line")
    q50, sg = float(fit.group(1)), float(fit.group(2).rstrip(","))
    fig, ax = plt.subplots(figsize=(6, 3.6))
    ax.plot(sq, se, "o", label="model, 400 pulses a charge")
    xs = [0.3 + i * 0.005 for i in range(161)]
    ax.plot(xs, [0.5 * (1 + math.erf((x - q50) / (sg * math.sqrt(2)))) for x in xs], "-",
            label="fit: 50 %% at %.3f fC, sigma %.3f fC" % (q50, sg))
    ax.set_xlabel("charge (fC)")
    ax.set_ylabel("efficiency")
    ax.set_title("S-curve at the 0.7 fC threshold (model, tt: make records)", fontsize=8)
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=8)
    save(fig, doc, "scurve.png")

    rows = [r for r in csv.reader(l for l in open("model/records/noisehit.csv") if not l.startswith("#"))]
    if not rows or rows[0][0] != "k_sigma":
        die("model/records/noisehit.csv: no header")
    k = [float(r[0]) for r in rows[1:]]
    rate = [float(r[4]) for r in rows[1:]]
    rice = [float(r[5]) for r in rows[1:]]
    fig, ax = plt.subplots(figsize=(6, 3.6))
    ax.semilogy([a for a, b in zip(k, rate) if b > 0], [b for b in rate if b > 0], "o", label="model")
    ax.semilogy(k, rice, "-", label="Rice: exp(-u^2/2 sigma^2) / (2 pi tpeak)")
    ax.set_xlabel("threshold over the noise rms")
    ax.set_ylabel("noise hits (Hz)")
    ax.set_title("Noise-hit rate against threshold (model, tt: make records)", fontsize=8)
    ax.grid(True, alpha=0.3, which="both")
    ax.legend(fontsize=8)
    save(fig, doc, "noisehit.png")

    # ---- wake-up sequence
    rows = columns(os.path.join(build, "wake/spec/wake/tt/wake_waves.txt"), 18)
    t = [r[0] * 1e6 for r in rows]
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6, 4.8), sharex=True)
    labels = ["en", "bias_en", "bias_ok", "rst", "blr_fast", "mask", "ready", "out"]
    for i, lab in enumerate(labels):
        a1.plot(t, [r[2 * i + 1] + 1.5 * (len(labels) - 1 - i) for r in rows], lw=0.8)
        a1.text(-0.05, 1.5 * (len(labels) - 1 - i) + 0.3, lab, fontsize=7, ha="right")
    a1.set_yticks([])
    a1.set_xlim(0, t[-1])
    a1.set_title("Wake-up, count 60 (%s)" % (src % "wake"), fontsize=8)
    a2.plot(t, [r[17] * 1e3 for r in rows], lw=0.8)
    a2.set_ylabel("sp - sn (mV)")
    a2.set_xlabel("time (us)")
    a2.grid(True, alpha=0.3)
    save(fig, doc, "wake.png")


if __name__ == "__main__":
    main()
