* two-level sg13_lv netlist for the lv_devices and lv_max tests
.global bias

* parent ahead of its child
.subckt driver in out vdd vss
xinv1 in mid vdd vss inverter w=2u
xinv2 mid out vdd vss inverter
+ w=4u ; second stage
xc1 out vss cap_cmim w=5u l=5u
xhv out in vss vss sg13_hv_nmos w=1u l=0.45u
.ends driver

.subckt Inverter a y vdd vss params: w=1u
* pull-up and pull-down
XP y a vdd vdd sg13_lv_pmos w={2*w} l=0.13u m=2
xn y a tail vss sg13_lv_nmos w = {w} l=0.13u ; tail shared with xt
+ ng=2
xt tail bias gnd vss sg13_lv_nmos w=1u l=0.13u
.ends

xdrv in out vdd 0 driver
