# goosefe

goosefe is one channel of a binary silicon-strip readout on IHP SG13G2, delivered as analog IP for a
tracker front end that power-cycles between beam trains. It has four blocks:
- a bipolar charge amplifier, biased at its noise-optimum collector current;
- a CR-RC shaper with a baseline holder;
- a four-input threshold comparator with hysteresis and a gated open-drain current output;
- a PTAT bias generator with power-down, start-up and level shifters.

A clocked power sequencer in SystemVerilog drives it. Its headline is noise: at most 1100 e rms on a
14 pF strip, aiming below 900.

```
 strip 14pF+10nA    cal --[0 V meter]--||-- Ccal 100 fF
        |                                   |
  in ---+------------------------------------+--[ CSA ]--x--(Cd || Rpz)--> [ shaper: CB input (tau_d),
   8 x npn13G2 CE, hv cascode, bleed + PMOS load,   ^ rst  ^ vcasc, vbp     gain 8, gain 5.4 (tau_i) ] --sp/sn--+
   Rf 1 MOhm rhigh || Cf 100 fF, reset switches     |      |   baseline holder: awake OTA (50 nA) + fast OTA <---+
                                                    |      |                                                     |
  vthp/vthn (bench, common mode 1.0 V) -------------------------------> [ comparator, hysteresis ] --gate--> out (100 uA, return vsso)
                   [ bias: PTAT cores (rhigh, rppd) + start-up + power-down + VDDD sense + level shifters ] --> bias_ok
                                ^ bias_en_l  rst_l  blr_fast_l  mask_l   (1.2 V)                                |
  clk, rst_n, en, cnt --> [ sequencer (rtl/sequencer.sv; Icarus through d_cosim in ngspice) ] <-- bias_ok <-----+ --> ready
```

## Results

The core (charge amplifier, shaper, comparator) is drawn by Magic scripts, one a block (layout/),
and every bench simulates its extracted netlists (capacitance only, `make pex`: Magic's extraction
with the schematic's selft=0 put back on every npn13G2); the bias block is not drawn and is
simulated from its schematic. Each drawn block passes the kit's DRC with no error and matches its
schematic in LVS, in its own configuration (signoff/csa.toml, shaper.toml, comparator.toml: each
SIGNOFF PASS in the clean-clone `.ci/run` of commit 3e562e3; the csa's layout fault is caught by LVS).

![the drawn core: csa, shaper, comparator (doc/core.png, rendered from the built GDS by layout/render.py)](doc/core.png)

| block | area (um2) | DRC | LVS |
|---|---|---|---|
| csa | 20468 | 0 errors | match |
| shaper | 114914 | 0 errors | match |
| comparator | 27205 | 0 errors | match |

**State of the sign-off: not signed off (SIGNOFF OPEN).** Every operating point of every bench now
converges on the extracted core, but one: mismatch sample 20 of the threshold bench at tt (its run
is refused, so thr_sigma has 29 of 30 samples; signoff/pending). Rows still missed on the drawn core
(signoff/pending): the double-pulse walks, wake_gain at ff_hot and ss_cold, npn_vce at ff_hot,
80 fC then 2 fC at ss_cold, and the parts not built yet (model, logic bench, reset test, flow).
signoff labels the rows "on the schematic" because the bias block is not drawn; the csa, shaper and
comparator are extracted (signoff/pending, netlist_label).

Every figure below is from the clean-clone `.ci/run` of commit 3e562e3 (extracted core, bias from
its schematic; tt / ss_cold / ff_hot), unless a row names another run.

| figure | tt | ss_cold | ff_hot | limit | bench |
|---|---|---|---|---|---|
| ENC at 14 pF (e rms) | 878 | 836 | 922 | 1100 (stretch 900) | noise |
| peaking time, 2 fC (ns) | 36.9 | 42.6 | 31.5 | 28 to 45 | pulse |
| gain at the comparator input (mV/fC) | 150 | 143 | 154 | >= 60 | pulse |
| time walk 1.25 to 10 fC (ns) | 11.9 | 14.3 | 9.9 | <= 15 | walk |
| nominal threshold set to 0.7 fC (fC) | 0.688 | 0.696 | 0.673 | 0.65 to 0.75 | thresh |
| threshold spread, mismatch (fC) | 0.049 (29 of 30 samples, mean 0.691) | | | sigma <= 0.15 | thresh |
| main function, windows right | 5 of 5 | 5 of 5 | 5 of 5 | 5 | channel |
| CSA loop phase margin (deg) | 98.5 | 98.2 | 98.5 | >= 45 | loop |
| servo phase margin, awake (deg) | 83.3 | 84.2 | 82.3 | | blr |
| wake-up: 2 fC after ready against the settled gain (%) | 1.1 | no figure (no hit) | **7.2** | <= 5 | wake |
| wake-up: false hits | 0 | 0 | 0 | 0 | wake |
| enable to ready (us) | 1.79 | 1.79 | 1.79 | <= 2 | wake |
| input npn Vce, all states (V) | 0.76 | 0.96 | 0.72 | <= 1.2 | wake |
| every npn's Vce, all states (V) | 1.38 | 1.30 | **1.56** | <= 1.5 | wake |
| bias start-up (us) | 0.42 | 0.83 | 0.27 | | startup |
| active power (mW) | 0.96 | | 1.63 | | power |
| power-down current (uA) | 0.0020 | | 0.0050 | | power |

10 fC then 1.25 fC 0.3 / 0.5 / 1 us later (dpulse): 3 of 3 pairs at every corner; walk of the
1.25 fC hit 14.3 / 15.3 / 15.2 ns at tt, **16.6 / 18.3 / 18.6 ns** at ss_cold and 11.9 / 12.3 /
12.1 ns at ff_hot (limit 15; signoff/pending). 80 fC then 2 fC: 3 of 3 pairs at every corner. The
main function with 1 ohm and 1 nH in each ground return: 5 of 5 windows at every corner. VDDA
before VDDD: parked at every corner (supply). The clean-clone `.ci/run` took 1933 s for make test
(about 32 minutes, on 8 cores that other runs shared for part of it; the target is under 30 minutes: signoff/pending ci_time).

Schematic against extracted at tt: the comparator's delay at 40 mV overdrive is 13.8 ns on its
schematic (comp, `--schematic`, the comparator of commit c0c0234) against 18.8 ns extracted before
the redraw (comp, commit 6e04bf4); the extracted delay of the redrawn comparator was not run to its
end here (its bench takes over 20 minutes). The walk it gives is above: 11.9 / 14.3 / 9.9 ns, from
13.6 / 16.6 / 11.2 ns before the redraw (walk, extracted, commit a66902f). The schematic alone now
peaks early (25.0 / 29.3 / 20.1 ns, pulse --schematic, commit 16dcc6c): the shaper's CL3 and Cd1
are sized for the drawn wiring (signoff/pending schematic_tpeak). The ENC on the schematic at tt is
848 e (noise --schematic, the CSA with vcasc's 1 pF and the degenerated bleed).

Wake-up hand-over at ff_hot (wake, extracted, count 60), before and after the CSA's redraw (logic
tracks under a vdda track, 1 pF on vcasc, the bleed degenerated): through the blr_fast fall, vcasc
moved -211 / +16 mV before and -0.35 / +0.49 mV after; x +114 mV before and +0.4 mV after; sp - sn
swung -161 / +211 mV and held 148 mV at ready before, and peaks at +110 mV while masked and holds
58 mV at ready after (no false hit). What is left at ff_hot (the 7.2 %) is the shaper's own hand-over
(doc/design-notes.md 73); at ss_cold the first pulse after ready gives no hit because the
comparator's tail bias is still rising (note 72).

Noise shares on the extracted core at tt (noise; devices grouped by the nets they touch,
benches/meas/noise_shares.py; their squares add up to 881 e with the leakage): Q1 series 492 e,
shaper input resistors 394 e, Q1 base shot 335 e, shaper references 335 e, bleed and load 238 e,
bias 175 e, shaper stages 149 e, pole-zero 138 e, Rf 131 e, servo 84 e, leakage 56 e, rest 11 e,
comparator 0.6 e.

## Operating conditions stated by the design
- **Threshold common mode** (the mean of vthp and vthn): the comparator's trip stays within 2 % of
  its value at the shaper's output common mode for 0.89 to 1.33 V at ss_cold, 0.85 to 1.50 V at tt
  and 0.83 to 1.67 V at ff_hot (comp bench, 100 mV threshold, schematic). The benches use 1.0 V.
  At the crossing ff, 1.62 V, 70 C the shaper's outputs sit at 0.705 V, under the comparator's
  input range: the signal pair's tail node is at 0.12 V, under its saturation voltage (an
  operating-point run of the comparator at that corner). The trip then depends on the threshold's
  common mode: for 100 mV set it is 102.3 mV at the benches' 1.0 V (+2.3 %) and 94.5 mV at 0.705 V
  (comp, doc/crossings.md). The channel's own threshold was not searched at that crossing (thresh
  is not among the crossing runs); signoff/pending, crossing_thcm.
  The shaper's outputs sit at VDDA - 0.8 V x T/300 K (0.95 V at ss_cold, 1.0 V at tt, 1.07 V at
  ff_hot).
- **Output**: an open-drain sink of about 100 uA (PTAT: about 83, 100 and 115 uA at ss_cold, tt and
  ff_hot), returned on its own pin vsso, not on the channel's vss. Compliance: the sink holds its
  current for out down to about 0.25 V (comp bench); the benches' receiver is 8 kOhm to VDDD with
  1 pF, which puts out at about 0.4 V while on at every corner.
- **Sequencer**: reset is released once bias_ok has held for 21 cycles of the 40 MHz clock and not
  before max(16, cnt/2) cycles; the baseline holder turns slow 36 cycles later and ready rises 3
  cycles after that (about 1.8 us from enable); if bias_ok never comes, ready never rises.

## Commands

    make            # builds the sequencer for d_cosim and the core's layout, then prints the main figures at tt
    make layout     # the drawn core: build/gds/{csa,shaper,comparator}.gds from layout/core.tcl (Magic)
    make pex        # the netlists the sign-off simulates: build/pex/*.spice (Magic's extraction through
                    # `signoff extract`, with the schematic's selft=0 put back on every npn13G2)
    make doc/core.png  # the picture of the drawn core, from the built GDS (layout/render.py, KLayout)
    make test       # what CI runs: measurement-code tests, then every configuration in signoff/
    make crossings  # the crossing runs, outside CI: writes doc/crossings.md (about 30 minutes)

`make test` needs **signoff**, the project's sign-off tool (installed on the build machines, not
part of this repository). It runs every bench at every corner and the mismatch samples, and holds
each figure to the locked specification rows in signoff/goosefe.limits.toml and to the project's
own rows in signoff/goosefe.toml. Its last line is the verdict. Only **SIGNOFF PASS** is signed
off; SIGNOFF OPEN means that everything that fails is listed, with its reason, in signoff/pending.
While designing, `signoff sim signoff/goosefe.toml BENCH --corner tt` runs one bench at one corner.

Also needed: ngspice 45 with XSPICE and d_cosim (ivlng), Icarus Verilog, Magic, a Python with
KLayout's module ($PYTHON_EXE, for layout/gdsfix.py and layout/render.py), python3 (layout/selft.py,
the noise shares, `make crossings`), and the IHP SG13G2 kit under PDK_ROOT.

## Layout of the repository
- circuits/: one block a file (csa, shaper, comparator, bias), hand-written SPICE with the reason
  for each size beside the device. channel.spice only wires the blocks.
- layout/: one Magic script a block (csa.tcl, shaper.tcl, comparator.tcl) that places every
  device of the block from the kit's generators (npn13G2 from the kit's fixed cell) and draws every
  wire; common.tcl holds the helpers they share, and core.tcl, the script `make layout` runs, draws
  the cells named in CELLS from them. gdsfix.py adds the resistor markers that Magic leaves out;
  render.py draws doc/core.png; selft.py puts the schematic's selft=0 back on the extracted npns.
- rtl/sequencer.sv: the power sequencer.
- benches/: plain ngspice decks, one per bench. fixture.inc holds the common detector,
  calibration, threshold, output, ground returns and supplies. seq.inc holds the sequencer through
  d_cosim, bridges and kit buffers. start.inc is the one start of the benches that start awake;
  meas/ holds measurement code shared by the decks, and opcheck.sh, run after every bench run,
  refuses a run whose operating point came from ngspice's transient fallback.
- tests/measure/: tests of the measurement code on signals with known answers; tests/cases/: the
  inputs written for them (noise shares, the operating-point guard).
- tests/faults/: planted faults (a patch applied to a copy by the sign-off).
- signoff/: the channel's configuration (goosefe.toml), one configuration per drawn block
  (csa.toml, shaper.toml, comparator.toml: DRC, LVS, extraction and a row through the block's own
  bench), the locked limits (a copy, never edited), the pending list, and crossings/ (the crossing
  runs' configuration and runner).
- doc/: design-notes.md (each design failure met, with cause and fix), design_review.rst (every
  design-review finding with the run that shows it handled, or open), crossings.md (generated by
  `make crossings`).
