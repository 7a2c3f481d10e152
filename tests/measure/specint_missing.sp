* test of benches/meas/specint.ctl with a bad input, after a good call (whose output must not be
* left standing): a density missing, then a density and a frequency scale of unequal length; each
* must stop with an error, and no figure
vs in 0 dc 0 ac 1
r1 in c 1meg
c1 c 0 1p
.control
ac dec 20 1k 1g
let mfreq = frequency
let mpsd = 4e-18 + 0 * real(frequency)
.include ../../benches/meas/specint.ctl
echo "good = $&mpower"
unlet mpsd
.include ../../benches/meas/specint.ctl
echo "missing = $&mpower"
let mpsd = vector(10)
.include ../../benches/meas/specint.ctl
echo "unequal = $&mpower"
.endc
.end
