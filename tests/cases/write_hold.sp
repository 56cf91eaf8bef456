* asaki_sram6t storing 1 on Q with its bit line held at a fixed level
* the test sets the parameters above and below, levels on either side of the DC write trip

xabove wl blabove blb vdd vss asaki_sram6t
xbelow wl blbelow blb vdd vss asaki_sram6t
vvdd vdd 0 {vdd}
vvss vss 0 0
vwl wl 0 {vdd}
vblb blb 0 {vdd}
vblabove blabove 0 pwl(0 {vdd} 10n {vdd} 20n {above})
vblbelow blbelow 0 pwl(0 {vdd} 10n {vdd} 20n {below})
.ic v(xabove.q)={vdd} v(xabove.qb)=0 v(xbelow.q)={vdd} v(xbelow.qb)=0

.tran 1n 5u
.meas tran above_held find par('v(xabove.q) - v(xabove.qb)') at=5u
.meas tran below_held find par('v(xbelow.q) - v(xbelow.qb)') at=5u
.meas tran flip_time when v(xbelow.q)=v(xbelow.qb)
