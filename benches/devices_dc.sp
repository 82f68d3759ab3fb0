* devices_dc : dc figures of the wrapper's npn13G2, rppd and rsil
VEE vee 0 0

* npn13G2 at a fixed Vbe, one and two fingers
VC1 c1 0 1.5
VC2 c2 0 1.5
VBE b 0 0.85
X1 c1 b 0 vee drecl_dev_npn13g2_nx1
X2 c2 b 0 vee drecl_dev_npn13g2_nx2

* npn13G2 with 1 mA pulled from its emitter
VC3 c3 0 1.5
VB3 b3 0 1.0
IE3 e3 0 1m
X3 c3 b3 e3 vee drecl_dev_npn13g2_nx1

* resistors across 0.1 V
VR1 r1 0 0.1
VR2 r2 0 0.1
X4 r1 0 vee drecl_dev_rppd
X5 r2 0 vee drecl_dev_rsil

.control
op
let npn_nx2_ratio = i(VC2) / i(VC1)
let npn_beta = i(VC1) / i(VBE) * (1 + i(VC2) / i(VC1))
let npn_vbe_1ma_v = 1.0 - v(e3)
let rppd_w1_l4_ohm = -0.1 / i(VR1)
let rsil_w1_l4_ohm = -0.1 / i(VR2)
print npn_nx2_ratio npn_beta npn_vbe_1ma_v rppd_w1_l4_ohm rsil_w1_l4_ohm
.endc
.end
