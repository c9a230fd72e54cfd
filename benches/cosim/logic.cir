.subckt lacetank_logic half div rst_n standby res0 res1 pol0 pol1 start force track
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24
+ f25 f26 f27 f28 f29 f30 f31 f32 f33 f34 f35 f36 f37 f38 f39 f40 f41 f42 f43 f44 f45 f46
+ f47 f48 f49 f50 f51 f52 f53 f54 f55 f56 f57 f58 f59 f60 f61 f62 fd c0 c1 c2 c3 c4 c5 c6
+ lock ref_lost standby_ack en_squarer bias_lp en_osc en_div en_buf en_pulse en_comp
+ en_share
+ vdd vss coarse=64 fine=32

* input receivers
areceive [half div rst_n standby res0 res1 pol0 pol1 start force track]
+ [half_d div_d rst_n_d standby_d res0_d res1_d pol0_d pol1_d start_d force_d track_d] receiver
.model receiver adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* preset codes
.param code={min(max(floor(fine*16 + 0.5), 0), 1023)}

* a bridge reading vss, with its threshold half a volt below or above it,
* turns each bit of a parameter into a logic constant
.subckt logic_level out vss value=0
alevel [vss] [out] level
.model level adc_bridge in_low={0.5 - value} in_high={0.5 - value} rise_delay=1p fall_delay=1p
.ends logic_level

xcoarse6 coarse6_d vss logic_level value={floor(coarse/64) - 2*floor(coarse/128)}
xcoarse5 coarse5_d vss logic_level value={floor(coarse/32) - 2*floor(coarse/64)}
xcoarse4 coarse4_d vss logic_level value={floor(coarse/16) - 2*floor(coarse/32)}
xcoarse3 coarse3_d vss logic_level value={floor(coarse/8) - 2*floor(coarse/16)}
xcoarse2 coarse2_d vss logic_level value={floor(coarse/4) - 2*floor(coarse/8)}
xcoarse1 coarse1_d vss logic_level value={floor(coarse/2) - 2*floor(coarse/4)}
xcoarse0 coarse0_d vss logic_level value={floor(coarse/1) - 2*floor(coarse/2)}
xfine5 fine5_d vss logic_level value={floor(code/512) - 2*floor(code/1024)}
xfine4 fine4_d vss logic_level value={floor(code/256) - 2*floor(code/512)}
xfine3 fine3_d vss logic_level value={floor(code/128) - 2*floor(code/256)}
xfine2 fine2_d vss logic_level value={floor(code/64) - 2*floor(code/128)}
xfine1 fine1_d vss logic_level value={floor(code/32) - 2*floor(code/64)}
xfine0 fine0_d vss logic_level value={floor(code/16) - 2*floor(code/32)}
xfraction3 fraction3_d vss logic_level value={floor(code/8) - 2*floor(code/16)}
xfraction2 fraction2_d vss logic_level value={floor(code/4) - 2*floor(code/8)}
xfraction1 fraction1_d vss logic_level value={floor(code/2) - 2*floor(code/4)}
xfraction0 fraction0_d vss logic_level value={floor(code/1) - 2*floor(code/2)}

* logic
alogic [half_d div_d rst_n_d standby_d res0_d res1_d pol0_d pol1_d start_d force_d track_d
+ coarse6_d coarse5_d coarse4_d coarse3_d coarse2_d coarse1_d coarse0_d fine5_d fine4_d
+ fine3_d fine2_d fine1_d fine0_d fraction3_d fraction2_d fraction1_d fraction0_d]
+ [f0_d f1_d f2_d f3_d f4_d f5_d f6_d f7_d f8_d f9_d f10_d f11_d f12_d f13_d f14_d f15_d
+ f16_d f17_d f18_d f19_d f20_d f21_d f22_d f23_d f24_d f25_d f26_d f27_d f28_d f29_d f30_d
+ f31_d f32_d f33_d f34_d f35_d f36_d f37_d f38_d f39_d f40_d f41_d f42_d f43_d f44_d f45_d
+ f46_d f47_d f48_d f49_d f50_d f51_d f52_d f53_d f54_d f55_d f56_d f57_d f58_d f59_d f60_d
+ f61_d f62_d fd_d c0_d c1_d c2_d c3_d c4_d c5_d c6_d lock_d ref_lost_d standby_ack_d
+ en_squarer_d bias_lp_d en_osc_d en_div_d en_buf_d en_pulse_d en_comp_d en_share_d
+ state3_d state2_d state1_d state0_d] logic
.model logic d_cosim simulation="ivlng" sim_args=["logic_cosim.vvp"] delay=100p

* output drivers
adrive [f0_d f1_d f2_d f3_d f4_d f5_d f6_d f7_d f8_d f9_d f10_d f11_d f12_d f13_d f14_d
+ f15_d f16_d f17_d f18_d f19_d f20_d f21_d f22_d f23_d f24_d f25_d f26_d f27_d f28_d f29_d
+ f30_d f31_d f32_d f33_d f34_d f35_d f36_d f37_d f38_d f39_d f40_d f41_d f42_d f43_d f44_d
+ f45_d f46_d f47_d f48_d f49_d f50_d f51_d f52_d f53_d f54_d f55_d f56_d f57_d f58_d f59_d
+ f60_d f61_d f62_d fd_d c0_d c1_d c2_d c3_d c4_d c5_d c6_d lock_d ref_lost_d standby_ack_d
+ en_squarer_d bias_lp_d en_osc_d en_div_d en_buf_d en_pulse_d en_comp_d en_share_d]
+ [f0_o f1_o f2_o f3_o f4_o f5_o f6_o f7_o f8_o f9_o f10_o f11_o f12_o f13_o f14_o f15_o
+ f16_o f17_o f18_o f19_o f20_o f21_o f22_o f23_o f24_o f25_o f26_o f27_o f28_o f29_o f30_o
+ f31_o f32_o f33_o f34_o f35_o f36_o f37_o f38_o f39_o f40_o f41_o f42_o f43_o f44_o f45_o
+ f46_o f47_o f48_o f49_o f50_o f51_o f52_o f53_o f54_o f55_o f56_o f57_o f58_o f59_o f60_o
+ f61_o f62_o fd_o c0_o c1_o c2_o c3_o c4_o c5_o c6_o lock_o ref_lost_o standby_ack_o
+ en_squarer_o bias_lp_o en_osc_o en_div_o en_buf_o en_pulse_o en_comp_o en_share_o] driver
.model driver dac_bridge out_low=0 out_high={vdd} t_rise=20p t_fall=20p

* output resistance of each driver, 2.2 kohm of rppd
xr_f0 f0_o f0 vss rppd w=1u l=8.6u
xr_f1 f1_o f1 vss rppd w=1u l=8.6u
xr_f2 f2_o f2 vss rppd w=1u l=8.6u
xr_f3 f3_o f3 vss rppd w=1u l=8.6u
xr_f4 f4_o f4 vss rppd w=1u l=8.6u
xr_f5 f5_o f5 vss rppd w=1u l=8.6u
xr_f6 f6_o f6 vss rppd w=1u l=8.6u
xr_f7 f7_o f7 vss rppd w=1u l=8.6u
xr_f8 f8_o f8 vss rppd w=1u l=8.6u
xr_f9 f9_o f9 vss rppd w=1u l=8.6u
xr_f10 f10_o f10 vss rppd w=1u l=8.6u
xr_f11 f11_o f11 vss rppd w=1u l=8.6u
xr_f12 f12_o f12 vss rppd w=1u l=8.6u
xr_f13 f13_o f13 vss rppd w=1u l=8.6u
xr_f14 f14_o f14 vss rppd w=1u l=8.6u
xr_f15 f15_o f15 vss rppd w=1u l=8.6u
xr_f16 f16_o f16 vss rppd w=1u l=8.6u
xr_f17 f17_o f17 vss rppd w=1u l=8.6u
xr_f18 f18_o f18 vss rppd w=1u l=8.6u
xr_f19 f19_o f19 vss rppd w=1u l=8.6u
xr_f20 f20_o f20 vss rppd w=1u l=8.6u
xr_f21 f21_o f21 vss rppd w=1u l=8.6u
xr_f22 f22_o f22 vss rppd w=1u l=8.6u
xr_f23 f23_o f23 vss rppd w=1u l=8.6u
xr_f24 f24_o f24 vss rppd w=1u l=8.6u
xr_f25 f25_o f25 vss rppd w=1u l=8.6u
xr_f26 f26_o f26 vss rppd w=1u l=8.6u
xr_f27 f27_o f27 vss rppd w=1u l=8.6u
xr_f28 f28_o f28 vss rppd w=1u l=8.6u
xr_f29 f29_o f29 vss rppd w=1u l=8.6u
xr_f30 f30_o f30 vss rppd w=1u l=8.6u
xr_f31 f31_o f31 vss rppd w=1u l=8.6u
xr_f32 f32_o f32 vss rppd w=1u l=8.6u
xr_f33 f33_o f33 vss rppd w=1u l=8.6u
xr_f34 f34_o f34 vss rppd w=1u l=8.6u
xr_f35 f35_o f35 vss rppd w=1u l=8.6u
xr_f36 f36_o f36 vss rppd w=1u l=8.6u
xr_f37 f37_o f37 vss rppd w=1u l=8.6u
xr_f38 f38_o f38 vss rppd w=1u l=8.6u
xr_f39 f39_o f39 vss rppd w=1u l=8.6u
xr_f40 f40_o f40 vss rppd w=1u l=8.6u
xr_f41 f41_o f41 vss rppd w=1u l=8.6u
xr_f42 f42_o f42 vss rppd w=1u l=8.6u
xr_f43 f43_o f43 vss rppd w=1u l=8.6u
xr_f44 f44_o f44 vss rppd w=1u l=8.6u
xr_f45 f45_o f45 vss rppd w=1u l=8.6u
xr_f46 f46_o f46 vss rppd w=1u l=8.6u
xr_f47 f47_o f47 vss rppd w=1u l=8.6u
xr_f48 f48_o f48 vss rppd w=1u l=8.6u
xr_f49 f49_o f49 vss rppd w=1u l=8.6u
xr_f50 f50_o f50 vss rppd w=1u l=8.6u
xr_f51 f51_o f51 vss rppd w=1u l=8.6u
xr_f52 f52_o f52 vss rppd w=1u l=8.6u
xr_f53 f53_o f53 vss rppd w=1u l=8.6u
xr_f54 f54_o f54 vss rppd w=1u l=8.6u
xr_f55 f55_o f55 vss rppd w=1u l=8.6u
xr_f56 f56_o f56 vss rppd w=1u l=8.6u
xr_f57 f57_o f57 vss rppd w=1u l=8.6u
xr_f58 f58_o f58 vss rppd w=1u l=8.6u
xr_f59 f59_o f59 vss rppd w=1u l=8.6u
xr_f60 f60_o f60 vss rppd w=1u l=8.6u
xr_f61 f61_o f61 vss rppd w=1u l=8.6u
xr_f62 f62_o f62 vss rppd w=1u l=8.6u
xr_fd fd_o fd vss rppd w=1u l=8.6u
xr_c0 c0_o c0 vss rppd w=1u l=8.6u
xr_c1 c1_o c1 vss rppd w=1u l=8.6u
xr_c2 c2_o c2 vss rppd w=1u l=8.6u
xr_c3 c3_o c3 vss rppd w=1u l=8.6u
xr_c4 c4_o c4 vss rppd w=1u l=8.6u
xr_c5 c5_o c5 vss rppd w=1u l=8.6u
xr_c6 c6_o c6 vss rppd w=1u l=8.6u
xr_lock lock_o lock vss rppd w=1u l=8.6u
xr_ref_lost ref_lost_o ref_lost vss rppd w=1u l=8.6u
xr_standby_ack standby_ack_o standby_ack vss rppd w=1u l=8.6u
xr_en_squarer en_squarer_o en_squarer vss rppd w=1u l=8.6u
xr_bias_lp bias_lp_o bias_lp vss rppd w=1u l=8.6u
xr_en_osc en_osc_o en_osc vss rppd w=1u l=8.6u
xr_en_div en_div_o en_div vss rppd w=1u l=8.6u
xr_en_buf en_buf_o en_buf vss rppd w=1u l=8.6u
xr_en_pulse en_pulse_o en_pulse vss rppd w=1u l=8.6u
xr_en_comp en_comp_o en_comp vss rppd w=1u l=8.6u
xr_en_share en_share_o en_share vss rppd w=1u l=8.6u

.ends lacetank_logic
