* asaki_sram6t in the write of the bl side with q forced by a source
* at each q the bit line at which vq carries no current holds q there

xdut wl bl blb vdd vss asaki_sram6t
vvdd vdd 0 {vdd}
vvss vss 0 0
vwl wl 0 {vdd}
vblb blb 0 {vdd}
vbl bl 0 {vdd}
vq xdut.q 0 {vdd}

.control
let top = @vvdd[dc]
dc vbl 0 $&top 1m vq 0.25 $&top 2m
wrdata locus.txt i(vq) v(xdut.qb) v(xdut.q)
.endc
