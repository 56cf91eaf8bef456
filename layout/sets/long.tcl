# device sizes of asaki_sram6t_long in um, the widest and longest devices of
# the range: a size set drawn and signed off beside the shipped cell to check
# the floorplan across the search
set sizes(nfet) sky130_fd_pr__nfet_01v8_lvt
set sizes(pfet) sky130_fd_pr__pfet_01v8_lvt

set sizes(pd_w) 4.0
set sizes(pd_l) 6.0
set sizes(pg_w) 4.0
set sizes(pg_l) 6.0
set sizes(pu_w) 0.42
set sizes(pu_l) 6.0
