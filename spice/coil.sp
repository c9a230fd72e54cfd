.subckt coil p n ct
* plain r, l and c because the kit has no inductor model
* Winding and substrate loss have a q of 20.5 each at 5 GHz, so the q is 10
* there and stays within 1% of it from 4.6 to 5.45 GHz.
lp p winding_p 0.870n
rp winding_p ct 1.336 tc1=3.9e-3  ; aluminium top metal
ln n winding_n 0.870n
rn winding_n ct 1.336 tc1=3.9e-3
rsp p ct 559
rsn n ct 559
cp p ct 25f
cn n ct 25f
.ends coil
