.subckt refsq ref_in en clk vdd vss

* termination and coupling
xrterm ref_in vss vss rppd w=10u l=1.65u  ; 50 ohm
xcac ref_in in cap_cmim w=41u l=41u  ; 2.5 pF

* enable
xpen enb en vdd vdd sg13_lv_pmos w=4u l=0.13u
xnen enb en vss vss sg13_lv_nmos w=2u l=0.13u

* self-biased first stage
* Its gm sets the added jitter at -6 dBm, and the load capacitor holds its
* noise bandwidth near twice the reference.
xp1 s1 in p1 vdd sg13_lv_pmos w=54u l=0.26u ng=9
xp1en p1 enb vdd vdd sg13_lv_pmos w=72u l=0.13u ng=12
xn1 s1 in n1 vss sg13_lv_nmos w=18u l=0.26u ng=3
xn1en n1 en vss vss sg13_lv_nmos w=28u l=0.13u ng=7
xrfb s1 in vss rhigh w=0.5u l=1.5u  ; about 5 kohm, so the input's level settles within 6 cycles of en
xcs1 s1 vss cap_cmim w=13u l=13u  ; 250 fF

* standby hold at a replica of the trip point
* The replica takes s1, and through xrfb the input, to the level that the
* first stage self-biases at, so the input's coupling capacitor keeps its
* charge through standby. A hold on the input itself rectified a running
* reference and moved the first edges by up to 150 ps. The switch is wide so
* that s1's charge goes to xctrip when en falls and the input stays inside
* the gate rating at +6 dBm.
xpr trip trip vdd vdd sg13_lv_pmos w=2u l=0.26u  ; about 20 uA, always on
xnr trip trip vss vss sg13_lv_nmos w=0.67u l=0.26u  ; the first stage's 3:1 ratio
xctrip trip vss cap_cmim w=36.5u l=36.5u  ; 2 pF, takes the charge of s1 with a step of about 60 mV
xnhold s1 enb trip vss sg13_lv_nmos w=4u l=0.13u  ; a transmission gate, linear on the swing that xrfb passes
xphold s1 en trip vdd sg13_lv_pmos w=8u l=0.13u  ; twice the nmos for equal conductance

* buffer chain, clk held low while en is low
xp2 s2 s1 p2 vdd sg13_lv_pmos w=8u l=0.13u ng=2
xp2en p2 enb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
xn2 s2 s1 vss vss sg13_lv_nmos w=5u l=0.13u
xn2en s2 enb vss vss sg13_lv_nmos w=1u l=0.13u
xp3 s3 s2 vdd vdd sg13_lv_pmos w=4u l=0.13u  ; slow rise keeps the overshoot of a falling clk under 50 mV
xn3 s3 s2 vss vss sg13_lv_nmos w=2.5u l=0.13u
xp4 clk s3 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4
xn4 clk s3 vss vss sg13_lv_nmos w=8u l=0.13u ng=2

.ends refsq
