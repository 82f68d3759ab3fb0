* rppd_stage : one CML stage with rppd loads, tail and base divider at the highest supply
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
VCC  vcc 0 3.465
VEE  vee 0 0
VA   a   0 3.465
VAN  an  0 3.165
XRL1 vcc yn vee rppd w=2u l=2.05u b=0
XRL2 vcc y  vee rppd w=2u l=2.05u b=0
XQ1  yn a  e vee npn13g2 nx=1
XQ2  y  an e vee npn13g2 nx=1
XRB1 vcc b vee rppd w=1u l=9.46u b=0
XRB2 b vee vee rppd w=1u l=3.85u b=0
XQT  e b s vee npn13g2 nx=1
XRT  s vee vee rppd w=2u l=3.6u b=0

.control
op
let y_v  = v(y)
let yn_v = v(yn)
let e_v  = v(e)
let s_v  = v(s)
print y_v yn_v e_v s_v
echo drecl_done = 1
.endc
.end
