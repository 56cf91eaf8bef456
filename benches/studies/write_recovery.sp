* asaki_sram6t storage-node recovery after a write
* q is written from 1 to 0 by a 4 ns word-line pulse; qb is then lifted by the pull-up alone,
* and a second pulse 1 ns later reads the cell with both bit lines held at vdd

xdut wl bl blb vdd vss asaki_sram6t
vvdd vdd 0 {vdd}
vvss vss 0 0
.param gap=1n
vbl bl 0 pwl(0 {vdd} 0.9n {vdd} 1n 0 5.1n 0 5.2n {vdd})
vblb blb 0 {vdd}
vwl wl 0 pwl(0 0 1n 0 1.1n {vdd} 5n {vdd} 5.1n 0 {5.1n + gap} 0 {5.2n + gap} {vdd} {9.1n + gap} {vdd} {9.2n + gap} 0)
.ic v(xdut.q)={vdd} v(xdut.qb)=0

.control
let top = @vvdd[dc]
tran 10p 3u uic
meas tran qb_at_close find v(xdut.qb) at=5.1n
meas tran qb_in_read find v(xdut.qb) at=10n
meas tran q_in_read find v(xdut.q) at=10n
meas tran q_settled find v(xdut.q) at=2.99u
meas tran qb_settled find v(xdut.qb) at=2.99u
alterparam gap=300n
reset
tran 10p 400n uic
meas tran qb_end_of_write find v(xdut.qb) at=5.1n
let level = 0.9 * top
meas tran recovery_ns when v(xdut.qb)=$&level rise=1 from=5.1n
let recovery_ns = (recovery_ns - 5.1e-9) * 1e9
print recovery_ns
.endc
.end
