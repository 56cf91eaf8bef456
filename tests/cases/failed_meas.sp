* a measure that cannot succeed: the node never reaches 1 V
* ngspice prints an Error line for it and still exits 0

v1 a 0 0
r1 a 0 1k

.control
dc v1 0 0.3 10m
meas dc t1 when v(a)=1
print t1
.endc
.end
