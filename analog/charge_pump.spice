.subckt charge_pump vdd vss up upb dn dnb ib preset vmid vctl

* bias from ib
Xb1 ib ib vss vss sg13_lv_nmos w=4u l=1u ng=2 ; 20 uA diode, long for matching
Xb2 vbt ib vss vss sg13_lv_nmos w=3u l=1u ng=2 ; 15 uA for the p tail diode
Xb3 vbt vbt vdd vdd sg13_lv_pmos w=6u l=1u ng=2 ; p tail diode

* output reference, a fixed part and a quarter-scale copy of the line's fine control
* The pump current follows the line's fine current, so the loop gain I_cp K_DL / C stays level
* across the vctl window, where K_DL alone falls by 1.4 times from the low end to the high end.
Xq1 qa ib vss vss sg13_lv_nmos w=2u l=1u ng=1 ; 10 uA from ib
Xq2 qa qa vdd vdd sg13_lv_pmos w=4u l=1u ng=1 ; fixed part diode
Xq3 ibo qa vdd vdd sg13_lv_pmos w=10.4u l=1u ng=2 ; 26 uA into the reference diode
Xq4 qn vctl qns vss sg13_lv_nmos w=1u l=0.5u ng=1 ; quarter of the line's xvctln
Xq5 qns vss vss rppd w=1u l=160u ; four times xrfinen
Xq6 qn qn vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 ; quarter of xpfine
Xq7 ibo qn vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 ; 1:1 mirror
Xq8 qf vctl qps qps sg13_lv_pmos w=2u l=0.5u ng=1 ; quarter of the line's xvctlp, own well
Xq9 vdd qps vss rppd w=1u l=224u ; four times xrfinep
Xq10 qf qf vss vss sg13_lv_nmos w=0.75u l=1u ng=1 ; quarter of xnfine
Xq11 ibo qf vss vss sg13_lv_nmos w=0.75u l=1u ng=1 ; 1:1 mirror
Xq12 ibo ibo vss vss sg13_lv_nmos w=6u l=1u ng=3 ; three units of xo6, about 30 uA at vmid

* output branch
Xo1 spx vbp vdd vdd sg13_lv_pmos w=44u l=0.5u ng=11 ; eleven units of xr1, about 110 uA at vmid and typical, which keeps the fast corner under 8 MHz of loop bandwidth
Xo2 vctl upg sp vdd sg13_lv_pmos w=11u l=0.13u ng=2 ; eleven units of xr2
Xo3 dummy upl sp vdd sg13_lv_pmos w=11u l=0.13u ng=2 ; as xo2
Xo4 vctl dng sn vss sg13_lv_nmos w=4.4u l=0.13u ng=1 ; eleven units of xr3 at its density
Xo5 dummy dnl sn vss sg13_lv_nmos w=4.4u l=0.13u ng=1 ; as xo4
Xo6 snx ibo vss vss sg13_lv_nmos w=22u l=1u ng=11 ; eleven units of xr4

* preset steering at the sources
* With preset high both source currents go straight to the dummy, because vctl is tied to vmid then
* and the detector's pulses would otherwise move the bias divider that vmid is a tap of. The steering
* devices stay on or off between presets, so the switch gates see the detector alone.
Xs1 sp preset spx vdd sg13_lv_pmos w=11u l=0.13u ng=2 ; on while preset is low
Xs2 dummy presetb spx vdd sg13_lv_pmos w=11u l=0.13u ng=2 ; on while preset is high
Xs3 sn presetb snx vss sg13_lv_nmos w=4.4u l=0.13u ng=1 ; on while preset is low
Xs4 dummy preset snx vss sg13_lv_nmos w=4.4u l=0.13u ng=1 ; on while preset is high

* switch drivers
* Each switch gate has its own buffer, so the detector outputs carry a small fixed load and the
* pulses keep their width. The dummy switches take their gates one inverter after the vctl switches.
Xd1 upa upb vdd vdd sg13_lv_pmos w=3.5u l=0.13u ng=1 ; buffer, first inverter
Xd2 upa upb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; buffer, first inverter
Xd3 upg upa vdd vdd sg13_lv_pmos w=5.25u l=0.13u ng=1 ; drives xo2
Xd4 upg upa vss vss sg13_lv_nmos w=3.6u l=0.13u ng=1 ; drives xo2, wide to centre the net charge on zero error
Xd5 upl upg vdd vdd sg13_lv_pmos w=1.75u l=0.13u ng=1 ; drives xo3
Xd6 upl upg vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; drives xo3
Xd7 dna dn vdd vdd sg13_lv_pmos w=3.5u l=0.13u ng=1 ; buffer, first inverter
Xd8 dna dn vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; buffer, first inverter
Xd9 dng dna vdd vdd sg13_lv_pmos w=5.25u l=0.13u ng=1 ; drives xo4
Xd10 dng dna vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ; drives xo4
Xd11 dnl dng vdd vdd sg13_lv_pmos w=1.75u l=0.13u ng=1 ; drives xo5
Xd12 dnl dng vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; drives xo5

* replica branch at vctl
Xr1 srx vbp vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 ; one unit of xo1
Xr6 sr vss srx vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; always on, one unit of xs1
Xr2 rep vss sr vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; always on, one unit of xo2 for the same drop
Xr3 rep vdd snr vss sg13_lv_nmos w=0.55u l=0.13u ng=1 ; always on, wider than a unit of xo4, because the narrow device drops more
Xr4 snrx ibo vss vss sg13_lv_nmos w=2u l=1u ng=1 ; one unit of xo6
Xr7 snr vdd snrx vss sg13_lv_nmos w=0.55u l=0.13u ng=1 ; always on, as xr3

* replica buffer, unity gain
Xg1 ga ga vdd vdd sg13_lv_pmos w=6u l=0.5u ng=2 ; n half load
Xg2 rb ga vdd vdd sg13_lv_pmos w=6u l=0.5u ng=2 ; n half load
Xg3 ga vctl tg vss sg13_lv_nmos w=4u l=0.5u ng=2 ; n pair
Xg4 rb rb tg vss sg13_lv_nmos w=4u l=0.5u ng=2 ; n pair
Xg5 tg ib vss vss sg13_lv_nmos w=2u l=1u ng=1 ; 10 uA tail
Xg6 gq gq vss vss sg13_lv_nmos w=4u l=1u ng=2 ; p half load
Xg7 rb gq vss vss sg13_lv_nmos w=4u l=1u ng=2 ; p half load
Xg8 gq vctl tgp vdd sg13_lv_pmos w=8u l=0.5u ng=2 ; p pair
Xg9 rb rb tgp vdd sg13_lv_pmos w=8u l=0.5u ng=2 ; p pair
Xg10 tgp vbt vdd vdd sg13_lv_pmos w=4u l=1u ng=1 ; as xg5

* replica drain
* The buffer holds rep at vctl through a resistor, so rep follows a slewing vctl without charge from
* the replica's sources, and the amplifier reads their mismatch across the resistor.
Xr5 rb rep vss rppd w=0.5u l=20u ; about 10 kohm

* replica amplifier, n and p pairs for the 0.3 to 0.9 V range
* vbp is the loop's only high-impedance node, so the amplifier integrates the mismatch onto the
* gates of the p sources. Both pairs fold into the two sides of one mirror, so every load of the
* amplifier sits at the same voltage at balance.
Xa1 pa pa vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 ; as xr1 at the same current, so pa sits at vbp
Xa10 vbp pa vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 ; as xa1
Xa2 vbp rb tn vss sg13_lv_nmos w=4u l=0.5u ng=2 ; n pair
Xa3 pa rep tn vss sg13_lv_nmos w=4u l=0.5u ng=2 ; n pair
Xa4 tn ib vss vss sg13_lv_nmos w=2u l=1u ng=1 ; 10 uA tail
Xa5 tp vbt vdd vdd sg13_lv_pmos w=4u l=1u ng=1 ; as xa4
Xa6 fm rb tp vdd sg13_lv_pmos w=8u l=0.5u ng=2 ; p pair
Xa7 fp rep tp vdd sg13_lv_pmos w=8u l=0.5u ng=2 ; p pair
Xa8 fp fp vss vss sg13_lv_nmos w=2u l=1u ng=1 ; folds the p pair
Xa9 vbp fp vss vss sg13_lv_nmos w=2u l=1u ng=1 ; as xa8
Xa12 fm fm vss vss sg13_lv_nmos w=2u l=1u ng=1 ; as xa8
Xa13 pa fm vss vss sg13_lv_nmos w=2u l=1u ng=1 ; as xa8
Xa11 vdd vbp cap_cmim w=16u l=16u ; dominant pole of the replica loop, to vdd so vbp follows a ripple

* dummy buffer, unity gain
Xf1 fa fa vdd vdd sg13_lv_pmos w=6u l=0.5u ng=2 ; n half load
Xf2 dummy fa vdd vdd sg13_lv_pmos w=6u l=0.5u ng=2 ; n half load
Xf3 fa vctl tf vss sg13_lv_nmos w=4u l=0.5u ng=2 ; n pair
Xf4 dummy dummy tf vss sg13_lv_nmos w=4u l=0.5u ng=2 ; n pair
Xf5 tf ib vss vss sg13_lv_nmos w=4u l=1u ng=2 ; 20 uA tail, also carries the pulse imbalance
Xf6 fq fq vss vss sg13_lv_nmos w=4u l=1u ng=2 ; p half load
Xf7 dummy fq vss vss sg13_lv_nmos w=4u l=1u ng=2 ; p half load
Xf8 fq vctl tq vdd sg13_lv_pmos w=8u l=0.5u ng=2 ; p pair
Xf9 dummy dummy tq vdd sg13_lv_pmos w=8u l=0.5u ng=2 ; p pair
Xf10 tq vbt vdd vdd sg13_lv_pmos w=8u l=1u ng=2 ; as xf5
Xf11 dummy vss cap_cmim w=26u l=26u ; 1 pF, a 100 ps single pulse moves dummy by about 10 mV

* preset
Xp1 presetb preset vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ; drives the preset switch and xs2, xs3
Xp2 presetb preset vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; as xp1
Xp3 vctl preset vmid vss sg13_lv_nmos w=1u l=0.13u ng=1 ; a few kohm against 1.2 pF
Xp4 vctl presetb vmid vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; as xp3

* loop capacitor
Xc1 vctl vss cap_cmim w=28.3u l=28.3u ; 1.2 pF

* wire estimates
Cw1 sp vss 2f ; wire estimate
Cw2 sn vss 2f ; wire estimate
Cw3 vbp vss 4f ; wire estimate, 20 um
Cw4 dummy vss 2f ; wire estimate
Cw5 ibo vss 2f ; wire estimate
.ends
