.subckt polarity inp inn clk en outp outn vdd vss

* enable
* Disabled, both current sources are off and every internal node is held,
* whatever the clock does, with the outputs resting at outp low.
xm39 enb en vss vss sg13_lv_nmos w=4u l=0.13u  ; holds enb at ground against the kicks of tail, fn and fp
xm40 enb en vdd vdd sg13_lv_pmos w=1u l=0.13u
xm41 ptail enb vss vss sg13_lv_nmos w=0.5u l=0.13u  ; minimum, these only hold nodes that carry no current
xm42 tail tailgate vss vss sg13_lv_nmos w=1u l=0.13u  ; released with the slow gate of xm6, not ahead of it
xm43 fn enb vss vss sg13_lv_nmos w=0.5u l=0.13u
xm44 fp enb vss vss sg13_lv_nmos w=0.5u l=0.13u
xm45 latp en vdd vdd sg13_lv_pmos w=1u l=0.13u  ; its fixed capacitance damps the clock's kick on the latch
xm46 latn en vdd vdd sg13_lv_pmos w=1u l=0.13u
xm47 outp enb vss vss sg13_lv_nmos w=0.5u l=0.13u
xm48 outn en vdd vdd sg13_lv_pmos w=1u l=0.13u

* clock phase for the resets
xm1 clkb clk vss vss sg13_lv_nmos w=2u l=0.13u
xm2 clkb clk vdd vdd sg13_lv_pmos w=4u l=0.13u

* preamplifier
* It runs the same way in both clock phases, so the taps see an input
* capacitance and loss that do not follow the clock. The second stage, whose
* operating point does follow it, hangs on the resistive loads.
xm3 ptail enb vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4  ; wide, since the 0.35 V input leaves it 0.1 V at ss
xm4 prep inn ptail vdd sg13_lv_pmos w=12u l=0.26u ng=4  ; wide for headroom, twice the minimum length for matching
xm5 pren inp ptail vdd sg13_lv_pmos w=12u l=0.26u ng=4
xr1 prep vss vss rppd w=4u l=10.5u  ; 700 ohm, 10 ps of delay with the second stage, wide for matching
xr2 pren vss vss rppd w=4u l=10.5u

* input stage, integrating on fn and fp after clk rises
xr3 enb tailgate vss rppd w=0.5u l=8u  ; 4 kohm, slows the gate's fall, whose kick took the tail below ground at the exit
xm6 tail tailgate vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4  ; current for a short integration
xm7 fn prep tail vdd sg13_lv_pmos w=3u l=0.26u  ; small, its gate load follows the clock and reaches the taps through the preamplifier
xm8 fp pren tail vdd sg13_lv_pmos w=3u l=0.26u
xm9 fn clkb vss vss sg13_lv_nmos w=2u l=0.13u  ; weak, fn and fp rest near 0.15 V and reach the latch sooner
xm10 fp clkb vss vss sg13_lv_nmos w=2u l=0.13u

* latch, every node reset while clk is low
xm11 latp clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u  ; small, since its overlap kicks the latch above vdd when clk rises, and it has 3 ns to reset
xm12 latn clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xm13 sp fn vss vss sg13_lv_nmos w=6u l=0.3u  ; a large offset term, so longer than minimum
xm14 sn fp vss vss sg13_lv_nmos w=6u l=0.3u
xm15 sp clkb vdd vss sg13_lv_nmos w=0.5u l=0.13u  ; tails reset a threshold below vdd instead of floating
xm16 sn clkb vdd vss sg13_lv_nmos w=0.5u l=0.13u
xm37 sp clkb sn vss sg13_lv_nmos w=1u l=0.13u  ; equalisers, so no trace of the last decision is left
xm38 latp clk latn vdd sg13_lv_pmos w=0.6u l=0.13u
xm17 latp latn sp vss sg13_lv_nmos w=6u l=0.26u
xm18 latn latp sn vss sg13_lv_nmos w=6u l=0.26u
xm19 latp latn vdd vdd sg13_lv_pmos w=3u l=0.26u
xm20 latn latp vdd vdd sg13_lv_pmos w=3u l=0.26u

* buffers
* The latch nodes drive only these equal inverters, so their load does not
* follow the last decision.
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
* holds them through the reset. A nor latch had a floating stack node that
* edges kicked above vdd.
xm29 outp rst vss vss sg13_lv_nmos w=2u l=0.13u
xm30 outp setb vdd vdd sg13_lv_pmos w=2u l=0.13u
xm31 outn set vss vss sg13_lv_nmos w=2u l=0.13u
xm32 outn rstb vdd vdd sg13_lv_pmos w=2u l=0.13u
xm33 outp outn vss vss sg13_lv_nmos w=0.5u l=0.13u  ; weak, overridden by the drivers
xm34 outp outn vdd vdd sg13_lv_pmos w=1u l=0.13u
xm35 outn outp vss vss sg13_lv_nmos w=0.5u l=0.13u
xm36 outn outp vdd vdd sg13_lv_pmos w=1u l=0.13u

.ends
