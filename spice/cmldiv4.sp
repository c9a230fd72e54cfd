.subckt cmldiv4 inp inn en ib outp outn vcc vss

* enable
xmenp enb en vcc vcc sg13_hv_pmos w=0.3u l=0.45u  ; en at vdd leaves 0.3 V of gate drive, so this stays weak
xmenn enb en vss vss sg13_hv_nmos w=1u l=0.45u
xmoff ib enb vss vss sg13_hv_nmos w=4u l=0.45u  ; holds ib under 0.1 V with the full 100 uA

* bias
* The reference sees the same base-resistor drop as the clock pairs, so the
* mirror ratio holds while beta moves.
xqref ib bref eref vss npn13G2 Nx=1
xrref eref vss vss rppd w=1u l=3.2u  ; 890 ohm, 0.55 mA a first-stage latch at rest
xrbref ib bref vss rhigh w=0.5u l=9.6u  ; 30 kohm, six times the clock base resistors
xrb1p ib ck1p vss rhigh w=0.5u l=1.1u  ; 5 kohm, five times the base impedance at 5 GHz
xrb1n ib ck1n vss rhigh w=0.5u l=1.1u
xrb2p ib ck2p vss rhigh w=0.5u l=1.1u
xrb2n ib ck2n vss rhigh w=0.5u l=1.1u

* input coupling
* The tank sits at vcc, so it reaches the clock bases through capacitors.
* 19 fF against the base gives half the tank swing and a 9.5 fF load on
* each tank node.
xc1p ck1p inp cap_cmim w=3.5u l=3.5u
xc1n ck1n inn cap_cmim w=3.5u l=3.5u

* first stage
* The clock pairs have no tail transistor and sit on a 100 ohm emitter
* resistor, because a cold data pair leaves only about 0.5 V below it.
xq1 mt1 ck1p t1 vss npn13G2 Nx=1  ; 1.2 mA on average and 1.8 mA at the peak, near peak ft
xq2 m1n s1n mt1 vss npn13G2 Nx=1
xq3 m1p s1p mt1 vss npn13G2 Nx=1
xq4 mh1 ck1n t1 vss npn13G2 Nx=1
xq5 m1n m1p mh1 vss npn13G2 Nx=1
xq6 m1p m1n mh1 vss npn13G2 Nx=1
xrt1 t1 vss vss rppd w=2u l=0.5u  ; 100 ohm
xrm1p vcc m1p vss rppd w=1u l=0.71u  ; 250 ohm, 0.3 V swing
xrm1n vcc m1n vss rppd w=1u l=0.71u

xq7 st1 ck1n t2 vss npn13G2 Nx=1
xq8 s1n m1p st1 vss npn13G2 Nx=1
xq9 s1p m1n st1 vss npn13G2 Nx=1
xq10 sh1 ck1p t2 vss npn13G2 Nx=1
xq11 s1n s1p sh1 vss npn13G2 Nx=1
xq12 s1p s1n sh1 vss npn13G2 Nx=1
xrt2 t2 vss vss rppd w=2u l=0.5u
xrs1p vcc s1p vss rppd w=1u l=0.71u
xrs1n vcc s1n vss rppd w=1u l=0.71u

* interstage coupling
* The clock bases load these capacitors, and with slow HBT the second
* stage's latches need about 0.12 V of differential clock at fout/2.
xc2p ck2p s1p cap_cmim w=8u l=8u  ; 97 fF, 0.78 to 0.83 of the first-stage swing at fout/2
xc2n ck2n s1n cap_cmim w=8u l=8u

* second stage
xq13 mt2 ck2p t3 vss npn13G2 Nx=1
xq14 m2n outn mt2 vss npn13G2 Nx=1
xq15 m2p outp mt2 vss npn13G2 Nx=1
xq16 mh2 ck2n t3 vss npn13G2 Nx=1
xq17 m2n m2p mh2 vss npn13G2 Nx=1
xq18 m2p m2n mh2 vss npn13G2 Nx=1
xrt3 t3 vss vss rppd w=2u l=1.08u  ; 170 ohm, 0.65 mA at half the rate
xrm2p vcc m2p vss rppd w=1u l=1.4u  ; 430 ohm, 0.3 V swing
xrm2n vcc m2n vss rppd w=1u l=1.4u

xq19 st2 ck2n t4 vss npn13G2 Nx=1
xq20 outn m2p st2 vss npn13G2 Nx=1
xq21 outp m2n st2 vss npn13G2 Nx=1
xq22 sh2 ck2p t4 vss npn13G2 Nx=1
xq23 outn outp sh2 vss npn13G2 Nx=1
xq24 outp outn sh2 vss npn13G2 Nx=1
xrt4 t4 vss vss rppd w=2u l=1.08u
xrs2p vcc outp vss rppd w=1u l=1.4u
xrs2n vcc outn vss rppd w=1u l=1.4u

* estimated wire loads
xwck1p ck1p vss cparasitic c=3f
xwck1n ck1n vss cparasitic c=3f
xwm1p m1p vss cparasitic c=3f
xwm1n m1n vss cparasitic c=3f
xws1p s1p vss cparasitic c=4f
xws1n s1n vss cparasitic c=4f
xwck2p ck2p vss cparasitic c=3f
xwck2n ck2n vss cparasitic c=3f
xwm2p m2p vss cparasitic c=3f
xwm2n m2n vss cparasitic c=3f
.ends cmldiv4
