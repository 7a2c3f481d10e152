* goosefe power bench: analog (VDDA) power awake, and VDDA current in power-down, both as
* transient averages (a failed operating point would hide in an .op figure)
.include benches/fixture.inc
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
* power-down until 12 us (the 2 us load-bias filter and the servo's 9 pF settle from the start
* at 0 V in that time), then the wake-up order of the sequencer: bias on, reset (which also
* bypasses the load-bias filter) until 13 us, fast baseline until 13.5 us, then awake
vbe ben 0 pwl(0 0 12u 0 12.001u {vddd})
vrs rs 0 pwl(0 {vddd} 13u {vddd} 13.001u 0)
vbf bf 0 pwl(0 {vddd} 13.5u {vddd} 13.501u 0)
vmk mk 0 pwl(0 {vddd} 13.5u {vddd} 13.501u 0)
vth thsrc 0 0.5
vcal calsrc 0 0
.control
set noaskquit
* the fixture's 1 TOhm shunts give the parked operating point its DC paths
tran 1n 18u 0 5n
let ia = -i(vdda)
meas tran ipd avg ia from=10u to=12u
meas tran iact avg ia from=16u to=18u
let pd_ua = ipd * 1e6
let active_mw = iact * v(vdda)[0] * 1e3
echo "pd_ua = $&pd_ua"
echo "active_mw = $&active_mw"
.endc
.end
