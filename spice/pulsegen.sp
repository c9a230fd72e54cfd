.subckt pulsegen clk en win pre rclk pclk vdd vss

* input buffer
xmi1n clk_b clk vss vss sg13_lv_nmos w=1u l=0.13u  ; small, so request and residue_b do not overshoot vdd at ff
xmi1p clk_b clk vdd vdd sg13_lv_pmos w=2u l=0.13u

* enable buffer
xmn1n enable_b en vss vss sg13_lv_nmos w=1u l=0.13u
xmn1p enable_b en vdd vdd sg13_lv_pmos w=2u l=0.13u
xmn2n enable enable_b vss vss sg13_lv_nmos w=2u l=0.13u
xmn2p enable enable_b vdd vdd sg13_lv_pmos w=4u l=0.13u

* window request
* win follows clk while sharing is enabled. The cell forms the sharing window
* from its rising edge alone.
xmq1n request clk_b vss vss sg13_lv_nmos w=2u l=0.13u  ; drives the 10 um of win_b's gates
xmq1p request clk_b vdd vdd sg13_lv_pmos w=4u l=0.13u
xlq vss request vss vss sg13_lv_nmos w=10u l=0.13u ng=2  ; holds the window back until the preset is off, 32 ps at ff
xmw1n win_b request win_x vss sg13_lv_nmos w=6u l=0.13u ng=2  ; enable at the bottom, so win_x is held while sharing runs
xmw2n win_x enable vss vss sg13_lv_nmos w=6u l=0.13u ng=2
xmw3n request enable_b win_x vss sg13_lv_nmos w=1u l=0.13u  ; ties win_x to request while disabled, as the falling gate of xmw2n kicks a floating win_x below ground
xmw1p win_b request vdd vdd sg13_lv_pmos w=4u l=0.13u
xmw2p win_b enable vdd vdd sg13_lv_pmos w=4u l=0.13u
xmw4n win win_b vss vss sg13_lv_nmos w=12u l=0.13u ng=3
xmw4p win win_b vdd vdd sg13_lv_pmos w=24u l=0.13u ng=6

* polarity clock
* pclk is taken from win through an rppd, whose delay moves less over corners
* than the gate delays of the window path do. pclk therefore comes earlier
* after the window centre at ss, where the polarity comparator takes longer
* to sample, and the read stays near 50 ps after the centre at every corner.
xry win read vss rppd w=0.5u l=22u  ; 11.3 kohm, pclk 16 ps after the window centre at tt
xmy1n read_b read vss vss sg13_lv_nmos w=1u l=0.13u  ; its gate is the capacitance of the delay
xmy1p read_b read vdd vdd sg13_lv_pmos w=2u l=0.13u
xmy2n pclk read_b vss vss sg13_lv_nmos w=1u l=0.13u  ; a slow fall keeps the comparator's clkb and fn within the rails at ff
xmy2p pclk read_b vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2

* residue clock
xmr1n residue_b clk_b vss vss sg13_lv_nmos w=1u l=0.13u
xmr1p residue_b clk_b vdd vdd sg13_lv_pmos w=2u l=0.13u
xmr2n rclk residue_b vss vss sg13_lv_nmos w=4u l=0.13u  ; residue comparator clock and 8 fF of wire
xmr2p rclk residue_b vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2

* preset
* settle charges through the rppd while clk is low and is emptied by xmd as
* soon as clk rises, so the preset opens a few gate delays after the rising
* edge and closes a fixed time after the falling one, whatever the duty
* cycle. The preset switches stay on while sharing is disabled, so the preset
* capacitors never float away from vb. Disabled, settled_b is held low, so
* the rising pre cannot lift it above vdd through the gate of xmp1n.
xrd clk_b settle vss rppd w=0.5u l=44u  ; 23 kohm
xcd settle vss cap_cmim w=4.8u l=4.8u  ; 35 fF, closes the preset 1.2 ns after rclk at tt, 0.49 ns or more after the residue decision
xmd settle clk vss vss sg13_lv_nmos w=2u l=0.13u  ; a wider one kicks settle below ground as clk falls
xms1n settled_b settle vss vss sg13_lv_nmos w=0.5u l=0.13u  ; weak, so pre does not overshoot vdd at ff
xms2n settled_b enable_b vss vss sg13_lv_nmos w=1u l=0.13u  ; holds settled_b low while disabled
xms1p settled_b settle settled_x vdd sg13_lv_pmos w=2u l=0.13u  ; the stack pulls up about as a single 1 um PMOS would
xms2p settled_x enable_b vdd vdd sg13_lv_pmos w=4u l=0.13u  ; cuts the pull-up while disabled
xmp1n pre settled_b vss vss sg13_lv_nmos w=1.5u l=0.13u  ; opens the preset 145 ps after the clk edge at tt
xmp1p pre settled_b vdd vdd sg13_lv_pmos w=3u l=0.13u  ; holds pre against the kick of settled_b
xmp2p pre enable vdd vdd sg13_lv_pmos w=3u l=0.13u

.ends pulsegen
