* ------------------------------------------------------------------------------
* latch_extracted.spice : extracted latch with its output stage and one continued line
* ------------------------------------------------------------------------------
.subckt drecl_latch_x1 D D_N CLK CLK_N Q Q_N VB VCC VEE
X0 VCC qi VEE rppd l=2.05u w=2u b=0
X1 t_qcn t VEE rppd l=0.5u w=2u b=0
X2 t_qc t VEE rppd l=0.5u w=2u b=0
X3 e0_qdn e0 VEE rppd l=0.5u w=2u b=0
X4 e0_qd e0 VEE rppd l=0.5u w=2u b=0
X5 et VEE VEE rppd l=3.6u w=2u b=0
X6 VCC qi_n VEE rppd l=2.05u w=2u b=0
XQC e0 CLK t_qc VEE npn13g2 nx=1
XQCN e1 CLK_N t_qcn VEE npn13g2 nx=1
XQT t VB et VEE npn13g2 nx=1
XQHN qi qi_n e1 VEE
+ npn13g2 nx=1
XQDN qi D_N e0_qdn VEE npn13g2 nx=1
XQD qi_n D e0_qd VEE npn13g2 nx=1
XQH qi_n qi e1 VEE npn13g2 nx=1
X8 VCC Q VEE rppd l=2.05u w=2u b=0
X9 VCC Q_N VEE rppd l=2.05u w=2u b=0
X11 bs VEE VEE rppd l=3.6u w=2u b=0
XQB Q_N qi be VEE npn13g2 nx=1
XQBN Q qi_n be VEE npn13g2 nx=1
XQBD be be bt VEE npn13g2 nx=1
XQBT bt VB bs VEE npn13g2 nx=1
Cw17 qi qi_n 1.22131e-15
.ends drecl_latch_x1
