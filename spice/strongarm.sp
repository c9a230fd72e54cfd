.subckt strongarm inp inn clk en outp outn vdd vss

* enable
* Disabled, both current sources are off and every internal node is held,
* whatever the clock does, with the outputs resting at outp low.
xm39 enb en vss vss sg13_lv_nmos w=2u l=0.13u  ; holds the source gates at ground against the tail's kick
xm40 enb en vdd vdd sg13_lv_pmos w=0.3u l=0.13u  ; weak, so fn and fp fall slowly at the entry and kick sn and sp no more than 20 mV below ground
xm41 ptail enb vss vss sg13_lv_nmos w=0.5u l=0.13u  ; minimum, these only hold nodes that carry no current
xm42 tail enb vss vss sg13_lv_nmos w=0.5u l=0.13u
xm43 fn enb vss vss sg13_lv_nmos w=0.5u l=0.13u
xm44 fp enb vss vss sg13_lv_nmos w=0.5u l=0.13u
xm45 latp en vdd vdd sg13_lv_pmos w=1u l=0.13u  ; overrides a held decision at the entry, whose floating tail fp kicked below ground
xm46 latn en vdd vdd sg13_lv_pmos w=1u l=0.13u
xm47 outp enb vss vss sg13_lv_nmos w=0.5u l=0.13u
xm48 outn en vdd vdd sg13_lv_pmos w=1u l=0.13u

* clock phase for the resets
* The inverter sees clk through an rppd, whose slower edge keeps clkb within
* the rails at ff. The decision comes 45 ps later at ss, well inside the
* preset margin.
xr3 clk clkf vss rppd w=0.5u l=4u  ; 2 kohm
xm1 clkb clkf vss vss sg13_lv_nmos w=4u l=0.13u  ; releases the resets about 90 ps after clk at ss
xm2 clkb clkf vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2

* preamplifier
* It runs all the time and sets the offset, so the latch stage behind it can
* be fast. The 0.35 V input common mode leaves an nmos pair off.
xm3 ptail enb vdd vdd sg13_lv_pmos w=1.6u l=0.3u  ; about 100 uA, so the loads sit near 0.3 V
xm4 prep inn ptail ptail sg13_lv_pmos w=64u l=0.5u ng=16  ; area for 5 mV at 3 sigma, weak inversion and no body effect for gain
xm5 pren inp ptail ptail sg13_lv_pmos w=64u l=0.5u ng=16
xr1 prep vss vss rppd w=2u l=50u  ; 6.5 kohm, a gain of 3.8 (ss) to 6.3 (ff) that divides the latch stage's offset
xr2 pren vss vss rppd w=2u l=50u

* input stage, integrating on fn and fp after clk rises
xm6 tail enb vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4
xm7 fn prep tail tail sg13_lv_pmos w=12u l=0.3u  ; bulk on the tail, since the reset kicks prep below ground; longer than minimum for the offset
xm8 fp pren tail tail sg13_lv_pmos w=12u l=0.3u
xm9 fn clkb vss vss sg13_lv_nmos w=3u l=0.13u  ; 0.15 V at most with the whole tail current
xm10 fp clkb vss vss sg13_lv_nmos w=3u l=0.13u

* latch, every node reset while clk is low
xm11 latp clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u  ; small, since its charge kicks the latch above vdd when clk rises
xm12 latn clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xm13 sp fn vss vss sg13_lv_nmos w=6u l=0.3u
xm14 sn fp vss vss sg13_lv_nmos w=6u l=0.3u
xm15 sp clkb vdd vss sg13_lv_nmos w=0.5u l=0.13u  ; tails reset a threshold below vdd instead of floating
xm16 sn clkb vdd vss sg13_lv_nmos w=0.5u l=0.13u
xm37 sp clkb sn vss sg13_lv_nmos w=1u l=0.13u  ; equalisers, so no trace of the last decision is left
xm38 latp clk latn vdd sg13_lv_pmos w=0.3u l=0.13u  ; minimum for the same reason
xm17 latp latn sp vss sg13_lv_nmos w=6u l=0.2u
xm18 latn latp sn vss sg13_lv_nmos w=6u l=0.2u
xm19 latp latn vdd vdd sg13_lv_pmos w=2u l=0.2u
xm20 latn latp vdd vdd sg13_lv_pmos w=2u l=0.2u

* buffers
* The latch nodes drive only these equal inverters. Any gate whose load
* follows the output state gives a millivolt or more of hysteresis.
xm21 set latn vss vss sg13_lv_nmos w=1u l=0.13u
xm22 set latn vdd vdd sg13_lv_pmos w=2u l=0.13u
xm23 rst latp vss vss sg13_lv_nmos w=1u l=0.13u
xm24 rst latp vdd vdd sg13_lv_pmos w=2u l=0.13u
xm25 setb set vss vss sg13_lv_nmos w=1u l=0.13u
xm26 setb set vdd vdd sg13_lv_pmos w=2u l=0.13u
xm27 rstb rst vss vss sg13_lv_nmos w=1u l=0.13u
xm28 rstb rst vdd vdd sg13_lv_pmos w=2u l=0.13u

* output latch
* Both outputs are driven both ways, and the weak cross-coupled pair only
* holds them through the reset. A nor latch took a third of the decision time
* at ss and had a floating stack node that edges kicked above vdd.
xm29 outp rst vss vss sg13_lv_nmos w=4u l=0.13u
xm30 outp setb vdd vdd sg13_lv_pmos w=4u l=0.13u
xm31 outn set vss vss sg13_lv_nmos w=4u l=0.13u
xm32 outn rstb vdd vdd sg13_lv_pmos w=4u l=0.13u
xm33 outp outn vss vss sg13_lv_nmos w=1u l=0.13u  ; overridden by the drivers, strong enough to hold their gate kick
xm34 outp outn vdd vdd sg13_lv_pmos w=2u l=0.13u
xm35 outn outp vss vss sg13_lv_nmos w=1u l=0.13u
xm36 outn outp vdd vdd sg13_lv_pmos w=2u l=0.13u

.ends
