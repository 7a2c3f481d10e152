* seqtest: the sequencer's wake-up and disable, seen at the sg13g2_buf_1 outputs (N = 4, 40 MHz),
* with the bias-good flag driven from a source
.include benches/seq.inc
.param vddd=1.2

vdd vddd 0 {vddd}
* 40 MHz, 1 ns edges, through the resistance of a clock line
vclk clk_s 0 pulse(0 {vddd} 10n 1n 1n 11.5n 25n)
rclk clk_s clk 100
vrst rst_n 0 pwl(0 0 30n 0 31n {vddd})
* enable at 100 ns (mid-cycle), disable at 2.2 us
ven en 0 pwl(0 0 100n 0 101n {vddd} 2.2u {vddd} 2.201u 0)
* bias-good flag: high 0.2 us after enable (as the bias block's at tt), low again after the disable
vok bias_ok 0 pwl(0 0 300n 0 301n {vddd} 2.3u {vddd} 2.301u 0)

xseq clk rst_n en bias_ok vddd 0 bias_en rst blr_fast mask ready seqdrv cnt=4
* a few switch gates on each line
cb0 bias_en 0 20f
cb1 rst 0 20f
cb2 blr_fast 0 20f
cb3 mask 0 20f
cb4 ready 0 20f

.control
save en rst_n bias_ok bias_en rst blr_fast mask ready vddd
tran 0.1n 2.6u
let vh = v(vddd)[0]/2
meas tran t_en when v(en)=$&vh rise=1
meas tran t_bias when v(bias_en)=$&vh rise=1
meas tran t_ok when v(bias_ok)=$&vh rise=1
meas tran t_rst when v(rst)=$&vh fall=1
meas tran t_blr when v(blr_fast)=$&vh fall=1
meas tran t_ready when v(ready)=$&vh rise=1
meas tran t_dis when v(en)=$&vh fall=1
meas tran t_rst_on when v(rst)=$&vh rise=1 td=$&t_dis
meas tran t_bias_off when v(bias_en)=$&vh fall=1 td=$&t_dis
let ready_us = (t_ready - t_en)*1e6
let rst_release_us = (t_rst - t_en)*1e6
let blr_fast_drop_us = (t_blr - t_en)*1e6
let bias_en_us = (t_bias - t_en)*1e6
let bias_off_after_rst_ns = (t_bias_off - t_rst_on)*1e9
* reset released OK_SETTLE (21) + 2 to 3 synchroniser cycles after bias_ok
let ok_to_rst_us = (t_rst - t_ok)*1e6
print ready_us rst_release_us blr_fast_drop_us bias_en_us bias_off_after_rst_ns ok_to_rst_us
.endc
.end
