.subckt tspcdiv8 inp inn en div vdd vss
bsign sign vss v = 1.2 * u(v(inp) - v(inn))
ain [sign] [signd] sense
.model sense adc_bridge(in_low=0.59 in_high=0.61 rise_delay=1e-13 fall_delay=1e-13)
adiv signd q divide
.model divide d_fdiv(div_factor=8 high_cycles=4 i_count=0 rise_delay=60p fall_delay=60p)
aout [q] [div] drive
.model drive dac_bridge(out_low=0 out_high=1.2 t_rise=40p t_fall=40p)
.ends tspcdiv8
