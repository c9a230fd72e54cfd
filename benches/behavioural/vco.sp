.subckt vco tank_p tank_n c0 c1 c2 c3 c4 c5 c6
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25
+ f26 f27 f28 f29 f30 f31 f32 f33 f34 f35 f36 f37 f38 f39 f40 f41 f42 f43 f44 f45 f46 f47 f48
+ f49 f50 f51 f52 f53 f54 f55 f56 f57 f58 f59 f60 f61 f62 fd en ib vcc vdd vss
* tanh cross-coupled pair, 2 mA tail, 600 ohm across the tank
bgm tank_p tank_n i = -2m * tanh((v(tank_p) - v(tank_n)) / 0.1) * u(v(en) - 0.6)
* 0.55 pF a side fixed, 5 fF a coarse step, 0.16 fF a fine unit
rloss tank_p tank_n 600
cp tank_p vss 0.55p
cn tank_n vss 0.55p
scp0 tank_p bcp0 c0 vss bank
ccp0 bcp0 vss 5e-15
scn0 tank_n bcn0 c0 vss bank
ccn0 bcn0 vss 5e-15
scp1 tank_p bcp1 c1 vss bank
ccp1 bcp1 vss 1e-14
scn1 tank_n bcn1 c1 vss bank
ccn1 bcn1 vss 1e-14
scp2 tank_p bcp2 c2 vss bank
ccp2 bcp2 vss 2e-14
scn2 tank_n bcn2 c2 vss bank
ccn2 bcn2 vss 2e-14
scp3 tank_p bcp3 c3 vss bank
ccp3 bcp3 vss 4e-14
scn3 tank_n bcn3 c3 vss bank
ccn3 bcn3 vss 4e-14
scp4 tank_p bcp4 c4 vss bank
ccp4 bcp4 vss 8e-14
scn4 tank_n bcn4 c4 vss bank
ccn4 bcn4 vss 8e-14
scp5 tank_p bcp5 c5 vss bank
ccp5 bcp5 vss 1.6e-13
scn5 tank_n bcn5 c5 vss bank
ccn5 bcn5 vss 1.6e-13
scp6 tank_p bcp6 c6 vss bank
ccp6 bcp6 vss 3.2e-13
scn6 tank_n bcn6 c6 vss bank
ccn6 bcn6 vss 3.2e-13
sfp0 tank_p bfp0 f0 vss bank
cfp0 bfp0 vss 0.16f
sfn0 tank_n bfn0 f0 vss bank
cfn0 bfn0 vss 0.16f
sfp1 tank_p bfp1 f1 vss bank
cfp1 bfp1 vss 0.16f
sfn1 tank_n bfn1 f1 vss bank
cfn1 bfn1 vss 0.16f
sfp2 tank_p bfp2 f2 vss bank
cfp2 bfp2 vss 0.16f
sfn2 tank_n bfn2 f2 vss bank
cfn2 bfn2 vss 0.16f
sfp3 tank_p bfp3 f3 vss bank
cfp3 bfp3 vss 0.16f
sfn3 tank_n bfn3 f3 vss bank
cfn3 bfn3 vss 0.16f
sfp4 tank_p bfp4 f4 vss bank
cfp4 bfp4 vss 0.16f
sfn4 tank_n bfn4 f4 vss bank
cfn4 bfn4 vss 0.16f
sfp5 tank_p bfp5 f5 vss bank
cfp5 bfp5 vss 0.16f
sfn5 tank_n bfn5 f5 vss bank
cfn5 bfn5 vss 0.16f
sfp6 tank_p bfp6 f6 vss bank
cfp6 bfp6 vss 0.16f
sfn6 tank_n bfn6 f6 vss bank
cfn6 bfn6 vss 0.16f
sfp7 tank_p bfp7 f7 vss bank
cfp7 bfp7 vss 0.16f
sfn7 tank_n bfn7 f7 vss bank
cfn7 bfn7 vss 0.16f
sfp8 tank_p bfp8 f8 vss bank
cfp8 bfp8 vss 0.16f
sfn8 tank_n bfn8 f8 vss bank
cfn8 bfn8 vss 0.16f
sfp9 tank_p bfp9 f9 vss bank
cfp9 bfp9 vss 0.16f
sfn9 tank_n bfn9 f9 vss bank
cfn9 bfn9 vss 0.16f
sfp10 tank_p bfp10 f10 vss bank
cfp10 bfp10 vss 0.16f
sfn10 tank_n bfn10 f10 vss bank
cfn10 bfn10 vss 0.16f
sfp11 tank_p bfp11 f11 vss bank
cfp11 bfp11 vss 0.16f
sfn11 tank_n bfn11 f11 vss bank
cfn11 bfn11 vss 0.16f
sfp12 tank_p bfp12 f12 vss bank
cfp12 bfp12 vss 0.16f
sfn12 tank_n bfn12 f12 vss bank
cfn12 bfn12 vss 0.16f
sfp13 tank_p bfp13 f13 vss bank
cfp13 bfp13 vss 0.16f
sfn13 tank_n bfn13 f13 vss bank
cfn13 bfn13 vss 0.16f
sfp14 tank_p bfp14 f14 vss bank
cfp14 bfp14 vss 0.16f
sfn14 tank_n bfn14 f14 vss bank
cfn14 bfn14 vss 0.16f
sfp15 tank_p bfp15 f15 vss bank
cfp15 bfp15 vss 0.16f
sfn15 tank_n bfn15 f15 vss bank
cfn15 bfn15 vss 0.16f
sfp16 tank_p bfp16 f16 vss bank
cfp16 bfp16 vss 0.16f
sfn16 tank_n bfn16 f16 vss bank
cfn16 bfn16 vss 0.16f
sfp17 tank_p bfp17 f17 vss bank
cfp17 bfp17 vss 0.16f
sfn17 tank_n bfn17 f17 vss bank
cfn17 bfn17 vss 0.16f
sfp18 tank_p bfp18 f18 vss bank
cfp18 bfp18 vss 0.16f
sfn18 tank_n bfn18 f18 vss bank
cfn18 bfn18 vss 0.16f
sfp19 tank_p bfp19 f19 vss bank
cfp19 bfp19 vss 0.16f
sfn19 tank_n bfn19 f19 vss bank
cfn19 bfn19 vss 0.16f
sfp20 tank_p bfp20 f20 vss bank
cfp20 bfp20 vss 0.16f
sfn20 tank_n bfn20 f20 vss bank
cfn20 bfn20 vss 0.16f
sfp21 tank_p bfp21 f21 vss bank
cfp21 bfp21 vss 0.16f
sfn21 tank_n bfn21 f21 vss bank
cfn21 bfn21 vss 0.16f
sfp22 tank_p bfp22 f22 vss bank
cfp22 bfp22 vss 0.16f
sfn22 tank_n bfn22 f22 vss bank
cfn22 bfn22 vss 0.16f
sfp23 tank_p bfp23 f23 vss bank
cfp23 bfp23 vss 0.16f
sfn23 tank_n bfn23 f23 vss bank
cfn23 bfn23 vss 0.16f
sfp24 tank_p bfp24 f24 vss bank
cfp24 bfp24 vss 0.16f
sfn24 tank_n bfn24 f24 vss bank
cfn24 bfn24 vss 0.16f
sfp25 tank_p bfp25 f25 vss bank
cfp25 bfp25 vss 0.16f
sfn25 tank_n bfn25 f25 vss bank
cfn25 bfn25 vss 0.16f
sfp26 tank_p bfp26 f26 vss bank
cfp26 bfp26 vss 0.16f
sfn26 tank_n bfn26 f26 vss bank
cfn26 bfn26 vss 0.16f
sfp27 tank_p bfp27 f27 vss bank
cfp27 bfp27 vss 0.16f
sfn27 tank_n bfn27 f27 vss bank
cfn27 bfn27 vss 0.16f
sfp28 tank_p bfp28 f28 vss bank
cfp28 bfp28 vss 0.16f
sfn28 tank_n bfn28 f28 vss bank
cfn28 bfn28 vss 0.16f
sfp29 tank_p bfp29 f29 vss bank
cfp29 bfp29 vss 0.16f
sfn29 tank_n bfn29 f29 vss bank
cfn29 bfn29 vss 0.16f
sfp30 tank_p bfp30 f30 vss bank
cfp30 bfp30 vss 0.16f
sfn30 tank_n bfn30 f30 vss bank
cfn30 bfn30 vss 0.16f
sfp31 tank_p bfp31 f31 vss bank
cfp31 bfp31 vss 0.16f
sfn31 tank_n bfn31 f31 vss bank
cfn31 bfn31 vss 0.16f
sfp32 tank_p bfp32 f32 vss bank
cfp32 bfp32 vss 0.16f
sfn32 tank_n bfn32 f32 vss bank
cfn32 bfn32 vss 0.16f
sfp33 tank_p bfp33 f33 vss bank
cfp33 bfp33 vss 0.16f
sfn33 tank_n bfn33 f33 vss bank
cfn33 bfn33 vss 0.16f
sfp34 tank_p bfp34 f34 vss bank
cfp34 bfp34 vss 0.16f
sfn34 tank_n bfn34 f34 vss bank
cfn34 bfn34 vss 0.16f
sfp35 tank_p bfp35 f35 vss bank
cfp35 bfp35 vss 0.16f
sfn35 tank_n bfn35 f35 vss bank
cfn35 bfn35 vss 0.16f
sfp36 tank_p bfp36 f36 vss bank
cfp36 bfp36 vss 0.16f
sfn36 tank_n bfn36 f36 vss bank
cfn36 bfn36 vss 0.16f
sfp37 tank_p bfp37 f37 vss bank
cfp37 bfp37 vss 0.16f
sfn37 tank_n bfn37 f37 vss bank
cfn37 bfn37 vss 0.16f
sfp38 tank_p bfp38 f38 vss bank
cfp38 bfp38 vss 0.16f
sfn38 tank_n bfn38 f38 vss bank
cfn38 bfn38 vss 0.16f
sfp39 tank_p bfp39 f39 vss bank
cfp39 bfp39 vss 0.16f
sfn39 tank_n bfn39 f39 vss bank
cfn39 bfn39 vss 0.16f
sfp40 tank_p bfp40 f40 vss bank
cfp40 bfp40 vss 0.16f
sfn40 tank_n bfn40 f40 vss bank
cfn40 bfn40 vss 0.16f
sfp41 tank_p bfp41 f41 vss bank
cfp41 bfp41 vss 0.16f
sfn41 tank_n bfn41 f41 vss bank
cfn41 bfn41 vss 0.16f
sfp42 tank_p bfp42 f42 vss bank
cfp42 bfp42 vss 0.16f
sfn42 tank_n bfn42 f42 vss bank
cfn42 bfn42 vss 0.16f
sfp43 tank_p bfp43 f43 vss bank
cfp43 bfp43 vss 0.16f
sfn43 tank_n bfn43 f43 vss bank
cfn43 bfn43 vss 0.16f
sfp44 tank_p bfp44 f44 vss bank
cfp44 bfp44 vss 0.16f
sfn44 tank_n bfn44 f44 vss bank
cfn44 bfn44 vss 0.16f
sfp45 tank_p bfp45 f45 vss bank
cfp45 bfp45 vss 0.16f
sfn45 tank_n bfn45 f45 vss bank
cfn45 bfn45 vss 0.16f
sfp46 tank_p bfp46 f46 vss bank
cfp46 bfp46 vss 0.16f
sfn46 tank_n bfn46 f46 vss bank
cfn46 bfn46 vss 0.16f
sfp47 tank_p bfp47 f47 vss bank
cfp47 bfp47 vss 0.16f
sfn47 tank_n bfn47 f47 vss bank
cfn47 bfn47 vss 0.16f
sfp48 tank_p bfp48 f48 vss bank
cfp48 bfp48 vss 0.16f
sfn48 tank_n bfn48 f48 vss bank
cfn48 bfn48 vss 0.16f
sfp49 tank_p bfp49 f49 vss bank
cfp49 bfp49 vss 0.16f
sfn49 tank_n bfn49 f49 vss bank
cfn49 bfn49 vss 0.16f
sfp50 tank_p bfp50 f50 vss bank
cfp50 bfp50 vss 0.16f
sfn50 tank_n bfn50 f50 vss bank
cfn50 bfn50 vss 0.16f
sfp51 tank_p bfp51 f51 vss bank
cfp51 bfp51 vss 0.16f
sfn51 tank_n bfn51 f51 vss bank
cfn51 bfn51 vss 0.16f
sfp52 tank_p bfp52 f52 vss bank
cfp52 bfp52 vss 0.16f
sfn52 tank_n bfn52 f52 vss bank
cfn52 bfn52 vss 0.16f
sfp53 tank_p bfp53 f53 vss bank
cfp53 bfp53 vss 0.16f
sfn53 tank_n bfn53 f53 vss bank
cfn53 bfn53 vss 0.16f
sfp54 tank_p bfp54 f54 vss bank
cfp54 bfp54 vss 0.16f
sfn54 tank_n bfn54 f54 vss bank
cfn54 bfn54 vss 0.16f
sfp55 tank_p bfp55 f55 vss bank
cfp55 bfp55 vss 0.16f
sfn55 tank_n bfn55 f55 vss bank
cfn55 bfn55 vss 0.16f
sfp56 tank_p bfp56 f56 vss bank
cfp56 bfp56 vss 0.16f
sfn56 tank_n bfn56 f56 vss bank
cfn56 bfn56 vss 0.16f
sfp57 tank_p bfp57 f57 vss bank
cfp57 bfp57 vss 0.16f
sfn57 tank_n bfn57 f57 vss bank
cfn57 bfn57 vss 0.16f
sfp58 tank_p bfp58 f58 vss bank
cfp58 bfp58 vss 0.16f
sfn58 tank_n bfn58 f58 vss bank
cfn58 bfn58 vss 0.16f
sfp59 tank_p bfp59 f59 vss bank
cfp59 bfp59 vss 0.16f
sfn59 tank_n bfn59 f59 vss bank
cfn59 bfn59 vss 0.16f
sfp60 tank_p bfp60 f60 vss bank
cfp60 bfp60 vss 0.16f
sfn60 tank_n bfn60 f60 vss bank
cfn60 bfn60 vss 0.16f
sfp61 tank_p bfp61 f61 vss bank
cfp61 bfp61 vss 0.16f
sfn61 tank_n bfn61 f61 vss bank
cfn61 bfn61 vss 0.16f
sfp62 tank_p bfp62 f62 vss bank
cfp62 bfp62 vss 0.16f
sfn62 tank_n bfn62 f62 vss bank
cfn62 bfn62 vss 0.16f
sfp63 tank_p bfp63 fd vss bank
cfp63 bfp63 vss 0.16f
sfn63 tank_n bfn63 fd vss bank
cfn63 bfn63 vss 0.16f
.model bank sw vt=0.6 vh=0.01 ron=1 roff=1e12
rib ib vss 8k
.ends vco
