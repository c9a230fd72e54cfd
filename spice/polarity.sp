.subckt polarity inp inn clk outp outn vdd vss

* clock phase for the input stage resets
xm1 clkb clk vss vss sg13_lv_nmos w=1u l=0.13u  ; small, so clk couples little overshoot into clkb
xm2 clkb clk vdd vdd sg13_lv_pmos w=2u l=0.13u

* input stage
* The pmos pair runs all the time, because the 0.35 V input common mode leaves an
* nmos pair off. While clk is low the resets hold fn and fp near ground, even when
* a large input steers the whole tail current into one of them.
xm3 tail vss vdd vdd sg13_lv_pmos w=4u l=0.13u  ; about 0.45 mA at tt while clk is low
xm4 fn inp tail vdd sg13_lv_pmos w=32u l=0.6u ng=8  ; area and length for 5 mV at 3 sigma
xm5 fp inn tail vdd sg13_lv_pmos w=32u l=0.6u ng=8
xm6 fn clkb vss vss sg13_lv_nmos w=3u l=0.13u  ; 0.1 V at most with the full tail current
xm7 fp clkb vss vss sg13_lv_nmos w=3u l=0.13u

* latch stage, precharged high while clk is low
xm8 latp clk vdd vdd sg13_lv_pmos w=2u l=0.13u  ; recovers the latch while fn is still falling
xm9 latn clk vdd vdd sg13_lv_pmos w=2u l=0.13u
xm10 sp fn vss vss sg13_lv_nmos w=8u l=0.4u ng=2  ; its offset reaches the input divided by only about 3
xm11 sn fp vss vss sg13_lv_nmos w=8u l=0.4u ng=2
xm28 sp clk sn vdd sg13_lv_pmos w=1u l=0.13u  ; equalises the tails, the last decision left them apart
xm12 latp latn sp vss sg13_lv_nmos w=8u l=0.4u ng=2
xm13 latn latp sn vss sg13_lv_nmos w=8u l=0.4u ng=2
xm14 latp latn vdd vdd sg13_lv_pmos w=6u l=0.3u  ; keeps the latch nodes from sinking below mid-rail
xm15 latn latp vdd vdd sg13_lv_pmos w=6u l=0.3u

* buffers
* Equal inverters on both latch nodes keep their loads independent of the output
* state. A set-reset gate there instead gives several mV of hysteresis.
xm16 set latn vss vss sg13_lv_nmos w=2u l=0.13u
xm17 set latn vdd vdd sg13_lv_pmos w=2u l=0.13u
xm18 rst latp vss vss sg13_lv_nmos w=2u l=0.13u
xm19 rst latp vdd vdd sg13_lv_pmos w=2u l=0.13u

* nor set-reset latch, holds the decision through the precharge
xm20 pu1 rst vdd vdd sg13_lv_pmos w=6u l=0.13u
xm21 outp outn pu1 vdd sg13_lv_pmos w=6u l=0.13u
xm22 outp rst vss vss sg13_lv_nmos w=3u l=0.13u
xm23 outp outn vss vss sg13_lv_nmos w=3u l=0.13u
xm24 pu2 set vdd vdd sg13_lv_pmos w=6u l=0.13u
xm25 outn outp pu2 vdd sg13_lv_pmos w=6u l=0.13u
xm26 outn set vss vss sg13_lv_nmos w=3u l=0.13u
xm27 outn outp vss vss sg13_lv_nmos w=3u l=0.13u

.ends
