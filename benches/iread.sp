* asaki_sram6t read current in both stored states
* word line and bit lines at vdd; the current drawn from the bit line on the side that stores 0

xdut wl bl blb vdd vss asaki_sram6t
vvdd vdd 0 {vdd}
vvss vss 0 0
vwl wl 0 {vdd}
vbl bl 0 {vdd}
vblb blb 0 {vdd}
.param high=0
.nodeset v(xdut.q)={high * vdd} v(xdut.qb)={(1 - high) * vdd}

.control
let top = @vvdd[dc]

* q storing 0, read through BL
op
let held = v(xdut.qb) - v(xdut.q)
let read_current_q0_ua = -1e6 * i(vbl)
if held > top / 2
  print read_current_q0_ua
  set read_q0 = $&read_current_q0_ua
else
  echo "iread: the cell did not hold Q low"
end

* q storing 1, read through BLB
alterparam high=1
reset
op
let held = v(xdut.q) - v(xdut.qb)
let read_current_q1_ua = -1e6 * i(vblb)
if held > top / 2
  print read_current_q1_ua
  set read_q1 = $&read_current_q1_ua
else
  echo "iread: the cell did not hold Q high"
end

* the cell's figure is the weaker state
if $?read_q0 and $?read_q1
  let read_current_ua = $read_q0
  if $read_q1 < $read_q0
    let read_current_ua = $read_q1
  end
  print read_current_ua
end
.endc
.end
