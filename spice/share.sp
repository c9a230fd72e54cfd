.subckt share tank_p tank_n win pre vb vt res_p res_n tap_p tap_n vdd vss

* window start
xmo1n lead win vss vss sg13_lv_nmos w=6u l=0.13u ng=2  ; sets the window centre, 331 ps after the clk edge at tt
xmo1p lead win vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2
xmo2n window_open lead vss vss sg13_lv_nmos w=8u l=0.13u ng=2  ; resets only, so it adds little gate to lead
xmo2p window_open lead vdd vdd sg13_lv_pmos w=72u l=0.13u ng=18

* window end
* The window width is one stage delay more than the start path, trimmed by
* the load on delay1. Both paths start from lead, so the edge of win moves
* them alike. The trim is a MOS gate rather than a MIM capacitor, because a
* fixed capacitor narrows the window at ff and widens it at ss.
xmk1n delay1 lead vss vss sg13_lv_nmos w=4u l=0.13u  ; resets only
xmk1p delay1 lead vdd vdd sg13_lv_pmos w=36u l=0.13u ng=6
xct vss delay1 vss vss sg13_lv_nmos w=108u l=0.13u ng=18  ; 51 ps window at tt, 67 ps at ss
xmk2n window_keep delay1 vss vss sg13_lv_nmos w=36u l=0.13u ng=9
xmk2p window_keep delay1 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2  ; resets only, so delay1 carries xct alone

* window former and gate driver
* The pulse is formed only at the last two stages, because a pulse this short
* does not survive a buffer chain in this process. Its top reaches 1.13 V
* at ss.
xmwn1 window_b window_open stack vss sg13_lv_nmos w=60u l=0.13u ng=15
xmwn2 stack window_keep vss vss sg13_lv_nmos w=60u l=0.13u ng=15
xmwp1 window_b window_open vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2  ; acts only after the window has closed
xmwp2 window_b window_keep vdd vdd sg13_lv_pmos w=60u l=0.13u ng=15
xmgn gate window_b vss vss sg13_lv_nmos w=100u l=0.13u ng=25
xmgp gate window_b vdd vdd sg13_lv_pmos w=200u l=0.13u ng=50

* preset driver
xmpn1 pre_b pre vss vss sg13_lv_nmos w=2u l=0.13u
xmpp1 pre_b pre vdd vdd sg13_lv_pmos w=4u l=0.13u
xmpn2 preset pre_b vss vss sg13_lv_nmos w=8u l=0.13u ng=2
xmpp2 preset pre_b vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4

* coupling capacitors
* The bottom plates face the tank, where their parasitic does no harm.
xccp tap_p tank_p cap_cmim w=36.5u l=36.5u  ; 2 pF
xccn tap_n tank_n cap_cmim w=36.5u l=36.5u

* tap bias
* These load each tank side with about 2.3 kohm. A larger value lets the
* residue charge of one event linger on the tap into the next, which narrows
* the lock range.
xrbp tap_p vt vss rppd w=1u l=8.3u  ; 2.2 kohm, 4.5 ns with the coupling capacitor
xrbn tap_n vt vss rppd w=1u l=8.3u

* sharing switches
* The preset capacitor follows the tap through the switch, so the residue
* weights the late part of the window more and balances on a crossing after
* the window centre. A narrower switch follows more slowly and moves that
* balance toward the centre, at the cost of beta, most of all at ss.
xmsp tap_p gate res_p vss sg13_lv_nmos w=40u l=0.13u ng=10  ; rest point 1.9 ps late at tt, beta 0.157 at ss (0.145 at 32 um, 0.170 at 52 um)
xmsn tap_n gate res_n vss sg13_lv_nmos w=40u l=0.13u ng=10

* preset capacitors and switches
xcpp res_p vss cap_cmim w=40u l=40u  ; 2.4 pF
xcpn res_n vss cap_cmim w=40u l=40u
xmrp res_p preset vb vss sg13_lv_nmos w=20u l=0.13u ng=5  ; 0.2 ns with the preset capacitor
xmrn res_n preset vb vss sg13_lv_nmos w=20u l=0.13u ng=5

* preset level decoupling
xcvb vb vss cap_cmim w=57.7u l=57.7u  ; 5 pF
xcvt vt vss cap_cmim w=36.5u l=36.5u  ; 2 pF

* estimated wire loads
xwg gate vss cparasitic c=15f
xwb window_b vss cparasitic c=5f

.ends share
