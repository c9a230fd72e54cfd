.subckt polarity inp inn clk outp outn vdd vss

* clock phase for the resets
xm1 clkb clk vss vss sg13_lv_nmos w=2u l=0.13u  ; releases the resets about 8 ps after clk
xm2 clkb clk vdd vdd sg13_lv_pmos w=4u l=0.13u

* preamplifier
* It runs the same way in both clock phases, so the taps see an input
* capacitance and loss that do not follow the clock. The second stage, whose
* operating point does follow it, hangs on the resistive loads.
xm3 ptail vss vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4  ; wide, since the 0.35 V input leaves it 0.1 V at ss
xm4 prep inn ptail vdd sg13_lv_pmos w=12u l=0.13u ng=4  ; wide for headroom, about 20 fF on each tap
xm5 pren inp ptail vdd sg13_lv_pmos w=12u l=0.13u ng=4
xr1 prep vss vss rppd w=0.5u l=1u  ; 650 ohm, 10 ps of delay with the second stage
xr2 pren vss vss rppd w=0.5u l=1u

* input stage, integrating on fn and fp after clk rises
xm6 tail vss vdd vdd sg13_lv_pmos w=10u l=0.13u ng=4  ; current for a short integration
xm7 fn prep tail vdd sg13_lv_pmos w=3u l=0.13u
xm8 fp pren tail vdd sg13_lv_pmos w=3u l=0.13u
xm9 fn clkb vss vss sg13_lv_nmos w=1.5u l=0.13u
xm10 fp clkb vss vss sg13_lv_nmos w=1.5u l=0.13u

* latch, every node reset while clk is low
xm11 latp clk vdd vdd sg13_lv_pmos w=1u l=0.13u
xm12 latn clk vdd vdd sg13_lv_pmos w=1u l=0.13u
xm13 sp fn vss vss sg13_lv_nmos w=1u l=0.13u
xm14 sn fp vss vss sg13_lv_nmos w=1u l=0.13u
xm15 sp clkb vdd vss sg13_lv_nmos w=0.5u l=0.13u  ; tails held a threshold below vdd, so no edge kicks them past a rail
xm16 sn clkb vdd vss sg13_lv_nmos w=0.5u l=0.13u
xm17 latp latn sp vss sg13_lv_nmos w=1u l=0.13u
xm18 latn latp sn vss sg13_lv_nmos w=1u l=0.13u
xm19 latp latn vdd vdd sg13_lv_pmos w=1u l=0.13u
xm20 latn latp vdd vdd sg13_lv_pmos w=1u l=0.13u

* buffers
xm21 set latn vss vss sg13_lv_nmos w=1u l=0.13u
xm22 set latn vdd vdd sg13_lv_pmos w=1u l=0.13u
xm23 rst latp vss vss sg13_lv_nmos w=1u l=0.13u
xm24 rst latp vdd vdd sg13_lv_pmos w=1u l=0.13u

* output latch
* Each output is driven both ways straight from the latch and its buffer, and
* the weak cross-coupled pair only holds it through the reset. A nor latch had
* a floating stack node that edges kicked above vdd.
xm25 outp latn vdd vdd sg13_lv_pmos w=2u l=0.13u
xm26 outn latp vdd vdd sg13_lv_pmos w=2u l=0.13u
xm27 outp rst vss vss sg13_lv_nmos w=2u l=0.13u
xm28 outn set vss vss sg13_lv_nmos w=2u l=0.13u
xm29 outp outn vss vss sg13_lv_nmos w=0.5u l=0.13u  ; weak, overridden by the drivers
xm30 outp outn vdd vdd sg13_lv_pmos w=1u l=0.13u
xm31 outn outp vss vss sg13_lv_nmos w=0.5u l=0.13u
xm32 outn outp vdd vdd sg13_lv_pmos w=1u l=0.13u

.ends
