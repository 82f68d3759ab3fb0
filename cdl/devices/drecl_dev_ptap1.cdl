* drecl_dev_ptap1 : one ptap1 as the wrapper places it
.SUBCKT drecl_dev_ptap1 VEE
.ENDS drecl_dev_ptap1
