* a deck as params.py expands it (its title line is dropped)
.include benches/a.inc
.include circuits/csa.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
vin in 0 1
.control
.include 'benches/meas/m.ctl'
echo "figure = $&m"
.endc
.end
