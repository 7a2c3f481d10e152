* test of benches/meas/falls.ctl on a signal with a known answer
* out: high (1.2 V) with three falls at 1, 3 and 5 us, each back up 0.5 us later, so the rising
* edges at 1.5, 3.5 and 5.5 us must not count; window A [0, 2u) holds 1 fall, B [2u, 6u) 2,
* C [1.2u, 2.9u) none (a rise only), D the whole run 3. First fall (mtfall): A at 1.0 us, B at
* 3.0 us (not 1.0, outside it), C none (1000 s), the inverted signal in C at 1.5 us (the rise).
vout out 0 pwl(0 1.2 1u 1.2 1.001u 0 1.5u 0 1.501u 1.2 3u 1.2 3.001u 0 3.5u 0 3.501u 1.2 5u 1.2 5.001u 0 5.5u 0 5.501u 1.2)
rout out 0 1k
.control
tran 1n 6.5u 0 10n
let mwave = v(out)
let mlevel = 0.6
let mfrom = 0
let mto = 2u
.include ../../benches/meas/falls.ctl
echo "falls_a = $&mfalls"
let t = mtfall * 1e6
echo "tfall_a_us = $&t"
let mwave = v(out)
let mfrom = 2u
let mto = 6u
.include ../../benches/meas/falls.ctl
echo "falls_b = $&mfalls"
let t = mtfall * 1e6
echo "tfall_b_us = $&t"
let mwave = v(out)
let mfrom = 1.2u
let mto = 2.9u
.include ../../benches/meas/falls.ctl
echo "falls_c = $&mfalls"
let t = mtfall
echo "tfall_c_s = $&t"
let mwave = v(out)
let mfrom = 0
let mto = 7u
.include ../../benches/meas/falls.ctl
echo "falls_d = $&mfalls"
* the same signal inverted has its falls where this one rises: a swapped edge must move the count
let mwave = 1.2 - v(out)
let mfrom = 1.2u
let mto = 2.9u
.include ../../benches/meas/falls.ctl
echo "falls_inverted_c = $&mfalls"
let t = mtfall * 1e6
echo "tfall_inverted_c_us = $&t"
.endc
.end
