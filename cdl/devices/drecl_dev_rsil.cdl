* drecl_dev_rsil : one rsil as the wrapper places it
.SUBCKT drecl_dev_rsil PLUS MINUS VEE
XR1 PLUS MINUS VEE rsil w=1u l=4u b=0
.ENDS drecl_dev_rsil
