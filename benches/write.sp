* asaki_sram6t write trip
* one cell only: several cells in one deck gave false trips

xdut wl bl blb vdd vss asaki_sram6t
vvdd vdd 0 {vdd}
vvss vss 0 0
vwl wl 0 {vdd}
vblb blb 0 {vdd}
vbl bl 0 {vdd}
.nodeset v(xdut.q)={vdd} v(xdut.qb)=0

.control
let top = @vvdd[dc]
dc vbl $&top 0 -0.5m
let write_start_q_mv = 1000 * v(xdut.q)[0]
let write_start_qb_mv = 1000 * v(xdut.qb)[0]
print write_start_q_mv write_start_qb_mv
* a cell that starts with q low would give the trip of the other side or none
if write_start_q_mv > 500 * top and write_start_qb_mv < 500 * top
  meas dc trip when v(xdut.q)=v(xdut.qb)
  let write_trip_mv = 1000 * trip
  print write_trip_mv
else
  echo "write: the cell did not start with q high"
end
.endc
.end
