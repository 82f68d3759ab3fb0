* drecl_bias : schematic written from cells/drecl_bias.yaml
.SUBCKT drecl_bias VB VCC VEE
Q2 M N2 VEE VEE npn13G2 le=0.9u we=0.07u Nx=1
Q1 P N1 M VEE npn13G2 le=0.9u we=0.07u Nx=1
QF K P VB VEE npn13G2 le=0.9u we=0.07u Nx=1
QDF VCC VCC K VEE npn13G2 le=0.9u we=0.07u Nx=1
XRT VCC P VEE rppd w=2u l=9.79u b=0
XRA1 P N1 VEE rppd w=1u l=3.85u b=0
XRB1 N1 M VEE rppd w=1u l=9.46u b=0
XRA2 M N2 VEE rppd w=1u l=3.85u b=0
XRB2 N2 VEE VEE rppd w=1u l=9.46u b=0
XRC VCC N1 VEE rppd w=0.5u l=9.57u b=0
XRF VB VEE VEE rppd w=0.5u l=8.78u b=0
.ENDS drecl_bias
