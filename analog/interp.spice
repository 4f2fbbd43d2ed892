.subckt interp vdd vss s1p s1n s2p s2n s3p s3n s4p s4n sela3 sela2 sela1 sela0 selb3 selb2 selb1 selb0 w15 w14 w13 w12 w11 w10 w9 w8 w7 w6 w5 w4 w3 w2 w1 w0 ib outp outn
* output load
xload_p vdd outp vss rppd w=1u l=24u ; 6.2 kohm and 64 uA give 0.4 V, and the slow edge keeps the steps even
xload_n vdd outn vss rppd w=1u l=24u ; as xload_p

* selector a, even phases 0 2 4 6
xpair_a0p outn s4n source_a0 vss sg13_lv_nmos w=4u l=0.13u ng=2 ; 4 um gate, two per stage output for equal phase loads
xpair_a0n outp s4p source_a0 vss sg13_lv_nmos w=4u l=0.13u ng=2
xselect_a0 source_a0 sela0 tail_a vss sg13_lv_nmos w=4u l=0.13u ng=2 ; carries all 16 units with little drop
xpair_a1p outn s2p source_a1 vss sg13_lv_nmos w=4u l=0.13u ng=2
xpair_a1n outp s2n source_a1 vss sg13_lv_nmos w=4u l=0.13u ng=2
xselect_a1 source_a1 sela1 tail_a vss sg13_lv_nmos w=4u l=0.13u ng=2
xpair_a2p outn s4p source_a2 vss sg13_lv_nmos w=4u l=0.13u ng=2
xpair_a2n outp s4n source_a2 vss sg13_lv_nmos w=4u l=0.13u ng=2
xselect_a2 source_a2 sela2 tail_a vss sg13_lv_nmos w=4u l=0.13u ng=2
xpair_a3p outn s2n source_a3 vss sg13_lv_nmos w=4u l=0.13u ng=2
xpair_a3n outp s2p source_a3 vss sg13_lv_nmos w=4u l=0.13u ng=2
xselect_a3 source_a3 sela3 tail_a vss sg13_lv_nmos w=4u l=0.13u ng=2

* selector b, odd phases 1 3 5 7
xpair_b0p outn s1p source_b0 vss sg13_lv_nmos w=4u l=0.13u ng=2
xpair_b0n outp s1n source_b0 vss sg13_lv_nmos w=4u l=0.13u ng=2
xselect_b0 source_b0 selb0 tail_b vss sg13_lv_nmos w=4u l=0.13u ng=2
xpair_b1p outn s3p source_b1 vss sg13_lv_nmos w=4u l=0.13u ng=2
xpair_b1n outp s3n source_b1 vss sg13_lv_nmos w=4u l=0.13u ng=2
xselect_b1 source_b1 selb1 tail_b vss sg13_lv_nmos w=4u l=0.13u ng=2
xpair_b2p outn s1n source_b2 vss sg13_lv_nmos w=4u l=0.13u ng=2
xpair_b2n outp s1p source_b2 vss sg13_lv_nmos w=4u l=0.13u ng=2
xselect_b2 source_b2 selb2 tail_b vss sg13_lv_nmos w=4u l=0.13u ng=2
xpair_b3p outn s3n source_b3 vss sg13_lv_nmos w=4u l=0.13u ng=2
xpair_b3n outp s3p source_b3 vss sg13_lv_nmos w=4u l=0.13u ng=2
xselect_b3 source_b3 selb3 tail_b vss sg13_lv_nmos w=4u l=0.13u ng=2

* unit bias
xbias ib ib vss vss sg13_lv_nmos w=5u l=2u ng=5 ; 20 uA in, 0.2 ratio gives 4 uA units

* unit 0
xunit0 unit0 ib vss vss sg13_lv_nmos w=1u l=2u ng=1 ; long channel for unit matching
xsteer0b tail_b w0 unit0 vss sg13_lv_nmos w=1u l=0.13u ng=1 ; small switch, the unit current is 4 uA
xsteer0a tail_a wbar0 unit0 vss sg13_lv_nmos w=1u l=0.13u ng=1
xinv0n wbar0 w0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; complement of the steering bit
xinv0p wbar0 w0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* unit 1
xunit1 unit1 ib vss vss sg13_lv_nmos w=1u l=2u ng=1
xsteer1b tail_b w1 unit1 vss sg13_lv_nmos w=1u l=0.13u ng=1
xsteer1a tail_a wbar1 unit1 vss sg13_lv_nmos w=1u l=0.13u ng=1
xinv1n wbar1 w1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xinv1p wbar1 w1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* unit 2
xunit2 unit2 ib vss vss sg13_lv_nmos w=1u l=2u ng=1
xsteer2b tail_b w2 unit2 vss sg13_lv_nmos w=1u l=0.13u ng=1
xsteer2a tail_a wbar2 unit2 vss sg13_lv_nmos w=1u l=0.13u ng=1
xinv2n wbar2 w2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xinv2p wbar2 w2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* unit 3
xunit3 unit3 ib vss vss sg13_lv_nmos w=1u l=2u ng=1
xsteer3b tail_b w3 unit3 vss sg13_lv_nmos w=1u l=0.13u ng=1
xsteer3a tail_a wbar3 unit3 vss sg13_lv_nmos w=1u l=0.13u ng=1
xinv3n wbar3 w3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xinv3p wbar3 w3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* unit 4
xunit4 unit4 ib vss vss sg13_lv_nmos w=1u l=2u ng=1
xsteer4b tail_b w4 unit4 vss sg13_lv_nmos w=1u l=0.13u ng=1
xsteer4a tail_a wbar4 unit4 vss sg13_lv_nmos w=1u l=0.13u ng=1
xinv4n wbar4 w4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xinv4p wbar4 w4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* unit 5
xunit5 unit5 ib vss vss sg13_lv_nmos w=1u l=2u ng=1
xsteer5b tail_b w5 unit5 vss sg13_lv_nmos w=1u l=0.13u ng=1
xsteer5a tail_a wbar5 unit5 vss sg13_lv_nmos w=1u l=0.13u ng=1
xinv5n wbar5 w5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xinv5p wbar5 w5 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* unit 6
xunit6 unit6 ib vss vss sg13_lv_nmos w=1u l=2u ng=1
xsteer6b tail_b w6 unit6 vss sg13_lv_nmos w=1u l=0.13u ng=1
xsteer6a tail_a wbar6 unit6 vss sg13_lv_nmos w=1u l=0.13u ng=1
xinv6n wbar6 w6 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xinv6p wbar6 w6 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* unit 7
xunit7 unit7 ib vss vss sg13_lv_nmos w=1u l=2u ng=1
xsteer7b tail_b w7 unit7 vss sg13_lv_nmos w=1u l=0.13u ng=1
xsteer7a tail_a wbar7 unit7 vss sg13_lv_nmos w=1u l=0.13u ng=1
xinv7n wbar7 w7 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xinv7p wbar7 w7 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* unit 8
xunit8 unit8 ib vss vss sg13_lv_nmos w=1u l=2u ng=1
xsteer8b tail_b w8 unit8 vss sg13_lv_nmos w=1u l=0.13u ng=1
xsteer8a tail_a wbar8 unit8 vss sg13_lv_nmos w=1u l=0.13u ng=1
xinv8n wbar8 w8 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xinv8p wbar8 w8 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* unit 9
xunit9 unit9 ib vss vss sg13_lv_nmos w=1u l=2u ng=1
xsteer9b tail_b w9 unit9 vss sg13_lv_nmos w=1u l=0.13u ng=1
xsteer9a tail_a wbar9 unit9 vss sg13_lv_nmos w=1u l=0.13u ng=1
xinv9n wbar9 w9 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xinv9p wbar9 w9 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* unit 10
xunit10 unit10 ib vss vss sg13_lv_nmos w=1u l=2u ng=1
xsteer10b tail_b w10 unit10 vss sg13_lv_nmos w=1u l=0.13u ng=1
xsteer10a tail_a wbar10 unit10 vss sg13_lv_nmos w=1u l=0.13u ng=1
xinv10n wbar10 w10 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xinv10p wbar10 w10 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* unit 11
xunit11 unit11 ib vss vss sg13_lv_nmos w=1u l=2u ng=1
xsteer11b tail_b w11 unit11 vss sg13_lv_nmos w=1u l=0.13u ng=1
xsteer11a tail_a wbar11 unit11 vss sg13_lv_nmos w=1u l=0.13u ng=1
xinv11n wbar11 w11 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xinv11p wbar11 w11 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* unit 12
xunit12 unit12 ib vss vss sg13_lv_nmos w=1u l=2u ng=1
xsteer12b tail_b w12 unit12 vss sg13_lv_nmos w=1u l=0.13u ng=1
xsteer12a tail_a wbar12 unit12 vss sg13_lv_nmos w=1u l=0.13u ng=1
xinv12n wbar12 w12 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xinv12p wbar12 w12 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* unit 13
xunit13 unit13 ib vss vss sg13_lv_nmos w=1u l=2u ng=1
xsteer13b tail_b w13 unit13 vss sg13_lv_nmos w=1u l=0.13u ng=1
xsteer13a tail_a wbar13 unit13 vss sg13_lv_nmos w=1u l=0.13u ng=1
xinv13n wbar13 w13 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xinv13p wbar13 w13 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* unit 14
xunit14 unit14 ib vss vss sg13_lv_nmos w=1u l=2u ng=1
xsteer14b tail_b w14 unit14 vss sg13_lv_nmos w=1u l=0.13u ng=1
xsteer14a tail_a wbar14 unit14 vss sg13_lv_nmos w=1u l=0.13u ng=1
xinv14n wbar14 w14 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xinv14p wbar14 w14 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* unit 15
xunit15 unit15 ib vss vss sg13_lv_nmos w=1u l=2u ng=1
xsteer15b tail_b w15 unit15 vss sg13_lv_nmos w=1u l=0.13u ng=1
xsteer15a tail_a wbar15 unit15 vss sg13_lv_nmos w=1u l=0.13u ng=1
xinv15n wbar15 w15 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xinv15p wbar15 w15 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
.ends
