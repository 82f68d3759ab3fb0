* drecl_dev_npn13g2_nx2 : one npn13G2 as the wrapper places it
.SUBCKT drecl_dev_npn13g2_nx2 C B E VEE
Q1 C B E VEE npn13G2 le=0.9u we=0.07u Nx=2
.ENDS drecl_dev_npn13g2_nx2
