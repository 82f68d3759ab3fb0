* drecl_div2_x1 : schematic written from cells/drecl_div2_x1.yaml
.SUBCKT drecl_div2_x1 CLK CLK_N Q Q_N VB VCC VEE
XRL_M VCC M VEE rppd w=2u l=0.89u b=0
XRL_M_N VCC M_N VEE rppd w=2u l=0.89u b=0
QMD M_N QI_N ME0_QMD VEE npn13G2 le=0.9u we=0.07u Nx=2
XRD_QMD ME0_QMD ME0 VEE rppd w=4u l=0.5u b=0
QMDN M QI ME0_QMDN VEE npn13G2 le=0.9u we=0.07u Nx=2
XRD_QMDN ME0_QMDN ME0 VEE rppd w=4u l=0.5u b=0
QMH M_N M ME1 VEE npn13G2 le=0.9u we=0.07u Nx=2
QMHN M M_N ME1 VEE npn13G2 le=0.9u we=0.07u Nx=2
QMC ME0 CLK_N MT_QMC VEE npn13G2 le=0.9u we=0.07u Nx=2
XRD_QMC MT_QMC MT VEE rppd w=4u l=0.5u b=0
QMCN ME1 CLK MT_QMCN VEE npn13G2 le=0.9u we=0.07u Nx=2
XRD_QMCN MT_QMCN MT VEE rppd w=4u l=0.5u b=0
QMT MT VB MET VEE npn13G2 le=0.9u we=0.07u Nx=2
XRME MET VEE VEE rppd w=2u l=1.66u b=0
XRL_QI VCC QI VEE rppd w=2u l=0.89u b=0
XRL_QI_N VCC QI_N VEE rppd w=2u l=0.89u b=0
QSD QI_N M SE0_QSD VEE npn13G2 le=0.9u we=0.07u Nx=2
XRD_QSD SE0_QSD SE0 VEE rppd w=4u l=0.5u b=0
QSDN QI M_N SE0_QSDN VEE npn13G2 le=0.9u we=0.07u Nx=2
XRD_QSDN SE0_QSDN SE0 VEE rppd w=4u l=0.5u b=0
QSH QI_N QI SE1 VEE npn13G2 le=0.9u we=0.07u Nx=2
QSHN QI QI_N SE1 VEE npn13G2 le=0.9u we=0.07u Nx=2
QSC SE0 CLK ST_QSC VEE npn13G2 le=0.9u we=0.07u Nx=2
XRD_QSC ST_QSC ST VEE rppd w=4u l=0.5u b=0
QSCN SE1 CLK_N ST_QSCN VEE npn13G2 le=0.9u we=0.07u Nx=2
XRD_QSCN ST_QSCN ST VEE rppd w=4u l=0.5u b=0
QST ST VB SET VEE npn13G2 le=0.9u we=0.07u Nx=2
XRSE SET VEE VEE rppd w=2u l=1.66u b=0
XRL_BQ VCC BQ VEE rppd w=2u l=0.89u b=0
XRL_BQ_N VCC BQ_N VEE rppd w=2u l=0.89u b=0
QB BQ_N QI BE_QB VEE npn13G2 le=0.9u we=0.07u Nx=2
XRD_QB BE_QB BE VEE rppd w=4u l=0.5u b=0
QBN BQ QI_N BE_QBN VEE npn13G2 le=0.9u we=0.07u Nx=2
XRD_QBN BE_QBN BE VEE rppd w=4u l=0.5u b=0
QBD BE BE BT VEE npn13G2 le=0.9u we=0.07u Nx=2
QBT BT VB BS VEE npn13G2 le=0.9u we=0.07u Nx=2
XRBE BS VEE VEE rppd w=2u l=1.66u b=0
QFQ VCC BQ Q VEE npn13G2 le=0.9u we=0.07u Nx=1
XRFQ Q VEE VEE rppd w=1u l=8.56u b=0
QFQN VCC BQ_N Q_N VEE npn13G2 le=0.9u we=0.07u Nx=1
XRFQN Q_N VEE VEE rppd w=1u l=8.56u b=0
.ENDS drecl_div2_x1
