.subckt delay_line vdd vss inp inn ring band2 band1 band0 vctl ib vsw linp linn
+ s1p s1n s2p s2n s3p s3n s4p s4n
rib ib vss 20k
bcode code vss v=4*(1+tanh((v(band2)-0.6)/0.05))/2+2*(1+tanh((v(band1)-0.6)/0.05))/2+(1+tanh((v(band0)-0.6)/0.05))/2
btail tail vss v=85u*pow(1.12,v(code))*(1+0.75*(v(vctl)-0.6))
bsel din vss v=(1+tanh((v(ring)-0.6)/0.05))/2*v(s4n,s4p)+(1-tanh((v(ring)-0.6)/0.05))/2*v(inp,inn)
xsel din dl tail behavioural_stage
xs1 dl d1 tail behavioural_stage
xs2 d1 d2 tail behavioural_stage
xs3 d2 d3 tail behavioural_stage
xs4 d3 d4 tail behavioural_stage
blp linp vss v=v(vdd)-0.2+v(dl)/2
bln linn vss v=v(vdd)-0.2-v(dl)/2
b1p s1p vss v=v(vdd)-0.2+v(d1)/2
b1n s1n vss v=v(vdd)-0.2-v(d1)/2
b2p s2p vss v=v(vdd)-0.2+v(d2)/2
b2n s2n vss v=v(vdd)-0.2-v(d2)/2
b3p s3p vss v=v(vdd)-0.2+v(d3)/2
b3n s3n vss v=v(vdd)-0.2-v(d3)/2
b4p s4p vss v=v(vdd)-0.2+v(d4)/2
b4n s4n vss v=v(vdd)-0.2-v(d4)/2
.ends

.subckt behavioural_stage in out tail
bi 0 out i=v(tail)*tanh(v(in)/0.1)-v(tail)/0.4*v(out)
c out 0 160f
rleak out 0 1meg
.ends
