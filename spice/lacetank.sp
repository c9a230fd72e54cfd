.subckt lacetank ref_in clk_p clk_n half res0 res1 pol0 pol1 div
+ c0 c1 c2 c3 c4 c5 c6 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20
+ f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31 f32 f33 f34 f35 f36 f37 f38 f39 f40 f41 f42 f43
+ f44 f45 f46 f47 f48 f49 f50 f51 f52 f53 f54 f55 f56 f57 f58 f59 f60 f61 f62 fd
+ en_bias lp en_ref en_osc en_share en_div en_buf en_comp vcc vdd vss

* bias and reference
xbias en_bias lp vb vt ib_vco ib_div ib_buf vcc vdd vss bias
xrefsq ref_in en_ref clk vdd vss refsq
xpulse clk en_share win pre rclk pclk vdd vss pulsegen

* tank
xcoil tank_p tank_n vcc coil
xvco tank_p tank_n c0 c1 c2 c3 c4 c5 c6
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25
+ f26 f27 f28 f29 f30 f31 f32 f33 f34 f35 f36 f37 f38 f39 f40 f41 f42 f43 f44 f45 f46 f47 f48
+ f49 f50 f51 f52 f53 f54 f55 f56 f57 f58 f59 f60 f61 f62 fd en_osc ib_vco vcc vdd vss vco

* charge sharing and comparators
xshare tank_p tank_n win pre vb vt res_p res_n tap_p tap_n vdd vss share
xresidue res_p res_n rclk en_comp res resb vdd vss strongarm
xpolarity tap_p tap_n pclk en_comp pol polb vdd vss polarity
xdeser clk res pol half res0 res1 pol0 pol1 vdd vss deser

* dividers and output
xdiv4 tank_p tank_n en_div ib_div d4_p d4_n vcc vss cmldiv4
xdiv8 d4_p d4_n en_div div vdd vss tspcdiv8
xbuf tank_p tank_n en_buf ib_buf clk_p clk_n vcc vss cmlbuf

* estimated wire loads
xw_tank_p tank_p vss cparasitic c=20f
xw_tank_n tank_n vss cparasitic c=20f
xw_clk clk vss cparasitic c=15f
xw_win win vss cparasitic c=8f
xw_pre pre vss cparasitic c=8f
xw_rclk rclk vss cparasitic c=8f
xw_pclk pclk vss cparasitic c=8f
xw_res_p res_p vss cparasitic c=5f
xw_res_n res_n vss cparasitic c=5f
xw_tap_p tap_p vss cparasitic c=5f
xw_tap_n tap_n vss cparasitic c=5f
xw_res res vss cparasitic c=10f
xw_pol pol vss cparasitic c=10f
xw_half half vss cparasitic c=10f
xw_res0 res0 vss cparasitic c=5f
xw_res1 res1 vss cparasitic c=5f
xw_pol0 pol0 vss cparasitic c=5f
xw_pol1 pol1 vss cparasitic c=5f
xw_d4_p d4_p vss cparasitic c=15f
xw_d4_n d4_n vss cparasitic c=15f
xw_div div vss cparasitic c=10f
xw_vb vb vss cparasitic c=20f
xw_ib_vco ib_vco vss cparasitic c=20f
xw_ib_div ib_div vss cparasitic c=20f
xw_ib_buf ib_buf vss cparasitic c=20f
.ends lacetank
