.subckt pfd vdd vss rst ref fb up upb dn dnb lead near

* ref flip-flop
Xu1 ua ref vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 ; precharge, wide so that a release from rst is ready before the next edge
Xu2 xu rr ua vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ; as xu1
Xu3 xu rr vss vss sg13_lv_nmos w=4.2u l=0.13u ng=1 ; in the reset loop, sized for speed
Xu4 yu xu vdd vdd sg13_lv_pmos w=7u l=0.13u ng=1 ; in the reset loop, sized for speed
Xu5 yu ref ub vss sg13_lv_nmos w=4u l=0.13u ng=1 ; stacked, sets the clock to up delay
Xu6 ub xu vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ; stacked, sets the clock to up delay
Xu7 ui yu vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ; internal up, kept off the pump load
Xu8 ui yu vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; as xu7
Xu9 upb ui vdd vdd sg13_lv_pmos w=2.1u l=0.13u ng=1 ; drives the pump input and wire
Xu10 upb ui vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ; as xu9
Xu11 up upb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; complement output, wire load only
Xu12 up upb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; as xu11

* fb flip-flop
Xd1 da fb vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 ; copy of ref side
Xd2 xd rr da vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ; copy of ref side
Xd3 xd rr vss vss sg13_lv_nmos w=4.2u l=0.13u ng=1 ; copy of ref side
Xd4 yd xd vdd vdd sg13_lv_pmos w=7u l=0.13u ng=1 ; copy of ref side
Xd5 yd fb db vss sg13_lv_nmos w=4u l=0.13u ng=1 ; copy of ref side
Xd6 db xd vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ; copy of ref side
Xd7 di yd vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ; copy of ref side
Xd8 di yd vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; copy of ref side
Xd9 din di vdd vdd sg13_lv_pmos w=2.1u l=0.13u ng=1 ; predriver
Xd10 din di vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ; predriver
Xd11 dn din vdd vdd sg13_lv_pmos w=2.1u l=0.13u ng=1 ; drives the pump input and wire
Xd12 dn din vss vss sg13_lv_nmos w=1.4u l=0.13u ng=1 ; wide so the dn high time matches the upb low time
Xd13 dnb dn vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 ; complement output, wire load only
Xd14 dnb dn vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ; as xd13

* reset path
* The loop gives pulses of about 80 ps at fast and 148 ps at slow, most of the 80 to 150 ps window.
* A wider stack shortens them, but the later flip-flop then sees more of rx rising on its y node,
* which narrows the later pulse and raises the detector gain near zero.
Xr1 rx tq vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; clears both flip-flops, held by the retimed rst
Xr2 rx yu ra vdd sg13_lv_pmos w=4u l=0.13u ng=1 ; stacked pull-up, the timed edge of the reset
Xr3 ra yd vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ; as xr2
Xr7 rx yd rb vdd sg13_lv_pmos w=4u l=0.13u ng=1 ; mirrored stack, so the delay does not depend on which input came first
Xr8 rb yu vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ; as xr7
Xr4 rx yu rn vss sg13_lv_nmos w=1u l=0.13u ng=1 ; release edge, timed only after rst
Xr5 rx yd rn vss sg13_lv_nmos w=1u l=0.13u ng=1 ; as xr4
Xr6 rn tq vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1 ; wide, so rr falls and both flip-flops precharge soon after a release
Xrd rx rr vss rppd w=0.5u l=0.5u ; trim point for the reset delay, about 0.3 kohm

* rst retimed to a falling edge of ref
* Asserting rst forces both latches, so the detector clears at once. The release passes only when
* the slave opens on a falling edge of ref, whatever delay the logic adds to rst, and the slave
* gates take ref itself to keep that delay short.
Xt1 rstn rst vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; static input
Xt2 rstn rst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; static input
Xt3 refn ref vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; clock inverter
Xt4 refn ref vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; clock inverter
Xtm1 rstn ref tm1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; master gate, open while ref is high
Xtm2 rstn refn tm1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; master gate
Xtm3 tmo tm1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; nand with rstn, drives the slave
Xtm4 tmo rstn vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; as xtm3
Xtm5 tmo tm1 tm5 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; nand, stacked n doubled
Xtm6 tm5 rstn vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; as xtm5
Xtm7 tm7 tmo vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ; feedback, minimum
Xtm8 tm1 ref tm7 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ; feedback, minimum
Xtm9 tm1 refn tm9 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; feedback, minimum
Xtm10 tm9 tmo vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; feedback, minimum
Xts1 tmo refn ts1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; slave gate, open while ref is low, wide for the release
Xts2 tmo ref ts1 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; as xts1
Xts3 tq ts1 ts3 vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 ; nor with rst, stacked p doubled, drives the release
Xts4 ts3 rst vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 ; as xts3
Xts5 tq ts1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; nor with rst
Xts6 tq rst vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; nor with rst
Xts7 ts7 tq vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ; feedback, minimum
Xts8 ts1 refn ts7 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ; feedback, minimum
Xts9 ts1 ref ts9 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; feedback, minimum
Xts10 ts9 tq vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; feedback, minimum
Xti1 rsti tq vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; resets of lead and near, not timed
Xti2 rsti tq vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; as xti1

* dummy retimer on fb, so both detector inputs carry the same load
Xfd1 fbn fb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; as xt3
Xfd2 fbn fb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; as xt4
Xfm1 rstn fb ftm1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; as xtm1
Xfm2 rstn fbn ftm1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; as xtm2
Xfm3 ftmo ftm1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; as xtm3
Xfm4 ftmo rstn vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; as xtm4
Xfm5 ftmo ftm1 ftm5 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; as xtm5
Xfm6 ftm5 rstn vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; as xtm6
Xfm7 ftm7 ftmo vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ; as xtm7
Xfm8 ftm1 fb ftm7 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ; as xtm8
Xfm9 ftm1 fbn ftm9 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; as xtm9
Xfm10 ftm9 ftmo vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; as xtm10
Xfs1 ftmo fbn fts1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; as xts1
Xfs2 ftmo fb fts1 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; as xts2
Xfs3 ftq fts1 fts3 vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 ; as xts3
Xfs4 fts3 rst vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 ; as xts4
Xfs5 ftq fts1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; as xts5
Xfs6 ftq rst vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; as xts6
Xfs7 fts7 ftq vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ; as xts7
Xfs8 fts1 fbn fts7 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ; as xts8
Xfs9 fts1 fb fts9 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; as xts9
Xfs10 fts9 ftq vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; as xts10

* lead flip-flop, samples up on the rising edge of dn
Xlc1 lckb di vdd vdd sg13_lv_pmos w=0.3u l=0.2u ng=1 ; long channel delays the clock by the setup time
Xlc2 lckb di vss vss sg13_lv_nmos w=0.15u l=0.2u ng=1 ; as xlc1
Xlc3 lck lckb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; sharp clock edge
Xlc4 lck lckb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; as xlc3
Xlm1 ui lckb lm1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; input gate, sized for a short setup
Xlm2 ui lck lm1 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; input gate, sized for a short setup
Xlm3 lmo lm1 lm3 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ; nor, stacked p doubled
Xlm4 lm3 rsti vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ; as xlm3
Xlm5 lmo lm1 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ; as xlm1
Xlm6 lmo rsti vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ; as xlm1
Xlm7 lm7 lmo vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ; feedback, minimum
Xlm8 lm1 lckb lm7 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ; feedback, minimum
Xlm9 lm1 lck lm9 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; feedback, minimum
Xlm10 lm9 lmo vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; feedback, minimum
Xls1 lmo lck ls1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; slave gate, minimum
Xls2 lmo lckb ls1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; slave gate, minimum
Xls3 lq ls1 ls3 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; nor, stacked p doubled, feedback load only, as xns3
Xls4 ls3 rsti vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; as xls3
Xls5 lq ls1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; as xls3
Xls6 lq rsti vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; as xls3
Xls7 ls7 lq vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ; feedback, minimum
Xls8 ls1 lck ls7 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ; feedback, minimum
Xls9 ls1 lckb ls9 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; feedback, minimum
Xls10 ls9 lq vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; feedback, minimum
Xlo1 lead ls1 lo1 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ; output nor, as xno1
Xlo2 lo1 rsti vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ; as xlo1
Xlo3 lead ls1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; as xlo1
Xlo4 lead rsti vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; as xlo1

* end of both pulses
Xo1 no1 ui vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; nor, stacked p doubled
Xo2 nud di no1 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; as xo1
Xo3 nud ui vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum
Xo4 nud di vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum

* near, two flip-flops that each see whether the other pulse began within the window
* Each flip-flop samples the complement of one pulse when the other pulse begins. The clock path's
* inverters largely balance the data delay and the setup time, so the rc delay of xaw5 into xaw6 sets
* most of the window, which then spreads far less over corners than a difference of gate delays.
* Both halves are equal.
Xua1 ucopy yu vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; copy of ui, so the window adds no load to the pump drivers
Xua2 ucopy yu vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; as xua1
Xda1 dcopy yd vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; copy of di
Xda2 dcopy yd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; as xda1
Xad1 adelay dcopy vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; data delay, narrows the window
Xad2 adelay dcopy vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; as xad1
Xaw1 awd ucopy vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; window driver, the pull-up is not timed
Xaw2 awd ucopy vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; window driver, light on ucopy
Xaw5 awd aw1 vss rppd w=0.5u l=14u ; window resistor, about 7.2 kohm, rppd for its narrow corner spread
Xaw6 vss aw1 vss vss sg13_lv_nmos w=0.5u l=0.4u ng=1 ; window capacitor, a gate, whose oxide corner moves against the resistor's
Xaw3 aw2 aw1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; sharpens the rc edge, because a slow clock lets the feedback win
Xaw4 aw2 aw1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; as xaw3
Xac1 ackb aw2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; clock driver
Xac2 ackb aw2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; as xac1
Xac3 ack ackb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; sharp clock edge
Xac4 ack ackb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; as xac3
Xam1 adelay ackb am1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; input gate, as xlm1
Xam2 adelay ack am1 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; input gate, as xlm2
Xam3 amo am1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; master inverter
Xam4 amo am1 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ; master inverter
Xam5 am5 amo vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ; feedback, minimum
Xam6 am1 ackb am5 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ; feedback, minimum
Xam7 am1 ack am7 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; feedback, minimum
Xam8 am7 amo vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; feedback, minimum
Xas1 amo ack as1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; slave gate, minimum
Xas2 amo ackb as1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; slave gate, minimum
Xas3 aq as1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; slave inverter
Xas4 aq as1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; slave inverter
Xas5 as5 aq vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ; feedback, minimum
Xas6 as1 ack as5 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ; feedback, minimum
Xas7 as1 ackb as7 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; feedback, minimum
Xas8 as7 aq vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; feedback, minimum

Xbd1 bdelay ucopy vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; as xad1
Xbd2 bdelay ucopy vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; as xad1
Xbw1 bwd dcopy vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; as xaw1
Xbw2 bwd dcopy vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; as xaw2
Xbw5 bwd bw1 vss rppd w=0.5u l=14u ; as xaw5
Xbw6 vss bw1 vss vss sg13_lv_nmos w=0.5u l=0.4u ng=1 ; as xaw6
Xbw3 bw2 bw1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; as xaw3
Xbw4 bw2 bw1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; as xaw3
Xbc1 bckb bw2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; as xac1
Xbc2 bckb bw2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; as xac1
Xbc3 bck bckb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; as xac3
Xbc4 bck bckb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; as xac4
Xbm1 bdelay bckb bm1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; as xam1
Xbm2 bdelay bck bm1 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; as xam2
Xbm3 bmo bm1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; as xam3
Xbm4 bmo bm1 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ; as xam4
Xbm5 bm5 bmo vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ; feedback, minimum
Xbm6 bm1 bckb bm5 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ; feedback, minimum
Xbm7 bm1 bck bm7 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; feedback, minimum
Xbm8 bm7 bmo vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; feedback, minimum
Xbs1 bmo bck bs1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; slave gate, minimum
Xbs2 bmo bckb bs1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; slave gate, minimum
Xbs3 bq bs1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; slave inverter
Xbs4 bq bs1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; slave inverter
Xbs5 bs5 bq vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ; feedback, minimum
Xbs6 bs1 bck bs5 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ; feedback, minimum
Xbs7 bs1 bckb bs7 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; feedback, minimum
Xbs8 bs7 bq vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; feedback, minimum

* both inside the window, with the flip-flops holding the complements
Xn1 nearin aq n1 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; nor, stacked p doubled
Xn2 n1 bq vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; as xn1
Xn3 nearin aq vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum
Xn4 nearin bq vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum

* near flip-flop, clocked by the start of the next comparison
Xnc1 nck nud vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; minimum
Xnc2 nck nud vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum
Xnc3 nckb nck vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; minimum
Xnc4 nckb nck vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum
Xnm1 nearin nckb nm1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; input gate, minimum
Xnm2 nearin nck nm1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; input gate, minimum
Xnm3 nmo nm1 nm3 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; nor, stacked p doubled
Xnm4 nm3 rsti vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; as xnm3
Xnm5 nmo nm1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum
Xnm6 nmo rsti vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum
Xnm7 nm7 nmo vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ; feedback, minimum
Xnm8 nm1 nckb nm7 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ; feedback, minimum
Xnm9 nm1 nck nm9 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; feedback, minimum
Xnm10 nm9 nmo vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; feedback, minimum
Xns1 nmo nck ns1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; slave gate, minimum
Xns2 nmo nckb ns1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; slave gate, minimum
* The slave's own nor carries only its feedback, because the slave is open only while a pulse
* lasts (about 80 ps at fast), and with the logic wire on it the output rose too slowly to turn
* the feedback over before the slave closed, so near never rose at fast in the loop.
Xns3 nq ns1 ns3 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; nor, stacked p doubled, feedback load only
Xns4 ns3 rsti vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; as xns3
Xns5 nq ns1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; as xns3
Xns6 nq rsti vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; as xns3
Xns7 ns7 nq vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ; feedback, minimum
Xns8 ns1 nck ns7 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ; feedback, minimum
Xns9 ns1 nckb ns9 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; feedback, minimum
Xns10 ns9 nq vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; feedback, minimum
Xno1 near ns1 nr1 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ; output nor, a copy of xns3 to xns6 that drives the logic input and wire
Xno2 nr1 rsti vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ; as xno1
Xno3 near ns1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; as xno1
Xno4 near rsti vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; as xno1

* wire estimates
Cw1 up vss 4f ; wire estimate, 20 um to the pump
Cw2 upb vss 4f ; wire estimate, 20 um to the pump
Cw3 dn vss 4f ; wire estimate, 20 um to the pump
Cw4 dnb vss 4f ; wire estimate, 20 um to the pump
Cw5 lead vss 10f ; wire estimate, 50 um to the logic
Cw6 near vss 10f ; wire estimate, 50 um to the logic
Cw7 rr vss 2f ; wire estimate
Cw8 rx vss 2f ; wire estimate
Cw9 nud vss 2f ; wire estimate
Cw10 ui vss 2f ; wire estimate
Cw11 di vss 2f ; wire estimate
Cw12 ref vss 2f ; wire estimate
Cw13 fb vss 2f ; wire estimate
Cw15 rsti vss 4f ; wire estimate, four resets
.ends
