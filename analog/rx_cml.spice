.subckt rx_cml vdd vss inp inn outp outn ib

* bias mirror
xnib ib ib vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ; unit device, about 0.45 V at 20 uA

* first stage
xn1p midn inp tail1 vss sg13_lv_nmos w=16u l=0.26u ng=4 ; long and wide, its offset sets the duty error
xn1n midp inn tail1 vss sg13_lv_nmos w=16u l=0.26u ng=4
xnt1 tail1 ib vss vss sg13_lv_nmos w=28u l=0.5u ng=14 ; 14 units, 280 uA
xr1p vdd midp vss rppd w=1u l=9.2u ; 2.4 kohm, narrow for low parasitic capacitance
xr1n vdd midn vss rppd w=1u l=9.2u

* the first stage swings about 0.67 V rather than 0.4 V, because the larger overdrive
* of the second pair shortens the output edge more than the slower first edge lengthens it
xn2p outn midp tail2 vss sg13_lv_nmos w=6u l=0.13u ng=3 ; small to keep the first-stage load low
xn2n outp midn tail2 vss sg13_lv_nmos w=6u l=0.13u ng=3
xnt2 tail2 ib vss vss sg13_lv_nmos w=48u l=0.5u ng=24 ; 24 units, 480 uA
xr2p vdd outp vss rppd w=2u l=6.2u ; 840 ohm, 0.4 V at 480 uA
xr2n vdd outn vss rppd w=2u l=6.2u

* wires
cmidp midp vss 2f ; wire estimate
cmidn midn vss 2f ; wire estimate

.ends
