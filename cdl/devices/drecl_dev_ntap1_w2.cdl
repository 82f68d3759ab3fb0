* drecl_dev_ntap1_w2 : one ntap1 as the wrapper places it
.SUBCKT drecl_dev_ntap1_w2 VCC
.ENDS drecl_dev_ntap1_w2
