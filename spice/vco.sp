.subckt vco tank_p tank_n c0 c1 c2 c3 c4 c5 c6
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15
+ f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31
+ f32 f33 f34 f35 f36 f37 f38 f39 f40 f41 f42 f43 f44 f45 f46 f47
+ f48 f49 f50 f51 f52 f53 f54 f55 f56 f57 f58 f59 f60 f61 f62
+ fd en ib vcc vdd vss

* fixed tank capacitance
* The charge-sharing cell loads the tank lightly while its switches are off,
* so the band is set here.
xcfp tank_p vss cap_cmim w=21.59u l=21.59u  ; 0.70 pF
xcfn tank_n vss cap_cmim w=21.59u l=21.59u

* cross-coupled pair
xq1 tank_p base_p emitter vss npn13G2 Nx=4
xq2 tank_n base_n emitter vss npn13G2 Nx=4
xcb1 tank_n base_p cap_cmim w=8.1u l=8.1u  ; 100 fF, passes 0.75 of the swing
xcb2 tank_p base_n cap_cmim w=8.1u l=8.1u
xrb1 base_p base_bias vss rhigh w=0.5u l=1.7u  ; 5 kohm
xrb2 base_n base_bias vss rhigh w=0.5u l=1.7u
xce emitter vss cap_cmim w=18u l=18u  ; 0.5 pF, holds the emitters up through the crossings

* base bias
* The bases sit at 0.85 vcc, 0.2 V below the tank's centre, which leaves the
* tail at least 0.45 V of collector-emitter voltage at every corner. At the
* peaks of the swing the pair's collector-base junctions are then forward
* biased by up to 0.5 V at tt and 0.7 V at ff, still far from conducting.
xr4 vcc base_bias vss rhigh w=1u l=0.98u  ; 0.15 of the divider
xr5 base_bias base_foot vss rhigh w=1u l=6.02u  ; 0.85, about 10 kohm with xr4
xm5 base_foot en vss vss sg13_hv_nmos w=10u l=0.45u  ; hv, its drain rises to vcc when off

* tail, 20 times ib
xq3 ib ib vss vss npn13G2 Nx=1
xq4 emitter ib vss vss npn13G2 Nx=4 m=5

* enable
xm1 en_b en vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xm2 en_b en vss vss sg13_lv_nmos w=0.3u l=0.13u
xm3 ib en_b vss vss sg13_lv_nmos w=1u l=0.13u  ; takes ib when off

* bank bias, 0.74 and 0.3 V
* The divider is kept near 4 kohm so that the common-mode kick of a fine code
* step clears in about 0.5 ns. It is switched at the top, so that the banks
* rest at vss in standby and never swing above their bias after a wake-up.
xm4 divider_top en_b vdd vdd sg13_lv_pmos w=4u l=0.13u  ; 400 ohm
xcd divider_top vss cap_cmim w=8u l=8u  ; 100 fF, soaks up the kick of the switch's gate
xr1 divider_top mid vss rppd w=1u l=4.58u
xr2 mid low vss rppd w=1u l=5.78u
xr3 low vss vss rppd w=1u l=3.97u

* coarse bank, bit k is 2^k unit cells
* The plates of an off bit are held at mid through linear resistors from an
* inverter on mid, since a MOS pull-up rectifies the swing and drifts them.
* The capacitors of bits 0 to 4 are enlarged by 0.2 to 0.5 fF for their
* unscaled resistor loads, which keeps every carry within 0.15 of a unit step
* at every corner.
xc0p tank_p c0p cap_cmim w=1.665u l=1.665u m=1  ; 3.9 fF a unit, and 0.5 fF for the resistor load
xc0n tank_n c0n cap_cmim w=1.665u l=1.665u m=1
xs0 c0p c0 c0n vss sg13_lv_nmos w=1.36u l=0.13u m=1  ; q of 30 when on, 1.2 fF off
xi0p hold0 c0 mid vdd sg13_lv_pmos w=0.15u l=0.13u
xi0n hold0 c0 vss vss sg13_lv_nmos w=0.15u l=0.13u
xr0p c0p hold0 vss rhigh w=0.5u l=13.4u  ; 40 kohm
xr0n c0n hold0 vss rhigh w=0.5u l=13.4u
xk0 c0 vss cap_cmim w=2.5u l=2.5u m=1  ; 10 fF a unit, holds the gates still at twice the tank frequency
xc1p tank_p c1p cap_cmim w=1.580u l=1.580u m=2
xc1n tank_n c1n cap_cmim w=1.580u l=1.580u m=2
xs1 c1p c1 c1n vss sg13_lv_nmos w=1.36u l=0.13u m=2
xi1p hold1 c1 mid vdd sg13_lv_pmos w=0.15u l=0.13u
xi1n hold1 c1 vss vss sg13_lv_nmos w=0.15u l=0.13u
xr1p c1p hold1 vss rhigh w=0.5u l=13.4u
xr1n c1n hold1 vss rhigh w=0.5u l=13.4u
xk1 c1 vss cap_cmim w=2.5u l=2.5u m=2
xc2p tank_p c2p cap_cmim w=1.575u l=1.575u m=4
xc2n tank_n c2n cap_cmim w=1.575u l=1.575u m=4
xs2 c2p c2 c2n vss sg13_lv_nmos w=1.36u l=0.13u m=4
xi2p hold2 c2 mid vdd sg13_lv_pmos w=0.15u l=0.13u
xi2n hold2 c2 vss vss sg13_lv_nmos w=0.15u l=0.13u
xr2p c2p hold2 vss rhigh w=0.5u l=13.4u
xr2n c2n hold2 vss rhigh w=0.5u l=13.4u
xk2 c2 vss cap_cmim w=2.5u l=2.5u m=4
xc3p tank_p c3p cap_cmim w=1.570u l=1.570u m=8
xc3n tank_n c3n cap_cmim w=1.570u l=1.570u m=8
xs3 c3p c3 c3n vss sg13_lv_nmos w=1.36u l=0.13u m=8
xi3p hold3 c3 mid vdd sg13_lv_pmos w=0.15u l=0.13u
xi3n hold3 c3 vss vss sg13_lv_nmos w=0.15u l=0.13u
xr3p c3p hold3 vss rhigh w=0.5u l=13.4u
xr3n c3n hold3 vss rhigh w=0.5u l=13.4u
xk3 c3 vss cap_cmim w=2.5u l=2.5u m=8
xc4p tank_p c4p cap_cmim w=1.565u l=1.565u m=16
xc4n tank_n c4n cap_cmim w=1.565u l=1.565u m=16
xs4 c4p c4 c4n vss sg13_lv_nmos w=1.36u l=0.13u m=16
xi4p hold4 c4 mid vdd sg13_lv_pmos w=0.15u l=0.13u
xi4n hold4 c4 vss vss sg13_lv_nmos w=0.15u l=0.13u
xr4p c4p hold4 vss rhigh w=0.5u l=13.4u
xr4n c4n hold4 vss rhigh w=0.5u l=13.4u
xk4 c4 vss cap_cmim w=2.5u l=2.5u m=16
xc5p tank_p c5p cap_cmim w=1.560u l=1.560u m=32
xc5n tank_n c5n cap_cmim w=1.560u l=1.560u m=32
xs5 c5p c5 c5n vss sg13_lv_nmos w=1.36u l=0.13u m=32
xi5p hold5 c5 mid vdd sg13_lv_pmos w=0.15u l=0.13u
xi5n hold5 c5 vss vss sg13_lv_nmos w=0.15u l=0.13u
xr5p c5p hold5 vss rhigh w=0.5u l=6.66u  ; 20 kohm, settles the big bits in 8 ns
xr5n c5n hold5 vss rhigh w=0.5u l=6.66u
xk5 c5 vss cap_cmim w=2.5u l=2.5u m=32
xc6p tank_p c6p cap_cmim w=1.560u l=1.560u m=64
xc6n tank_n c6n cap_cmim w=1.560u l=1.560u m=64
xs6 c6p c6 c6n vss sg13_lv_nmos w=1.36u l=0.13u m=64
xi6p hold6 c6 mid vdd sg13_lv_pmos w=0.15u l=0.13u
xi6n hold6 c6 vss vss sg13_lv_nmos w=0.15u l=0.13u
xr6p c6p hold6 vss rhigh w=0.5u l=6.66u
xr6n c6n hold6 vss rhigh w=0.5u l=6.66u
xk6 c6 vss cap_cmim w=2.5u l=2.5u m=64

* fine bank
xccp tank_p bank_p cap_cmim w=6.97u l=6.97u  ; 74 fF, keeps the varactor swing near 0.2 V
xccn tank_n bank_n cap_cmim w=6.97u l=6.97u
xrbp bank_p low vss rhigh w=1u l=1.3u  ; 2 kohm
xrbn bank_n low vss rhigh w=1u l=1.3u
* Each unit's gate is its control bit, so a high bit inverts the channel
* under the bank node and adds capacitance.
xvf0p bank_p f0 bank_p vss sg13_lv_nmos w=0.485u l=0.13u  ; 43 ppm at 5 GHz
xvf0n bank_n f0 bank_n vss sg13_lv_nmos w=0.485u l=0.13u
xvf1p bank_p f1 bank_p vss sg13_lv_nmos w=0.485u l=0.13u
xvf1n bank_n f1 bank_n vss sg13_lv_nmos w=0.485u l=0.13u
xvf2p bank_p f2 bank_p vss sg13_lv_nmos w=0.485u l=0.13u
xvf2n bank_n f2 bank_n vss sg13_lv_nmos w=0.485u l=0.13u
xvf3p bank_p f3 bank_p vss sg13_lv_nmos w=0.485u l=0.13u
xvf3n bank_n f3 bank_n vss sg13_lv_nmos w=0.485u l=0.13u
xvf4p bank_p f4 bank_p vss sg13_lv_nmos w=0.485u l=0.13u
xvf4n bank_n f4 bank_n vss sg13_lv_nmos w=0.485u l=0.13u
xvf5p bank_p f5 bank_p vss sg13_lv_nmos w=0.485u l=0.13u
xvf5n bank_n f5 bank_n vss sg13_lv_nmos w=0.485u l=0.13u
xvf6p bank_p f6 bank_p vss sg13_lv_nmos w=0.485u l=0.13u
xvf6n bank_n f6 bank_n vss sg13_lv_nmos w=0.485u l=0.13u
xvf7p bank_p f7 bank_p vss sg13_lv_nmos w=0.485u l=0.13u
xvf7n bank_n f7 bank_n vss sg13_lv_nmos w=0.485u l=0.13u
xvf8p bank_p f8 bank_p vss sg13_lv_nmos w=0.485u l=0.13u
xvf8n bank_n f8 bank_n vss sg13_lv_nmos w=0.485u l=0.13u
xvf9p bank_p f9 bank_p vss sg13_lv_nmos w=0.485u l=0.13u
xvf9n bank_n f9 bank_n vss sg13_lv_nmos w=0.485u l=0.13u
xvf10p bank_p f10 bank_p vss sg13_lv_nmos w=0.485u l=0.13u
xvf10n bank_n f10 bank_n vss sg13_lv_nmos w=0.485u l=0.13u
xvf11p bank_p f11 bank_p vss sg13_lv_nmos w=0.485u l=0.13u
xvf11n bank_n f11 bank_n vss sg13_lv_nmos w=0.485u l=0.13u
xvf12p bank_p f12 bank_p vss sg13_lv_nmos w=0.485u l=0.13u
xvf12n bank_n f12 bank_n vss sg13_lv_nmos w=0.485u l=0.13u
xvf13p bank_p f13 bank_p vss sg13_lv_nmos w=0.485u l=0.13u
xvf13n bank_n f13 bank_n vss sg13_lv_nmos w=0.485u l=0.13u
xvf14p bank_p f14 bank_p vss sg13_lv_nmos w=0.485u l=0.13u
xvf14n bank_n f14 bank_n vss sg13_lv_nmos w=0.485u l=0.13u
xvf15p bank_p f15 bank_p vss sg13_lv_nmos w=0.485u l=0.13u
xvf15n bank_n f15 bank_n vss sg13_lv_nmos w=0.485u l=0.13u
xvf16p bank_p f16 bank_p vss sg13_lv_nmos w=0.485u l=0.13u
xvf16n bank_n f16 bank_n vss sg13_lv_nmos w=0.485u l=0.13u
xvf17p bank_p f17 bank_p vss sg13_lv_nmos w=0.485u l=0.13u
xvf17n bank_n f17 bank_n vss sg13_lv_nmos w=0.485u l=0.13u
xvf18p bank_p f18 bank_p vss sg13_lv_nmos w=0.485u l=0.13u
xvf18n bank_n f18 bank_n vss sg13_lv_nmos w=0.485u l=0.13u
xvf19p bank_p f19 bank_p vss sg13_lv_nmos w=0.485u l=0.13u
xvf19n bank_n f19 bank_n vss sg13_lv_nmos w=0.485u l=0.13u
xvf20p bank_p f20 bank_p vss sg13_lv_nmos w=0.485u l=0.13u
xvf20n bank_n f20 bank_n vss sg13_lv_nmos w=0.485u l=0.13u
xvf21p bank_p f21 bank_p vss sg13_lv_nmos w=0.485u l=0.13u
xvf21n bank_n f21 bank_n vss sg13_lv_nmos w=0.485u l=0.13u
xvf22p bank_p f22 bank_p vss sg13_lv_nmos w=0.485u l=0.13u
xvf22n bank_n f22 bank_n vss sg13_lv_nmos w=0.485u l=0.13u
xvf23p bank_p f23 bank_p vss sg13_lv_nmos w=0.485u l=0.13u
xvf23n bank_n f23 bank_n vss sg13_lv_nmos w=0.485u l=0.13u
xvf24p bank_p f24 bank_p vss sg13_lv_nmos w=0.485u l=0.13u
xvf24n bank_n f24 bank_n vss sg13_lv_nmos w=0.485u l=0.13u
xvf25p bank_p f25 bank_p vss sg13_lv_nmos w=0.485u l=0.13u
xvf25n bank_n f25 bank_n vss sg13_lv_nmos w=0.485u l=0.13u
xvf26p bank_p f26 bank_p vss sg13_lv_nmos w=0.485u l=0.13u
xvf26n bank_n f26 bank_n vss sg13_lv_nmos w=0.485u l=0.13u
xvf27p bank_p f27 bank_p vss sg13_lv_nmos w=0.485u l=0.13u
xvf27n bank_n f27 bank_n vss sg13_lv_nmos w=0.485u l=0.13u
xvf28p bank_p f28 bank_p vss sg13_lv_nmos w=0.485u l=0.13u
xvf28n bank_n f28 bank_n vss sg13_lv_nmos w=0.485u l=0.13u
xvf29p bank_p f29 bank_p vss sg13_lv_nmos w=0.485u l=0.13u
xvf29n bank_n f29 bank_n vss sg13_lv_nmos w=0.485u l=0.13u
xvf30p bank_p f30 bank_p vss sg13_lv_nmos w=0.485u l=0.13u
xvf30n bank_n f30 bank_n vss sg13_lv_nmos w=0.485u l=0.13u
xvf31p bank_p f31 bank_p vss sg13_lv_nmos w=0.485u l=0.13u
xvf31n bank_n f31 bank_n vss sg13_lv_nmos w=0.485u l=0.13u
xvf32p bank_p f32 bank_p vss sg13_lv_nmos w=0.485u l=0.13u
xvf32n bank_n f32 bank_n vss sg13_lv_nmos w=0.485u l=0.13u
xvf33p bank_p f33 bank_p vss sg13_lv_nmos w=0.485u l=0.13u
xvf33n bank_n f33 bank_n vss sg13_lv_nmos w=0.485u l=0.13u
xvf34p bank_p f34 bank_p vss sg13_lv_nmos w=0.485u l=0.13u
xvf34n bank_n f34 bank_n vss sg13_lv_nmos w=0.485u l=0.13u
xvf35p bank_p f35 bank_p vss sg13_lv_nmos w=0.485u l=0.13u
xvf35n bank_n f35 bank_n vss sg13_lv_nmos w=0.485u l=0.13u
xvf36p bank_p f36 bank_p vss sg13_lv_nmos w=0.485u l=0.13u
xvf36n bank_n f36 bank_n vss sg13_lv_nmos w=0.485u l=0.13u
xvf37p bank_p f37 bank_p vss sg13_lv_nmos w=0.485u l=0.13u
xvf37n bank_n f37 bank_n vss sg13_lv_nmos w=0.485u l=0.13u
xvf38p bank_p f38 bank_p vss sg13_lv_nmos w=0.485u l=0.13u
xvf38n bank_n f38 bank_n vss sg13_lv_nmos w=0.485u l=0.13u
xvf39p bank_p f39 bank_p vss sg13_lv_nmos w=0.485u l=0.13u
xvf39n bank_n f39 bank_n vss sg13_lv_nmos w=0.485u l=0.13u
xvf40p bank_p f40 bank_p vss sg13_lv_nmos w=0.485u l=0.13u
xvf40n bank_n f40 bank_n vss sg13_lv_nmos w=0.485u l=0.13u
xvf41p bank_p f41 bank_p vss sg13_lv_nmos w=0.485u l=0.13u
xvf41n bank_n f41 bank_n vss sg13_lv_nmos w=0.485u l=0.13u
xvf42p bank_p f42 bank_p vss sg13_lv_nmos w=0.485u l=0.13u
xvf42n bank_n f42 bank_n vss sg13_lv_nmos w=0.485u l=0.13u
xvf43p bank_p f43 bank_p vss sg13_lv_nmos w=0.485u l=0.13u
xvf43n bank_n f43 bank_n vss sg13_lv_nmos w=0.485u l=0.13u
xvf44p bank_p f44 bank_p vss sg13_lv_nmos w=0.485u l=0.13u
xvf44n bank_n f44 bank_n vss sg13_lv_nmos w=0.485u l=0.13u
xvf45p bank_p f45 bank_p vss sg13_lv_nmos w=0.485u l=0.13u
xvf45n bank_n f45 bank_n vss sg13_lv_nmos w=0.485u l=0.13u
xvf46p bank_p f46 bank_p vss sg13_lv_nmos w=0.485u l=0.13u
xvf46n bank_n f46 bank_n vss sg13_lv_nmos w=0.485u l=0.13u
xvf47p bank_p f47 bank_p vss sg13_lv_nmos w=0.485u l=0.13u
xvf47n bank_n f47 bank_n vss sg13_lv_nmos w=0.485u l=0.13u
xvf48p bank_p f48 bank_p vss sg13_lv_nmos w=0.485u l=0.13u
xvf48n bank_n f48 bank_n vss sg13_lv_nmos w=0.485u l=0.13u
xvf49p bank_p f49 bank_p vss sg13_lv_nmos w=0.485u l=0.13u
xvf49n bank_n f49 bank_n vss sg13_lv_nmos w=0.485u l=0.13u
xvf50p bank_p f50 bank_p vss sg13_lv_nmos w=0.485u l=0.13u
xvf50n bank_n f50 bank_n vss sg13_lv_nmos w=0.485u l=0.13u
xvf51p bank_p f51 bank_p vss sg13_lv_nmos w=0.485u l=0.13u
xvf51n bank_n f51 bank_n vss sg13_lv_nmos w=0.485u l=0.13u
xvf52p bank_p f52 bank_p vss sg13_lv_nmos w=0.485u l=0.13u
xvf52n bank_n f52 bank_n vss sg13_lv_nmos w=0.485u l=0.13u
xvf53p bank_p f53 bank_p vss sg13_lv_nmos w=0.485u l=0.13u
xvf53n bank_n f53 bank_n vss sg13_lv_nmos w=0.485u l=0.13u
xvf54p bank_p f54 bank_p vss sg13_lv_nmos w=0.485u l=0.13u
xvf54n bank_n f54 bank_n vss sg13_lv_nmos w=0.485u l=0.13u
xvf55p bank_p f55 bank_p vss sg13_lv_nmos w=0.485u l=0.13u
xvf55n bank_n f55 bank_n vss sg13_lv_nmos w=0.485u l=0.13u
xvf56p bank_p f56 bank_p vss sg13_lv_nmos w=0.485u l=0.13u
xvf56n bank_n f56 bank_n vss sg13_lv_nmos w=0.485u l=0.13u
xvf57p bank_p f57 bank_p vss sg13_lv_nmos w=0.485u l=0.13u
xvf57n bank_n f57 bank_n vss sg13_lv_nmos w=0.485u l=0.13u
xvf58p bank_p f58 bank_p vss sg13_lv_nmos w=0.485u l=0.13u
xvf58n bank_n f58 bank_n vss sg13_lv_nmos w=0.485u l=0.13u
xvf59p bank_p f59 bank_p vss sg13_lv_nmos w=0.485u l=0.13u
xvf59n bank_n f59 bank_n vss sg13_lv_nmos w=0.485u l=0.13u
xvf60p bank_p f60 bank_p vss sg13_lv_nmos w=0.485u l=0.13u
xvf60n bank_n f60 bank_n vss sg13_lv_nmos w=0.485u l=0.13u
xvf61p bank_p f61 bank_p vss sg13_lv_nmos w=0.485u l=0.13u
xvf61n bank_n f61 bank_n vss sg13_lv_nmos w=0.485u l=0.13u
xvf62p bank_p f62 bank_p vss sg13_lv_nmos w=0.485u l=0.13u
xvf62n bank_n f62 bank_n vss sg13_lv_nmos w=0.485u l=0.13u
xvfdp bank_p fd bank_p vss sg13_lv_nmos w=0.485u l=0.13u
xvfdn bank_n fd bank_n vss sg13_lv_nmos w=0.485u l=0.13u

.ends vco
