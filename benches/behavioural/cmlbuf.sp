.subckt cmlbuf inp inn en ib outp outn vcc vss
cinp inp vss 40f
cinn inn vss 40f
rop outp vcc 400
ron outn vcc 400
rib ib vss 8k
.ends cmlbuf
