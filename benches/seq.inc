* seqdrv: the power sequencer (rtl/sequencer.sv) for the channel benches.
* The RTL runs in Icarus through XSPICE d_cosim; its outputs leave through dac_bridges with set
* edges and the kit's transistor-level sg13g2_buf_1 cells, so the analog blocks see real VDDD drivers.
*
*   xseq clk rst_n en bias_ok vddd vss bias_en rst blr_fast mask ready seqdrv [cnt=60]
*
* clk, rst_n, en, bias_ok (the bias block's flag): 0/VDDD analog inputs. cnt (0..63, default 60) is a parameter: its six bits are
* VDDD or 0 sources inside, fed to the RTL's cnt[5:0] pins through the same input bridge.
* Needs: `make` (build/rtl/sequencer.vvp); .param vddd (every corner sets it); the kit's lv MOS models.
* $ROOT is the project's root: signoff writes it in and links the .vvp into each run folder
* (ngspice lowers the case of sim_args). By hand, run through signoff sim, or replace $ROOT first.
* Reset: d_cosim starts every RTL input at 0 and passes only changes, so rst_n held low from t = 0
* would never make the negedge the RTL's asynchronous reset waits for. A 50 ps start pulse ORed into
* rst_n gives that edge at once: every output is at its safe level 0.25 ns into a run (0 before;
* without the pulse, only at the first clock edge). Hold rst_n low at t = 0: with rst_n high from
* the start the RTL is never reset, and its unknown outputs read as the bridges' safe levels until
* the first enable clears the counter. The input bridges compare against ground: tie vss to 0.

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.subckt seqdrv clk rst_n en bias_ok vddd vss bias_en_l rst_l blr_fast_l mask_l ready params: cnt=60

* cnt[5:0] as constant levels, MSB first (d_cosim gives a vector port's first bit to its MSB)
vc5 c5 vss {vddd*(floor(cnt/32)-2*floor(cnt/64))}
vc4 c4 vss {vddd*(floor(cnt/16)-2*floor(cnt/32))}
vc3 c3 vss {vddd*(floor(cnt/8)-2*floor(cnt/16))}
vc2 c2 vss {vddd*(floor(cnt/4)-2*floor(cnt/8))}
vc1 c1 vss {vddd*(floor(cnt/2)-2*floor(cnt/4))}
vc0 c0 vss {vddd*(cnt-2*floor(cnt/2))}
* start pulse for the reset edge (see above)
vkick kick vss pwl(0 {vddd} 50p {vddd} 60p 0)

ain [clk rst_n en bias_ok kick c5 c4 c3 c2 c1 c0] [clk_d rstn_x en_d ok_d kick_d c5_d c4_d c3_d c2_d c1_d c0_d] seq_in
aor [rstn_x kick_d] rstn_d seq_or
* the RTL's inputs in the module's order: clk, rst_n, en, bias_ok, cnt[5:0]
acore [clk_d rstn_d en_d ok_d c5_d c4_d c3_d c2_d c1_d c0_d] [bias_en_d rst_d blr_fast_d mask_d ready_d] seq_rtl
ahi [rst_d blr_fast_d mask_d] [rst_a blr_fast_a mask_a] seq_out_hi
alo [bias_en_d ready_d] [bias_en_a ready_a] seq_out_lo

* one threshold at VDDD/2, so no input ever reads unknown; 10 ps instead of the 1 ns defaults
.model seq_in adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p
.model seq_or d_or rise_delay=1p fall_delay=1p
* clock to output 10 ps (the default is 1 ns)
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"] delay=10p
* 100 ps edges like a small gate; an unknown output reads as its safe level:
* reset, fast baseline and mask high, bias and ready low
.model seq_out_hi dac_bridge out_low=0 out_high={vddd} out_undef={vddd} t_rise=100p t_fall=100p
.model seq_out_lo dac_bridge out_low=0 out_high={vddd} out_undef=0 t_rise=100p t_fall=100p

* kit buffers: VDDD drivers with the real output resistance and edge
xb0 bias_en_l bias_en_a vddd vss sg13g2_buf_1
xb1 rst_l rst_a vddd vss sg13g2_buf_1
xb2 blr_fast_l blr_fast_a vddd vss sg13g2_buf_1
xb3 mask_l mask_a vddd vss sg13g2_buf_1
xb4 ready ready_a vddd vss sg13g2_buf_1
.ends seqdrv
