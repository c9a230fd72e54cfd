.subckt tspcdiv8 inp inn en div vdd vss

* enable
xmenp enb en vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmenn enb en vss vss sg13_lv_nmos w=0.3u l=0.13u
xmhead head enb vdd vdd sg13_lv_pmos w=4u l=0.13u  ; 50 mV drop at the converter current
xmstop clk_pre enb vss vss sg13_lv_nmos w=0.3u l=0.13u  ; holds clk high while disabled

* input coupling
* The inputs sit at vcc levels. The capacitors move them to the converter's
* own trip point, so no gate here sees more than vdd plus the input swing.
xcinp sense_p inp cap_cmim w=7u l=7u  ; 75 fF, 0.8x of the input swing at the gate
xcinn sense_n inn cap_cmim w=7u l=7u
xrfp amp_p sense_p vss rhigh w=0.5u l=16u  ; 50 kohm, far above the 1.7 kohm of the capacitor at 1.25 GHz
xrfn amp_n sense_n vss rhigh w=0.5u l=16u

* converter
* Self-biased inverters share the header with the first buffer, so the
* buffer's trip point follows theirs. The inn half only balances the load
* on the divide-by-4 outputs.
xmpp amp_p sense_p head vdd sg13_lv_pmos w=4u l=0.13u  ; full swing at clk from 0.1 V at 1.5 GHz at ss
xmpn amp_p sense_p vss vss sg13_lv_nmos w=2u l=0.13u
xmnp amp_n sense_n head vdd sg13_lv_pmos w=4u l=0.13u
xmnn amp_n sense_n vss vss sg13_lv_nmos w=2u l=0.13u
xmbp clk_pre amp_p head vdd sg13_lv_pmos w=2u l=0.13u
xmbn clk_pre amp_p vss vss sg13_lv_nmos w=1u l=0.13u

* clock phases
* clk comes from one slow inverter and clkb from two faster ones, both behind
* an rppd, so they cross together. A latch whose two clocks are an inverter
* apart floats between them and is kicked 70 mV past the rail at ff.
xrck clk_pre clkin vss rppd w=0.5u l=16u  ; 8 kohm, slows the edge that the clock inverters see
xmcp clk clkin vdd vdd sg13_lv_pmos w=0.3u l=0.13u  ; its delay matches the two stages of clkb
xmcn clk clkin vss vss sg13_lv_nmos w=0.15u l=0.13u
xmxp clkx clkin vdd vdd sg13_lv_pmos w=0.3u l=0.13u  ; small, so clkb does not overshoot
xmxn clkx clkin vss vss sg13_lv_nmos w=0.15u l=0.13u
xmdp clkb clkx vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmdn clkb clkx vss vss sg13_lv_nmos w=0.3u l=0.13u

* divide-by-2 stages
* Static master-slave stages with transmission gates and clocked keepers.
* Each stage's output and its inverse clock the next, split from the slave
* the same way as clk and clkb. No stacked node is left, because those of a
* TSPC stage swing 0.25 V beyond the rails and put 1.44 V on its devices.

* stage 1
xt1n d1 clkb m1 vss sg13_lv_nmos w=0.3u l=0.13u  ; a tenth of the gate it drives, to hold injection under 70 mV
xt1p d1 clk m1 vdd sg13_lv_pmos w=0.3u l=0.13u
xi1p m1b m1 vdd vdd sg13_lv_pmos w=2u l=0.13u
xi1n m1b m1 vss vss sg13_lv_nmos w=1u l=0.13u
xf1n m1f m1b vss vss sg13_lv_nmos w=0.15u l=0.13u  ; keepers, opened while their latch is written
xf1p m1f m1b vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xg1n m1f clk m1 vss sg13_lv_nmos w=0.3u l=0.13u
xg1p m1f clkb m1 vdd sg13_lv_pmos w=0.3u l=0.13u
xh1n d1 clkb s1 vss sg13_lv_nmos w=0.3u l=0.13u
xh1p d1 clk s1 vdd sg13_lv_pmos w=0.3u l=0.13u
xs1n m1b clk s1 vss sg13_lv_nmos w=0.3u l=0.13u
xs1p m1b clkb s1 vdd sg13_lv_pmos w=0.3u l=0.13u
xrs1 s1 s1f vss rppd w=0.5u l=16u
xj1p q1 s1f vdd vdd sg13_lv_pmos w=0.15u l=0.13u  ; minimum, its delay matches the two stages of d1
xj1n q1 s1f vss vss sg13_lv_nmos w=0.15u l=0.13u
xy1p q1x s1f vdd vdd sg13_lv_pmos w=0.3u l=0.13u  ; light load, so d1 follows q1 within 15 ps
xy1n q1x s1f vss vss sg13_lv_nmos w=0.15u l=0.13u
xk1p d1 q1x vdd vdd sg13_lv_pmos w=0.6u l=0.13u  ; feeds the stage back and clocks the next
xk1n d1 q1x vss vss sg13_lv_nmos w=0.3u l=0.13u

* stage 2
xt2n d2 d1 m2 vss sg13_lv_nmos w=0.15u l=0.13u  ; minimum width, enough at half the rate
xt2p d2 q1 m2 vdd sg13_lv_pmos w=0.15u l=0.13u
xi2p m2b m2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xi2n m2b m2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xf2n m2f m2b vss vss sg13_lv_nmos w=0.15u l=0.13u
xf2p m2f m2b vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xg2n m2f q1 m2 vss sg13_lv_nmos w=0.15u l=0.13u
xg2p m2f d1 m2 vdd sg13_lv_pmos w=0.15u l=0.13u
xh2n d2 d1 s2 vss sg13_lv_nmos w=0.15u l=0.13u
xh2p d2 q1 s2 vdd sg13_lv_pmos w=0.15u l=0.13u
xs2n m2b q1 s2 vss sg13_lv_nmos w=0.15u l=0.13u
xs2p m2b d1 s2 vdd sg13_lv_pmos w=0.15u l=0.13u
xrs2 s2 s2f vss rppd w=0.5u l=16u
xj2p q2 s2f vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xj2n q2 s2f vss vss sg13_lv_nmos w=0.15u l=0.13u
xy2p q2x s2f vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xy2n q2x s2f vss vss sg13_lv_nmos w=0.15u l=0.13u
xk2p d2 q2x vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xk2n d2 q2x vss vss sg13_lv_nmos w=0.3u l=0.13u

* stage 3
xt3n d3 d2 m3 vss sg13_lv_nmos w=0.15u l=0.13u
xt3p d3 q2 m3 vdd sg13_lv_pmos w=0.15u l=0.13u
xi3p m3b m3 vdd vdd sg13_lv_pmos w=1u l=0.13u
xi3n m3b m3 vss vss sg13_lv_nmos w=0.5u l=0.13u
xf3n m3f m3b vss vss sg13_lv_nmos w=0.15u l=0.13u
xf3p m3f m3b vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xg3n m3f q2 m3 vss sg13_lv_nmos w=0.15u l=0.13u
xg3p m3f d2 m3 vdd sg13_lv_pmos w=0.15u l=0.13u
xh3n d3 d2 s3 vss sg13_lv_nmos w=0.15u l=0.13u
xh3p d3 q2 s3 vdd sg13_lv_pmos w=0.15u l=0.13u
xs3n m3b q2 s3 vss sg13_lv_nmos w=0.15u l=0.13u
xs3p m3b d2 s3 vdd sg13_lv_pmos w=0.15u l=0.13u
xj3p q3 s3 vdd vdd sg13_lv_pmos w=1u l=0.13u
xj3n q3 s3 vss vss sg13_lv_nmos w=0.5u l=0.13u
xd3p d3 q3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u  ; feeds the stage back, so the fast output edge stays off the latch
xd3n d3 q3 vss vss sg13_lv_nmos w=0.15u l=0.13u
xk3p div q3 vdd vdd sg13_lv_pmos w=2u l=0.13u  ; two gates and 10 fF of wire in 45 ps
xk3n div q3 vss vss sg13_lv_nmos w=1u l=0.13u

* estimated wire loads
xwclk clk vss cparasitic c=5f
xwclkb clkb vss cparasitic c=3f
xwq1 q1 vss cparasitic c=2f
xwq2 q2 vss cparasitic c=2f
.ends tspcdiv8
