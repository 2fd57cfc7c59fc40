* appvelt hold margin, butterfly of the open half-cells
.include spice/cell8t.sp

vdd vdd 0 {vdd}
vin in 0 0
vwwl wwl 0 0

* hold condition: word line off, bitlines precharged
x1 in q vdd wwl vdd 0 halfcell
x2 in qb vdd wwl vdd 0 halfcell

.dc vin 0 {vdd} 0.005

.control
save in q qb vdd
run
wrdata hold_curves.txt v(q) v(qb) v(vdd)
quit
.endc
.end
