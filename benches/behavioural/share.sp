.subckt share tank_p tank_n win pre vb vt res_p res_n tap_p tap_n vdd vss
ccp tank_p tap_p 1.5p
ccn tank_n tap_n 1.5p
rtp tap_p vt 600
rtn tap_n vt 600
ctp tap_p vss 0.2p
ctn tap_n vss 0.2p
csp res_p vss 0.8p
csn res_n vss 0.8p
s1 res_p tap_p win vss sharing
s2 res_n tap_n win vss sharing
s3 res_p vb pre vss sharing
s4 res_n vb pre vss sharing
.model sharing sw vt=0.6 vh=0.01 ron=8 roff=1e10
.ends share
