.subckt deser clk res pol half res0 res1 pol0 pol1 vdd vss

* input filters
* Every input reaches its gates through an rppd, so no edge inside is fast
* enough to kick a node past the rails at ff.
xrck clk ckin vss rppd w=0.5u l=24u  ; 12 kohm, about 90 ps edges at ff into the two clock inverters
xrrs res rsin vss rppd w=0.5u l=24u  ; same delay as clk, so the hold side does not shrink
xrpl pol plin vss rppd w=0.5u l=24u

* clock phases
* ckb comes from one slow inverter and ck from two faster ones, so both cross
* together. A latch whose two clocks are apart floats between them, and its
* transmission gates kick it 70 mV past the rail.
xck1n ckb ckin vss vss sg13_lv_nmos w=0.15u l=0.13u  ; minimum, its delay matches the two stages of ck
xck1p ckb ckin vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xck3n ckx ckin vss vss sg13_lv_nmos w=0.15u l=0.13u  ; minimum, slow enough that ck does not overshoot
xck3p ckx ckin vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xck2n ck ckx vss vss sg13_lv_nmos w=0.3u l=0.13u  ; ten transmission gates on each phase
xck2p ck ckx vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* data inputs
xrsn rsb rsin vss vss sg13_lv_nmos w=1.0u l=0.13u  ; the load that the comparators were sized for
xrsp rsb rsin vdd vdd sg13_lv_pmos w=2.0u l=0.13u
xpln plb plin vss vss sg13_lv_nmos w=1.0u l=0.13u
xplp plb plin vdd vdd sg13_lv_pmos w=2.0u l=0.13u

* divide by two on the falling clk edge, so half rises mid-period
xhman hf ck hm vss sg13_lv_nmos w=0.15u l=0.13u  ; minimum, its charge on the latch node is what kicks it
xhmap hf ckb hm vdd sg13_lv_pmos w=0.15u l=0.13u
xhmbn hmo hm vss vss sg13_lv_nmos w=0.5u l=0.13u  ; its gate holds the latch node against the kick
xhmbp hmo hm vdd vdd sg13_lv_pmos w=1.0u l=0.13u
xhmcn hmf hmo vss vss sg13_lv_nmos w=0.15u l=0.13u  ; keeper, clocked, so it never fights the writing gate
xhmcp hmf hmo vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xhmdn hmf ckb hm vss sg13_lv_nmos w=0.15u l=0.13u  ; as wide as the writing gate, so their charges cancel
xhmdp hmf ck hm vdd sg13_lv_pmos w=0.15u l=0.13u
xhsan hmo ckb hs vss sg13_lv_nmos w=0.15u l=0.13u
xhsap hmo ck hs vdd sg13_lv_pmos w=0.15u l=0.13u
xhsbn hq hs vss vss sg13_lv_nmos w=0.5u l=0.13u
xhsbp hq hs vdd vdd sg13_lv_pmos w=1.0u l=0.13u
xhscn hf hq vss vss sg13_lv_nmos w=0.15u l=0.13u
xhscp hf hq vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xhsdn hf ck hs vss sg13_lv_nmos w=0.15u l=0.13u
xhsdp hf ckb hs vdd sg13_lv_pmos w=0.15u l=0.13u

* half and its complement, the lane selects
xhbn halfb hq vss vss sg13_lv_nmos w=0.3u l=0.13u
xhbp halfb hq vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xhhn half halfb vss vss sg13_lv_nmos w=1.0u l=0.13u  ; drives the logic clock tree
xhhp half halfb vdd vdd sg13_lv_pmos w=2.0u l=0.13u

* lanes
* Static flops on the rising clk edge. Lane 0 takes new data while half is
* high and lane 1 while it is low, and each otherwise reloads its own output,
* so at the rising edge of half lane 0 holds the older sample of the pair.
* The reload comes from the slave's output, which stays right while half
* changes with the master open.

* res0
xr0sn rsb half r0d vss sg13_lv_nmos w=0.15u l=0.13u
xr0sp rsb halfb r0d vdd sg13_lv_pmos w=0.15u l=0.13u
xr0hn r0q halfb r0d vss sg13_lv_nmos w=0.15u l=0.13u
xr0hp r0q half r0d vdd sg13_lv_pmos w=0.15u l=0.13u
xr0man r0d ckb r0m vss sg13_lv_nmos w=0.15u l=0.13u
xr0map r0d ck r0m vdd sg13_lv_pmos w=0.15u l=0.13u
xr0mbn r0mo r0m vss vss sg13_lv_nmos w=0.5u l=0.13u
xr0mbp r0mo r0m vdd vdd sg13_lv_pmos w=1.0u l=0.13u
xr0mcn r0mf r0mo vss vss sg13_lv_nmos w=0.15u l=0.13u
xr0mcp r0mf r0mo vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xr0mdn r0mf ck r0m vss sg13_lv_nmos w=0.15u l=0.13u
xr0mdp r0mf ckb r0m vdd sg13_lv_pmos w=0.15u l=0.13u
xr0tan r0mo ck r0s vss sg13_lv_nmos w=0.15u l=0.13u
xr0tap r0mo ckb r0s vdd sg13_lv_pmos w=0.15u l=0.13u
xr0tbn r0q r0s vss vss sg13_lv_nmos w=0.5u l=0.13u
xr0tbp r0q r0s vdd vdd sg13_lv_pmos w=1.0u l=0.13u
xr0tcn r0sf r0q vss vss sg13_lv_nmos w=0.15u l=0.13u
xr0tcp r0sf r0q vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xr0tdn r0sf ckb r0s vss sg13_lv_nmos w=0.15u l=0.13u
xr0tdp r0sf ck r0s vdd sg13_lv_pmos w=0.15u l=0.13u
xr0on res0 r0q vss vss sg13_lv_nmos w=0.5u l=0.13u
xr0op res0 r0q vdd vdd sg13_lv_pmos w=1.0u l=0.13u

* pol0
xp0sn plb half p0d vss sg13_lv_nmos w=0.15u l=0.13u
xp0sp plb halfb p0d vdd sg13_lv_pmos w=0.15u l=0.13u
xp0hn p0q halfb p0d vss sg13_lv_nmos w=0.15u l=0.13u
xp0hp p0q half p0d vdd sg13_lv_pmos w=0.15u l=0.13u
xp0man p0d ckb p0m vss sg13_lv_nmos w=0.15u l=0.13u
xp0map p0d ck p0m vdd sg13_lv_pmos w=0.15u l=0.13u
xp0mbn p0mo p0m vss vss sg13_lv_nmos w=0.5u l=0.13u
xp0mbp p0mo p0m vdd vdd sg13_lv_pmos w=1.0u l=0.13u
xp0mcn p0mf p0mo vss vss sg13_lv_nmos w=0.15u l=0.13u
xp0mcp p0mf p0mo vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xp0mdn p0mf ck p0m vss sg13_lv_nmos w=0.15u l=0.13u
xp0mdp p0mf ckb p0m vdd sg13_lv_pmos w=0.15u l=0.13u
xp0tan p0mo ck p0s vss sg13_lv_nmos w=0.15u l=0.13u
xp0tap p0mo ckb p0s vdd sg13_lv_pmos w=0.15u l=0.13u
xp0tbn p0q p0s vss vss sg13_lv_nmos w=0.5u l=0.13u
xp0tbp p0q p0s vdd vdd sg13_lv_pmos w=1.0u l=0.13u
xp0tcn p0sf p0q vss vss sg13_lv_nmos w=0.15u l=0.13u
xp0tcp p0sf p0q vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xp0tdn p0sf ckb p0s vss sg13_lv_nmos w=0.15u l=0.13u
xp0tdp p0sf ck p0s vdd sg13_lv_pmos w=0.15u l=0.13u
xp0on pol0 p0q vss vss sg13_lv_nmos w=0.5u l=0.13u
xp0op pol0 p0q vdd vdd sg13_lv_pmos w=1.0u l=0.13u

* res1
xr1sn rsb halfb r1d vss sg13_lv_nmos w=0.15u l=0.13u
xr1sp rsb half r1d vdd sg13_lv_pmos w=0.15u l=0.13u
xr1hn r1q half r1d vss sg13_lv_nmos w=0.15u l=0.13u
xr1hp r1q halfb r1d vdd sg13_lv_pmos w=0.15u l=0.13u
xr1man r1d ckb r1m vss sg13_lv_nmos w=0.15u l=0.13u
xr1map r1d ck r1m vdd sg13_lv_pmos w=0.15u l=0.13u
xr1mbn r1mo r1m vss vss sg13_lv_nmos w=0.5u l=0.13u
xr1mbp r1mo r1m vdd vdd sg13_lv_pmos w=1.0u l=0.13u
xr1mcn r1mf r1mo vss vss sg13_lv_nmos w=0.15u l=0.13u
xr1mcp r1mf r1mo vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xr1mdn r1mf ck r1m vss sg13_lv_nmos w=0.15u l=0.13u
xr1mdp r1mf ckb r1m vdd sg13_lv_pmos w=0.15u l=0.13u
xr1tan r1mo ck r1s vss sg13_lv_nmos w=0.15u l=0.13u
xr1tap r1mo ckb r1s vdd sg13_lv_pmos w=0.15u l=0.13u
xr1tbn r1q r1s vss vss sg13_lv_nmos w=0.5u l=0.13u
xr1tbp r1q r1s vdd vdd sg13_lv_pmos w=1.0u l=0.13u
xr1tcn r1sf r1q vss vss sg13_lv_nmos w=0.15u l=0.13u
xr1tcp r1sf r1q vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xr1tdn r1sf ckb r1s vss sg13_lv_nmos w=0.15u l=0.13u
xr1tdp r1sf ck r1s vdd sg13_lv_pmos w=0.15u l=0.13u
xr1on res1 r1q vss vss sg13_lv_nmos w=0.5u l=0.13u
xr1op res1 r1q vdd vdd sg13_lv_pmos w=1.0u l=0.13u

* pol1
xp1sn plb halfb p1d vss sg13_lv_nmos w=0.15u l=0.13u
xp1sp plb half p1d vdd sg13_lv_pmos w=0.15u l=0.13u
xp1hn p1q half p1d vss sg13_lv_nmos w=0.15u l=0.13u
xp1hp p1q halfb p1d vdd sg13_lv_pmos w=0.15u l=0.13u
xp1man p1d ckb p1m vss sg13_lv_nmos w=0.15u l=0.13u
xp1map p1d ck p1m vdd sg13_lv_pmos w=0.15u l=0.13u
xp1mbn p1mo p1m vss vss sg13_lv_nmos w=0.5u l=0.13u
xp1mbp p1mo p1m vdd vdd sg13_lv_pmos w=1.0u l=0.13u
xp1mcn p1mf p1mo vss vss sg13_lv_nmos w=0.15u l=0.13u
xp1mcp p1mf p1mo vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xp1mdn p1mf ck p1m vss sg13_lv_nmos w=0.15u l=0.13u
xp1mdp p1mf ckb p1m vdd sg13_lv_pmos w=0.15u l=0.13u
xp1tan p1mo ck p1s vss sg13_lv_nmos w=0.15u l=0.13u
xp1tap p1mo ckb p1s vdd sg13_lv_pmos w=0.15u l=0.13u
xp1tbn p1q p1s vss vss sg13_lv_nmos w=0.5u l=0.13u
xp1tbp p1q p1s vdd vdd sg13_lv_pmos w=1.0u l=0.13u
xp1tcn p1sf p1q vss vss sg13_lv_nmos w=0.15u l=0.13u
xp1tcp p1sf p1q vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xp1tdn p1sf ckb p1s vss sg13_lv_nmos w=0.15u l=0.13u
xp1tdp p1sf ck p1s vdd sg13_lv_pmos w=0.15u l=0.13u
xp1on pol1 p1q vss vss sg13_lv_nmos w=0.5u l=0.13u
xp1op pol1 p1q vdd vdd sg13_lv_pmos w=1.0u l=0.13u

.ends
