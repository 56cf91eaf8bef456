* asaki_sram6t write bench with Q tied to ground through 1 ohm, so the cell starts flipped

rpin xdut.q 0 1
