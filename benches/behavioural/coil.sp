.subckt coil p n ct
* ideal tank inductor, 0.5 nH a half, Q 10 at 5 GHz
lp p ct 0.5n
rp p ct 1.57k
ln n ct 0.5n
rn n ct 1.57k
.ends coil
