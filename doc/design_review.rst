Design review table
===================

Every finding of the design reviews, with what was done and the test or run that shows it handled,
or "open" with the reason. R1 to R12 are the plan's review, W1 and W2 the second reading of the
plan, D1 to D9 the review of the first landing, E1 to E7 the review of the drawn core, S1 to S3
later findings on the landed channel. Runs are ``signoff sim signoff/goosefe.toml BENCH --corner
C`` or the whole ``make test`` (``signoff run signoff/goosefe.toml``), on the schematic
before the core was drawn (commit 82bdcbf); the figures are those of that clean-clone run unless a
run is named. On the drawn core (extracted netlists, README) D1 is open again at ss_cold only:
wake-up 2.5 / 8.3 / 0.8 % at counts 4 / 0 / 63, no false hit (signoff/pending: wake_gain*); D7's
double-pulse walks are met again (12.6 / 14.1 / 14.5 ns at ss_cold), but 80 fC then 2 fC misses
one pair at ss_cold (signoff/pending: double_pulse_80fc); the rows E1 to E7 give the drawn core's
runs (extracted csa, shaper and comparator, the bias from its schematic). Crossings are
``make crossings`` (doc/crossings.md). Design failures met on the way are in doc/design-notes.md.

.. list-table::
   :header-rows: 1
   :widths: 12 40 30 18

   * - finding
     - what was done
     - shown by
     - status
   * - R1 DC through Rpz into a DC-coupled shaper
     - a gm-C baseline holder senses stage 2's output and sets a degenerated sink at the shaper input
     - channel (10 nA, 5 of 5 windows at every corner); channel with 0 nA (crossing run); blr
     - handled
   * - R2 threshold spread from npn mismatch
     - the servo removes every offset ahead of stage 3; stage 3 has eight npn a side; the
       comparator's pairs are hv MOS on wide, long tails
     - thresh, 30 samples at tt (row thr_sigma); at ss_cold and ff_hot by ``--corner`` (README)
     - handled
   * - R3 peaking time outside the window
     - pole-zero in current mode into a common-base input; tau_d and tau_i both rppd x cmim
     - pulse at the three corners and the four crossings
     - handled
   * - R4 the CSA gain node drove the shaper
     - Cd = Cf = 100 fF; bleed current splitting (open-loop gain about 1000); the loop bench loads
       the CSA with the real shaper input
     - loop (csa_pm), pulse (gain)
     - handled
   * - R5 CSA DC headroom at ss_cold
     - Q1's current is dVBE/R with R in rhigh, like Rf
     - pulse prints x_dc, Vce(Q1) and the load's Vsd (README DC table)
     - handled
   * - R6 charge named by the nominal Ccal
     - every charge bench integrates the current in the 0 V meter; one measurement,
       benches/meas/gain.ctl
     - tests/measure (gain, charge cases)
     - handled
   * - R7 gain compression
     - degenerated stages, linear to about +-40 mV at stage 2's input
     - pulse (gain at 2 fC); channel (10 fC window)
     - handled at 2 fC; a linearity sweep belongs to the model's records (not built)
   * - R8 a start-up bench that passes a dead bias
     - settling judged against VT ln(8)/R of each core (see D9); a dead core gives no figure
     - startup at every corner; faults bias_no_startup and bias2_no_startup
     - handled
   * - R9 no room for the cascode at ff_hot
     - vcasc = replica Vgs + PTAT drop
     - pulse prints the cascode's Vds at the 10 fC peak
     - handled
   * - R10 level shifters undefined while VDDD is absent
     - the VDDD sense in the VDDA domain forces power-down, reset and mask
     - supply bench (rows supply_order_parked, supply_order_current) at every corner; crossings
     - handled
   * - R11 noise lines mis-stated
     - the noise bench prints every group's share (see D4)
     - noise at every corner
     - handled
   * - R12 wake-up window sized for the typical Rf*Cf
     - the servo stays fast for 36 cycles after the reset release; ready 3 cycles later
     - wake at every corner and at the counts 0 and 63
     - handled: 36 cycles are six Rf x Cf at ss_cold
   * - W1 the fast servo must settle the reset-release step before ready
     - a fast OTA of its own (15 uA) during blr_fast, margin 70 deg
     - blr prints pm_fast_deg at every corner; wake
     - handled (blrfast 70.1 deg at tt)
   * - W2 wake rows could pass while a pulse after ready is missed
     - both 2 fC peaks are taken from the long run's settled baseline; no gain figure unless the
       early pulse gives exactly one hit
     - wake (gain_dev_pct, base_ready_mv)
     - handled
   * - D1 the baseline holder's hand-over moved charge onto vint
     - a second design: an awake OTA at 50 nA always on and a fast OTA that drives vint through a
       gate only while blr_fast, so the hand-over moves no charge; the CB base bias at 50 uA into
       11 kOhm (settles in 115 ns); the load bias settled before reset ends (D8); the wake bench
       prints the baseline at ready
     - wake at every corner and counts 0 and 63 (rows wake_gain, wake_false, wake_gain_counts,
       wake_false_counts); blr in both modes (pm_deg, pm_fast_deg)
     - met (0.008 / 0.89 / 3.20 % at tt / ss_cold / ff_hot, schematic, wake; at most 4.50 % at
       the crossings); the feedback switch opens after the collector
       switch, the filter bypass is held through the fast window, the awake mirror is pre-biased
       in reset (doc/design-notes.md 49-52); drawn core (commit b8f0c50): met at tt and ff_hot,
       open at ss_cold (7.0 / 5.0 / 10.1 %; E4)
   * - D2 the channel fired at 0.55 fC at ss_cold when set to 0.7 fC
     - the comparator's tails made wide and long (W/L 40, l 8 um), so the trip does not depend on
       the threshold's common mode over 0.89 to 1.33 V (ss_cold), 0.85 to 1.50 V (tt), 0.83 to
       1.67 V (ff_hot); the fixture's threshold common mode is 1.0 V
     - row thr_nominal (0.7 +- 0.05 fC at every corner); comp (trip against both common modes);
       thresh with 30 samples at the three corners (README); walk read again at a true 0.7 fC
     - handled: nominal 0.688 / 0.688 / 0.680 fC at tt / ss_cold / ff_hot; 30 samples: mean
       0.698 / 0.701 / 0.685 fC, sigma 0.061 / 0.075 / 0.055 fC (thresh, schematic); open at the
       crossing ff, 1.62 V, 70 C, where the shaper's common mode falls under the comparator's
       range (signoff/pending crossing_thcm; doc/design-notes.md 62)
   * - D3 the common-base npn saw Vce = VDDA in power-down
     - a power-down detector in the shaper switches Rd's top off, ties the CB's collector to its
       emitter and parks vint (at VDDA, where the OTAs draw nothing)
     - wake prints every npn's highest Vce (row npn_vce); power (pd_current)
     - power-down and the CB's wake-up handled (0.94 to 1.00 V); open: stage 3 at 1.52 V at tt and
       1.72 V at ff_hot (npn_vce), and the fixture and wake bench keep the 1 TOhm shunt (signoff/pending; notes 57-58)
   * - D4 the noise budget had a large unexplained share
     - the noise bench prints every group's share, the squares adding up to the total; the shares
       showed the CB base bias and the load-bias filter's coupling; the CB base bias was rebuilt
       (D1) at no cost in ENC
     - noise at every corner (share_* figures, README)
     - handled; a vcasc filter (ENC 858 -> 818 e) broke the wake-up and waits for the noise
       redesign (doc/design-notes.md 30)
   * - D5 documents in two folders, one measurement in five decks
     - one folder, doc/; the 2 fC gain in benches/meas/gain.ctl, used by every charge bench
     - tests/measure/run.sh: gain cases (known answer, both orders, wrong sign, a bump before the
       step, missing input)
     - handled
   * - D6 the output sink switched 100 uA in the input transistor's ground
     - the sink returns on a pin of its own, vsso; the receiver is sized so that the sink stays
       in its compliance (out about 0.4 V on; compliance about 0.25 V)
     - row func_return (1 ohm and 1 nH in each return, every corner); comp (compliance)
     - handled
   * - D7 every hit left an undershoot that outlived the pulse
     - the awake servo is slow (crossover 30 to 50 kHz) and slew-limited at its 50 nA tail
     - dpulse (rows double_pulse, double_pulse_walk*, double_pulse_80fc) at every corner
     - schematic (commit 82bdcbf): 10 fC then 1.25 fC 3 of 3 pairs at every corner, walk at most
       14.2 ns; drawn core (``.ci/run`` of commit 3e562e3): 3 of 3 pairs and 80 fC then 2 fC 3 of 3
       at every corner, then the double-pulse walks up to 18.6 ns at ss_cold; after the awake
       servo's tail was moved beside its pair (commit b8f0c50, dpulse, ss_cold): walks 12.6 /
       14.1 / 14.5 ns, met; open: 80 fC then 2 fC 2 of 3 pairs at ss_cold (signoff/pending
       double_pulse_80fc; design note 94)
   * - D8 reset released on a count alone
     - the bias block gives bias_ok (both cores running); the sequencer releases reset once
       bias_ok has held for 21 cycles (and 16 from bias enable)
     - wake at the counts 0, 4, 63 (rows *_counts); seqtest; startup prints bias_ok
     - handled; wake rows met at every corner and count
   * - D9 the start-up bench judged the core against itself
     - each core's current judged against VT(T) ln 8 / R at the run's temperature, R measured on a
       copy with a test current; core 2 too; the whole channel as load; the kit through $PDK_ROOT
     - startup at every corner; faults bias_no_startup and bias2_no_startup (core 2)
     - handled
   * - E1 benches lost their operating point on the extracted core
     - cause found: the extraction dropped the schematic's selft=0, so every npn of the drawn core
       ran the kit's self-heating network (NaN); ``make pex`` puts it back (layout/selft.py).
       Every awake bench solves each analysis's operating point from the same circuit at t = 0
       (benches/start.inc, alterparam and reset); Newton iteration limits raised (itl1 1000,
       itl2 200, with KLU); benches/meas/opcheck.sh refuses any run whose operating point came
       from the transient fallback, base.ctl and settled.ctl any unsettled start; the walk bench
       gives each charge its own settled analysis (doc/design-notes.md 75-77, 82)
     - every bench gives its figures at every corner on the extracted core (README); op-only runs
       of thresh's deck at tt, seeds 1 to 30, on commit b8f0c50: 30 of 30 converge (the one
       sample lost in the clean-clone run of 3e562e3 converges with the later netlists);
       tests/measure: opcheck on written logs and on a deck known to fail its start (the deck
       prints a figure, the run is refused)
     - handled (clean-clone ``.ci/run`` of commit f268be8: thr_sigma 0.045 fC over all 30
       samples); the operating point still depends on Newton's path (design notes 79, 104: 2 of
       30 samples failed with one version of the comparator's start)
   * - E2 the drawn comparator was slower; walk 16.6 ns at ss_cold
     - signal path redrawn short (copies and loads common-centroid, h and the first inverter in one
       channel), second stage 1:2 with its first inverter's NMOS widened; trip kept by XR8; the
       awake servo's tail beside its pair, with cascodes, for the walk after a large hit
     - walk 11.8 / 14.1 / 9.7 ns (walk, extracted, the shaper's branch); dpulse at ss_cold 12.6 /
       14.1 / 14.5 ns (commit b8f0c50); comp's delay at 40 mV overdrive schematic / extracted
       12.7 / 14.1, 14.7 / 16.4, 11.7 / 12.8 ns at tt / ss_cold / ff_hot (README)
     - handled
   * - E3 the shaper's time constants are set by its wiring
     - not changed: waits for the noise redesign (a charge gain in the pole-zero, a compact shaper)
     - pulse --schematic against pulse (signoff/pending schematic_tpeak)
     - open
   * - E4 the hand-over kicked the CSA through its routing and bias nodes
     - logic tracks under a vdda track and away from vcasc, vbpf, x, in, n1 (34.1 to 12.2 fF);
       vcasc decoupled by 1 pF to vss; the bleed degenerated (gm 1.45 to 1.07 mS); XRF bodies on
       vss; the shaper's awake loop boosted through the hand-over, vf parked at vcc, nb's spine
       shielded; the comparator's tail bias started while masked
     - wake at three corners and counts 0, 60, 63 (commit b8f0c50): no false hit anywhere;
       wake_gain 4.1 / 3.3 / 4.3 % at tt and 4.5 / 3.1 / 4.9 % at ff_hot; at ff_hot vcasc moves
       under 0.5 mV (was 211 mV) and x 0.4 mV (was 114 mV) through the hand-over (README)
     - CSA path and ff_hot handled; open: wake_gain 8.3 % at ss_cold at count 0 (2.5 % at count
       4), the fast servo's null and the blr_fast edge's charge (signoff/pending wake_gain*; notes
       95-96, 102, 112)
   * - E5 CI took about 45 minutes
     - wake runs cut from 13.2 to 3.4 us (the settled copy xrep is the reference); thresh trials
       end at 0.35 us and need no op of their own; dpulse's second window 0.5 us; the
       configurations run side by side
     - the clean-clone ``.ci/run`` of commit 3e562e3: make test 1933 s; of commit 03985dd 1798 s;
       of commit f268be8, with the model at three corners, the logic and flow benches and two more
       faults, 2103 s; of commit ad36ef3, with the rows at 70 C and the count test, 2282 s
     - open: 38 minutes against 30 (signoff/pending ci_time)
   * - E6 noise shares lost on the extracted core
     - devices grouped by their block, kind and the nets they touch (benches/meas/noise_shares.py,
       resistor chains by connectivity)
     - noise on the extracted core at three corners (README share table); tests/measure: known
       shares, ngspice's own kT/C spectra, refused inputs
     - handled
   * - E7 the load-bias filter resistors' bodies
     - XRF1-8 bodies on vss in the schematic, as drawn
     - circuits/csa.spice; LVS match (signoff/csa.toml)
     - handled
   * - S1 slow HBT at 70 C: CSA load in triode
     - bias core 1 with a base resistor: Ic falls with beta
     - rows \*_ss_hot_\* (pulse, noise, walk, wakefunc)
     - gain, 1.8 V rows, wake function met; ENC, walk at 1.62 V open
   * - S2 count did not set the mask
     - mask ends 39 + N cycles after release
     - logic (count_misses 0); wake at counts 0, 4, 63
     - handled
   * - S3 documents claimed more than held
     - pulse timing, npn Vce on disable, threshold range, spread figure stated as run
     - wake --at tdel=0.05; a disable run; thresh at three common modes
     - documented; disable Vce open
