# device sizes of asaki_sram6t_regular in um, the usage line's sizes with the
# regular-threshold nfet_01v8 as pull-down and pass gate: a size set drawn and
# signed off beside the shipped cell to check the floorplan across the search
set sizes(nfet) sky130_fd_pr__nfet_01v8
set sizes(pfet) sky130_fd_pr__pfet_01v8_lvt

set sizes(pd_w) 0.84
set sizes(pd_l) 0.15
set sizes(pg_w) 0.42
set sizes(pg_l) 0.15
set sizes(pu_w) 0.42
set sizes(pu_l) 0.35
