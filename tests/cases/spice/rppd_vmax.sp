* rppd_vmax : the same rppd with the card's vmax lowered below and above its end-node voltage
.lib cornerRES.lib res_typ
VTOP top 0 3.465
VEE  vee 0 0
XR1  top vee vee rppd w=1u l=3.85u b=0
XR2  vee top vee rppd w=1u l=3.85u b=0
XR3  top vee vee rppd w=1u l=3.85u b=0

.control
* the limit of XR3 lies between its end node (3.35 V) and its terminal (3.465 V)
altermod xr1:res_rppd vmax=3.0
altermod xr2:res_rppd vmax=3.0
altermod xr3:res_rppd vmax=3.4
op
let r3_i1_v = v(n.xr3.nr1#i1) - v(vee)
print r3_i1_v
echo drecl_done = 1
.endc
.end
