.subckt bias en lp vb vt ib_vco ib_div ib_buf vcc vdd vss

* core supply and output mirror supply
xmcore core vss vcc vcc sg13_hv_pmos w=20u l=0.45u  ; same current density and drop as xmlp
xmlp mirror lp vcc vcc sg13_hv_pmos w=2u l=0.45u  ; off when lp is at vdd

* delta-vbe core, 20 uA a branch
xm1 base gate core vcc sg13_hv_pmos w=80u l=1u ng=8
xm2 gate gate core vcc sg13_hv_pmos w=80u l=1u ng=8
xq1 base base vss vss npn13G2 Nx=1
xq2 gate base emit vss npn13G2 Nx=8
xr1 emit vss vss rsil w=0.5u l=204u  ; 2.8 kohm of silicided poly, whose tempco cancels the rise of delta-vbe

* start-up
* xms conducts only while gate and base are far apart. It gives the dc
* solution a path away from the zero-current state, without which the
* operating point fails to converge at some corners.
xms gate en base vss sg13_hv_nmos w=1u l=1u
xmpull sense vss vcc vcc sg13_hv_pmos w=0.3u l=10u  ; under 1 uA
xqsense sense base vss vss npn13G2 Nx=1
xmkick gate sense kick vss sg13_hv_nmos w=1u l=0.45u
xmkicken kick en vss vss sg13_hv_nmos w=1u l=0.45u

* disable
xmdis gate en vcc vcc sg13_hv_pmos w=1u l=0.45u  ; en at vdd leaves 0.3 V of gate drive, well off

* outputs, 100 uA each
* The outputs hang on their own gate line, so that lp switches a small device
* and wake-up does not kick the core or vb.
xmfeed feed gate mirror vcc sg13_hv_pmos w=20u l=1u ng=2  ; 5 uA, small so that its switching hardly kicks the core
xnfeed feed feed vss vss sg13_hv_nmos w=2u l=1u
xnout drive feed vss vss sg13_hv_nmos w=10u l=1u ng=5  ; 25 uA
xmout drive drive vcc vcc sg13_hv_pmos w=10u l=0.5u
xmvco ib_vco drive vcc vcc sg13_hv_pmos w=40u l=0.5u ng=4
xmdiv ib_div drive vcc vcc sg13_hv_pmos w=40u l=0.5u ng=4
xmbuf ib_buf drive vcc vcc sg13_hv_pmos w=40u l=0.5u ng=4

* bias kept in lp, on vcc so that it does not load core
xmhold hold gate core vcc sg13_hv_pmos w=20u l=1u ng=2  ; 5 uA
xnhold hold hold vss vss sg13_hv_nmos w=2u l=1u
xnkeep keep hold vss vss sg13_hv_nmos w=2u l=1u
xmkeep keep keep vcc vcc sg13_hv_pmos w=2u l=0.5u  ; 2.5 uA/um, as the drive line

* preset level reference
* The replica runs at the followers' current density, so both outputs sit
* at the level across xrlevel, about 0.35 V.
xmlevel replica gate core vcc sg13_hv_pmos w=40u l=1u ng=4  ; 10 uA
xnreplica replica replica level vss sg13_hv_nmos w=4u l=0.5u  ; a tenth of a follower
xrlevel level vss vss rppd w=0.5u l=68.5u  ; 35 kohm
xcreplica replica vss cap_cmim w=51.6u l=51.6u  ; 4 pF, holds the follower gates against a kick on vb

* preset level follower
* A flipped follower: xnbfollow carries a fixed current, so vb follows the
* replica, and its drain current change is mirrored four times into xnbsink.
xmbbias bx drive vcc vcc sg13_hv_pmos w=36u l=0.5u ng=4  ; 90 uA, off in lp
xmbbiaslp bx keep vcc vcc sg13_hv_pmos w=16u l=0.5u ng=2  ; 40 uA
xnbfollow bx replica vb vss sg13_hv_nmos w=40u l=0.5u ng=4  ; 104 uA
xnbdiode bx bx vss vss sg13_hv_nmos w=4u l=0.45u  ; 26 uA, sets the pole at bx well above the loop bandwidth
xnbsink vb bx vss vss sg13_hv_nmos w=16u l=0.45u ng=4  ; loop gain of 4

* tap bias follower, a copy on its own node
xmtbias tx drive vcc vcc sg13_hv_pmos w=36u l=0.5u ng=4
xmtbiaslp tx keep vcc vcc sg13_hv_pmos w=16u l=0.5u ng=2
xntfollow tx replica vt vss sg13_hv_nmos w=40u l=0.5u ng=4
xntdiode tx tx vss vss sg13_hv_nmos w=4u l=0.45u
xntsink vt tx vss vss sg13_hv_nmos w=16u l=0.45u ng=4
xcvt vt vss cap_cmim w=57.7u l=57.7u  ; 5 pF, gives vt the damping that the preset capacitors give vb

.ends bias
