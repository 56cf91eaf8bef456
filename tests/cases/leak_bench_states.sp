* each stored state of benches/leak.sp, included after the bench

.control
let one_state_mv = 1000 * op1.state_one
let zero_state_mv = 1000 * op2.state_zero
let one_leak_pa = 1e12 * op1.leak_one
let zero_leak_pa = 1e12 * op2.leak_zero
print one_state_mv zero_state_mv one_leak_pa zero_leak_pa
.endc
