whole logic in d_cosim, preset codes then tracking decisions

.lib cornerRES.lib res_typ
.temp 27
.param vdd=1.2
.include logic.cir

vsupply vdd 0 {vdd}
vground vss 0 0

* half clock of 12.8 ns, rising 6.4 ns into each cycle, and the divider a little slow
vhalf half 0 pwl(0 0 6.375n 0 6.425n {vdd} 12.75n {vdd} 12.8n 0) r=0
vdiv div 0 pulse(0 {vdd} 1.1n 20p 20p 3.19n 6.42n)

* reset, then the codes forced with tracking on from cycle 4
* decisions change on the falling edge of half: lanes that disagree until cycle 12,
* slow from cycle 12, fast from cycle 44 and disagreeing again from cycle 76
vrst_n rst_n 0 pwl(0 0 25.6n 0 25.65n {vdd})
vstandby standby 0 0
vstart start 0 0
vforce force 0 pwl(0 0 51.2n 0 51.25n {vdd})
vtrack track 0 pwl(0 0 51.2n 0 51.25n {vdd})
vres0 res0 0 pwl(0 {vdd} 563.2n {vdd} 563.25n 0 972.8n 0 972.85n {vdd})
vres1 res1 0 pwl(0 0 153.6n 0 153.65n {vdd} 563.2n {vdd} 563.25n 0)
vpol0 pol0 0 0
vpol1 pol1 0 0

xlogic half div rst_n standby res0 res1 pol0 pol1 start force track
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24
+ f25 f26 f27 f28 f29 f30 f31 f32 f33 f34 f35 f36 f37 f38 f39 f40 f41 f42 f43 f44 f45 f46
+ f47 f48 f49 f50 f51 f52 f53 f54 f55 f56 f57 f58 f59 f60 f61 f62 fd c0 c1 c2 c3 c4 c5 c6
+ lock ref_lost standby_ack en_squarer bias_lp en_osc en_div en_buf en_pulse en_comp
+ en_share
+ vdd vss lacetank_logic coarse=45 fine=40

* gate and wire load of each driven input
cload_f0 f0 0 5f
cload_f1 f1 0 5f
cload_f2 f2 0 5f
cload_f3 f3 0 5f
cload_f4 f4 0 5f
cload_f5 f5 0 5f
cload_f6 f6 0 5f
cload_f7 f7 0 5f
cload_f8 f8 0 5f
cload_f9 f9 0 5f
cload_f10 f10 0 5f
cload_f11 f11 0 5f
cload_f12 f12 0 5f
cload_f13 f13 0 5f
cload_f14 f14 0 5f
cload_f15 f15 0 5f
cload_f16 f16 0 5f
cload_f17 f17 0 5f
cload_f18 f18 0 5f
cload_f19 f19 0 5f
cload_f20 f20 0 5f
cload_f21 f21 0 5f
cload_f22 f22 0 5f
cload_f23 f23 0 5f
cload_f24 f24 0 5f
cload_f25 f25 0 5f
cload_f26 f26 0 5f
cload_f27 f27 0 5f
cload_f28 f28 0 5f
cload_f29 f29 0 5f
cload_f30 f30 0 5f
cload_f31 f31 0 5f
cload_f32 f32 0 5f
cload_f33 f33 0 5f
cload_f34 f34 0 5f
cload_f35 f35 0 5f
cload_f36 f36 0 5f
cload_f37 f37 0 5f
cload_f38 f38 0 5f
cload_f39 f39 0 5f
cload_f40 f40 0 5f
cload_f41 f41 0 5f
cload_f42 f42 0 5f
cload_f43 f43 0 5f
cload_f44 f44 0 5f
cload_f45 f45 0 5f
cload_f46 f46 0 5f
cload_f47 f47 0 5f
cload_f48 f48 0 5f
cload_f49 f49 0 5f
cload_f50 f50 0 5f
cload_f51 f51 0 5f
cload_f52 f52 0 5f
cload_f53 f53 0 5f
cload_f54 f54 0 5f
cload_f55 f55 0 5f
cload_f56 f56 0 5f
cload_f57 f57 0 5f
cload_f58 f58 0 5f
cload_f59 f59 0 5f
cload_f60 f60 0 5f
cload_f61 f61 0 5f
cload_f62 f62 0 5f
cload_fd fd 0 5f
cload_c0 c0 0 5f
cload_c1 c1 0 5f
cload_c2 c2 0 5f
cload_c3 c3 0 5f
cload_c4 c4 0 5f
cload_c5 c5 0 5f
cload_c6 c6 0 5f
cload_lock lock 0 5f
cload_ref_lost ref_lost 0 5f
cload_standby_ack standby_ack 0 5f
cload_en_squarer en_squarer 0 5f
cload_bias_lp bias_lp 0 5f
cload_en_osc en_osc 0 5f
cload_en_div en_div 0 5f
cload_en_buf en_buf 0 5f
cload_en_pulse en_pulse 0 5f
cload_en_comp en_comp 0 5f
cload_en_share en_share 0 5f

.control
tran 20p 1024n 0 200p
set wr_singlescale
set wr_vecnames
wrdata logic_bench.txt v(f0) v(f1) v(f2) v(f3) v(f4) v(f5) v(f6) v(f7) v(f8) v(f9) v(f10) v(f11) v(f12) v(f13) v(f14) v(f15) v(f16) v(f17) v(f18) v(f19) v(f20) v(f21) v(f22) v(f23) v(f24) v(f25) v(f26) v(f27) v(f28) v(f29) v(f30) v(f31) v(f32) v(f33) v(f34) v(f35) v(f36) v(f37) v(f38) v(f39) v(f40) v(f41) v(f42) v(f43) v(f44) v(f45) v(f46) v(f47) v(f48) v(f49) v(f50) v(f51) v(f52) v(f53) v(f54) v(f55) v(f56) v(f57) v(f58) v(f59) v(f60) v(f61) v(f62) v(fd) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(lock) v(ref_lost) v(standby_ack) v(en_squarer) v(bias_lp) v(en_osc) v(en_div) v(en_buf) v(en_pulse) v(en_comp) v(en_share)
.endc

.end
