.subckt delay_line_behavioural vdd vss inp inn ring band2 band1 band0 vctl ib vsw linp linn
+ s1p s1n s2p s2n s3p s3n s4p s4n
* DLL mode at the one band of its table, so band2 to band0 are not read and ring must stay low.
* The deck sets the stage time constant against vctl (line_vctl1 to 5, line_tau1 to 5 in ns),
* the stage gain line_gain, the selector's time constant in stages (line_select) and the tap
* common mode in swings below vdd (line_drop).

* input loads, the real line's devices on ib, vctl, vsw and the selector inputs
xibdiode ib ib vss vss sg13_lv_nmos w=4u l=1u ng=2
xpbiasn pbias ib vss vss sg13_lv_nmos w=4u l=1u ng=2
xpbias pbias pbias vdd vdd sg13_lv_pmos w=4u l=1u ng=2
xvctln pfine vctl nfine_src vss sg13_lv_nmos w=4u l=0.5u ng=2
xrfinen nfine_src vss vss rppd w=1u l=40u
xpfine pfine pfine vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4
xvctlp nfine vctl pfine_src pfine_src sg13_lv_pmos w=8u l=0.5u ng=2
xrfinep vdd pfine_src vss rppd w=1u l=56u
xnfine nfine nfine vss vss sg13_lv_nmos w=3u l=1u ng=2
xshiftsw vdd vsw swlow vss sg13_lv_nmos w=2u l=0.26u ng=1
xshiftswbias swlow ib vss vss sg13_lv_nmos w=2u l=1u ng=1
xseltail seltail ib vss vss sg13_lv_nmos w=2u l=1u ng=1
xselinp selap ring inp vdd sg13_lv_pmos w=8u l=0.13u ng=2
xselinn selan ring inn vdd sg13_lv_pmos w=8u l=0.13u ng=2
xselap vdd selap seltail vss sg13_lv_nmos w=16u l=0.26u ng=4
xselan vdd selan seltail vss sg13_lv_nmos w=16u l=0.26u ng=4
* The copied pair does not swing its drain or tail, so 18 fF of MIM per side stands for the rest.
* The receiver's 20-80 % edge is then 101 ps against 106 ps on the real line at typical and 600 MHz.
xinloadp inp vss cap_cmim w=3.5u l=3.5u
xinloadn inn vss cap_cmim w=3.5u l=3.5u

* stage rate in 1/ns and swing
brate rate vss v=1/pwl(v(vctl), line_vctl1, line_tau1, line_vctl2, line_tau2, line_vctl3, line_tau3,
+ line_vctl4, line_tau4, line_vctl5, line_tau5)
bswing swing vss v=v(vdd)-v(vsw)

* selector and four stages, each a single pole behind a tanh pair
* The 1 pF state capacitors are model state, not circuit loads.
bsel vss x0 i=1e-3*v(rate)/line_select*(v(swing)*tanh(line_gain*v(inp,inn)/v(swing))-v(x0))
bst1 vss x1 i=1e-3*v(rate)*(v(swing)*tanh(line_gain*v(x0)/v(swing))-v(x1))
bst2 vss x2 i=1e-3*v(rate)*(v(swing)*tanh(line_gain*v(x1)/v(swing))-v(x2))
bst3 vss x3 i=1e-3*v(rate)*(v(swing)*tanh(line_gain*v(x2)/v(swing))-v(x3))
bst4 vss x4 i=1e-3*v(rate)*(v(swing)*tanh(line_gain*v(x3)/v(swing))-v(x4))
cx0 x0 vss 1p
cx1 x1 vss 1p
cx2 x2 vss 1p
cx3 x3 vss 1p
cx4 x4 vss 1p

* taps
blinp linp vss v=v(vdd)-line_drop*v(swing)+v(x0)/2
blinn linn vss v=v(vdd)-line_drop*v(swing)-v(x0)/2
bs1p s1p vss v=v(vdd)-line_drop*v(swing)+v(x1)/2
bs1n s1n vss v=v(vdd)-line_drop*v(swing)-v(x1)/2
bs2p s2p vss v=v(vdd)-line_drop*v(swing)+v(x2)/2
bs2n s2n vss v=v(vdd)-line_drop*v(swing)-v(x2)/2
bs3p s3p vss v=v(vdd)-line_drop*v(swing)+v(x3)/2
bs3n s3n vss v=v(vdd)-line_drop*v(swing)-v(x3)/2
bs4p s4p vss v=v(vdd)-line_drop*v(swing)+v(x4)/2
bs4n s4n vss v=v(vdd)-line_drop*v(swing)-v(x4)/2
.ends
