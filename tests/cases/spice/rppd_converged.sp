* rppd_converged : kit rppd from the highest supply to VEE, body on VEE, both ways round
.lib cornerRES.lib res_typ
VTOP top 0 3.465
VEE  vee 0 0
XR1  top vee vee rppd w=1u l=3.85u b=0
XR2  vee top vee rppd w=1u l=3.85u b=0

.control
op
let r1_i1_v = v(n.xr1.nr1#i1) - v(vee)
let r2_i2_v = v(n.xr2.nr1#i2) - v(vee)
print r1_i1_v r2_i2_v
echo drecl_done = 1
.endc
.end
