* spread.ctl: the largest value of a vector less its smallest (time walk over charges).
* In:  mvals (vector of at least two values)   Out: mspread
let mspread = vecmax(mvals) - vecmin(mvals)
