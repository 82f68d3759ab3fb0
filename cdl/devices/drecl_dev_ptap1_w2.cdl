* drecl_dev_ptap1_w2 : one ptap1 as the wrapper places it
.SUBCKT drecl_dev_ptap1_w2 VEE
.ENDS drecl_dev_ptap1_w2
