* drecl_latch_x1 : schematic written from cells/drecl_latch_x1.yaml
.SUBCKT drecl_latch_x1 D D_N CLK CLK_N Q Q_N VB VCC VEE
XRL_QI VCC QI VEE rppd w=2u l=1.28u b=0
XRL_QI_N VCC QI_N VEE rppd w=2u l=1.28u b=0
QD QI_N D E0_QD VEE npn13G2 le=0.9u we=0.07u Nx=2
XRD_QD E0_QD E0 VEE rppd w=3u l=0.5u b=0
QDN QI D_N E0_QDN VEE npn13G2 le=0.9u we=0.07u Nx=2
XRD_QDN E0_QDN E0 VEE rppd w=3u l=0.5u b=0
QH QI_N QI E1 VEE npn13G2 le=0.9u we=0.07u Nx=2
QHN QI QI_N E1 VEE npn13G2 le=0.9u we=0.07u Nx=2
QC E0 CLK T_QC VEE npn13G2 le=0.9u we=0.07u Nx=2
XRD_QC T_QC T VEE rppd w=3u l=0.5u b=0
QCN E1 CLK_N T_QCN VEE npn13G2 le=0.9u we=0.07u Nx=2
XRD_QCN T_QCN T VEE rppd w=3u l=0.5u b=0
QT T VB ET VEE npn13G2 le=0.9u we=0.07u Nx=2
XRE ET VEE VEE rppd w=2u l=2.31u b=0
XRL_Q VCC Q VEE rppd w=2u l=0.89u b=0
XRL_Q_N VCC Q_N VEE rppd w=2u l=0.89u b=0
QB Q_N QI BE VEE npn13G2 le=0.9u we=0.07u Nx=2
QBN Q QI_N BE VEE npn13G2 le=0.9u we=0.07u Nx=2
QBD BE BE BT VEE npn13G2 le=0.9u we=0.07u Nx=2
QBT BT VB BS VEE npn13G2 le=0.9u we=0.07u Nx=2
XRBE BS VEE VEE rppd w=2u l=1.66u b=0
.ENDS drecl_latch_x1
