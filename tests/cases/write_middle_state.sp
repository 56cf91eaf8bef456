* instance delvto of one sf cell whose write falls from the first fold onto the read
* butterfly's middle state with q still above qb; absolute values, the corner's own
* delvto included. A reset drops them, so in the write bench only the bl side has them

.control
alter @m.xdut.xpd0.msky130_fd_pr__nfet_01v8_lvt[delvto] = -0.0591535
alter @m.xdut.xpd1.msky130_fd_pr__nfet_01v8_lvt[delvto] = -0.063731
alter @m.xdut.xpg0.msky130_fd_pr__nfet_01v8_lvt[delvto] = -0.0459397
alter @m.xdut.xpg1.msky130_fd_pr__nfet_01v8_lvt[delvto] = -0.0267302
alter @m.xdut.xpu0.msky130_fd_pr__pfet_01v8_lvt[delvto] = -0.168633
alter @m.xdut.xpu1.msky130_fd_pr__pfet_01v8_lvt[delvto] = -0.181562
print @m.xdut.xpd0.msky130_fd_pr__nfet_01v8_lvt[delvto]
print @m.xdut.xpd1.msky130_fd_pr__nfet_01v8_lvt[delvto]
print @m.xdut.xpg0.msky130_fd_pr__nfet_01v8_lvt[delvto]
print @m.xdut.xpg1.msky130_fd_pr__nfet_01v8_lvt[delvto]
print @m.xdut.xpu0.msky130_fd_pr__pfet_01v8_lvt[delvto]
print @m.xdut.xpu1.msky130_fd_pr__pfet_01v8_lvt[delvto]
.endc
