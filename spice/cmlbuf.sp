.subckt cmlbuf inp inn en ib outp outn vcc vss

* enable, level shifted to vcc
xmenp enb en vcc vcc sg13_hv_pmos w=1u l=0.45u  ; en at vdd leaves 0.3 V of gate drive, well off
xmenn enb en vss vss sg13_hv_nmos w=1u l=0.45u
xmoff ib enb vss vss sg13_hv_nmos w=4u l=0.45u

* tail mirror, 52 times ib
xmd ib ib vss vss sg13_hv_nmos w=20u l=0.45u ng=2
xmt tail ib vss vss sg13_hv_nmos w=1040u l=0.45u ng=104

* base bias
* The pair's bases sit a diode and a resistor drop above vss, fed from vcc,
* so the tail keeps about 0.25 V and the pair's base-collector margin holds
* over supply and temperature.
xrtop vcc bias vss rppd w=1u l=11.4u  ; 3 kohm, 130 uA
xrshift bias replica vss rppd w=1u l=8.6u  ; 2.3 kohm
xqreplica replica replica replicae vss npn13G2 Nx=1
xmreplica replicae en vss vss sg13_hv_nmos w=20u l=0.45u ng=2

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
