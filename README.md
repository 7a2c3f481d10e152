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
   npn13G2 Nx=8 CE, hv cascode, bleed + PMOS load,  ^ rst  ^ vcasc, vbp     gain 8, gain 5.4 (tau_i) ] --sp/sn--+
   Rf 1 MOhm rhigh || Cf 100 fF, reset switches     |      |   baseline holder: awake OTA (50 nA) + fast OTA <---+
                                                    |      |                                                     |
  vthp/vthn (bench, common mode 1.0 V) -------------------------------> [ comparator, hysteresis ] --gate--> out (100 uA, return vsso)
                   [ bias: PTAT cores (rhigh, rppd) + start-up + power-down + VDDD sense + level shifters ] --> bias_ok
                                ^ bias_en_l  rst_l  blr_fast_l  mask_l   (1.2 V)                                |
  clk, rst_n, en, cnt --> [ sequencer (rtl/sequencer.sv; Icarus through d_cosim in ngspice) ] <-- bias_ok <-----+ --> ready
```

## Results

Every figure below is from the transistor-level schematic (kit devices, estimated wire loads), from
one run of `make test` (`signoff run signoff/goosefe.toml`, the whole sign-off) on a clean clone of
commit 82bdcbf (make test 1012 s), read from its spec/values.csv; the threshold spreads at ss_cold and ff_hot are from
the separate runs named below the tables. The noise figures are .noise estimates at the awake
operating point (ngspice's devices are silent in transient). No block is drawn yet, so the rows
that the specification sets on extracted layout (ENC, gain) are shown on the schematic. The
sign-off's kind "models" does not itself check that the corners are there or that the blocks are
transistors: every bench here instantiates circuits/channel.spice (transistors only, kit devices)
and runs at all three corners. Corners: tt (1.8 V, 27 C), ss_cold (ss, passives and npn wcs,
1.62 V, -20 C), ff_hot (ff, bcs, 1.98 V, 70 C). Unmet rows are listed in signoff/pending with their
reasons.

| row (locked) | limit | tt | ss_cold | ff_hot | bench | status |
|---|---|---|---|---|---|---|
| main function (windows right, of 5) | 5 | 5 | 5 | 5 | channel | met |
| ENC at 14 pF (e rms) | <= 1100 (stretch 900) | 929 | 899 | 949 | noise | met; stretch met only at ss_cold |
| peaking time, 2 fC (ns) | 28 to 45 | 35.0 | 41.3 | 29.1 | pulse | met |
| gain at the comparator input (mV/fC) | >= 60 | 152 | 140 | 161 | pulse | met |
| time walk 1.25 to 10 fC at 0.7 fC (ns) | <= 15 | 10.9 | 13.2 | 8.93 | walk | met |
| threshold spread (fC, sigma of 30 mismatch samples) | <= 0.15 | 0.061 | | | thresh | met (row at tt; other corners below) |
| enable to ready (us) | <= 2 | 1.79 | 1.79 | 1.79 | wake | met |
| 2 fC 0.34 us after ready vs a long run (%) | <= 5 | 0.008 | 0.89 | 3.20 | wake | met |
| false hits, enable through the first pulse | 0 | 0 | 0 | 0 | wake | met |
| Vce of the input npn, all states (V) | <= 1.2 | 0.753 | 0.949 | 0.715 | wake | met |
| analog active power (mW) | <= 1.4 | 0.909 | | | power | met (row at tt) |
| analog power-down current (uA) | <= 2 | | | 0.004 | power | met (row at ff_hot) |
| CSA loop phase margin (deg) | >= 45 | 99.5 | 99.4 | 99.4 | loop | met |
| servo phase margin, awake (deg) | >= 45 | 85.9 | 86.5 | 85.2 | blr | met |
| bias start-up to 1 % of the final current, held to 0.9-1.1 of VT ln8/R (us) | <= 1 | 0.466 | 0.912 | 0.307 | startup | met |
| model, logic, flow rows | | | | | | not built (pending) |

| row (the project's own) | limit | tt | ss_cold | ff_hot | bench | status |
|---|---|---|---|---|---|---|
| nominal threshold set to 0.7 fC (fC) | 0.65 to 0.75 | 0.688 | 0.688 | 0.680 | thresh | met |
| main function with 1 ohm and 1 nH in each ground return | 5 | 5 | 5 | 5 | channel | met |
| wake gain at counts 0 / 63 (%) | <= 5 | 0.074 / 0.025 | 2.04 / 0.001 | 3.14 / 3.22 | wake | met |
| wake false hits at counts 0 / 63 | 0 | 0 / 0 | 0 / 0 | 0 / 0 | wake | met |
| highest Vce of every npn13G2, all states (V) | <= 1.5 | **1.52** | 1.28 | **1.72** | wake | **unmet at tt and ff_hot** (pending) |
| 10 fC then 1.25 fC at 0.3, 0.5, 1 us (pairs right, of 3) | 3 | 3 | 3 | 3 | dpulse | met |
| walk of the 1.25 fC hit 0.3 / 0.5 / 1 us after 10 fC (ns) | <= 15 | 10.8 / 11.6 / 12.0 | 12.0 / 13.6 / 14.2 | 9.10 / 9.53 / 9.58 | dpulse | met |
| 80 fC then 2 fC at 0.3, 0.5, 1 us (pairs right, of 3) | 3 | 3 | **2** | 3 | dpulse | **unmet at ss_cold** (pending) |
| VDDA before VDDD: parked (flag) / current (uA) | 1 / <= 2 | 1 / 0.007 | 1 / 0.007 | 1 / 0.009 | supply | met |
| servo phase margin, fast mode (deg) | >= 45 | 72.1 | 74.0 | 71.8 | blrfast | met |

Baseline at ready (wake bench, sp - sn less its settled value, the same run): -46, -41 and -12 mV
at tt, ss_cold and ff_hot (a step left by the load-bias filter's bypass letting go at reset's end;
it decays by the first pulse, 0.34 us after ready, to within the wake-gain figures above).

Threshold mean and spread (thresh bench, 30 mismatch samples each, nominal threshold 0.7 fC):

| corner | mean (fC) | sigma (fC) | run |
|---|---|---|---|
| tt | 0.698 | 0.061 | the make test run above (mean read from its 30 samples' run.log) |
| ss_cold | 0.701 | 0.075 | `signoff sim signoff/goosefe.toml thresh --corner ss_cold --samples 30` |
| ff_hot | 0.685 | 0.055 | `signoff sim signoff/goosefe.toml thresh --corner ff_hot --samples 30` |

The DC table (pulse bench, schematic, the same make test run):

| corner | x_dc (V) | Vce(Q1) (V) | load Vsd (V) | cascode Vds at the 10 fC peak (V) |
|---|---|---|---|---|
| tt | 1.076 | 0.515 | 0.724 | 0.504 |
| ss_cold | 1.123 | 0.430 | 0.497 | 0.636 |
| ff_hot | 0.970 | 0.592 | 1.010 | 0.323 |

Noise shares (noise bench, the same run; e rms, their squares adding up to the ENC within 0.5 %):

| corner | ENC | Q1 series | Q1 base | Rf | Rpz | shaper inputs | bleed and load | bias | shaper references | shaper stages | servo | leakage |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 929 | 492 | 325 | 126 | 136 | 387 | 266 | 355 | 335 | 142 | 72 | 55 |
| ss_cold | 899 | 485 | 298 | 106 | 115 | 369 | 276 | 363 | 307 | 139 | 67 | 59 |
| ff_hot | 949 | 493 | 327 | 154 | 163 | 403 | 247 | 346 | 367 | 141 | 79 | 52 |

Crossing runs (doc/crossings.md, `make crossings` on commit e3ede3d, the circuits of this table):
every row that the crossing configuration holds is met at every crossing (ss at -20 C and 1.98 V;
ff at 70 C and 1.62 V; wcs passives with ff MOS; bcs passives with ss MOS; VDDA before VDDD;
0 nA leakage). Wake gain comes nearest its limit at ss with bcs passives (4.50 %) and ss at 1.98 V
(4.47 %). The highest npn Vce is over 1.5 V there too (1.58 V at ss, 1.98 V, -20 C and at wcs
passives with ff MOS), in npn_vce's pending entry. The comparator bench gave no figure at ss,
1.98 V, -20 C (its transient stopped at the trip; signoff/pending); the channel and wake benches
there work. 80 fC then 2 fC misses the 0.3 us pair at ss_cold (the row above).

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

    make            # builds the sequencer for d_cosim, then prints the main figures at tt
    make test       # what CI runs: measurement-code tests, then the whole sign-off
    make crossings  # the crossing runs, outside CI: writes doc/crossings.md (about 30 minutes)

`make test` needs **signoff**, the project's sign-off tool (installed on the build machines, not
part of this repository). It runs every bench at every corner and the mismatch samples, and holds
each figure to the locked specification rows in signoff/goosefe.limits.toml and to the project's
own rows in signoff/goosefe.toml. Its last line is the verdict. Only **SIGNOFF PASS** is signed
off; SIGNOFF OPEN means that everything that fails is listed, with its reason, in signoff/pending.
While designing, `signoff sim signoff/goosefe.toml BENCH --corner tt` runs one bench at one corner.

Also needed: ngspice 45 with XSPICE and d_cosim (ivlng), Icarus Verilog, python3 (for `make
crossings`), and the IHP SG13G2 kit under PDK_ROOT.

## Layout of the repository
- circuits/: one block a file (csa, shaper, comparator, bias), hand-written SPICE with the reason
  for each size beside the device. channel.spice only wires the blocks.
- rtl/sequencer.sv: the power sequencer.
- benches/: plain ngspice decks, one per bench. fixture.inc holds the common detector,
  calibration, threshold, output, ground returns and supplies. seq.inc holds the sequencer through
  d_cosim, bridges and kit buffers. meas/ holds measurement code shared by the decks.
- tests/measure/: tests of the measurement code on signals with known answers.
- tests/faults/: planted faults (a patch applied to a copy by the sign-off).
- signoff/: the configuration, the locked limits (a copy, never edited), the pending list, and
  crossings/ (the crossing runs' configuration and runner).
- doc/: design-notes.md (each design failure met, with cause and fix), design_review.rst (every
  design-review finding with the run that shows it handled, or open), crossings.md (generated by
  `make crossings`).
