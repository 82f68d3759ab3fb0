* drecl_buf_x1 : schematic written from cells/drecl_buf_x1.yaml
.SUBCKT drecl_buf_x1 A A_N Y Y_N VB VCC VEE
XRL1 VCC Y_N VEE rppd w=2u l=2.05u b=0
XRL2 VCC Y VEE rppd w=2u l=2.05u b=0
Q1 Y_N A E_Q1 VEE npn13G2 le=0.9u we=0.07u Nx=1
XRD_Q1 E_Q1 E VEE rppd w=2u l=0.5u b=0
Q2 Y A_N E_Q2 VEE npn13G2 le=0.9u we=0.07u Nx=1
XRD_Q2 E_Q2 E VEE rppd w=2u l=0.5u b=0
QD E E T VEE npn13G2 le=0.9u we=0.07u Nx=1
QT T VB S VEE npn13G2 le=0.9u we=0.07u Nx=1
XRE S VEE VEE rppd w=2u l=3.6u b=0
.ENDS drecl_buf_x1
