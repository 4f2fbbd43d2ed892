.subckt interp vdd vss s1p s1n s2p s2n s3p s3n s4p s4n sela3 sela2 sela1 sela0 selb3 selb2 selb1 selb0
+ w15 w14 w13 w12 w11 w10 w9 w8 w7 w6 w5 w4 w3 w2 w1 w0 ib outp outn
rib ib vss 20k
bop outp vss v=v(s4n)
bon outn vss v=v(s4p)
.ends
