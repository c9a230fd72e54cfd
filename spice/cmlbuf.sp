.subckt cmlbuf inp inn en ib outp outn vcc vss

* enable, level shifted to vcc
xmenp enb en vcc vcc sg13_hv_pmos w=1u l=0.45u  ; en at vdd leaves 0.3 V of gate drive, well off
xmenn enb en vss vss sg13_hv_nmos w=1u l=0.45u
xmoff ib enb vss vss sg13_hv_nmos w=2u l=0.45u

* tail mirror, 36 times ib
xmd ib ib vss vss sg13_hv_nmos w=20u l=0.45u
xmt tail ib vss vss sg13_hv_nmos w=880u l=0.45u ng=88

* base bias, tracks vcc so that the collectors keep their margin
xmr bias ib vss vss sg13_hv_nmos w=20u l=0.45u
xrtop vcc bias vss rppd w=1u l=13.5u  ; 3.7 kohm

* input coupling
xccp inp basep cap_cmim w=4.5u l=4.5u  ; 30 fF
xccn inn basen cap_cmim w=4.5u l=4.5u
xrbp bias basep vss rppd w=0.5u l=9.5u  ; 5 kohm
xrbn bias basen vss rppd w=0.5u l=9.5u

* pair and loads
xqp outn basep tail vss npn13G2 Nx=4
xqn outp basen tail vss npn13G2 Nx=4
xrlp vcc outp vss rppd w=8u l=3.1u  ; 110 ohm, 150 fF in 40 ps
xrln vcc outn vss rppd w=8u l=3.1u

.ends cmlbuf
