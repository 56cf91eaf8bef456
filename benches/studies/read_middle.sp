* asaki_sram6t read started near the middle point of the butterfly
* word line and both bit lines at vdd; the cell starts from q and qb given by start and
* spread, once each side of the separatrix, and is read for 5 us

xdut wl bl blb vdd vss asaki_sram6t
vvdd vdd 0 {vdd}
vvss vss 0 0
vwl wl 0 {vdd}
vbl bl 0 {vdd}
vblb blb 0 {vdd}
.param spread=0.24
.ic v(xdut.q)={0.285 + spread / 2} v(xdut.qb)={0.285 - spread / 2}

.control
* without uic: with it every other charge starts from zero and throws the cell off the middle point at once
tran 1n 5u
let captured_q_mv = 1000 * v(xdut.q)[length(v(xdut.q)) - 1]
let captured_qb_mv = 1000 * v(xdut.qb)[length(v(xdut.qb)) - 1]
print captured_q_mv captured_qb_mv
alterparam spread=0.26
reset
tran 1n 5u
let escaped_q_mv = 1000 * v(xdut.q)[length(v(xdut.q)) - 1]
let escaped_qb_mv = 1000 * v(xdut.qb)[length(v(xdut.qb)) - 1]
print escaped_q_mv escaped_qb_mv
.endc
.end
