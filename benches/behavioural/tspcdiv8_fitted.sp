.subckt tspcdiv8_fitted inp inn en div vdd vss
+ load_c=40f delay=100p edge=40p

* input load a side
cloadp inp vss {load_c}
cloadn inn vss {load_c}

* divide by 8 on the rising crossings of the divide-by-4 output
bsign sign vss v = u(v(inp) - v(inn))
asense [sign] [signd] sense
.model sense adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1e-13 fall_delay=1e-13)
adivide signd q divide
.model divide d_fdiv(div_factor=8 high_cycles=4 i_count=0
+ rise_delay={delay - edge / 2} fall_delay={delay - edge / 2})
adrive [q] [div] drive
.model drive dac_bridge(out_low=0 out_high={vdd} t_rise={edge} t_fall={edge})
.ends tspcdiv8_fitted
