* asaki_sram6t leakage of each stored state, one instance a state
* word line low and bit lines at vdd; every instance has its own supply, ground and bit-line sources

xone wl blone blbone vddone vssone asaki_sram6t
vvddone vddone 0 {vdd}
vvssone vssone 0 0
vblone blone 0 {vdd}
vblbone blbone 0 {vdd}

xzero wl blzero blbzero vddzero vsszero asaki_sram6t
vvddzero vddzero 0 {vdd}
vvsszero vsszero 0 0
vblzero blzero 0 {vdd}
vblbzero blbzero 0 {vdd}

vwl wl 0 0
.option gmin=1e-15
.nodeset v(xone.q)={vdd} v(xone.qb)=0 v(xzero.q)=0 v(xzero.qb)={vdd}

.control
op
let one_state_mv = 1000 * (v(xone.q) - v(xone.qb))
let zero_state_mv = 1000 * (v(xzero.qb) - v(xzero.q))
let one_leak_pa = -1e12 * (i(vvddone) + i(vblone) + i(vblbone))
let zero_leak_pa = -1e12 * (i(vvddzero) + i(vblzero) + i(vblbzero))
* the return current through ground gives the sense independently of the sources' sign convention
let one_ground_pa = 1e12 * i(vvssone)
let zero_ground_pa = 1e12 * i(vvsszero)
print one_state_mv zero_state_mv one_leak_pa zero_leak_pa one_ground_pa zero_ground_pa
.endc
