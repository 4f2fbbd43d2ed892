.subckt rx_cml vdd vss inp inn outp outn ib
rib ib vss 20k
bd d vss v=0.2*tanh(v(inp,inn)/0.05)
rd d dl 1k
cd dl vss 40f
bop outp vss v=v(vdd)-0.2+v(dl)
bon outn vss v=v(vdd)-0.2-v(dl)
.ends
