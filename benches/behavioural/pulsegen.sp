.subckt pulsegen clk en win pre rclk pclk vdd vss
ain [clk en] [clkd end] sense
.model sense adc_bridge(in_low=0.55 in_high=0.65 rise_delay=1e-13 fall_delay=1e-13)
aopen clkd open delay30
acls clkd close delay55
astrobe clkd strobe delay142
alate clkd late delay400
.model delay30 d_buffer(rise_delay=30p fall_delay=30p)
.model delay55 d_buffer(rise_delay=55p fall_delay=55p)
.model delay142 d_buffer(rise_delay=142p fall_delay=142p)
.model delay400 d_buffer(rise_delay=400p fall_delay=400p)
awin [open ~close end] windig and3
apre [~clkd ~late end] predig and3
apclk [strobe end] pclkdig and2
arclk clkd rclkdig inverter
.model and3 d_and(rise_delay=1p fall_delay=1p)
.model and2 d_and(rise_delay=1p fall_delay=1p)
.model inverter d_inverter(rise_delay=1p fall_delay=1p)
aout [windig predig rclkdig pclkdig] [win pre rclk pclk] drive
.model drive dac_bridge(out_low=0 out_high=1.2 t_rise=8p t_fall=8p)
.ends pulsegen
