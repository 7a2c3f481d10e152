#!/usr/bin/env python3
"""Runs the crossing runs and writes doc/crossings.md (`make crossings`).

Each run is one `signoff sim signoff/crossings/goosefe.toml BENCH --corner C [--at NAME=VALUE]
--out build/cross/...`; the record holds what signoff printed for it: every figure, the row
lines (met, missed or not measured, with signoff's limit), or its error. Nothing here judges a
figure. Runs go in parallel, at most --jobs at once (one ngspice thread each).

    python3 signoff/crossings/crossings.py [--jobs N] [--only CASE,...]
"""
import argparse
import concurrent.futures
import datetime
import glob
import os
import re
import shlex
import subprocess
import sys
import time
import tomllib

CONFIG = "signoff/crossings/goosefe.toml"
DOC = "doc/crossings.md"
OUT = "build/cross"

CROSSINGS = ["ss_cold_hv", "ff_hot_lv", "rc_wcs_ff", "rc_bcs_ss"]
STANDARD = ["tt", "ss_cold", "ff_hot"]
# each block's shortest bench, and what it stands for
BLOCK_BENCHES = [
    ("loop", "charge amplifier: loop phase margin"),
    ("pulse", "shaper: peaking time and gain"),
    ("blr", "shaper: baseline holder phase margin, awake"),
    ("blrfast", "shaper: baseline holder phase margin, fast mode"),
    ("comp", "comparator"),
    ("startup", "bias: start-up"),
    ("channel", "whole channel: main function"),
    ("wake", "sequencer and wake-up"),
]

CASES = [
    ("1", "ss at -20 C and 1.98 V (VDDD 1.32 V)", ["ss_cold_hv"], None, None),
    ("2", "ff at 70 C and 1.62 V (VDDD 1.08 V)", ["ff_hot_lv"], None, None),
    ("3", "wcs passives (res, cap) with ff MOS and bcs npn, 27 C, 1.8 V", ["rc_wcs_ff"], None, None),
    ("4", "bcs passives (res, cap) with ss MOS and wcs npn, 27 C, 1.8 V", ["rc_bcs_ss"], None, None),
    ("5", "VDDA up before VDDD (benches/supply.sp), bias_en low throughout",
     STANDARD + CROSSINGS, "supply", []),
    ("6", "0 nA detector leakage (channel bench, --at ileak=0)", STANDARD, "channel", ["ileak=0"]),
    ("7", "80 fC followed by 2 fC (dpulse bench, --at qbig=80 --at qsmall=2; its figure names "
          "keep 10fc for the first pulse and 125fc for the second)", STANDARD, "dpulse",
     ["qbig=80", "qsmall=2"]),
]


def jobs_of(case):
    """(case, bench, corner, at, out, command) for each run of a case."""
    key, _, corners, bench, at = case
    runs = []
    benches = [b for b, _ in BLOCK_BENCHES] if bench is None else [bench]
    for b in benches:
        for c in corners:
            tag = "".join("_" + a.replace("=", "") for a in (at or []))
            out = f"{OUT}/{b}{tag}_{c}"
            cmd = ["signoff", "sim", CONFIG, b, "--corner", c]
            for a in at or []:
                cmd += ["--at", a]
            cmd += ["-j", "1", "--out", out]
            runs.append({"case": key, "bench": b, "corner": c, "at": at or [], "out": out,
                         "cmd": cmd})
    return runs


def run_one(job):
    t0 = time.monotonic()
    try:
        p = subprocess.run(job["cmd"], stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        job["rc"] = p.returncode
        job["output"] = p.stdout
    except OSError as e:
        job["rc"] = -1
        job["output"] = f"could not start signoff: {e}"
    job["seconds"] = time.monotonic() - t0
    # what signoff printed, kept beside the run's folder
    os.makedirs(job["out"], exist_ok=True)
    with open(f"{job['out']}/signoff.txt", "w") as f:
        f.write(f"$ {shlex.join(job['cmd'])}\n{job['output']}exit {job['rc']}\n")
    read_result(job)
    print(f"[{job['seconds']:6.0f} s] {job['bench']} {job['corner']} {' '.join(job['at'])}: "
          f"{('figures' + (' and an error' if job['error'] else '')) if job['figures'] else 'ERROR'}",
          flush=True)
    return job


FIG = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*=\S+$")
MORE = re.compile(r" and (\d+) more$")
PRINTED = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)")


def read_result(job):
    """What signoff printed for the run: its figures, its row lines, or its error."""
    lines = job["output"].splitlines()
    head = f"{job['bench']} {job['corner']}"
    job["figures"] = []
    job["error"] = ""
    job["rows"] = [ln[4:] for ln in lines if ln.startswith("row ")]
    # one summary line a run: "BENCH CORNER[ AT]: name=value, ..." or "BENCH CORNER[ AT]: error"
    errors = []
    elided = 0
    for ln in lines:
        if not (ln.startswith(head + " ") or ln.startswith(head + ":")) or ": " not in ln:
            continue
        rest = ln.split(": ", 1)[1]
        more = MORE.search(rest)
        if more:
            rest = rest[:more.start()]
        parts = rest.split(", ")
        if all(FIG.match(x) for x in parts):
            job["figures"] += [tuple(x.split("=", 1)) for x in parts]
            if more:
                elided += int(more.group(1))
        else:
            errors.append(ln.split(": ", 1)[1])
    job["error"] = " / ".join(errors)
    if elided:
        # signoff's line names the first figures only: the rest as the deck printed them
        have = {k for k, _ in job["figures"]}
        extra = {}
        for log in sorted(glob.glob(f"{job['out']}/spec/{job['bench']}/*/run.log")):
            with open(log, errors="replace") as f:
                for line in f:
                    m = PRINTED.match(line)
                    if m and m.group(1) not in have:
                        extra[m.group(1)] = f"{float(m.group(2)):.5g}"
        job["figures"] += list(extra.items())
        if len(extra) != elided:
            job["error"] = (job["error"] + " / " if job["error"] else "") + (
                f"signoff elided {elided} figures, run.log holds {len(extra)} more")
    if errors or not job["figures"]:
        if not job["error"]:
            tail = [ln for ln in lines if ln.strip()][-6:]
            job["error"] = " / ".join(tail) if tail else "signoff printed nothing"
        job["error"] += f" (signoff exit {job['rc']})"
        # the simulator's own first error lines, where there is a log
        for log in sorted(glob.glob(f"{job['out']}/spec/{job['bench']}/*/run.log")):
            with open(log, errors="replace") as f:
                errs = [ln.strip() for ln in f if re.search(r"\berror\b", ln, re.I)]
            if errs:
                job["error"] += "; run.log: " + " / ".join(errs[:3])
    # the corner as signoff ran it: the first line of its deck
    job["where"] = ""
    for deck in sorted(glob.glob(f"{job['out']}/spec/{job['bench']}/*/run.sp")):
        with open(deck, errors="replace") as f:
            first = f.readline().strip()
        if first.startswith("* run at "):
            job["where"] = first[len("* run at "):]
    if not job["where"]:
        job["where"] = "no deck was written"


def esc(s):
    return s.replace("|", "\\|")


def corner_table(cfg):
    out = ["| corner | process | VDDA (V) | VDDD (V) | temp (C) | res | cap | hbt |",
           "|---|---|---|---|---|---|---|---|"]
    for c in cfg.get("corner", []):
        out.append("| {} | {} | {} | {} | {} | {} | {} | {} |".format(
            c["name"], c["process"], c["vdd"], c.get("params", {}).get("vddd", ""), c["temp"],
            c.get("res", "typ"), c.get("cap", "typ"), c.get("hbt", "typ")))
    return out


def git(*args):
    try:
        return subprocess.run(["git", *args], stdout=subprocess.PIPE, stderr=subprocess.DEVNULL,
                              text=True).stdout.strip()
    except OSError:
        return ""


def write_doc(runs, wall, jobs, started, doc):
    with open(CONFIG, "rb") as f:
        cfg = tomllib.load(f)
    commit = git("rev-parse", "--short", "HEAD") or "unknown"
    dirty = git("status", "--porcelain", "--", "circuits", "benches", "rtl")
    L = []
    L.append("Generated by `make crossings` (python3 signoff/crossings/crossings.py); do not edit: run it again.")
    L.append("")
    L.append("# goosefe crossing runs")
    L.append("")
    L.append(f"Run {started} on commit {commit}"
             + (" with uncommitted changes in circuits/, benches/ or rtl/" if dirty else "")
             + f", schematic (kit devices, estimated wire loads), {len(runs)} runs, at most {jobs} "
               f"at once: {wall / 60:.1f} min of wall time. Configuration: {CONFIG} (the corners "
               "below, the benches of signoff/goosefe.toml and benches/supply.sp, and rows that "
               "copy the locked limits of the figures printed). Each run is one `signoff sim`; "
               "its command is beside it, its decks and logs are in its --out folder. Figures "
               "are as signoff printed them (a range a..b where a bench prints a name twice); "
               "met and missed are signoff's row lines, at the run's corner. Where signoff's "
               "line names only the first figures (\"and N more\"), the rest are read from the "
               "run's run.log as the deck printed them. A run that gave no figure shows its "
               "error.")
    L.append("")
    L.append("Corners:")
    L.append("")
    L += corner_table(cfg)
    L.append("")
    n_err = sum(1 for r in runs if not r["figures"])
    n_miss = sum(1 for r in runs for x in r["rows"] if " missed" in x.split(":")[0]
                 or "not measured" in x.split(":")[0])
    L.append(f"Runs with no figure: {n_err}. Row lines missed or not measured: {n_miss}.")
    L.append("")
    for key, title, _, _, _ in CASES:
        sel = [r for r in runs if r["case"] == key]
        if not sel:
            continue
        L.append(f"## Case {key}: {title}")
        L.append("")
        L.append("| bench | corner | figures | rows (signoff) | command (time) |")
        L.append("|---|---|---|---|---|")
        for r in sel:
            figs = "<br>".join(f"{k} = {v}" for k, v in r["figures"])
            if not r["figures"]:
                figs = "**no figure**: " + r["error"]
            elif r["error"]:
                figs += "<br>**error**: " + r["error"]
            rows = "<br>".join(r["rows"]) if r["rows"] else "no row for these figures"
            corner = f"{r['corner']}<br>({r['where']}" + "".join(", " + a for a in r["at"]) + ")"
            cmd = f"`{shlex.join(r['cmd'])}` ({r['seconds']:.0f} s)"
            L.append(f"| {r['bench']} | {esc(corner)} | {esc(figs)} | {esc(rows)} | {esc(cmd)} |")
        L.append("")
    tmp = doc + ".tmp"
    with open(tmp, "w") as f:
        f.write("\n".join(L) + "\n")
    os.replace(tmp, doc)


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--jobs", type=int, default=2, help="runs at once (at most 4)")
    ap.add_argument("--only", default="",
                    help="cases, with commas between them (default: all); the record then goes to "
                         f"{OUT}/crossings-partial.md, not {DOC}")
    a = ap.parse_args()
    jobs = max(1, min(a.jobs, 4))
    only = set(x for x in a.only.split(",") if x)
    runs = []
    for case in CASES:
        if not only or case[0] in only:
            runs += jobs_of(case)
    if not os.path.exists("build/rtl/sequencer.vvp"):
        sys.exit("crossings: build/rtl/sequencer.vvp is missing: run `make rtl` first")
    # the longest benches first, so the parallel runs end together
    weight = {"wake": 0, "channel": 1, "dpulse": 2, "startup": 3, "comp": 4}
    order = sorted(range(len(runs)), key=lambda i: (weight.get(runs[i]["bench"], 5), i))
    started = datetime.datetime.now().strftime("%Y-%m-%d %H:%M")
    t0 = time.monotonic()
    print(f"crossings: {len(runs)} runs, {jobs} at once", flush=True)
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as ex:
        list(ex.map(run_one, [runs[i] for i in order]))
    wall = time.monotonic() - t0
    doc = f"{OUT}/crossings-partial.md" if only else DOC
    os.makedirs(os.path.dirname(doc), exist_ok=True)
    write_doc(runs, wall, jobs, started, doc)
    print(f"crossings: wrote {doc} ({wall / 60:.1f} min)")


if __name__ == "__main__":
    main()
