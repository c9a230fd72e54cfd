.subckt tspcdiv8 inp inn en div vdd vss

* enable
xmenp enb en vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmenn enb en vss vss sg13_lv_nmos w=0.3u l=0.13u
xmhead head enb vdd vdd sg13_lv_pmos w=4u l=0.13u  ; 30 mV drop at the converter current
xmstop clkb enb vss vss sg13_lv_nmos w=0.3u l=0.13u  ; holds the clock high while disabled

* input coupling
* The inputs sit at vcc levels. Capacitors move them to the converter's
* own trip point, so no gate here sees more than vdd and the input swing.
xcinp gp inp cap_cmim w=7u l=7u  ; 75 fF, 0.8x of the input swing at the gate
xcinn gn inn cap_cmim w=7u l=7u
xrfp xp gp vss rhigh w=0.5u l=16u  ; 50 kohm, input corner near 200 MHz
xrfn xn gn vss rhigh w=0.5u l=16u

* converter
* Self-biased inverters on a shared header. The buffer runs from the same
* header, so its trip point follows theirs.
xmpp xp gp head vdd sg13_lv_pmos w=4u l=0.13u  ; gain 5 at 1.5 GHz at ss
xmpn xp gp vss vss sg13_lv_nmos w=2u l=0.13u
xmnp xn gn head vdd sg13_lv_pmos w=4u l=0.13u
xmnn xn gn vss vss sg13_lv_nmos w=2u l=0.13u
xmbp clkb xp head vdd sg13_lv_pmos w=2u l=0.13u
xmbn clkb xp vss vss sg13_lv_nmos w=1u l=0.13u
xmcp clk clkb vdd vdd sg13_lv_pmos w=2u l=0.13u  ; drives three clock gates and the wire
xmcn clk clkb vss vss sg13_lv_nmos w=1u l=0.13u

* first stage, divide by 2 on the rising edge
xm1 n1 q1 vdd vdd sg13_lv_pmos w=1u l=0.13u  ; 1.5 GHz at ss
xm2 a1 clk n1 vdd sg13_lv_pmos w=1u l=0.13u
xm3 a1 q1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xm4 b1 clk vdd vdd sg13_lv_pmos w=1u l=0.13u
xm5 b1 a1 m1 vss sg13_lv_nmos w=1u l=0.13u
xm6 m1 clk vss vss sg13_lv_nmos w=1u l=0.13u
xm7 q1 b1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xm8 q1 clk k1 vss sg13_lv_nmos w=1u l=0.13u
xm9 k1 b1 vss vss sg13_lv_nmos w=1u l=0.13u

* second stage
xm10 n2 q2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u  ; half the rate, half the width
xm11 a2 q1 n2 vdd sg13_lv_pmos w=0.5u l=0.13u
xm12 a2 q2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xm13 b2 q1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xm14 b2 a2 m2 vss sg13_lv_nmos w=0.5u l=0.13u
xm15 m2 q1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xm16 q2 b2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xm17 q2 q1 k2 vss sg13_lv_nmos w=0.5u l=0.13u
xm18 k2 b2 vss vss sg13_lv_nmos w=0.5u l=0.13u

* third stage
xm19 n3 q3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xm20 a3 q2 n3 vdd sg13_lv_pmos w=0.5u l=0.13u
xm21 a3 q3 vss vss sg13_lv_nmos w=0.3u l=0.13u
xm22 b3 q2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xm23 b3 a3 m3 vss sg13_lv_nmos w=0.5u l=0.13u
xm24 m3 q2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xm25 q3 b3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xm26 q3 q2 k3 vss sg13_lv_nmos w=0.5u l=0.13u
xm27 k3 b3 vss vss sg13_lv_nmos w=0.5u l=0.13u

* output
xmop div q3 vdd vdd sg13_lv_pmos w=2u l=0.13u  ; two gates and 25 fF of wire in 40 ps
xmon div q3 vss vss sg13_lv_nmos w=1u l=0.13u

* estimated wire loads
xwclk clk vss cparasitic c=5f
xwq1 q1 vss cparasitic c=2f
xwq2 q2 vss cparasitic c=2f
xwq3 q3 vss cparasitic c=2f
.ends tspcdiv8
