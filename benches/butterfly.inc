* forcing paths and sweeps shared by the hold and read benches
* the path not in use is opened to 1e15 ohm, which leaks under 1 fA; alter rather than
* alterparam and reset, because a reset draws the mismatch anew unless a seed option is set

* the default gmin of 1e-12 S across the reverse-biased junctions holds the curves low
* when the cell's own currents are small: 10 mV of hold SNM at ss, -40 C, 0.57 V
.option gmin=1e-15

vfq fq 0 0
rfq fq xdut.q 1e-3
vfqb fqb 0 0
rfqb fqb xdut.qb 1e15

.control
let top = @vvdd[dc]
dc vfq 0 $&top 1m
wrdata curve_qb.txt v(xdut.qb)
alter rfq resistance = 1e15
alter rfqb resistance = 1e-3
dc vfqb 0 $&top 1m
wrdata curve_q.txt v(xdut.q)
.endc
