"""The model's scripts (model/params.py, model/records.py) on written inputs (tests/cases/model), for
tests/measure/run.sh: their own functions, with no ngspice or Icarus run.

  model.py expand ROOT DECK            params.expand: DECK's lines, its project includes written in
                                       from ROOT, printed
  model.py parse LOG NAME...           params.parse: each figure as "NAME = value"
  model.py deck LOG STATUS NAME...     params.run_deck on tests/cases/model/root's benches/deck.sp
                                       (written to a scratch folder), with LOG given as ngspice's log
                                       and STATUS as its exit status: the deck written (each line
                                       after "| "), then each figure as "NAME = value"
  model.py fit Q50 SIGMA               records.fit_scurve on the normal integral at the S-curve's 17
                                       charges (0.30 to 1.10 fC): q50_fc, sigma_fc
  model.py records PARAMS SCURVE NOISEHIT OUTDIR
                                       records.main with the two testbenches' printed lines given
                                       (SCURVE for model/scurve_tb.sv, NOISEHIT for noisehit_tb.sv)

A script's own failure (its fail(): a line "model: ..." or "records: ..." and status 1) passes
through unchanged.
"""
import math
import os
import shutil
import subprocess
import sys
import tempfile

HERE = os.path.dirname(os.path.abspath(__file__))
PROJECT = os.path.normpath(os.path.join(HERE, "..", ".."))
sys.dont_write_bytecode = True
sys.path.insert(0, os.path.join(PROJECT, "model"))
import params  # noqa: E402
import records  # noqa: E402


def main():
    cmd, args = sys.argv[1], sys.argv[2:]
    if cmd == "expand":
        params.ROOT = os.path.abspath(args[0])
        sys.stdout.write("".join(params.expand(args[1])))
    elif cmd == "parse":
        vals = params.parse(open(args[0]).read(), args[1:])
        for n in args[1:]:
            print("%s = %.10g" % (n, vals[n]))
    elif cmd == "deck":
        log, status, names = os.path.abspath(args[0]), int(args[1]), args[2:]
        params.ROOT = os.path.join(PROJECT, "tests", "cases", "model", "root")
        out = tempfile.mkdtemp(prefix="model.")

        def ngspice(argv, cwd, stdout, stderr):
            stdout.write(open(log).read())
            return status
        params.subprocess.call = ngspice
        try:
            vals = params.run_deck("benches/deck.sp", names, out, "header.lib", "netlist.spice")
            for line in open(os.path.join(out, "deck.sp")):
                sys.stdout.write("| " + line)
            for n in names:
                print("%s = %.10g" % (n, vals[n]))
        finally:
            shutil.rmtree(out)
    elif cmd == "fit":
        q50, s = float(args[0]), float(args[1])
        rows = [(0.30 + 0.05 * k, records.phi((0.30 + 0.05 * k - q50) / s)) for k in range(17)]
        fq, fs = records.fit_scurve(rows)
        print("q50_fc = %.6g" % fq)
        print("sigma_fc = %.6g" % fs)
    elif cmd == "records":
        prm, scurve, noisehit, out = args
        given = {"model/scurve_tb.sv": open(scurve).read(), "model/noisehit_tb.sv": open(noisehit).read()}
        records.run_tb = lambda tb, params_dir: given[tb]
        sys.argv = ["records.py", prm, out]
        records.main()
    else:
        sys.exit("model.py: unknown command " + cmd)


if __name__ == "__main__":
    main()
