* asaki_sram6t write trip of both sides
* one cell only: several cells in one deck gave false trips

xdut wl bl blb vdd vss asaki_sram6t
vvdd vdd 0 {vdd}
vvss vss 0 0
vwl wl 0 {vdd}
.param high=1
vbl bl 0 pwl(0 {vdd} 1 {(1 - high) * vdd})
vblb blb 0 pwl(0 {vdd} 1 {high * vdd})
.nodeset v(xdut.q)={high * vdd} v(xdut.qb)={(1 - high) * vdd}

* the bit line falls over 1 s so that the cell follows its stable state; a dc sweep
* can jump past a stable middle state at a fold and give the fold as the trip
* gear, because the trapezoidal rule rings across q = qb as the cell falls off a fold
.option method=gear

.control
let top = @vvdd[dc]
let half = 500 * top

* bl side, q storing 1
tran 100u 1 0 100u
let write_start_q_mv = 1000 * v(xdut.q)[0]
let write_start_qb_mv = 1000 * v(xdut.qb)[0]
print write_start_q_mv write_start_qb_mv
if write_start_q_mv > half and write_start_qb_mv < half
  meas tran trip_bl find v(bl) when v(xdut.q)=v(xdut.qb)
  let write_trip_bl_mv = 1000 * trip_bl
  print write_trip_bl_mv
  set trip_bl = $&write_trip_bl_mv
else
  echo "write: the cell did not start with q high"
end

* blb side, qb storing 1; a reset keeps the mismatch draw when a seed is set
alterparam high=0
reset
tran 100u 1 0 100u
let write_start_blb_q_mv = 1000 * v(xdut.q)[0]
let write_start_blb_qb_mv = 1000 * v(xdut.qb)[0]
print write_start_blb_q_mv write_start_blb_qb_mv
if write_start_blb_qb_mv > half and write_start_blb_q_mv < half
  meas tran trip_blb find v(blb) when v(xdut.q)=v(xdut.qb)
  let write_trip_blb_mv = 1000 * trip_blb
  print write_trip_blb_mv
  set trip_blb = $&write_trip_blb_mv
else
  echo "write: the cell did not start with qb high"
end

* the cell's figure is the lower side; vectors of the first sweep are gone with its plot
if $?trip_bl and $?trip_blb
  let write_trip_mv = $trip_bl
  if $trip_blb < $trip_bl
    let write_trip_mv = $trip_blb
  end
  print write_trip_mv
end
.endc
.end
