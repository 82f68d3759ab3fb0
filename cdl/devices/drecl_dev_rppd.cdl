* drecl_dev_rppd : one rppd as the wrapper places it
.SUBCKT drecl_dev_rppd PLUS MINUS VEE
XR1 PLUS MINUS VEE rppd w=1u l=4u b=0
.ENDS drecl_dev_rppd
