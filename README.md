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
schematic in LVS in its own configuration (signoff/csa.toml, shaper.toml, comparator.toml), and the
datasheet (doc/datasheet.md) gives the pins, conditions, curves and the model.

![the drawn core: csa, shaper, comparator (doc/core.png, rendered from the built GDS by layout/render.py)](doc/core.png)

**State of the sign-off: not signed off (SIGNOFF OPEN).** Every row has its figure at every corner
on the extracted core. Missed, and listed in signoff/pending with cause and attempts: wake_gain at
ss_cold (the shaper's hand-over), 80 fC then 2 fC at ss_cold, npn_vce at ff_hot, the ENC stretch
goal at ff_hot, and CI time. signoff labels the rows "on the schematic" because the bias block is
not drawn; the csa, shaper and comparator are extracted (signoff/pending, netlist_label).

<!-- results: begin -->
<!-- results: end -->

Block areas (drawn): csa 20468 um2, shaper 132 000 um2 (the awake servo's tail now beside its
pair), comparator 30119 um2 (with the start of its tail bias).

**Comparator delay, schematic against extracted** (comp bench, commit 60c0bbe of the comparator as
merged; the bench's sweeps now run by transient and give every figure):

| overdrive | tt | ss_cold | ff_hot |
|---|---|---|---|
| 40 mV, schematic / extracted (ns) | 12.72 / 14.10 | 14.68 / 16.37 | 11.67 / 12.82 |
| 800 mV, schematic / extracted (ns) | 9.92 / 10.92 | 11.37 / 12.58 | 9.18 / 10.05 |

Before the comparator's signal path was redrawn the extracted 40 mV delay was 18.8 ns at tt (comp,
commit 6e04bf4). The comparator's own block bench (blk_comp, extracted, its step alone) gives
10.8 ns at tt.

**Wake-up** (wake, extracted, commit b8f0c50, counts 60 / 0 / 63): ready 1.79 / 1.71 / 1.81 us
after enable at tt; no false hit at any corner or count; 2 fC after ready against the settled gain
4.1 / 3.3 / 4.3 % at tt, 4.5 / 3.1 / 4.9 % at ff_hot (was 7.2 / 6.2 / 7.4 %: the shaper's awake
loop is boosted through the hand-over, vf parked, nb shielded; design notes 95-96) and **7.0 / 5.0 /
10.1 %** at ss_cold (no figure before: the comparator's tail bias was still rising at the first
pulse; it is now started while the output is masked, design note 97; the baseline is still 15 to
20 mV low at the pulse). Through the hand-over at ff_hot before and after the CSA's redraw (count
60): vcasc moved -211 / +16 mV before and -0.35 / +0.49 mV after, x +114 mV before and +0.4 mV
after (wake, ff_hot, commits 4a3d94f and 4449996).

**Large hits** (dpulse, extracted, commit b8f0c50 at ss_cold): the 1.25 fC hit 0.3 / 0.5 / 1 us
after 10 fC walks 12.6 / 14.1 / 14.5 ns (was 16.6 / 18.3 / 18.6 ns: the awake servo's tail node
no longer pumps its integrator on a large hit, design note 91); after 80 fC the 2 fC pulse 0.3 us
later gives no hit of its own at ss_cold (2 of 3 pairs; design note 94).

**The model** (model/channel.sv, bench `model`): its 2 fC peak against the transistors' is within
0.001 % at tt (model, tt, commit b980f8d) by construction, since its gain and peaking time are the
channel's own (doc/datasheet.md); its S-curve at 0.7 fC has its 50 % point at 0.655 fC and a width
of 886 e against the ENC's 874 e (make records, commit b8f0c50), and its noise-hit rate follows Rice's formula within 0.76 to
1.25 from 1 to 4 sigma (model/records, `make records`). At 0.7 fC the noise-hit rate from Rice's
formula with the typical corner's figures (4.8 sigma) is about 40 Hz.

**The sequencer** (bench logic, commit 3d5d925): its self-checking bench around the channel model
makes 17 164 checks over 2 818 clock cycles with no failure; the reset test leaves no output
unknown in 36 copies (27 alone, 9 wired to the channel model); the logic fault (bias removed with
the reset) gives 50 failures. Through the kit's stock OpenROAD flow (bench flow, `make flow`, about
a minute): 125 cells, 28 flops, worst setup slack 18.95 ns (slow library) and hold slack 0.107 ns
(fast library) with a 5 % derate at 40 MHz, no routing violation.

Noise shares on the extracted core at tt (noise; devices grouped by the nets they touch,
benches/meas/noise_shares.py; clean-clone `.ci/run` of commit 3e562e3, before the shaper's last
changes, which moved the ENC from 878 to 874 e): Q1 series 492 e, shaper input resistors 394 e,
Q1 base shot 335 e, shaper references 335 e, bleed and load 238 e, bias 175 e, shaper stages
149 e, pole-zero 138 e, Rf 131 e, servo 84 e, leakage 56 e, rest 11 e, comparator 0.6 e.

## Operating conditions stated by the design
- **Threshold common mode** (the mean of vthp and vthn): the comparator's trip stays within 2 % of
  its value at the shaper's output common mode for 0.891 to 1.328 V at ss_cold, 0.847 to 1.499 V at
  tt and 0.828 to 1.667 V at ff_hot (comp bench, 100 mV threshold, extracted comparator, commit
  60c0bbe). The benches use 1.0 V. At the crossing ss, 1.98 V, -20 C the comp bench now gives all
  its figures (schematic, trip 97.4 mV for 100 mV, delays 18.08 / 14.88 ns at 40 / 800 mV). At the
  crossing ff, 1.62 V, 70 C the shaper's outputs sit at 0.705 V, under the comparator's input
  range: the signal pair's tail node is at 0.12 V, under its saturation voltage (an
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
    make logic      # the sequencer's self-checking bench around the channel model and its reset test (Icarus)
    make flow       # the sequencer through the kit's stock OpenROAD flow, in build/flow (about a minute)
    make model-params  # the model's parameters at tt (bench model) into model/params_tt.svh
    make records    # the model's S-curve and noise-hit rate at tt into model/records/ (about 5 minutes)
    make datasheet  # the datasheet's plots (doc/*.png) from fresh runs at tt; installs matplotlib in build/venv
    make test       # what CI runs: measurement-code tests, then every configuration in signoff/
    make crossings  # the crossing runs, outside CI: writes doc/crossings.md (about 30 minutes)

`make test` needs **signoff**, the project's sign-off tool (installed on the build machines, not
part of this repository). It runs every bench at every corner and the mismatch samples, and holds
each figure to the locked specification rows in signoff/goosefe.limits.toml and to the project's
own rows in signoff/goosefe.toml. Its last line is the verdict. Only **SIGNOFF PASS** is signed
off; SIGNOFF OPEN means that everything that fails is listed, with its reason, in signoff/pending.
While designing, `signoff sim signoff/goosefe.toml BENCH --corner tt` runs one bench at one corner.

Also needed: ngspice 45 with XSPICE and d_cosim (ivlng), Icarus Verilog, Magic, OpenROAD with
the OpenROAD-flow-scripts and its ihp-sg13g2 platform under FLOW_HOME (`make flow`), Yosys, a Python with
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
- rtl/sequencer.sv: the power sequencer. flow/: the stock OpenROAD flow on it (flow/run.sh, its
  configuration, SDC and the figures' reader).
- model/: the channel's real-number timed model (channel.sv), the script that takes its parameters
  from runs at a corner and compares its 2 fC peak with the transistors' (params.py, the bench
  model), the typical corner's parameters (params_tt.svh, generated), and the long records
  (records.py, scurve_tb.sv, noisehit_tb.sv; results in model/records/, each naming its command).
- benches/: plain ngspice decks, one per bench. fixture.inc holds the common detector,
  calibration, threshold, output, ground returns and supplies. seq.inc holds the sequencer through
  d_cosim, bridges and kit buffers. start.inc is the one start of the benches that start awake;
  meas/ holds the measurement code shared by the decks (each file with an In/Out header and tested
  in tests/measure), and opcheck.sh, run after every bench run, refuses a run whose operating
  point came from ngspice's transient fallback. benches/logic/: the sequencer's bench and reset
  test (SystemVerilog, Icarus).
- tests/measure/: tests of the measurement code on signals with known answers (the .ctl files,
  the noise shares, the operating-point guard, the flow's figures, the logic benches' figure
  lines, the model's scripts); tests/cases/: the inputs written for them.
- tools/: the datasheet's plots and results table (datasheet_plots.py, datasheet_table.py).
- tests/faults/: planted faults, each a patch that the sign-off applies to a copy: in circuits
  bias_no_startup and bias2_no_startup (the bias start-up) and cf_two_units (Cf of two units,
  which moves the model's gain and noise), in the layout rf_unit_shorted, in the logic
  seq_bias_off_early.
- signoff/: the channel's configuration (goosefe.toml), one configuration per drawn block
  (csa.toml, shaper.toml, comparator.toml: DRC, LVS, extraction and a row through the block's own
  bench), the locked limits (a copy, never edited), the pending list, and crossings/ (the crossing
  runs' configuration and runner).
- doc/: datasheet.md with its plots (generated by `make datasheet`), design-notes.md (each design failure met, with cause and fix), design_review.rst (every
  design-review finding with the run that shows it handled, or open), crossings.md (generated by
  `make crossings`).
