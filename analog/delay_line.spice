.subckt delay_line vdd vss inp inn ring band2 band1 band0 vctl ib vsw linp linn
+ s1p s1n s2p s2n s3p s3n s4p s4n

* control complements
xringp ringb ring vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; minimum inverter, static control
xringn ringb ring vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xband0p band0b band0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xband0n band0b band0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xband1p band1b band1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xband1n band1b band1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xband2p band2b band2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xband2n band2b band2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* input current and fixed pmos bias
xibdiode ib ib vss vss sg13_lv_nmos w=4u l=1u ng=2 ; long for mirror accuracy
xpbiasn pbias ib vss vss sg13_lv_nmos w=4u l=1u ng=2 ; copies ib 1:1
xpbias pbias pbias vdd vdd sg13_lv_pmos w=4u l=1u ng=2 ; long pmos reference for the fixed currents

* fine control, rising branch
xvctln pfine vctl nfine_src vss sg13_lv_nmos w=4u l=0.5u ng=2 ; wide, so that rppd and not vgs sets the slope
xrfinen nfine_src vss vss rppd w=1u l=40u ; sets the fine gain with xrfinep, about 1.4 per volt of the tail current at vmid
xpfine pfine pfine vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4 ; 1:1 mirror, short and wide so that xvctln stays saturated up to vctl = 0.9 V at the slow corner
xpfineout nbias pfine vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4

* fine control, falling branch
* The pmos sits in its own well, so that body effect does not cut it off below vctl = 0.75 V at the slow corner.
* This branch is off above about 0.85 V, so the rising branch is the stronger one to keep the top of the range.
xvctlp nfine vctl pfine_src pfine_src sg13_lv_pmos w=8u l=0.5u ng=2 ; wide, so that rppd and not vsg sets the slope
xrfinep vdd pfine_src vss rppd w=1u l=56u ; longer than xrfinen, since the range below vmid needs less current
xnfine nfine nfine vss vss sg13_lv_nmos w=3u l=1u ng=2 ; 1:1 mirror
xnfineout nbias nfine vss vss sg13_lv_nmos w=3u l=1u ng=2

* fixed share of the unit current
* The fixed share copies a filtered pbias. The 0.5 MHz pole keeps the thermal noise of the ib input
* chain out of the tails, and vctl does not pass through it, so the loop keeps its bandwidth.
* pquiet settles in about 1 us after the bias is enabled, well inside the range check ahead of the ring count.
xpfilter1 pbias pfilter vss rppd w=0.5u l=155u ; 80 kohm
xpfilter2 pfilter pquiet vss rppd w=0.5u l=155u ; 80 kohm, 160 kohm in all
xpquiet vdd pquiet cap_cmim w=36u l=36u ; 1.9 pF to vdd, so vsg holds under supply ripple
xfixed nbias pquiet vdd vdd sg13_lv_pmos w=10.8u l=1u ng=6 ; 2.7 times pbias, 54 uA, the fine branches add the rest at vmid

* unit diode, band2 low adds the second segment
xunit nbias nbias vss vss sg13_lv_nmos w=9u l=0.5u ng=9 ; nine 0.5 um units, the same finger as the tails
xunit2 nbias gate2 vss vss sg13_lv_nmos w=13u l=0.5u ng=13 ; thirteen units, band2 low divides every tail by 2.44

* nbias filter
* The cap and the unit diodes' 1/gm put a pole of at least 30 MHz on nbias, lowest in the upper bands
* at the slow corner, which cuts the thermal noise of the diodes, fine mirrors and fixed share at every
* tail. vctl passes through the same pole, so it is kept near four times the loop's highest bandwidth.
xnbiasfilter nbias vss cap_cmim w=31u l=31u ; 1.4 pF

* band gate switches
xon0 gate0 band0 nbias vss sg13_lv_nmos w=8u l=0.13u ng=4 ; passes nbias at about 0.8 V of vgs, wide because its channel noise reaches every tail of the band
xoff0 gate0 band0b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; holds unused fingers off
xon1 gate1 band1 nbias vss sg13_lv_nmos w=8u l=0.13u ng=4
xoff1 gate1 band1b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xon2 gate2 band2b nbias vss sg13_lv_nmos w=4u l=0.13u ng=2
xoff2 gate2 band2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* selector inputs
* The idle pair is steered off at its gates and not at its tail, because a pair with a floating
* source loads its driver with a varying source-follower capacitance.
xselinp selap ring inp vdd sg13_lv_pmos w=8u l=0.13u ng=2 ; pmos passes the cml levels with low resistance
xselinn selan ring inn vdd sg13_lv_pmos w=8u l=0.13u ng=2
xselinpoff selap ring vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; holds the idle pair off
xselinnoff selan ring vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xselfbp selbp ringb s4n vdd sg13_lv_pmos w=8u l=0.13u ng=2
xselfbn selbn ringb s4p vdd sg13_lv_pmos w=8u l=0.13u ng=2
xselfbpoff selbp ringb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xselfbnoff selbn ringb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* selector
* The selector tail is a stage unit. A tail 9 % wider gave linp and linn a 600 mV swing against
* 400 mV at s4, so c_pd switched about 13 ps later after its input than c_fb and the loop locked
* stage 4 about 21 ps early at slow and 300 MHz.
xseltail seltail nbias vss vss sg13_lv_nmos w=9u l=0.5u ng=9 ; nine fingers on nbias, moderate length against flicker
xseltail0 seltail gate0 vss vss sg13_lv_nmos w=3u l=0.5u ng=3 ; band0 adds three fingers
xseltail1 seltail gate1 vss vss sg13_lv_nmos w=6u l=0.5u ng=6 ; band1 adds six fingers
xselap linn selap seltail vss sg13_lv_nmos w=16u l=0.26u ng=4 ; 4.16 um2 of gate, since pair offset becomes line duty error
xselan linp selan seltail vss sg13_lv_nmos w=16u l=0.26u ng=4
xselbp linn selbp seltail vss sg13_lv_nmos w=16u l=0.26u ng=4
xselbn linp selbn seltail vss sg13_lv_nmos w=16u l=0.26u ng=4
xselloadp linp vpl vdd vdd sg13_lv_pmos w=2.83u l=0.37u ng=1 ; at the edge of saturation at the low level, vpl between 0.2 and 0.6 V
xselloadp_band2 linp vplhigh vdd vdd sg13_lv_pmos w=2.83u l=0.37u ng=1 ; doubles the load conductance in the upper four bands
xselloadn linn vpl vdd vdd sg13_lv_pmos w=2.83u l=0.37u ng=1
xselloadn_band2 linn vplhigh vdd vdd sg13_lv_pmos w=2.83u l=0.37u ng=1
* The line input and dummy loads are nmos gates rather than cap_cmim, so that they follow the gate
* loads of the taps. A MIM load moves 10 % with the passive corner and let the delay of stage 1 or 4
* swing by up to 2.8 ps against the other stages between the slow and fast corners.
xselcapp vss linp vss vss sg13_lv_nmos w=2u l=0.9u ng=1 ; 23 fF, slows the selector edge so that c_pd sees the edge c_fb sees
xselcapn vss linn vss vss sg13_lv_nmos w=2u l=0.9u ng=1

* open switches on s1 to s3, matching the feedback switches on s4
xmatch1p s1p vdd vss vdd sg13_lv_pmos w=8u l=0.13u ng=2 ; the size of the feedback switch on s4
xmatch1n s1n vdd vss vdd sg13_lv_pmos w=8u l=0.13u ng=2
xmatch2p s2p vdd vss vdd sg13_lv_pmos w=8u l=0.13u ng=2
xmatch2n s2n vdd vss vdd sg13_lv_pmos w=8u l=0.13u ng=2
xmatch3p s3p vdd vss vdd sg13_lv_pmos w=8u l=0.13u ng=2
xmatch3n s3n vdd vss vdd sg13_lv_pmos w=8u l=0.13u ng=2

* stage 1
xtail1 tail1 nbias vss vss sg13_lv_nmos w=9u l=0.5u ng=9
xtail1b0 tail1 gate0 vss vss sg13_lv_nmos w=3u l=0.5u ng=3
xtail1b1 tail1 gate1 vss vss sg13_lv_nmos w=6u l=0.5u ng=6
xpair1p s1n linp tail1 vss sg13_lv_nmos w=16u l=0.26u ng=4
xpair1n s1p linn tail1 vss sg13_lv_nmos w=16u l=0.26u ng=4
* Up to band 5 a load sits at the edge of saturation at the low level, so its current mismatch
* moves that level through a small drain conductance, and the cycle average of the tap carries
* it as duty error. The loads are sized for gate area at the W/L that the replica needs.
xload1p s1p vpl vdd vdd sg13_lv_pmos w=2.83u l=0.37u ng=1 ; 1.05 um2 of gate
xload1p_band2 s1p vplhigh vdd vdd sg13_lv_pmos w=2.83u l=0.37u ng=1
xload1n s1n vpl vdd vdd sg13_lv_pmos w=2.83u l=0.37u ng=1
xload1n_band2 s1n vplhigh vdd vdd sg13_lv_pmos w=2.83u l=0.37u ng=1

* stage 2, sized as stage 1
xtail2 tail2 nbias vss vss sg13_lv_nmos w=9u l=0.5u ng=9
xtail2b0 tail2 gate0 vss vss sg13_lv_nmos w=3u l=0.5u ng=3
xtail2b1 tail2 gate1 vss vss sg13_lv_nmos w=6u l=0.5u ng=6
xpair2p s2n s1p tail2 vss sg13_lv_nmos w=16u l=0.26u ng=4
xpair2n s2p s1n tail2 vss sg13_lv_nmos w=16u l=0.26u ng=4
xload2p s2p vpl vdd vdd sg13_lv_pmos w=2.83u l=0.37u ng=1
xload2p_band2 s2p vplhigh vdd vdd sg13_lv_pmos w=2.83u l=0.37u ng=1
xload2n s2n vpl vdd vdd sg13_lv_pmos w=2.83u l=0.37u ng=1
xload2n_band2 s2n vplhigh vdd vdd sg13_lv_pmos w=2.83u l=0.37u ng=1

* stage 3, sized as stage 1
xtail3 tail3 nbias vss vss sg13_lv_nmos w=9u l=0.5u ng=9
xtail3b0 tail3 gate0 vss vss sg13_lv_nmos w=3u l=0.5u ng=3
xtail3b1 tail3 gate1 vss vss sg13_lv_nmos w=6u l=0.5u ng=6
xpair3p s3n s2p tail3 vss sg13_lv_nmos w=16u l=0.26u ng=4
xpair3n s3p s2n tail3 vss sg13_lv_nmos w=16u l=0.26u ng=4
xload3p s3p vpl vdd vdd sg13_lv_pmos w=2.83u l=0.37u ng=1
xload3p_band2 s3p vplhigh vdd vdd sg13_lv_pmos w=2.83u l=0.37u ng=1
xload3n s3n vpl vdd vdd sg13_lv_pmos w=2.83u l=0.37u ng=1
xload3n_band2 s3n vplhigh vdd vdd sg13_lv_pmos w=2.83u l=0.37u ng=1

* stage 4, sized as stage 1
xtail4 tail4 nbias vss vss sg13_lv_nmos w=9u l=0.5u ng=9
xtail4b0 tail4 gate0 vss vss sg13_lv_nmos w=3u l=0.5u ng=3
xtail4b1 tail4 gate1 vss vss sg13_lv_nmos w=6u l=0.5u ng=6
xpair4p s4n s3p tail4 vss sg13_lv_nmos w=16u l=0.26u ng=4
xpair4n s4p s3n tail4 vss sg13_lv_nmos w=16u l=0.26u ng=4
xload4p s4p vpl vdd vdd sg13_lv_pmos w=2.83u l=0.37u ng=1
xload4p_band2 s4p vplhigh vdd vdd sg13_lv_pmos w=2.83u l=0.37u ng=1
xload4n s4n vpl vdd vdd sg13_lv_pmos w=2.83u l=0.37u ng=1
xload4n_band2 s4n vplhigh vdd vdd sg13_lv_pmos w=2.83u l=0.37u ng=1

* dummy stage, sized as stage 1
* Stage 4 drives this live pair in place of a next stage, because the idle feedback pair alone
* would leave s4 faster than s1 to s3.
xtail5 tail5 nbias vss vss sg13_lv_nmos w=9u l=0.5u ng=9
xtail5b0 tail5 gate0 vss vss sg13_lv_nmos w=3u l=0.5u ng=3
xtail5b1 tail5 gate1 vss vss sg13_lv_nmos w=6u l=0.5u ng=6
xpair5p dummyn s4p tail5 vss sg13_lv_nmos w=16u l=0.26u ng=4
xpair5n dummyp s4n tail5 vss sg13_lv_nmos w=16u l=0.26u ng=4
xload5p dummyp vpl vdd vdd sg13_lv_pmos w=2.83u l=0.37u ng=1
xload5p_band2 dummyp vplhigh vdd vdd sg13_lv_pmos w=2.83u l=0.37u ng=1
xload5n dummyn vpl vdd vdd sg13_lv_pmos w=2.83u l=0.37u ng=1
xload5n_band2 dummyn vplhigh vdd vdd sg13_lv_pmos w=2.83u l=0.37u ng=1
xdummycapp vss dummyp vss vss sg13_lv_nmos w=8u l=1.3u ng=4 ; 130 fF gate load for the tap loads, so stage 4 matches stages 2 and 3
xdummycapn vss dummyn vss vss sg13_lv_nmos w=8u l=1.3u ng=4

* replica half stage
xreptail reptail nbias vss vss sg13_lv_nmos w=9u l=0.5u ng=9
xreptail0 reptail gate0 vss vss sg13_lv_nmos w=3u l=0.5u ng=3
xreptail1 reptail gate1 vss vss sg13_lv_nmos w=6u l=0.5u ng=6
xrepin replica vdd reptail vss sg13_lv_nmos w=16u l=0.26u ng=4 ; the size of a pair device, gate at the cml high level
xrepload replica vpl vdd vdd sg13_lv_pmos w=2.83u l=0.37u ng=1
xrepload_band2 replica vplhigh vdd vdd sg13_lv_pmos w=2.83u l=0.37u ng=1

* band2 switches in the second half of every load
xhighn vplhigh band2 vpl vss sg13_lv_nmos w=1u l=0.13u ng=1 ; transmission gate, vpl spans 0.2 to 0.6 V
xhighp vplhigh band2b vpl vdd sg13_lv_pmos w=1u l=0.13u ng=1
xhighoff vplhigh band2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; parks the band2 loads off

* level shift into the amplifier
xshiftrep vdd replica replow vss sg13_lv_nmos w=2u l=0.26u ng=1 ; follower, moves the compared levels down to the pmos input range
xshiftsw vdd vsw swlow vss sg13_lv_nmos w=2u l=0.26u ng=1
xshiftrepbias replow ib vss vss sg13_lv_nmos w=2u l=1u ng=1 ; 10 uA from ib
xshiftswbias swlow ib vss vss sg13_lv_nmos w=2u l=1u ng=1

* replica amplifier
xamptail amptail pquiet vdd vdd sg13_lv_pmos w=4u l=1u ng=2 ; 20 uA from the filtered pbias
xampin mirror replow amptail amptail sg13_lv_pmos w=4u l=1u ng=2 ; long for dc gain
xampref vpl swlow amptail amptail sg13_lv_pmos w=4u l=1u ng=2
xampmirror mirror mirror vss vss sg13_lv_nmos w=4u l=1u ng=2 ; wide, so that vpl can fall below 0.2 V
xampout vpl mirror vss vss sg13_lv_nmos w=4u l=1u ng=2
xbypass vpl vdd cap_cmim w=25u l=25u ; 0.94 pf, dominant pole of the replica loop and supply bypass of the load gates
.ends
