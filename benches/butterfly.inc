* forcing paths and sweeps shared by the hold and read benches
* the path not in use is opened to 1e15 ohm, which leaks under 1 fA

.param rq=1e-3 rqb=1e15
vfq fq 0 0
rfq fq xdut.q {rq}
vfqb fqb 0 0
rfqb fqb xdut.qb {rqb}

.control
let top = @vvdd[dc]
dc vfq 0 $&top 1m
wrdata curve_qb.txt v(xdut.qb)
alterparam rq=1e15
alterparam rqb=1e-3
reset
dc vfqb 0 $&top 1m
wrdata curve_q.txt v(xdut.q)
.endc
