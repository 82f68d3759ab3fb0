* caps.spice : capacitors around a stored net, written for the flip tests
.subckt toy qi qi_n VEE
C1 qi VEE 1.5f
C2 qi_n qi 2e-15
C3 net_1 VEE 4f
Cw4 VEE qi 0.25fF
.ends toy
