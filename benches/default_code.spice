* default code DG = 2, DH = 2 (dg0 and dh0 are the low bits)
.param cg0=0 cg1=1 ch0=0 ch1=1
