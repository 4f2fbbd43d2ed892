.subckt cml2cmos vdd vss inp inn out outb
bo o0 vss v=v(vdd)*(1+tanh(v(inp,inn)/0.02))/2
ro o0 out 1k
co out vss 20f
bob ob0 vss v=v(vdd)*(1-tanh(v(inp,inn)/0.02))/2
rob ob0 outb 1k
cob outb vss 20f
.ends
