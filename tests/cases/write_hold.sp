* asaki_sram6t storing 1 on Q with its bit line held at a fixed level
* the test sets the parameter level on one side of the bench's write trip, one run a level

xdut wl bl blb vdd vss asaki_sram6t
vvdd vdd 0 {vdd}
vvss vss 0 0
vwl wl 0 {vdd}
vblb blb 0 {vdd}
vbl bl 0 pwl(0 {vdd} 10n {vdd} 20n {level})
.ic v(xdut.q)={vdd} v(xdut.qb)=0

.tran 1n 5u
.meas tran held find par('v(xdut.q) - v(xdut.qb)') at=5u
