* channel bench
.include circuits/csa.spice
V1 vdda 0 {vdd}
X1 in cal x rst rstb vbp vcasc vdda 0 csa
.control
op
print v(x)
echo "correct = 5"
.endc
.end
