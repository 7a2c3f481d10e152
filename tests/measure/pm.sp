* test of benches/meas/pm.ctl on return ratios with known margins, written on an AC plot's frequency
* scale (40 points a decade, 10 Hz to 1 GHz, as the blr benches sweep)
* A: T = wu/s / (1 + s/wu), wu = 2 pi 1 MHz: |T| = 1 at sqrt((sqrt(5) - 1)/2) wu, 786.15 kHz, where
*    the phase is -90 - atan(0.78615) = -128.17 deg: PM 51.83 deg. T/(1 + T) is a second-order low
*    pass with Q = 1: its peak 1/sqrt(0.75), 1.249 dB.
* B1: T = w1/s ((1 + s/z)/(1 + s/p))^2 / (1 + s/p3), 1 kHz, 3 kHz, 100 kHz, 1 MHz: three crossings
*    (1.146 kHz at 130.4 deg, 7.92 kHz, 839.21 kHz at 63.18 deg): the last one counts, here the one
*    with the smaller margin.
* B2: T = w1/s / (1 + s/p0) (1 + s/z)^3 / (1 + s/p)^2 / (1 + s/p3), 1 kHz, 1 kHz, 3 kHz, 100 kHz,
*    10 MHz: crossings at 854.5 Hz (96.2 deg), 28.8 kHz and 340.86 kHz (119.40 deg): the last one
*    counts, here the one with the larger margin.
* (The crossings and phases from the same formulas solved by bisection to 1e-12.)
vs in 0 dc 0 ac 1
r1 in 0 1k
.control
ac dec 40 10 1g
let s = j(2 * pi * real(frequency))
let mpkfrom = 10
let mpkto = 1e9
let wu = 2 * pi * 1e6
let mt = (wu / s) / (1 + s / wu)
.include ../../benches/meas/pm.ctl
let fc_khz = mfc / 1e3
echo "a_pm_deg = $&mpm"
echo "a_fc_khz = $&fc_khz"
echo "a_peak_db = $&mpeakdb"
let mt = (2 * pi * 1e3 / s) * ((1 + s / (2 * pi * 3e3)) / (1 + s / (2 * pi * 100e3)))^2 / (1 + s / (2 * pi * 1e6))
.include ../../benches/meas/pm.ctl
let fc_khz = mfc / 1e3
echo "b1_pm_deg = $&mpm"
echo "b1_fc_khz = $&fc_khz"
let mt = (2 * pi * 1e3 / s) / (1 + s / (2 * pi * 1e3)) * (1 + s / (2 * pi * 3e3))^3 / (1 + s / (2 * pi * 100e3))^2 / (1 + s / (2 * pi * 10e6))
.include ../../benches/meas/pm.ctl
let fc_khz = mfc / 1e3
echo "b2_pm_deg = $&mpm"
echo "b2_fc_khz = $&fc_khz"
* the peaking band's ends are read: A with the band ending at 500 kHz, below its peak (707 kHz), reads
* the band's highest point, 473.15 kHz (T/(1+T) = 1/(1 - x^2 + j x), x = 0.47315: 1.1002, 0.829 dB)
let mt = (wu / s) / (1 + s / wu)
let mpkto = 500e3
.include ../../benches/meas/pm.ctl
echo "a_peak_band_db = $&mpeakdb"
.endc
.end
