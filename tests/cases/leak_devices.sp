* single devices of asaki_sram6t biased as in each stored state, word line low and bit lines at vdd
* %PD0% and the like stand for the device's model and size in the cell; every device has its own source at vdd

.option gmin=1e-15

* state one, q at vdd and qb at 0
* off with vdd across
xpd0one pd0one 0 0 0 %PD0%
vpd0one pd0one 0 {vdd}
xpg1one pg1one 0 0 0 %PG1%
vpg1one pg1one 0 {vdd}
xpu1one 0 pu1one pu1one pu1one %PU1%
vpu1one pu1one 0 {vdd}

* no voltage across
xpg0one pg0one 0 pg0one 0 %PG0%
vpg0one pg0one 0 {vdd}
xpd1one 0 pd1one 0 0 %PD1%
vpd1one pd1one 0 {vdd}
xpu0one pu0one 0 pu0one pu0one %PU0%
vpu0one pu0one 0 {vdd}

* state zero, q at 0 and qb at vdd
* off with vdd across
xpd1zero pd1zero 0 0 0 %PD1%
vpd1zero pd1zero 0 {vdd}
xpg0zero pg0zero 0 0 0 %PG0%
vpg0zero pg0zero 0 {vdd}
xpu0zero 0 pu0zero pu0zero pu0zero %PU0%
vpu0zero pu0zero 0 {vdd}

* no voltage across
xpg1zero pg1zero 0 pg1zero 0 %PG1%
vpg1zero pg1zero 0 {vdd}
xpd0zero 0 pd0zero 0 0 %PD0%
vpd0zero pd0zero 0 {vdd}
xpu1zero pu1zero 0 pu1zero pu1zero %PU1%
vpu1zero pu1zero 0 {vdd}

.control
op
let one_pull_down_pa = -1e12 * i(vpd0one)
let one_pass_gate_pa = -1e12 * i(vpg1one)
let one_pull_up_pa = -1e12 * i(vpu1one)
let one_off_pa = one_pull_down_pa + one_pass_gate_pa + one_pull_up_pa
let one_rest_pa = -1e12 * (i(vpg0one) + i(vpd1one) + i(vpu0one))
let zero_pull_down_pa = -1e12 * i(vpd1zero)
let zero_pass_gate_pa = -1e12 * i(vpg0zero)
let zero_pull_up_pa = -1e12 * i(vpu0zero)
let zero_off_pa = zero_pull_down_pa + zero_pass_gate_pa + zero_pull_up_pa
let zero_rest_pa = -1e12 * (i(vpg1zero) + i(vpd0zero) + i(vpu1zero))
print one_pull_down_pa one_pass_gate_pa one_pull_up_pa one_off_pa one_rest_pa
print zero_pull_down_pa zero_pass_gate_pa zero_pull_up_pa zero_off_pa zero_rest_pa
.endc
