.subckt refsq ref_in en clk vdd vss
rterm ref_in vss 50
bsq clk vss v = 0.6 + 0.6 * tanh(v(ref_in) / 0.02)
.ends refsq
