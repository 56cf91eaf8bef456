# device sizes of asaki_sram6t in um, read by the schematic writer and the layout script

set sizes(nfet) sky130_fd_pr__nfet_01v8_lvt
set sizes(pfet) sky130_fd_pr__pfet_01v8_lvt

set sizes(pd_w) 0.84
set sizes(pd_l) 0.35
set sizes(pg_w) 1.68
set sizes(pg_l) 0.80
set sizes(pu_w) 0.42
set sizes(pu_l) 6.0
