.subckt tracking half rst_n res0 res1 pol0 pol1 enable load
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15
+ f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31
+ f32 f33 f34 f35 f36 f37 f38 f39 f40 f41 f42 f43 f44 f45 f46 f47
+ f48 f49 f50 f51 f52 f53 f54 f55 f56 f57 f58 f59 f60 f61 f62 fd
+ vdd vss preset=32 run_length=4

.param code={min(max(floor(preset*16 + 0.5), 0), 1023)}

* input receivers
areceive [half rst_n res0 res1 pol0 pol1 enable load]
+ [half_d rst_n_d res0_d res1_d pol0_d pol1_d enable_d load_d] receiver
.model receiver adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* preset and run length
* a bridge reading vss, with its threshold half a volt below or above it,
* turns each bit of a parameter into a logic constant
.subckt tracking_level out vss value=0
alevel [vss] [out] level
.model level adc_bridge in_low={0.5 - value} in_high={0.5 - value} rise_delay=1p fall_delay=1p
.ends tracking_level

xpreset9 preset9_d vss tracking_level value={floor(code/512) - 2*floor(code/1024)}
xpreset8 preset8_d vss tracking_level value={floor(code/256) - 2*floor(code/512)}
xpreset7 preset7_d vss tracking_level value={floor(code/128) - 2*floor(code/256)}
xpreset6 preset6_d vss tracking_level value={floor(code/64) - 2*floor(code/128)}
xpreset5 preset5_d vss tracking_level value={floor(code/32) - 2*floor(code/64)}
xpreset4 preset4_d vss tracking_level value={floor(code/16) - 2*floor(code/32)}
xpreset3 preset3_d vss tracking_level value={floor(code/8) - 2*floor(code/16)}
xpreset2 preset2_d vss tracking_level value={floor(code/4) - 2*floor(code/8)}
xpreset1 preset1_d vss tracking_level value={floor(code/2) - 2*floor(code/4)}
xpreset0 preset0_d vss tracking_level value={floor(code/1) - 2*floor(code/2)}
xrun3 run3_d vss tracking_level value={floor(run_length/8) - 2*floor(run_length/16)}
xrun2 run2_d vss tracking_level value={floor(run_length/4) - 2*floor(run_length/8)}
xrun1 run1_d vss tracking_level value={floor(run_length/2) - 2*floor(run_length/4)}
xrun0 run0_d vss tracking_level value={floor(run_length/1) - 2*floor(run_length/2)}

* logic
alogic [half_d rst_n_d res0_d res1_d pol0_d pol1_d enable_d load_d
+ preset9_d preset8_d preset7_d preset6_d preset5_d preset4_d preset3_d preset2_d preset1_d preset0_d
+ run3_d run2_d run1_d run0_d]
+ [f0_d f1_d f2_d f3_d f4_d f5_d f6_d f7_d f8_d f9_d f10_d f11_d f12_d f13_d f14_d f15_d
+ f16_d f17_d f18_d f19_d f20_d f21_d f22_d f23_d f24_d f25_d f26_d f27_d f28_d f29_d f30_d f31_d
+ f32_d f33_d f34_d f35_d f36_d f37_d f38_d f39_d f40_d f41_d f42_d f43_d f44_d f45_d f46_d f47_d
+ f48_d f49_d f50_d f51_d f52_d f53_d f54_d f55_d f56_d f57_d f58_d f59_d f60_d f61_d f62_d fd_d
+ code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d] logic
.model logic d_cosim simulation="ivlng" sim_args=["loop_cosim.vvp"] delay=100p

* output drivers
adrive [f0_d f1_d f2_d f3_d f4_d f5_d f6_d f7_d f8_d f9_d f10_d f11_d f12_d f13_d f14_d f15_d
+ f16_d f17_d f18_d f19_d f20_d f21_d f22_d f23_d f24_d f25_d f26_d f27_d f28_d f29_d f30_d f31_d
+ f32_d f33_d f34_d f35_d f36_d f37_d f38_d f39_d f40_d f41_d f42_d f43_d f44_d f45_d f46_d f47_d
+ f48_d f49_d f50_d f51_d f52_d f53_d f54_d f55_d f56_d f57_d f58_d f59_d f60_d f61_d f62_d fd_d]
+ [f0_o f1_o f2_o f3_o f4_o f5_o f6_o f7_o f8_o f9_o f10_o f11_o f12_o f13_o f14_o f15_o
+ f16_o f17_o f18_o f19_o f20_o f21_o f22_o f23_o f24_o f25_o f26_o f27_o f28_o f29_o f30_o f31_o
+ f32_o f33_o f34_o f35_o f36_o f37_o f38_o f39_o f40_o f41_o f42_o f43_o f44_o f45_o f46_o f47_o
+ f48_o f49_o f50_o f51_o f52_o f53_o f54_o f55_o f56_o f57_o f58_o f59_o f60_o f61_o f62_o fd_o] driver
.model driver dac_bridge out_low=0 out_high={vdd} t_rise=20p t_fall=20p

* output impedance of the logic drivers, 2.2 kohm in rppd
xrf0 f0_o f0 vss rppd w=0.5u l=4.05u
xrf1 f1_o f1 vss rppd w=0.5u l=4.05u
xrf2 f2_o f2 vss rppd w=0.5u l=4.05u
xrf3 f3_o f3 vss rppd w=0.5u l=4.05u
xrf4 f4_o f4 vss rppd w=0.5u l=4.05u
xrf5 f5_o f5 vss rppd w=0.5u l=4.05u
xrf6 f6_o f6 vss rppd w=0.5u l=4.05u
xrf7 f7_o f7 vss rppd w=0.5u l=4.05u
xrf8 f8_o f8 vss rppd w=0.5u l=4.05u
xrf9 f9_o f9 vss rppd w=0.5u l=4.05u
xrf10 f10_o f10 vss rppd w=0.5u l=4.05u
xrf11 f11_o f11 vss rppd w=0.5u l=4.05u
xrf12 f12_o f12 vss rppd w=0.5u l=4.05u
xrf13 f13_o f13 vss rppd w=0.5u l=4.05u
xrf14 f14_o f14 vss rppd w=0.5u l=4.05u
xrf15 f15_o f15 vss rppd w=0.5u l=4.05u
xrf16 f16_o f16 vss rppd w=0.5u l=4.05u
xrf17 f17_o f17 vss rppd w=0.5u l=4.05u
xrf18 f18_o f18 vss rppd w=0.5u l=4.05u
xrf19 f19_o f19 vss rppd w=0.5u l=4.05u
xrf20 f20_o f20 vss rppd w=0.5u l=4.05u
xrf21 f21_o f21 vss rppd w=0.5u l=4.05u
xrf22 f22_o f22 vss rppd w=0.5u l=4.05u
xrf23 f23_o f23 vss rppd w=0.5u l=4.05u
xrf24 f24_o f24 vss rppd w=0.5u l=4.05u
xrf25 f25_o f25 vss rppd w=0.5u l=4.05u
xrf26 f26_o f26 vss rppd w=0.5u l=4.05u
xrf27 f27_o f27 vss rppd w=0.5u l=4.05u
xrf28 f28_o f28 vss rppd w=0.5u l=4.05u
xrf29 f29_o f29 vss rppd w=0.5u l=4.05u
xrf30 f30_o f30 vss rppd w=0.5u l=4.05u
xrf31 f31_o f31 vss rppd w=0.5u l=4.05u
xrf32 f32_o f32 vss rppd w=0.5u l=4.05u
xrf33 f33_o f33 vss rppd w=0.5u l=4.05u
xrf34 f34_o f34 vss rppd w=0.5u l=4.05u
xrf35 f35_o f35 vss rppd w=0.5u l=4.05u
xrf36 f36_o f36 vss rppd w=0.5u l=4.05u
xrf37 f37_o f37 vss rppd w=0.5u l=4.05u
xrf38 f38_o f38 vss rppd w=0.5u l=4.05u
xrf39 f39_o f39 vss rppd w=0.5u l=4.05u
xrf40 f40_o f40 vss rppd w=0.5u l=4.05u
xrf41 f41_o f41 vss rppd w=0.5u l=4.05u
xrf42 f42_o f42 vss rppd w=0.5u l=4.05u
xrf43 f43_o f43 vss rppd w=0.5u l=4.05u
xrf44 f44_o f44 vss rppd w=0.5u l=4.05u
xrf45 f45_o f45 vss rppd w=0.5u l=4.05u
xrf46 f46_o f46 vss rppd w=0.5u l=4.05u
xrf47 f47_o f47 vss rppd w=0.5u l=4.05u
xrf48 f48_o f48 vss rppd w=0.5u l=4.05u
xrf49 f49_o f49 vss rppd w=0.5u l=4.05u
xrf50 f50_o f50 vss rppd w=0.5u l=4.05u
xrf51 f51_o f51 vss rppd w=0.5u l=4.05u
xrf52 f52_o f52 vss rppd w=0.5u l=4.05u
xrf53 f53_o f53 vss rppd w=0.5u l=4.05u
xrf54 f54_o f54 vss rppd w=0.5u l=4.05u
xrf55 f55_o f55 vss rppd w=0.5u l=4.05u
xrf56 f56_o f56 vss rppd w=0.5u l=4.05u
xrf57 f57_o f57 vss rppd w=0.5u l=4.05u
xrf58 f58_o f58 vss rppd w=0.5u l=4.05u
xrf59 f59_o f59 vss rppd w=0.5u l=4.05u
xrf60 f60_o f60 vss rppd w=0.5u l=4.05u
xrf61 f61_o f61 vss rppd w=0.5u l=4.05u
xrf62 f62_o f62 vss rppd w=0.5u l=4.05u
xrfd fd_o fd vss rppd w=0.5u l=4.05u

.ends tracking
