* read or hold butterfly of asaki_sram6t by rotated axes, after Seevinck
* the test replaces each %name% by the device name or size from layout/sizes.tcl,
* and %wordline% by the word-line level

vvdd vdd 0 {vdd}
vwl wl 0 %wordline%
vbl bl 0 {vdd}
vblb blb 0 {vdd}
vu u 0 0

* half driving qb from q
xpd1 qb1 q1 0 0 %nfet% w=%pd_w% l=%pd_l%
xpu1 qb1 q1 vdd vdd %pfet% w=%pu_w% l=%pu_l%
xpg1 blb wl qb1 0 %nfet% w=%pg_w% l=%pg_l%
bq1 q1 0 v = v(qb1) + sqrt(2) * v(u)

* half driving q from qb
xpd0 q0 qb0 0 0 %nfet% w=%pd_w% l=%pd_l%
xpu0 q0 qb0 vdd vdd %pfet% w=%pu_w% l=%pu_l%
xpg0 bl wl q0 0 %nfet% w=%pg_w% l=%pg_l%
bqb0 qb0 0 v = v(q0) - sqrt(2) * v(u)

.control
let top = @vvdd[dc]
let reach = top / sqrt(2)
let start = -reach
dc vu $&start $&reach 0.25m
let gap = (v(u) + sqrt(2) * v(qb1)) - (sqrt(2) * v(q0) - v(u))
let opposite = -gap
* the halves are alike, so the metastable point is at u = 0 and splits the lobes
meas dc upper_gap max gap from=$&start to=0
meas dc lower_gap max opposite from=0 to=$&reach
let upper_lobe_mv = 1000 * upper_gap / sqrt(2)
let lower_lobe_mv = 1000 * lower_gap / sqrt(2)
print upper_lobe_mv lower_lobe_mv
.endc
