* garbled.spice : a capacitor whose value cannot be read, written for the flip tests
.subckt toy qi VEE
C1 qi VEE lots
.ends toy
