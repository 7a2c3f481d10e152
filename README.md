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

The core (charge amplifier, shaper, comparator) is drawn by one Magic script, layout/core.tcl, and
every bench simulates its extracted netlists (capacitance only); the bias block is not drawn and is
simulated from its schematic. Each drawn block passes the kit's DRC with no error and matches its
schematic in LVS, in its own configuration (signoff/csa.toml, shaper.toml, comparator.toml; run
of `signoff run signoff/BLOCK.toml` on commit 6e04bf4, the layout of the commits since).

![the drawn core: csa, shaper, comparator (doc/core.png, rendered from the built GDS by layout/render.py)](doc/core.png)

| block | size (um) | area (um2) | DRC | LVS | wiring (fF, extracted) |
|---|---|---|---|---|---|
| csa | 209 x 98 | 20468 | 0 errors | match (55 devices, 12 ports) | 629 |
| shaper | 312 x 368 | 114914 | 0 errors | match | 2504 |
| comparator | 146 x 165 | 23954 | 0 errors | match (71 devices, 11 ports) | 1478 |

**State of the sign-off: not signed off, and CI is not green.** The clean-clone run of `.ci/run` on
commit 16dcc6c (empty HOME): exit 2, make test 2976 s; signoff/goosefe.toml SIGNOFF FAIL (spec 13
of 35 rows passed; lock 2/2, faults 2/2), csa, shaper and comparator each SIGNOFF PASS (the csa's
layout fault caught). Rows with no figure that were not yet in signoff/pending: the wake bench's
rows (a probe of xch.xsh.si, which became the port xch.si when the pole-zero moved into the CSA
cell, voided every wake run; fixed in benches/wake.sp after that run, doc/design-notes.md 68) and
csa_pm (loop at ff_hot lost its operating point; now pending). signoff labels the rows "on the
schematic" because the bias block is not drawn; the csa, shaper and comparator are extracted
(signoff/pending, netlist_label). On the extracted core, several rows that the schematic
met are missed (below, and in signoff/pending): the drawn comparator is slower (time walk), the
wake-up hand-over is disturbed by the shaper's drawn wiring, and two benches' second operating
point failed at tt (walk, channel).

Schematic against extracted (the same circuits; schematic: `signoff sim signoff/goosefe.toml BENCH
--corner C --schematic --samples 0` on commit 16dcc6c's circuits; extracted: the `.ci/run` of
commit 6e04bf4 (stopped before its end) and of 16dcc6c, the same circuits). The shaper's CL3 and
Cd1 are sized for the drawn wiring (doc/design-notes.md 64), so the schematic alone peaks early.

| figure | netlist | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|
| ENC at 14 pF (e rms; limit 1100, stretch 900) | schematic | 918 | 906 | 962 | noise |
| | extracted | 925 | 891 | 957 | noise |
| peaking time, 2 fC (ns; 28 to 45) | schematic | 25.0 | 29.3 | 20.1 | pulse |
| | extracted | 36.7 | 42.2 | 31.6 | pulse |
| gain at the comparator input (mV/fC; >= 60) | schematic | 228 | 213 | 227 | pulse |
| | extracted | 149 | 142 | 153 | pulse |
| time walk 1.25 to 10 fC (ns; <= 15) | schematic | 8.02 | 9.45 | | walk |
| | extracted | no figure (operating point) | **16.6** | | walk |
| nominal threshold set to 0.7 fC (fC; 0.65 to 0.75) | schematic | 0.688 | 0.688 | 0.680 | thresh (commit 82bdcbf, estimated wire loads) |
| | extracted | 0.712 | 0.727 | 0.696 | thresh |
| threshold spread, 30 mismatch samples (fC; sigma <= 0.15) | schematic | 0.061 | | | thresh (commit 82bdcbf) |
| | extracted | 0.049 (29 of 30 samples read while the run went on; mean 0.713) | | | thresh |

Other figures on the extracted core (the `.ci/run` of commits 6e04bf4, stopped before its end, and 16dcc6c, the same circuits, read from their run logs):
CSA loop phase margin 97.6 / 97.7 deg (tt / ss_cold); servo phase margin awake 83.3 / 84.2 / 82.3
deg; bias start-up 0.472 / 0.919 / 0.313 us; active power 0.908 mW at tt; power-down 0.0044 uA at
ff_hot; wake-up at tt: 3.1 % and no false hit (2.5 / 4.6 % at counts 63 / 0); at ff_hot **8.1 % and one
false hit** (7.1 / 8.4 % and one false hit at counts 0 / 63); ss_cold no false hit; servo phase
margin in the fast mode 70.5 / 73.5 / 72.7 deg; 10 fC then 1.25 fC: 3 of 3 pairs at every corner,
walk of the 1.25 fC hit **16.2 / 17.2 / 17.2 ns** at tt and **18.7 / 21.1 / 21.3 ns** at ss_cold (0.3 /
0.5 / 1 us), 13.2 / 13.7 / 13.6 ns at ff_hot; 80 fC then 2 fC 3 / **2** / 3; VDDA before VDDD
parked at every corner (0.013 / 0.012 / 0.041 uA); highest npn
Vce 1.38 / 1.30 / **1.56** V; main function 5 of 5 at ss_cold (after the channel bench's change in
16dcc6c, which judges each window by the charge it was set to carry).

The tables of the schematic-only sign-off (commit 82bdcbf, with estimated wire loads, before the
core was drawn) are in git history; they are not repeated here because they are not the netlists
that the sign-off now simulates. Noise shares by group need device names, which the extracted
netlists renumber: on the drawn core the noise bench gives the total only (signoff/pending).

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
KLayout's module ($PYTHON_EXE, for layout/gdsfix.py and layout/render.py), python3 (for `make
crossings`), and the IHP SG13G2 kit under PDK_ROOT.

## Layout of the repository
- circuits/: one block a file (csa, shaper, comparator, bias), hand-written SPICE with the reason
  for each size beside the device. channel.spice only wires the blocks.
- layout/: one Magic script a block (csa.tcl, shaper.tcl, comparator.tcl) that places every
  device of the block from the kit's generators (npn13G2 from the kit's fixed cell) and draws every
  wire; common.tcl holds the helpers they share, and core.tcl, the script `make layout` runs, draws
  the cells named in CELLS from them. gdsfix.py adds the resistor markers that Magic leaves out;
  render.py draws doc/core.png.
- rtl/sequencer.sv: the power sequencer.
- benches/: plain ngspice decks, one per bench. fixture.inc holds the common detector,
  calibration, threshold, output, ground returns and supplies. seq.inc holds the sequencer through
  d_cosim, bridges and kit buffers. meas/ holds measurement code shared by the decks.
- tests/measure/: tests of the measurement code on signals with known answers.
- tests/faults/: planted faults (a patch applied to a copy by the sign-off).
- signoff/: the channel's configuration (goosefe.toml), one configuration per drawn block
  (csa.toml, shaper.toml, comparator.toml: DRC, LVS, extraction and a row through the block's own
  bench), the locked limits (a copy, never edited), the pending list, and crossings/ (the crossing
  runs' configuration and runner).
- doc/: design-notes.md (each design failure met, with cause and fix), design_review.rst (every
  design-review finding with the run that shows it handled, or open), crossings.md (generated by
  `make crossings`).
