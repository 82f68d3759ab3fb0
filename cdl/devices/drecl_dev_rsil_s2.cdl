* drecl_dev_rsil_s2 : one rsil as the wrapper places it
.SUBCKT drecl_dev_rsil_s2 PLUS MINUS VEE
XR1 PLUS MID1 VEE rsil w=1u l=4u b=0
XR2 MID1 MINUS VEE rsil w=1u l=4u b=0
.ENDS drecl_dev_rsil_s2
