# ------------------------------------------------------------------------------
# drecl_garbled.yaml : unclosed flow mapping
# ------------------------------------------------------------------------------
name: drecl_garbled
topology: buffer
load: {resistor: rppd, swing_mv: 300
supply_v: 3.3
