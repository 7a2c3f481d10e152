"""The channel model's parameters at one corner, and the model against the transistors.

Run by signoff as the command of bench `model` (signoff/goosefe.toml), in the project's root, with
SIGNOFF_DIR, SIGNOFF_HEADER (models, corner, options) and SIGNOFF_NETLIST (the blocks as signed off:
the drawn ones extracted) set. At that corner it simulates, each deck in its own ngspice run:

  pulse       gain_mv_fc, tpeak_ns, base_mv: the channel's peak per fC and peaking time for 2 fC,
              and its settled baseline (sp - sn)
  noise       enc_e: the channel's .noise at 14 pF
  blk_comp    trip_mv, hyst_mv, delay_40mv_ns: the comparator's trip for a 100 mV threshold, its
              hysteresis, its delay at 40 mV overdrive
  startup     ok_us: bias_en to bias_ok

and writes params.svh (the model's parameters) and params.txt there. Icarus then runs
model/peak_tb.sv (the model alone, 2 fC, no noise) and the script prints

  model_peak_mv, transistor_peak_mv  the shaper peak for 2 fC: the model's, and the channel's
                                     (pulse's gain x 2)
  peak_err_pct                       |model - transistors| / transistors x 100

The gain and peaking time are the CSA and shaper together: the block benches alone compose to a
gain 13 to 22 % over the channel's (doc/design-notes.md), so they are not the model's source.
It exits non-zero when any simulation fails, a figure is missing or not a number, or an operating
point came from ngspice's transient fallback (as benches/meas/opcheck.sh refuses it).
"""
import math
import os
import re
import subprocess
import sys

ROOT = os.getcwd()
BLOCK_FILES = {"circuits/csa.spice", "circuits/shaper.spice", "circuits/comparator.spice",
               "circuits/bias.spice"}
# (deck, figures it must print)
DECKS = [
    ("benches/pulse.sp", ["gain_mv_fc", "tpeak_ns", "base_mv"]),
    ("benches/noise.sp", ["enc_e"]),
    ("benches/blk_comp.sp", ["trip_mv", "hyst_mv", "delay_40mv_ns"]),
    ("benches/startup.sp", ["ok_us"]),
]
THRESHOLD_MV = 100.0   # blk_comp's threshold
Q_TEST_FC = 2.0        # the charge the model and the transistors are compared at
Q_THR_FC = 0.7         # the threshold the benches set: 0.7 fC x the measured gain

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
osdi {pdk}/ihp-sg13g2/libs.tech/ngspice/osdi/mosvar.osdi
osdi {pdk}/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
osdi {pdk}/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
osdi {pdk}/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
"""


def fail(msg):
    print("model: " + msg, file=sys.stderr)
    sys.exit(1)


def expand(path, seen=()):
    """The deck's lines with its project includes written in; the blocks' own files are left out
    (the netlist brings them, extracted where drawn); the kit's includes stay as absolute paths."""
    if path in seen:
        fail("include loop at " + path)
    out = []
    try:
        f = open(os.path.join(ROOT, path))
    except OSError:
        fail("no include file " + path)
    with f:
        for line in f:
            m = re.match(r"\s*\.include\s+(\S+)", line, re.I)
            if not m:
                out.append(line)
                continue
            inc = os.path.expandvars(m.group(1).strip("'\""))
            if inc in BLOCK_FILES:
                continue
            if os.path.isabs(inc):
                out.append(".include " + inc + "\n")
            else:
                out.extend(expand(inc, seen + (path,)))
    return out


def parse(text, names):
    """name = number lines (echo or print); the last value printed under each name."""
    vals = {}
    for line in text.splitlines():
        m = re.match(r"\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$", line)
        if m and m.group(1) in names:
            try:
                vals[m.group(1)] = float(m.group(2))
            except ValueError:
                fail("figure %s is not a number: %r" % (m.group(1), m.group(2)))
    for n in names:
        if n not in vals:
            fail("figure %s missing" % n)
        if not math.isfinite(vals[n]):
            fail("figure %s is %r" % (n, vals[n]))
    return vals


def run_deck(deck, names, out, header, netlist):
    name = os.path.splitext(os.path.basename(deck))[0]
    sp = os.path.join(out, name + ".sp")
    body = expand(deck)
    with open(sp, "w") as f:
        f.write("* model parameters: %s at this corner\n" % deck)
        f.write(".include %s\n.include %s\n" % (header, netlist))
        f.writelines(body[1:])  # the deck's first line is its title
    log = os.path.join(out, name + ".log")
    with open(log, "w") as lf:
        rc = subprocess.call(["ngspice", "-b", sp], cwd=out, stdout=lf, stderr=subprocess.STDOUT)
    text = open(log, errors="replace").read()
    if rc != 0:
        fail("%s: ngspice exited %d (%s)" % (deck, rc, log))
    if "Transient op started" in text:
        fail("%s: an operating point came from the transient fallback (%s)" % (deck, log))
    return parse(text, names)


def main():
    out = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not (out and header and netlist):
        fail("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set (run through signoff)")
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        fail("PDK_ROOT is not set")
    with open(os.path.join(out, ".spiceinit"), "w") as f:
        f.write(SPICEINIT.format(pdk=pdk))
        f.write("setcs sourcepath = ( $sourcepath '%s' )\n" % ROOT)

    fig = {}
    for deck, names in DECKS:
        vals = run_deck(deck, names, out, header, netlist)
        key = os.path.splitext(os.path.basename(deck))[0]
        for n, v in vals.items():
            fig[key + "." + n] = v

    gain = fig["pulse.gain_mv_fc"]
    p = {
        "GF_GAIN_MV_FC": gain,
        "GF_TPEAK_NS": fig["pulse.tpeak_ns"],
        "GF_BASE_MV": fig["pulse.base_mv"],
        "GF_ENC_E": fig["noise.enc_e"],
        "GF_THR_OFS_MV": fig["blk_comp.trip_mv"] - THRESHOLD_MV,
        "GF_HYST_MV": fig["blk_comp.hyst_mv"],
        "GF_DELAY_NS": fig["blk_comp.delay_40mv_ns"],
        "GF_TSTART_NS": fig["startup.ok_us"] * 1e3,
        "GF_VTH_MV": Q_THR_FC * gain,
    }
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    with open(os.path.join(out, "params.svh"), "w") as f:
        f.write("// goosefe channel model parameters at corner %s, generated by model/params.py\n"
                "// (signoff bench `model`) from runs of the blocks at that corner; not edited by hand.\n" % corner)
        for k, v in p.items():
            f.write("`define %s %.6g\n" % (k, v))
    with open(os.path.join(out, "params.txt"), "w") as f:
        for k, v in sorted(fig.items()):
            f.write("%s = %.6g\n" % (k, v))

    vvp = os.path.join(out, "peak_tb.vvp")
    r = subprocess.run(["iverilog", "-g2012", "-I", out, "-o", vvp,
                        os.path.join(ROOT, "model/peak_tb.sv"), os.path.join(ROOT, "model/channel.sv")],
                       capture_output=True, text=True)
    if r.returncode != 0:
        fail("iverilog: " + r.stdout + r.stderr)
    r = subprocess.run(["vvp", "-n", vvp], capture_output=True, text=True, cwd=out)
    if r.returncode != 0:
        fail("vvp: " + r.stdout + r.stderr)
    model_peak = parse(r.stdout, ["peak_mv"])["peak_mv"]
    trans_peak = Q_TEST_FC * fig["pulse.gain_mv_fc"]
    if trans_peak <= 0:
        fail("the transistors' peak is not positive: %g mV" % trans_peak)
    err = abs(model_peak - trans_peak) / trans_peak * 100.0
    print("model_peak_mv = %.6g" % model_peak)
    print("transistor_peak_mv = %.6g" % trans_peak)
    print("peak_err_pct = %.6g" % err)


if __name__ == "__main__":
    main()
