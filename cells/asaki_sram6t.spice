* asaki_sram6t, written by layout/schematic.tcl from layout/sizes.tcl
.subckt asaki_sram6t WL BL BLB VDD VSS
XPD0 Q QB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35
XPD1 QB Q VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35
XPG0 BL WL Q VSS sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.8
XPG1 BLB WL QB VSS sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.8
XPU0 Q QB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=6
XPU1 QB Q VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=6
.ends asaki_sram6t
