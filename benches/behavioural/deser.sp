.subckt deser clk res pol half res0 res1 pol0 pol1 vdd vss
ain [clk res pol] [clkd resd pold] sense
.model sense adc_bridge(in_low=0.55 in_high=0.65 rise_delay=1e-13 fall_delay=1e-13)
ahalf one clkd zero zero h hb toggle
.model toggle d_tff(clk_delay=60p)
ar1 resd clkd zero zero r1 r1b flop
ar0 r1 clkd zero zero r0 r0b flop
ap1 pold clkd zero zero p1 p1b flop
ap0 p1 clkd zero zero p0 p0b flop
awr0 r0 hb zero zero wr0 wr0b flop
awr1 r1 hb zero zero wr1 wr1b flop
awp0 p0 hb zero zero wp0 wp0b flop
awp1 p1 hb zero zero wp1 wp1b flop
.model flop d_dff(clk_delay=60p set_delay=1p reset_delay=1p)
aone one high
.model high d_pullup
azero zero low
.model low d_pulldown
aout [h wr0 wr1 wp0 wp1] [half res0 res1 pol0 pol1] drive
.model drive dac_bridge(out_low=0 out_high=1.2 t_rise=30p t_fall=30p)
.ends deser
