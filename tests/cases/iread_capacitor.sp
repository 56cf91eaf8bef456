* asaki_sram6t read current from the fall of bit lines held by 1 nF capacitors, one instance a state
* word line at vdd; the bit lines start at vdd and then float, so each draws C dV/dt

xzero wl blzero blbzero vdd vss asaki_sram6t
czero blzero 0 1n
czerob blbzero 0 1n

xone wl blone blbone vdd vss asaki_sram6t
cone blone 0 1n
coneb blbone 0 1n

vvdd vdd 0 {vdd}
vvss vss 0 0
vwl wl 0 {vdd}
.ic v(blzero)={vdd} v(blbzero)={vdd} v(blone)={vdd} v(blbone)={vdd}
.nodeset v(xzero.q)=0 v(xzero.qb)={vdd} v(xone.q)={vdd} v(xone.qb)=0

* a 1 us window lowers the reading bit line by about 1.3 mV, which changes its current by well under 0.1 %
.control
tran 1n 1u
foreach line blzero blbzero blone blbone
  meas tran start_$line find v($line) at=0
  meas tran end_$line find v($line) at=1u
end
meas tran zero_q find v(xzero.q) at=1u
meas tran zero_qb find v(xzero.qb) at=1u
meas tran one_q find v(xone.q) at=1u
meas tran one_qb find v(xone.qb) at=1u
let zero_bl_ua = 1e6 * 1n * (start_blzero - end_blzero) / 1u
let zero_blb_ua = 1e6 * 1n * (start_blbzero - end_blbzero) / 1u
let one_bl_ua = 1e6 * 1n * (start_blone - end_blone) / 1u
let one_blb_ua = 1e6 * 1n * (start_blbone - end_blbone) / 1u
let zero_state_mv = 1000 * (zero_qb - zero_q)
let one_state_mv = 1000 * (one_q - one_qb)
print zero_bl_ua zero_blb_ua one_bl_ua one_blb_ua zero_state_mv one_state_mv
.endc
