.subckt pulsegen clk en win pre rclk pclk vdd vss

* input buffer
xmi1n clk_b clk vss vss sg13_lv_nmos w=2u l=0.13u
xmi1p clk_b clk vdd vdd sg13_lv_pmos w=4u l=0.13u
xmi2n clk_buf clk_b vss vss sg13_lv_nmos w=4u l=0.13u
xmi2p clk_buf clk_b vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2

* enable buffer
xmn1n enable_b en vss vss sg13_lv_nmos w=1u l=0.13u
xmn1p enable_b en vdd vdd sg13_lv_pmos w=2u l=0.13u
xmn2n enable enable_b vss vss sg13_lv_nmos w=2u l=0.13u
xmn2p enable enable_b vdd vdd sg13_lv_pmos w=4u l=0.13u

* window request
* win follows clk while sharing is enabled. The cell forms the sharing window
* from its rising edge alone.
xmq1n request_b clk_buf vss vss sg13_lv_nmos w=2u l=0.13u
xmq1p request_b clk_buf vdd vdd sg13_lv_pmos w=4u l=0.13u
xmq2n request request_b vss vss sg13_lv_nmos w=4u l=0.13u
xmq2p request request_b vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
xmw1n win_b request win_x vss sg13_lv_nmos w=6u l=0.13u ng=2  ; enable at the bottom, so win_x is held while sharing runs
xmw2n win_x enable vss vss sg13_lv_nmos w=6u l=0.13u ng=2
xmw1p win_b request vdd vdd sg13_lv_pmos w=4u l=0.13u
xmw2p win_b enable vdd vdd sg13_lv_pmos w=4u l=0.13u
xmw4n win win_b vss vss sg13_lv_nmos w=12u l=0.13u ng=3
xmw4p win win_b vdd vdd sg13_lv_pmos w=24u l=0.13u ng=6

* polarity clock
* pclk is taken from win through an rppd, whose delay moves less over corners
* than a gate delay does. Its edge therefore comes slightly earlier after the
* window centre at ss, where the polarity comparator takes longer to sample,
* and the read stays 48 to 56 ps after the centre.
xry win read vss rppd w=0.5u l=9.5u  ; 5 kohm, pclk 34 ps after the window centre at tt
xmy1n read_b read vss vss sg13_lv_nmos w=2u l=0.13u
xmy1p read_b read vdd vdd sg13_lv_pmos w=4u l=0.13u
xmy2n read_buf read_b vss vss sg13_lv_nmos w=2u l=0.13u
xmy2p read_buf read_b vdd vdd sg13_lv_pmos w=4u l=0.13u
xmy3n pclk_b read_buf vss vss sg13_lv_nmos w=3u l=0.13u
xmy3p pclk_b read_buf vdd vdd sg13_lv_pmos w=6u l=0.13u
xmy4n pclk pclk_b vss vss sg13_lv_nmos w=6u l=0.13u ng=2
xmy4p pclk pclk_b vdd vdd sg13_lv_pmos w=12u l=0.13u ng=3

* residue clock
xmr1n residue_b clk_b vss vss sg13_lv_nmos w=2u l=0.13u
xmr1p residue_b clk_b vdd vdd sg13_lv_pmos w=4u l=0.13u
xmr2n rclk residue_b vss vss sg13_lv_nmos w=4u l=0.13u
xmr2p rclk residue_b vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2

* preset
* settle charges through the rppd while clk is low and is emptied by xmd as
* soon as clk rises, so the preset opens a few gate delays after the rising
* edge and closes a fixed time after the falling one, whatever the duty
* cycle. The preset switches stay on while sharing is disabled, so the preset
* capacitors never float away from vb.
xrd clk_b settle vss rppd w=0.5u l=50u  ; 26 kohm
xcd settle vss cap_cmim w=4.8u l=4.8u  ; 35 fF, closes the preset 1.25 ns after rclk at tt, 0.55 ns or more after the residue decision
xmd settle clk vss vss sg13_lv_nmos w=3u l=0.13u
xms1n settle_b settle vss vss sg13_lv_nmos w=1u l=0.13u
xms1p settle_b settle vdd vdd sg13_lv_pmos w=2u l=0.13u
xms2n settled settle_b vss vss sg13_lv_nmos w=1u l=0.13u
xms2p settled settle_b vdd vdd sg13_lv_pmos w=2u l=0.13u
xms3n settled_b settled vss vss sg13_lv_nmos w=2u l=0.13u
xms3p settled_b settled vdd vdd sg13_lv_pmos w=4u l=0.13u
xmp1n pre settled_b pre_x vss sg13_lv_nmos w=4u l=0.13u  ; enable at the bottom, so pre_x is held while sharing runs
xmp2n pre_x enable vss vss sg13_lv_nmos w=4u l=0.13u
xmp1p pre settled_b vdd vdd sg13_lv_pmos w=4u l=0.13u
xmp2p pre enable vdd vdd sg13_lv_pmos w=4u l=0.13u

.ends pulsegen
