* asaki_sram6t leakage in both stored states
* word line low, bit lines at vdd; current delivered by the supply and both bit lines

xdut wl bl blb vdd vss asaki_sram6t
vvdd vdd 0 {vdd}
vvss vss 0 0
vwl wl 0 0
vbl bl 0 {vdd}
vblb blb 0 {vdd}
.param high=1
.nodeset v(xdut.q)={high * vdd} v(xdut.qb)={(1 - high) * vdd}

* the default gmin of 1e-12 S puts about 0.6 pA across each reverse-biased junction,
* 3 pA in all, twice the cell's own leakage at 27 C
.option gmin=1e-15

.control
let top = @vvdd[dc]
op
let state_one = v(xdut.q) - v(xdut.qb)
let leak_one = -(i(vvdd) + i(vbl) + i(vblb))
alterparam high=0
reset
op
let state_zero = v(xdut.qb) - v(xdut.q)
let leak_zero = -(i(vvdd) + i(vbl) + i(vblb))
if op1.state_one > top / 2 and state_zero > top / 2
  let cell_leakage_pa = 1e12 * max(op1.leak_one, leak_zero)
  print cell_leakage_pa
else
  echo "leak: a stored state did not hold"
end
.endc
.end
