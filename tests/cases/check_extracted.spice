* asaki_sram6t in the form that Magic extracts it: numbered devices, storage nodes in lower case, wiring capacitors
.subckt asaki_sram6t WL BL BLB VDD VSS
X0 BLB WL qb VSS sky130_fd_pr__nfet_01v8_lvt ad=0.4788 pd=3.93 as=0.2037 ps=1.96 w=1.68 l=0.8
X1 BL WL q VSS sky130_fd_pr__nfet_01v8_lvt ad=0.4788 pd=3.93 as=0.2037 ps=1.96 w=1.68 l=0.8
X2 VDD qb q VDD sky130_fd_pr__pfet_01v8_lvt ad=0.1197 pd=1.41 as=0.1197 ps=1.41 w=0.42 l=6
X3 VDD q qb VDD sky130_fd_pr__pfet_01v8_lvt ad=0.1197 pd=1.41 as=0.1197 ps=1.41 w=0.42 l=6
X4 q qb VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.2037 pd=1.96 as=0.2394 ps=2.25 w=0.84 l=0.35
X5 qb q VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.2037 pd=1.96 as=0.2394 ps=2.25 w=0.84 l=0.35
Cw0 BL BLB 7.857e-17
Cw1 BL q 3.272e-17
Cw2 q qb 5.5282e-16
.ends asaki_sram6t
