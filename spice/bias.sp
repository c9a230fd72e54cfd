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

* follower bias lines
* The followers draw their bias from vcc rather than core, because the
* drop of xmcore sets the output currents.
xmhold hold gate core vcc sg13_hv_pmos w=20u l=1u ng=2  ; 5 uA
xnhold hold hold vss vss sg13_hv_nmos w=2u l=1u
xnkeep keep hold vss vss sg13_hv_nmos w=2u l=1u  ; 5 uA
xmkeep keep keep vcc vcc sg13_hv_pmos w=5u l=0.5u  ; 1 uA/um leaves the mirrors saturated at ss
xckeep keep vcc cap_cmim w=18u l=18u  ; 0.5 pF

* follower bias added outside lp
* The diode stays biased in lp, so that wake-up only has to close the switch.
* Its own always-on copy of the switch matches the drop that the mirrors see.
xnboost boost hold vss vss sg13_hv_nmos w=16u l=1u ng=4  ; 40 uA, so the line is back within 10 ns of the switch's kick
xmboostdrop boostsupply vss vcc vcc sg13_hv_pmos w=24u l=0.45u ng=4  ; the switch's current density
xmboost boost boost boostsupply vcc sg13_hv_pmos w=40u l=0.5u ng=4
xcboost boost vcc cap_cmim w=18u l=18u  ; 0.5 pF
xmboostsw boosted lp vcc vcc sg13_hv_pmos w=120u l=0.45u ng=12  ; 20 mV at 200 uA

* preset level reference
* The replica runs at the follower's current density, so vb comes out at
* the level across xrblevel, a ptat current on rppd that stays flat over
* temperature.
xmblevel breplica gate core vcc sg13_hv_pmos w=30u l=1u ng=3  ; 7.5 uA, with xmtlevel and xmhold brings core back to 60 uA
xnbreplica breplica breplica blevel vss sg13_hv_nmos w=4u l=0.45u  ; 1.9 uA/um, as xnbfollow
xrblevel blevel vss vss rppd w=0.5u l=96u  ; 48 kohm, vb at 0.35 V
xcblevel blevel vss cap_cmim w=36.5u l=36.5u  ; 2 pF, 96 ns with xrblevel, short enough for start-up
xcbreplica breplica vss cap_cmim w=36.5u l=36.5u  ; 2 pF, takes the kick of a preset through the gate of xnbfollow

* preset level follower
* A flipped follower. xnbfollow carries a nearly fixed current, so vb
* follows breplica, and a change of that current is mirrored eight times into
* xnbsink. The cascode keeps the swing of bx off the shared bias lines.
xmbbias bc boost boosted vcc sg13_hv_pmos w=100u l=0.5u ng=10  ; 100 uA
xmbbiaslp bc keep vcc vcc sg13_hv_pmos w=30u l=0.5u ng=3  ; 30 uA, all that is left in lp
xmbcasc bx vss bc vcc sg13_hv_pmos w=20u l=0.45u ng=2  ; gate on vss, bc moves 15 times less than bx
xnbfollow bx breplica vb vss sg13_hv_nmos w=60u l=0.45u ng=6  ; 115 uA, near weak inversion for the most gm
xnbdiode bx bx vss vss sg13_hv_nmos w=2u l=0.45u  ; 15 uA, a ninth of the bias
xnbsink vb bx vss vss sg13_hv_nmos w=16u l=0.45u ng=4  ; loop gain of 8, under 2% overshoot into the cell at every corner

* tap bias, a copy of the preset level and its follower on their own nodes
xmtlevel treplica gate core vcc sg13_hv_pmos w=30u l=1u ng=3
xntreplica treplica treplica tlevel vss sg13_hv_nmos w=4u l=0.45u
xrtlevel tlevel vss vss rppd w=0.5u l=96u
xctlevel tlevel vss cap_cmim w=36.5u l=36.5u
xctreplica treplica vss cap_cmim w=36.5u l=36.5u
xmtbias tc boost boosted vcc sg13_hv_pmos w=100u l=0.5u ng=10
xmtbiaslp tc keep vcc vcc sg13_hv_pmos w=30u l=0.5u ng=3
xmtcasc tx vss tc vcc sg13_hv_pmos w=20u l=0.45u ng=2
xntfollow tx treplica vt vss sg13_hv_nmos w=60u l=0.45u ng=6
xntdiode tx tx vss vss sg13_hv_nmos w=2u l=0.45u
xntsink vt tx vss vss sg13_hv_nmos w=16u l=0.45u ng=4
xcvt vt vss cap_cmim w=57.7u l=57.7u  ; 5 pF, loads vt about as the preset capacitors load vb

.ends bias
