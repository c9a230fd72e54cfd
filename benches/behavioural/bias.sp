.subckt bias en lp vb vt ib_vco ib_div ib_buf vcc vdd vss
vref vbi vss 0.35
rvb vbi vb 1k
cvb vb vss 5p
rvt vbi vt 1k
cvt vt vss 2p
iv vcc ib_vco 100u
id vcc ib_div 100u
ib vcc ib_buf 100u
.ends bias
