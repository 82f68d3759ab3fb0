* drecl_dev_ntap1 : one ntap1 as the wrapper places it
.SUBCKT drecl_dev_ntap1 VCC
.ENDS drecl_dev_ntap1
