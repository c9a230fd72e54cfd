.subckt cmldiv4 inp inn en ib outp outn vcc vss
bsign sign vss v = 1.2 * u(v(inp) - v(inn))
ain [sign] [signd] sense
.model sense adc_bridge(in_low=0.59 in_high=0.61 rise_delay=1e-13 fall_delay=1e-13)
adiv signd q divide
.model divide d_fdiv(div_factor=4 high_cycles=2 i_count=0 rise_delay=20p fall_delay=20p)
ainv q qb inverter
.model inverter d_inverter(rise_delay=1p fall_delay=1p)
aout [q qb] [outp outn] drive
.model drive dac_bridge(out_low=1.1 out_high=1.5 t_rise=30p t_fall=30p)
cinp inp vss 40f
cinn inn vss 40f
rib ib vss 8k
.ends cmldiv4
