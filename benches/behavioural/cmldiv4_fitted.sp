.subckt cmldiv4_fitted inp inn en ib outp outn vcc vss
+ load_r=1k load_c=10f delay=40p low=1.2 high=1.5 edge=30p

* input load a side
rloadp inp loadp {load_r}
cloadp loadp vss {load_c}
rloadn inn loadn {load_r}
cloadn loadn vss {load_c}

* divide by 4 on the rising crossings of the tank
bsign sign vss v = u(v(inp) - v(inn))
asense [sign] [signd] sense
.model sense adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1e-13 fall_delay=1e-13)
adivide signd q divide
.model divide d_fdiv(div_factor=4 high_cycles=2 i_count=0
+ rise_delay={delay - edge / 2} fall_delay={delay - edge / 2})
ainvert q qb inverter
.model inverter d_inverter(rise_delay=1e-13 fall_delay=1e-13)
adrive [q qb] [outp outn] drive
.model drive dac_bridge(out_low={low} out_high={high} t_rise={edge} t_fall={edge})

* bias input
rib ib vss 8k
.ends cmldiv4_fitted
