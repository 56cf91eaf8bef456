* asaki_sram6t write bench with one storage node tied to ground through 1 ohm, so one side starts flipped

rpin xdut.%node% 0 1
