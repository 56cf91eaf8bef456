* asaki_sram6t bit-line capacitance in both stored states
* word line low, bit lines at vdd; the capacitance at BL by its small-signal current and by the charge of a 10 mV step

xdut wl bl blb vdd vss asaki_sram6t
vvdd vdd 0 {vdd}
vvss vss 0 0
vwl wl 0 0
vbl bl 0 dc {vdd} ac 1 pwl(0 {vdd} 1n {vdd} 2n {vdd - 0.01})
vblb blb 0 {vdd}
.param high=0
.nodeset v(xdut.q)={high * vdd} v(xdut.qb)={(1 - high) * vdd}

* the ac analysis solves its own operating point from the same nodeset, so the op
* before it shows the state it runs in. The charge is taken 100 ns after the step,
* less the leakage that the bit line drew before it. A run to 300 ns moved it by 0.02 %.
.control
let top = @vvdd[dc]

* q storing 0
op
let held = v(xdut.qb) - v(xdut.q)
let leak = i(vbl)
set held_q0 = $&held
set leak_q0 = $&leak
ac lin 1 1meg 1meg
let capacitance = -1e15 * imag(i(vbl)) / (2 * pi * 1e6)
set ac_q0 = $&capacitance
tran 5p 102n
meas tran drawn integ i(vbl) from=0 to=102n
meas tran high_end find v(xdut.qb) at=102n
meas tran low_end find v(xdut.q) at=102n
let bitline_ac_q0_ff = $ac_q0
let bitline_charge_q0_ff = 1e15 * (drawn - $leak_q0 * 102n) / 0.01
if $held_q0 > top / 2 and high_end - low_end > top / 2
  print bitline_ac_q0_ff bitline_charge_q0_ff
else
  echo "bitline: the cell did not hold Q low"
  unset ac_q0
end

* q storing 1
alterparam high=1
reset
op
let held = v(xdut.q) - v(xdut.qb)
let leak = i(vbl)
set held_q1 = $&held
set leak_q1 = $&leak
ac lin 1 1meg 1meg
let capacitance = -1e15 * imag(i(vbl)) / (2 * pi * 1e6)
set ac_q1 = $&capacitance
tran 5p 102n
meas tran drawn integ i(vbl) from=0 to=102n
meas tran high_end find v(xdut.q) at=102n
meas tran low_end find v(xdut.qb) at=102n
let bitline_ac_q1_ff = $ac_q1
let bitline_charge_q1_ff = 1e15 * (drawn - $leak_q1 * 102n) / 0.01
if $held_q1 > top / 2 and high_end - low_end > top / 2
  print bitline_ac_q1_ff bitline_charge_q1_ff
else
  echo "bitline: the cell did not hold Q high"
  unset ac_q1
end

* the cell's figure is the larger state by the ac method
if $?ac_q0 and $?ac_q1
  let bitline_ff = $ac_q0
  if $ac_q1 > $ac_q0
    let bitline_ff = $ac_q1
  end
  print bitline_ff
end
.endc
.end
