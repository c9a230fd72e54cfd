.subckt lacetank_logic half div rst_n standby res0 res1 pol0 pol1 start force track
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24
+ f25 f26 f27 f28 f29 f30 f31 f32 f33 f34 f35 f36 f37 f38 f39 f40 f41 f42 f43 f44 f45 f46
+ f47 f48 f49 f50 f51 f52 f53 f54 f55 f56 f57 f58 f59 f60 f61 f62 fd c0 c1 c2 c3 c4 c5 c6
+ lock ref_lost standby_ack en_squarer bias_lp en_osc en_div en_buf en_pulse en_comp
+ en_share
+ vdd vss coarse=64 fine=32 image=0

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
ximage image_d vss logic_level value={image}

* logic
alogic [half_d div_d rst_n_d standby_d res0_d res1_d pol0_d pol1_d start_d force_d track_d
+ coarse6_d coarse5_d coarse4_d coarse3_d coarse2_d coarse1_d coarse0_d fine5_d fine4_d
+ fine3_d fine2_d fine1_d fine0_d fraction3_d fraction2_d fraction1_d fraction0_d image_d]
+ [f0_x f1_x f2_x f3_x f4_x f5_x f6_x f7_x f8_x f9_x f10_x f11_x f12_x f13_x f14_x f15_x
+ f16_x f17_x f18_x f19_x f20_x f21_x f22_x f23_x f24_x f25_x f26_x f27_x f28_x f29_x f30_x
+ f31_x f32_x f33_x f34_x f35_x f36_x f37_x f38_x f39_x f40_x f41_x f42_x f43_x f44_x f45_x
+ f46_x f47_x f48_x f49_x f50_x f51_x f52_x f53_x f54_x f55_x f56_x f57_x f58_x f59_x f60_x
+ f61_x f62_x fd_d c0_x c1_x c2_x c3_x c4_x c5_x c6_x lock_d ref_lost_d standby_ack_d
+ en_squarer_x bias_lp_d en_osc_x en_div_x en_buf_x en_pulse_x en_comp_x en_share_d
+ state3_d state2_d state1_d state0_d] logic
.model logic d_cosim simulation="ivlng" sim_args=["logic_cosim.vvp"] delay=100p

* preset image
* d_cosim holds every output at zero through the operating point, so each
* output that can be high in the image leaves through an XOR with its image
* bit, and the wrapper sends it inverted.
.model flip d_xor rise_delay=1p fall_delay=1p
xflip_f0 flip_f0_d vss logic_level value={image*min(max(floor(code/16) - 0, 0), 1)}
aflip_f0 [f0_x flip_f0_d] f0_d flip
xflip_f1 flip_f1_d vss logic_level value={image*min(max(floor(code/16) - 1, 0), 1)}
aflip_f1 [f1_x flip_f1_d] f1_d flip
xflip_f2 flip_f2_d vss logic_level value={image*min(max(floor(code/16) - 2, 0), 1)}
aflip_f2 [f2_x flip_f2_d] f2_d flip
xflip_f3 flip_f3_d vss logic_level value={image*min(max(floor(code/16) - 3, 0), 1)}
aflip_f3 [f3_x flip_f3_d] f3_d flip
xflip_f4 flip_f4_d vss logic_level value={image*min(max(floor(code/16) - 4, 0), 1)}
aflip_f4 [f4_x flip_f4_d] f4_d flip
xflip_f5 flip_f5_d vss logic_level value={image*min(max(floor(code/16) - 5, 0), 1)}
aflip_f5 [f5_x flip_f5_d] f5_d flip
xflip_f6 flip_f6_d vss logic_level value={image*min(max(floor(code/16) - 6, 0), 1)}
aflip_f6 [f6_x flip_f6_d] f6_d flip
xflip_f7 flip_f7_d vss logic_level value={image*min(max(floor(code/16) - 7, 0), 1)}
aflip_f7 [f7_x flip_f7_d] f7_d flip
xflip_f8 flip_f8_d vss logic_level value={image*min(max(floor(code/16) - 8, 0), 1)}
aflip_f8 [f8_x flip_f8_d] f8_d flip
xflip_f9 flip_f9_d vss logic_level value={image*min(max(floor(code/16) - 9, 0), 1)}
aflip_f9 [f9_x flip_f9_d] f9_d flip
xflip_f10 flip_f10_d vss logic_level value={image*min(max(floor(code/16) - 10, 0), 1)}
aflip_f10 [f10_x flip_f10_d] f10_d flip
xflip_f11 flip_f11_d vss logic_level value={image*min(max(floor(code/16) - 11, 0), 1)}
aflip_f11 [f11_x flip_f11_d] f11_d flip
xflip_f12 flip_f12_d vss logic_level value={image*min(max(floor(code/16) - 12, 0), 1)}
aflip_f12 [f12_x flip_f12_d] f12_d flip
xflip_f13 flip_f13_d vss logic_level value={image*min(max(floor(code/16) - 13, 0), 1)}
aflip_f13 [f13_x flip_f13_d] f13_d flip
xflip_f14 flip_f14_d vss logic_level value={image*min(max(floor(code/16) - 14, 0), 1)}
aflip_f14 [f14_x flip_f14_d] f14_d flip
xflip_f15 flip_f15_d vss logic_level value={image*min(max(floor(code/16) - 15, 0), 1)}
aflip_f15 [f15_x flip_f15_d] f15_d flip
xflip_f16 flip_f16_d vss logic_level value={image*min(max(floor(code/16) - 16, 0), 1)}
aflip_f16 [f16_x flip_f16_d] f16_d flip
xflip_f17 flip_f17_d vss logic_level value={image*min(max(floor(code/16) - 17, 0), 1)}
aflip_f17 [f17_x flip_f17_d] f17_d flip
xflip_f18 flip_f18_d vss logic_level value={image*min(max(floor(code/16) - 18, 0), 1)}
aflip_f18 [f18_x flip_f18_d] f18_d flip
xflip_f19 flip_f19_d vss logic_level value={image*min(max(floor(code/16) - 19, 0), 1)}
aflip_f19 [f19_x flip_f19_d] f19_d flip
xflip_f20 flip_f20_d vss logic_level value={image*min(max(floor(code/16) - 20, 0), 1)}
aflip_f20 [f20_x flip_f20_d] f20_d flip
xflip_f21 flip_f21_d vss logic_level value={image*min(max(floor(code/16) - 21, 0), 1)}
aflip_f21 [f21_x flip_f21_d] f21_d flip
xflip_f22 flip_f22_d vss logic_level value={image*min(max(floor(code/16) - 22, 0), 1)}
aflip_f22 [f22_x flip_f22_d] f22_d flip
xflip_f23 flip_f23_d vss logic_level value={image*min(max(floor(code/16) - 23, 0), 1)}
aflip_f23 [f23_x flip_f23_d] f23_d flip
xflip_f24 flip_f24_d vss logic_level value={image*min(max(floor(code/16) - 24, 0), 1)}
aflip_f24 [f24_x flip_f24_d] f24_d flip
xflip_f25 flip_f25_d vss logic_level value={image*min(max(floor(code/16) - 25, 0), 1)}
aflip_f25 [f25_x flip_f25_d] f25_d flip
xflip_f26 flip_f26_d vss logic_level value={image*min(max(floor(code/16) - 26, 0), 1)}
aflip_f26 [f26_x flip_f26_d] f26_d flip
xflip_f27 flip_f27_d vss logic_level value={image*min(max(floor(code/16) - 27, 0), 1)}
aflip_f27 [f27_x flip_f27_d] f27_d flip
xflip_f28 flip_f28_d vss logic_level value={image*min(max(floor(code/16) - 28, 0), 1)}
aflip_f28 [f28_x flip_f28_d] f28_d flip
xflip_f29 flip_f29_d vss logic_level value={image*min(max(floor(code/16) - 29, 0), 1)}
aflip_f29 [f29_x flip_f29_d] f29_d flip
xflip_f30 flip_f30_d vss logic_level value={image*min(max(floor(code/16) - 30, 0), 1)}
aflip_f30 [f30_x flip_f30_d] f30_d flip
xflip_f31 flip_f31_d vss logic_level value={image*min(max(floor(code/16) - 31, 0), 1)}
aflip_f31 [f31_x flip_f31_d] f31_d flip
xflip_f32 flip_f32_d vss logic_level value={image*min(max(floor(code/16) - 32, 0), 1)}
aflip_f32 [f32_x flip_f32_d] f32_d flip
xflip_f33 flip_f33_d vss logic_level value={image*min(max(floor(code/16) - 33, 0), 1)}
aflip_f33 [f33_x flip_f33_d] f33_d flip
xflip_f34 flip_f34_d vss logic_level value={image*min(max(floor(code/16) - 34, 0), 1)}
aflip_f34 [f34_x flip_f34_d] f34_d flip
xflip_f35 flip_f35_d vss logic_level value={image*min(max(floor(code/16) - 35, 0), 1)}
aflip_f35 [f35_x flip_f35_d] f35_d flip
xflip_f36 flip_f36_d vss logic_level value={image*min(max(floor(code/16) - 36, 0), 1)}
aflip_f36 [f36_x flip_f36_d] f36_d flip
xflip_f37 flip_f37_d vss logic_level value={image*min(max(floor(code/16) - 37, 0), 1)}
aflip_f37 [f37_x flip_f37_d] f37_d flip
xflip_f38 flip_f38_d vss logic_level value={image*min(max(floor(code/16) - 38, 0), 1)}
aflip_f38 [f38_x flip_f38_d] f38_d flip
xflip_f39 flip_f39_d vss logic_level value={image*min(max(floor(code/16) - 39, 0), 1)}
aflip_f39 [f39_x flip_f39_d] f39_d flip
xflip_f40 flip_f40_d vss logic_level value={image*min(max(floor(code/16) - 40, 0), 1)}
aflip_f40 [f40_x flip_f40_d] f40_d flip
xflip_f41 flip_f41_d vss logic_level value={image*min(max(floor(code/16) - 41, 0), 1)}
aflip_f41 [f41_x flip_f41_d] f41_d flip
xflip_f42 flip_f42_d vss logic_level value={image*min(max(floor(code/16) - 42, 0), 1)}
aflip_f42 [f42_x flip_f42_d] f42_d flip
xflip_f43 flip_f43_d vss logic_level value={image*min(max(floor(code/16) - 43, 0), 1)}
aflip_f43 [f43_x flip_f43_d] f43_d flip
xflip_f44 flip_f44_d vss logic_level value={image*min(max(floor(code/16) - 44, 0), 1)}
aflip_f44 [f44_x flip_f44_d] f44_d flip
xflip_f45 flip_f45_d vss logic_level value={image*min(max(floor(code/16) - 45, 0), 1)}
aflip_f45 [f45_x flip_f45_d] f45_d flip
xflip_f46 flip_f46_d vss logic_level value={image*min(max(floor(code/16) - 46, 0), 1)}
aflip_f46 [f46_x flip_f46_d] f46_d flip
xflip_f47 flip_f47_d vss logic_level value={image*min(max(floor(code/16) - 47, 0), 1)}
aflip_f47 [f47_x flip_f47_d] f47_d flip
xflip_f48 flip_f48_d vss logic_level value={image*min(max(floor(code/16) - 48, 0), 1)}
aflip_f48 [f48_x flip_f48_d] f48_d flip
xflip_f49 flip_f49_d vss logic_level value={image*min(max(floor(code/16) - 49, 0), 1)}
aflip_f49 [f49_x flip_f49_d] f49_d flip
xflip_f50 flip_f50_d vss logic_level value={image*min(max(floor(code/16) - 50, 0), 1)}
aflip_f50 [f50_x flip_f50_d] f50_d flip
xflip_f51 flip_f51_d vss logic_level value={image*min(max(floor(code/16) - 51, 0), 1)}
aflip_f51 [f51_x flip_f51_d] f51_d flip
xflip_f52 flip_f52_d vss logic_level value={image*min(max(floor(code/16) - 52, 0), 1)}
aflip_f52 [f52_x flip_f52_d] f52_d flip
xflip_f53 flip_f53_d vss logic_level value={image*min(max(floor(code/16) - 53, 0), 1)}
aflip_f53 [f53_x flip_f53_d] f53_d flip
xflip_f54 flip_f54_d vss logic_level value={image*min(max(floor(code/16) - 54, 0), 1)}
aflip_f54 [f54_x flip_f54_d] f54_d flip
xflip_f55 flip_f55_d vss logic_level value={image*min(max(floor(code/16) - 55, 0), 1)}
aflip_f55 [f55_x flip_f55_d] f55_d flip
xflip_f56 flip_f56_d vss logic_level value={image*min(max(floor(code/16) - 56, 0), 1)}
aflip_f56 [f56_x flip_f56_d] f56_d flip
xflip_f57 flip_f57_d vss logic_level value={image*min(max(floor(code/16) - 57, 0), 1)}
aflip_f57 [f57_x flip_f57_d] f57_d flip
xflip_f58 flip_f58_d vss logic_level value={image*min(max(floor(code/16) - 58, 0), 1)}
aflip_f58 [f58_x flip_f58_d] f58_d flip
xflip_f59 flip_f59_d vss logic_level value={image*min(max(floor(code/16) - 59, 0), 1)}
aflip_f59 [f59_x flip_f59_d] f59_d flip
xflip_f60 flip_f60_d vss logic_level value={image*min(max(floor(code/16) - 60, 0), 1)}
aflip_f60 [f60_x flip_f60_d] f60_d flip
xflip_f61 flip_f61_d vss logic_level value={image*min(max(floor(code/16) - 61, 0), 1)}
aflip_f61 [f61_x flip_f61_d] f61_d flip
xflip_f62 flip_f62_d vss logic_level value={image*min(max(floor(code/16) - 62, 0), 1)}
aflip_f62 [f62_x flip_f62_d] f62_d flip
xflip_c0 flip_c0_d vss logic_level value={image*(floor(coarse/1) - 2*floor(coarse/2))}
aflip_c0 [c0_x flip_c0_d] c0_d flip
xflip_c1 flip_c1_d vss logic_level value={image*(floor(coarse/2) - 2*floor(coarse/4))}
aflip_c1 [c1_x flip_c1_d] c1_d flip
xflip_c2 flip_c2_d vss logic_level value={image*(floor(coarse/4) - 2*floor(coarse/8))}
aflip_c2 [c2_x flip_c2_d] c2_d flip
xflip_c3 flip_c3_d vss logic_level value={image*(floor(coarse/8) - 2*floor(coarse/16))}
aflip_c3 [c3_x flip_c3_d] c3_d flip
xflip_c4 flip_c4_d vss logic_level value={image*(floor(coarse/16) - 2*floor(coarse/32))}
aflip_c4 [c4_x flip_c4_d] c4_d flip
xflip_c5 flip_c5_d vss logic_level value={image*(floor(coarse/32) - 2*floor(coarse/64))}
aflip_c5 [c5_x flip_c5_d] c5_d flip
xflip_c6 flip_c6_d vss logic_level value={image*(floor(coarse/64) - 2*floor(coarse/128))}
aflip_c6 [c6_x flip_c6_d] c6_d flip
xflip_en_squarer flip_en_squarer_d vss logic_level value={image}
aflip_en_squarer [en_squarer_x flip_en_squarer_d] en_squarer_d flip
xflip_en_osc flip_en_osc_d vss logic_level value={image}
aflip_en_osc [en_osc_x flip_en_osc_d] en_osc_d flip
xflip_en_div flip_en_div_d vss logic_level value={image}
aflip_en_div [en_div_x flip_en_div_d] en_div_d flip
xflip_en_buf flip_en_buf_d vss logic_level value={image}
aflip_en_buf [en_buf_x flip_en_buf_d] en_buf_d flip
xflip_en_pulse flip_en_pulse_d vss logic_level value={image}
aflip_en_pulse [en_pulse_x flip_en_pulse_d] en_pulse_d flip
xflip_en_comp flip_en_comp_d vss logic_level value={image}
aflip_en_comp [en_comp_x flip_en_comp_d] en_comp_d flip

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
