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
   npn13G2 Nx=8 CE, hv cascode, bleed + PMOS load,  ^ rst  ^ vcasc, vbp     gain 6, gain 5.4 (tau_i) ] --sp/sn--+
   Rf 1 MOhm rhigh || Cf 100 fF, reset switches     |      |          baseline holder (gm-C servo) <------------+
                                                    |      |                                                     |
  vthp/vthn (bench) -------------------------------------------------> [ comparator, hysteresis ] --gate--> out (100 uA)
                   [ bias: PTAT cores (rhigh, rppd) + start-up + power-down + VDDD sense + level shifters ]
                                ^ bias_en_l  rst_l  blr_fast_l  mask_l   (1.2 V)
  clk, rst_n, en, cnt --> [ sequencer (rtl/sequencer.sv; Icarus through d_cosim in ngspice) ] --> ready
```

## Results

Every figure below comes from the transistor-level schematic (kit devices, estimated wire loads),
from one run of `make test` (`signoff run signoff/goosefe.toml`) on a clean clone. The noise figures are
.noise estimates at the awake operating point (ngspice's devices are silent in transient). "bench" is the deck in benches/. No block is drawn
yet, so the rows that the specification sets on extracted layout (ENC, gain) are shown on the
schematic. Corners: tt (1.8 V, 27 C), ss_cold (ss, passives and npn wcs, 1.62 V, -20 C), ff_hot (ff,
bcs, 1.98 V, 70 C).

| row | limit | tt | ss_cold | ff_hot | bench | status |
|---|---|---|---|---|---|---|
| main function (windows right, of 5) | 5 | 5 | 5 | 5 | channel | met |
| ENC at 14 pF (e rms) | <= 1100 (stretch 900) | 858 | 837 | 871 | noise | met, stretch met |
| of which Rf (e rms) | | 115 | 96 | 142 | noise | kit resistor noise = 4kT/R (ratio 1.00) |
| peaking time, 2 fC (ns) | 28 to 45 | 34.8 | 40.4 | 29.6 | pulse | met |
| gain at the comparator input (mV/fC) | >= 60 | 152 | 142 | 159 | pulse | met |
| time walk 1.25 to 10 fC (ns) | <= 15 | 13.2 | 12.3 | 11.0 | walk | met |
| threshold spread (fC, sigma of 30 mismatch samples) | <= 0.15 | 0.135 | | | thresh | met |
| enable to ready (us) | <= 2 | 1.56 | 1.56 | 1.56 | wake | met |
| 2 fC after ready vs a long run (%) | <= 5 | 21 | no figure (no single hit) | 16 | wake | **unmet** (pending) |
| false hits, enable through the first pulse | 0 | 0 | 1 | 0 | wake | **unmet at ss_cold** (pending) |
| Vce of the input npn, all states (V) | <= 1.2 | 0.75 | 0.95 | 0.71 | wake | met |
| analog active power (mW) | <= 1.4 | 0.83 | | (1.39) | power | met (the row is at tt) |
| analog power-down current (uA) | <= 2 | | | 0.003 | power | met |
| CSA loop phase margin (deg) | >= 45 | 99.5 | 99.4 | 99.4 | loop | met |
| servo phase margin, awake (deg) | >= 45 | 86.3 | 86.8 | 85.8 | blr | met |
| servo phase margin, fast (deg) | | 67.8 | 69.9 | 66.1 | blr | no row |
| bias start-up to 1 % of dVBE/R (us) | <= 1 | 0.47 | 0.89 | 0.31 | startup | met |

The DC table (pulse bench, schematic):

| corner | x_dc (V) | Vce(Q1) (V) | load Vsd (V) | cascode Vds at the 10 fC peak (V) |
|---|---|---|---|---|
| tt | 1.076 | 0.515 | 0.724 | 0.504 |
| ss_cold | 1.124 | 0.430 | 0.496 | 0.636 |
| ff_hot | 0.970 | 0.592 | 1.010 | 0.323 |

Not built yet, and listed in signoff/pending: the core layout and its extracted rows, the
behavioural model and its agreement row, the sequencer's logic bench, reset test and flow, the
datasheet, three of the four planted faults, and the crossing runs. The wake-up gain and false-hit
rows are unmet: the baseline has not settled when the first pulse after ready arrives (see
docs/design-notes.md, entries 18 to 22).

One design rule is broken: in power-down the shaper's common-base npn has Vce = VDDA (1.98 V at ff_hot,
read from the power bench's parked window), over the 1.5 V allowed to every npn13G2. No row measures
it; it is listed in signoff/pending (docs/design-notes.md, entry 10).

The sign-off's kind "models" does not itself check that the corners are present or that the blocks are
transistors: every bench here instantiates circuits/channel.spice (transistors only, kit devices) and
runs at all three corners.

## Commands

    make            # builds the sequencer for d_cosim, then prints the main figures at tt
    make test       # what CI runs: measurement-code tests, then the whole sign-off

`make test` needs **signoff**, the project's sign-off tool (installed on the build machines, not
part of this repository). It runs every bench at every corner and the mismatch samples, and holds
each figure to the locked specification rows in signoff/goosefe.limits.toml. Its last line is the
verdict. Only **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that fails is
listed, with its reason, in signoff/pending. While designing, `signoff sim signoff/goosefe.toml
BENCH --corner tt` runs one bench at one corner.

Also needed: ngspice 45 with XSPICE and d_cosim (ivlng), Icarus Verilog, and the IHP SG13G2 kit under
PDK_ROOT.

## Layout of the repository
- circuits/: one block a file (csa, shaper, comparator, bias), hand-written SPICE with the reason
  for each size beside the device. channel.spice only wires the blocks.
- rtl/sequencer.sv: the power sequencer.
- benches/: plain ngspice decks, one per bench. fixture.inc holds the common detector,
  calibration, threshold, output and supply set-up. seq.inc holds the sequencer through d_cosim,
  bridges and kit buffers. meas/ holds measurement code shared by the decks.
- tests/measure/: tests of the measurement code on signals with known answers.
- tests/faults/: planted faults (a patch applied to a copy by the sign-off).
- signoff/: the configuration, the locked limits (a copy, never edited) and the pending list.
- docs/design-notes.md: each design failure met, with its cause and fix.
- docs/review.md: each design-review finding, with the run that shows it handled.
