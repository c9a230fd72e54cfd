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

* window request, about 0.45 ns long
* The cell forms the sharing window from the rising edge. The two stages
* ahead of the gate turn the preset switches off well before the sharing
* switches turn on.
xmq1n request_b clk_buf vss vss sg13_lv_nmos w=2u l=0.13u
xmq1p request_b clk_buf vdd vdd sg13_lv_pmos w=4u l=0.13u
xmq2n request request_b vss vss sg13_lv_nmos w=4u l=0.13u
xmq2p request request_b vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
xrt request trail vss rppd w=0.5u l=16u  ; 8 kohm
xct trail vss cap_cmim w=4.4u l=4.4u  ; 30 fF
xmt1n trail_b trail vss vss sg13_lv_nmos w=1u l=0.13u
xmt1p trail_b trail vdd vdd sg13_lv_pmos w=2u l=0.13u
xmw1n win_b request win_x vss sg13_lv_nmos w=6u l=0.13u ng=2
xmw2n win_x trail_b win_y vss sg13_lv_nmos w=6u l=0.13u ng=2
xmw3n win_y enable vss vss sg13_lv_nmos w=6u l=0.13u ng=2
xmw1p win_b request vdd vdd sg13_lv_pmos w=4u l=0.13u
xmw2p win_b trail_b vdd vdd sg13_lv_pmos w=4u l=0.13u
xmw3p win_b enable vdd vdd sg13_lv_pmos w=4u l=0.13u
xmw4n win win_b vss vss sg13_lv_nmos w=12u l=0.13u ng=3
xmw4p win win_b vdd vdd sg13_lv_pmos w=24u l=0.13u ng=6

* polarity clock, a quarter output period after the window centre
* Each stage drives a 6 um gate, so that the chain scales with process and
* supply like the gate-loaded window path in the cell.
xmc1n polarity1 request vss vss sg13_lv_nmos w=1u l=0.13u
xmc1p polarity1 request vdd vdd sg13_lv_pmos w=2u l=0.13u
xml1 vss polarity1 vss vss sg13_lv_nmos w=6u l=0.13u
xmc2n polarity2 polarity1 vss vss sg13_lv_nmos w=1u l=0.13u
xmc2p polarity2 polarity1 vdd vdd sg13_lv_pmos w=2u l=0.13u
xml2 vss polarity2 vss vss sg13_lv_nmos w=6u l=0.13u
xmc3n polarity3 polarity2 vss vss sg13_lv_nmos w=1u l=0.13u
xmc3p polarity3 polarity2 vdd vdd sg13_lv_pmos w=2u l=0.13u
xml3 vss polarity3 vss vss sg13_lv_nmos w=6u l=0.13u
xmc4n polarity4 polarity3 vss vss sg13_lv_nmos w=1u l=0.13u
xmc4p polarity4 polarity3 vdd vdd sg13_lv_pmos w=2u l=0.13u
xml4 vss polarity4 vss vss sg13_lv_nmos w=6u l=0.13u
xmc5n polarity5 polarity4 vss vss sg13_lv_nmos w=2u l=0.13u
xmc5p polarity5 polarity4 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xmc6n pclk polarity5 vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xmc6p pclk polarity5 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2

* residue clock
xmr1n residue_b clk_b vss vss sg13_lv_nmos w=2u l=0.13u
xmr1p residue_b clk_b vdd vdd sg13_lv_pmos w=4u l=0.13u
xmr2n rclk residue_b vss vss sg13_lv_nmos w=4u l=0.13u
xmr2p rclk residue_b vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2

* preset, from the end of the residue decision to the next rising clk
xrd clk_b settle vss rppd w=0.5u l=16u
xcd settle vss cap_cmim w=4.4u l=4.4u  ; 0.5 ns after clk falls, past the residue decision
xms1n settle_b settle vss vss sg13_lv_nmos w=1u l=0.13u
xms1p settle_b settle vdd vdd sg13_lv_pmos w=2u l=0.13u
xms2n settled settle_b vss vss sg13_lv_nmos w=1u l=0.13u
xms2p settled settle_b vdd vdd sg13_lv_pmos w=2u l=0.13u
* The preset switches stay on while sharing is disabled, so the preset
* capacitors never float away from vb.
xmp1n pre_b clk_b pre_x vss sg13_lv_nmos w=3u l=0.13u
xmp2n pre_x settled vss vss sg13_lv_nmos w=3u l=0.13u
xmp3n pre_b enable_b vss vss sg13_lv_nmos w=2u l=0.13u
xmp1p pre_b enable_b pre_y vdd sg13_lv_pmos w=4u l=0.13u
xmp2p pre_y clk_b vdd vdd sg13_lv_pmos w=4u l=0.13u
xmp3p pre_y settled vdd vdd sg13_lv_pmos w=4u l=0.13u
xmp4n pre pre_b vss vss sg13_lv_nmos w=2u l=0.13u
xmp4p pre pre_b vdd vdd sg13_lv_pmos w=4u l=0.13u

.ends pulsegen
