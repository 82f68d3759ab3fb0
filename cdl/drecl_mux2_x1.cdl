* drecl_mux2_x1 : schematic written from cells/drecl_mux2_x1.yaml
.SUBCKT drecl_mux2_x1 A0 A0_N A1 A1_N S S_N Y Y_N VB VCC VEE
XRL_YI VCC YI VEE rppd w=2u l=2.05u b=0
XRL_YI_N VCC YI_N VEE rppd w=2u l=2.05u b=0
QA0 YI_N A0 E0_QA0 VEE npn13G2 le=0.9u we=0.07u Nx=1
XRD_QA0 E0_QA0 E0 VEE rppd w=2u l=0.5u b=0
QA0N YI A0_N E0_QA0N VEE npn13G2 le=0.9u we=0.07u Nx=1
XRD_QA0N E0_QA0N E0 VEE rppd w=2u l=0.5u b=0
QA1 YI_N A1 E1_QA1 VEE npn13G2 le=0.9u we=0.07u Nx=1
XRD_QA1 E1_QA1 E1 VEE rppd w=2u l=0.5u b=0
QA1N YI A1_N E1_QA1N VEE npn13G2 le=0.9u we=0.07u Nx=1
XRD_QA1N E1_QA1N E1 VEE rppd w=2u l=0.5u b=0
QS E1 S T_QS VEE npn13G2 le=0.9u we=0.07u Nx=1
XRD_QS T_QS T VEE rppd w=2u l=0.5u b=0
QSN E0 S_N T_QSN VEE npn13G2 le=0.9u we=0.07u Nx=1
XRD_QSN T_QSN T VEE rppd w=2u l=0.5u b=0
QT T VB ET VEE npn13G2 le=0.9u we=0.07u Nx=1
XRE ET VEE VEE rppd w=2u l=3.6u b=0
XRL_Y VCC Y VEE rppd w=2u l=2.05u b=0
XRL_Y_N VCC Y_N VEE rppd w=2u l=2.05u b=0
QB Y_N YI BE VEE npn13G2 le=0.9u we=0.07u Nx=1
QBN Y YI_N BE VEE npn13G2 le=0.9u we=0.07u Nx=1
QBD BE BE BT VEE npn13G2 le=0.9u we=0.07u Nx=1
QBT BT VB BS VEE npn13G2 le=0.9u we=0.07u Nx=1
XRBE BS VEE VEE rppd w=2u l=3.6u b=0
.ENDS drecl_mux2_x1
