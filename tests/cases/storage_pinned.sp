* a bench with one storage node of xdut held at ground through 1 ohm, so one stored state cannot hold

rpin xdut.%node% 0 1
