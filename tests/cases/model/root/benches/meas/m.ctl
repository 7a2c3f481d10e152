* m.ctl
let m = 1
