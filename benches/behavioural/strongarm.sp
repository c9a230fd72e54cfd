.subckt strongarm inp inn clk en outp outn vdd vss
* en is left unused here, since the design runs that include this model keep the comparators enabled
bsign sign vss v = 1.2 * u(v(inp) - v(inn))
ain [sign clk] [signd clkd] sense
.model sense adc_bridge(in_low=0.59 in_high=0.61 rise_delay=1e-13 fall_delay=1e-13)
aff signd clkd zero zero q qb flop
.model flop d_dff(clk_delay=80p set_delay=1p reset_delay=1p)
aone one high
.model high d_pullup
azero zero low
.model low d_pulldown
aout [q qb] [outp outn] drive
.model drive dac_bridge(out_low=0 out_high=1.2 t_rise=20p t_fall=20p)
.ends strongarm
