.subckt deser clk res pol half res0 res1 pol0 pol1 vdd vss

* divide by two on the falling clk edge, so half rises mid-period
xd1 d1 qd vss vss sg13_lv_nmos w=0.5u l=0.13u
xd2 xd clk d1 vss sg13_lv_nmos w=0.5u l=0.13u
xd3 xd qd vdd vdd sg13_lv_pmos w=1u l=0.13u
xd4 yd clk vss vss sg13_lv_nmos w=0.5u l=0.13u
xd5 yd xd d2 vdd sg13_lv_pmos w=1u l=0.13u
xd6 d2 clk vdd vdd sg13_lv_pmos w=1u l=0.13u
xd7 qd yd vss vss sg13_lv_nmos w=0.5u l=0.13u
xd8 qd clk d3 vdd sg13_lv_pmos w=1u l=0.13u
xd9 d3 yd vdd vdd sg13_lv_pmos w=1u l=0.13u

* half and its complement, the lane enables
xh1 half qd vss vss sg13_lv_nmos w=1u l=0.13u  ; drives the logic clock tree
xh2 half qd vdd vdd sg13_lv_pmos w=2u l=0.13u
xh3 halfb half vss vss sg13_lv_nmos w=0.5u l=0.13u
xh4 halfb half vdd vdd sg13_lv_pmos w=1u l=0.13u

* lane 0 captures on the rising clk edges while half is high, so at the
* rising edge of half it holds the older sample of the pair
* res0 flop, clocked by clk and enabled by half
xr0a r0a res vdd vdd sg13_lv_pmos w=1u l=0.13u  ; minimum, loads the comparator lightly
xr0b r0x clk r0a vdd sg13_lv_pmos w=1u l=0.13u
xr0c r0x res vss vss sg13_lv_nmos w=0.5u l=0.13u
xr0d r0y clk vdd vdd sg13_lv_pmos w=1u l=0.13u
xr0e r0y r0x r0b vss sg13_lv_nmos w=1u l=0.13u  ; three in series, wide enough to settle within the 100 ps hold
xr0f r0b half r0c vss sg13_lv_nmos w=1u l=0.13u
xr0g r0c clk vss vss sg13_lv_nmos w=1u l=0.13u
xr0h r0q r0y vdd vdd sg13_lv_pmos w=1u l=0.13u
xr0i r0q clk r0d vss sg13_lv_nmos w=1u l=0.13u  ; open while disabled, so the lane holds for two cycles
xr0j r0d half r0e vss sg13_lv_nmos w=1u l=0.13u
xr0k r0e r0y vss vss sg13_lv_nmos w=1u l=0.13u
xr0l res0 r0q vss vss sg13_lv_nmos w=0.5u l=0.13u  ; drives one logic input
xr0m res0 r0q vdd vdd sg13_lv_pmos w=1u l=0.13u

* pol0 flop, clocked by clk and enabled by half
xp0a p0a pol vdd vdd sg13_lv_pmos w=1u l=0.13u
xp0b p0x clk p0a vdd sg13_lv_pmos w=1u l=0.13u
xp0c p0x pol vss vss sg13_lv_nmos w=0.5u l=0.13u
xp0d p0y clk vdd vdd sg13_lv_pmos w=1u l=0.13u
xp0e p0y p0x p0b vss sg13_lv_nmos w=1u l=0.13u
xp0f p0b half p0c vss sg13_lv_nmos w=1u l=0.13u
xp0g p0c clk vss vss sg13_lv_nmos w=1u l=0.13u
xp0h p0q p0y vdd vdd sg13_lv_pmos w=1u l=0.13u
xp0i p0q clk p0d vss sg13_lv_nmos w=1u l=0.13u
xp0j p0d half p0e vss sg13_lv_nmos w=1u l=0.13u
xp0k p0e p0y vss vss sg13_lv_nmos w=1u l=0.13u
xp0l pol0 p0q vss vss sg13_lv_nmos w=0.5u l=0.13u
xp0m pol0 p0q vdd vdd sg13_lv_pmos w=1u l=0.13u

* lane 1 captures while half is low and holds the newer sample
* res1 flop, clocked by clk and enabled by halfb
xr1a r1a res vdd vdd sg13_lv_pmos w=1u l=0.13u
xr1b r1x clk r1a vdd sg13_lv_pmos w=1u l=0.13u
xr1c r1x res vss vss sg13_lv_nmos w=0.5u l=0.13u
xr1d r1y clk vdd vdd sg13_lv_pmos w=1u l=0.13u
xr1e r1y r1x r1b vss sg13_lv_nmos w=1u l=0.13u
xr1f r1b halfb r1c vss sg13_lv_nmos w=1u l=0.13u
xr1g r1c clk vss vss sg13_lv_nmos w=1u l=0.13u
xr1h r1q r1y vdd vdd sg13_lv_pmos w=1u l=0.13u
xr1i r1q clk r1d vss sg13_lv_nmos w=1u l=0.13u
xr1j r1d halfb r1e vss sg13_lv_nmos w=1u l=0.13u
xr1k r1e r1y vss vss sg13_lv_nmos w=1u l=0.13u
xr1l res1 r1q vss vss sg13_lv_nmos w=0.5u l=0.13u
xr1m res1 r1q vdd vdd sg13_lv_pmos w=1u l=0.13u

* pol1 flop, clocked by clk and enabled by halfb
xp1a p1a pol vdd vdd sg13_lv_pmos w=1u l=0.13u
xp1b p1x clk p1a vdd sg13_lv_pmos w=1u l=0.13u
xp1c p1x pol vss vss sg13_lv_nmos w=0.5u l=0.13u
xp1d p1y clk vdd vdd sg13_lv_pmos w=1u l=0.13u
xp1e p1y p1x p1b vss sg13_lv_nmos w=1u l=0.13u
xp1f p1b halfb p1c vss sg13_lv_nmos w=1u l=0.13u
xp1g p1c clk vss vss sg13_lv_nmos w=1u l=0.13u
xp1h p1q p1y vdd vdd sg13_lv_pmos w=1u l=0.13u
xp1i p1q clk p1d vss sg13_lv_nmos w=1u l=0.13u
xp1j p1d halfb p1e vss sg13_lv_nmos w=1u l=0.13u
xp1k p1e p1y vss vss sg13_lv_nmos w=1u l=0.13u
xp1l pol1 p1q vss vss sg13_lv_nmos w=0.5u l=0.13u
xp1m pol1 p1q vdd vdd sg13_lv_pmos w=1u l=0.13u

.ends
