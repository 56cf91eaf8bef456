* asaki_sram6t hold butterfly

xdut wl bl blb vdd vss asaki_sram6t
vvdd vdd 0 {vdd}
vvss vss 0 0
vwl wl 0 0
vbl bl 0 {vdd}
vblb blb 0 {vdd}

.include butterfly.inc
.end
