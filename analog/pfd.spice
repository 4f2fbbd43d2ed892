.subckt pfd vdd vss rst ref fb up upb dn dnb lead near

* ref flip-flop
Xu1 ua ref vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ precharge, not timed
Xu2 xu rr ua vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ as xu1
Xu3 xu rr vss vss sg13_lv_nmos w=1.4u l=0.13u ng=1 $ in the reset loop, sized for speed
Xu4 yu xu vdd vdd sg13_lv_pmos w=2.8u l=0.13u ng=1 $ in the reset loop, sized for speed
Xu5 yu ref ub vss sg13_lv_nmos w=1.6u l=0.13u ng=1 $ stacked, sets the clock to up delay
Xu6 ub xu vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1 $ stacked, sets the clock to up delay
Xu7 ui yu vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 $ internal up, kept off the pump load
Xu8 ui yu vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ as xu7
Xu9 upb ui vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 $ drives the pump switch and wire
Xu10 upb ui vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 $ wide so the upb low time matches the dn high time
Xu11 up upb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ follows upb, so the dummy switch opens after the vctl switch closes
Xu12 up upb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as xu11

* fb flip-flop
Xd1 da fb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ copy of ref side
Xd2 xd rr da vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ copy of ref side
Xd3 xd rr vss vss sg13_lv_nmos w=1.4u l=0.13u ng=1 $ copy of ref side
Xd4 yd xd vdd vdd sg13_lv_pmos w=2.8u l=0.13u ng=1 $ copy of ref side
Xd5 yd fb db vss sg13_lv_nmos w=1.6u l=0.13u ng=1 $ copy of ref side
Xd6 db xd vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1 $ copy of ref side
Xd7 di yd vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 $ copy of ref side
Xd8 di yd vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ copy of ref side
Xd9 din di vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ predriver
Xd10 din di vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ predriver
Xd11 dn din vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 $ drives the pump switch and wire
Xd12 dn din vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 $ wide so the dn high time matches the upb low time
Xd13 dnb dn vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 $ follows upb, so the dummy switch opens after the vctl switch closes
Xd14 dnb dn vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ as xd13

* reset path
Xr1 rx rstb vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 $ static input
Xr2 rx yu ra vdd sg13_lv_pmos w=2.1u l=0.13u ng=1 $ stacked pull-up, the timed edge of the reset
Xr3 ra yd vdd vdd sg13_lv_pmos w=2.1u l=0.13u ng=1 $ as xr2
Xr7 rx yd rb vdd sg13_lv_pmos w=2.1u l=0.13u ng=1 $ mirrored stack, so the delay does not depend on which input came first
Xr8 rb yu vdd vdd sg13_lv_pmos w=2.1u l=0.13u ng=1 $ as xr7
Xr4 rx yu rn vss sg13_lv_nmos w=0.4u l=0.13u ng=1 $ release edge, not timed
Xr5 rx yd rn vss sg13_lv_nmos w=0.4u l=0.13u ng=1 $ as xr4
Xr6 rn rstb vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 $ as xr4
Xrd rx rr vss rppd w=0.5u l=1u $ trim point for the reset delay, about 0.6 kohm
Xs1 rstb rst vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ static input
Xs2 rstb rst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ static input

* lead flip-flop, samples up on the rising edge of dn
Xlc1 lckb di vdd vdd sg13_lv_pmos w=0.3u l=0.2u ng=1 $ long channel delays the clock by the setup time
Xlc2 lckb di vss vss sg13_lv_nmos w=0.15u l=0.2u ng=1 $ as xlc1
Xlc3 lck lckb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ sharp clock edge
Xlc4 lck lckb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ as xlc3
Xlm1 ui lckb lm1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ input gate, sized for a short setup
Xlm2 ui lck lm1 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ input gate, sized for a short setup
Xlm3 lmo lm1 lm3 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 $ nor, stacked p doubled
Xlm4 lm3 rst vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 $ as xlm3
Xlm5 lmo lm1 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 $ as xlm1
Xlm6 lmo rst vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 $ as xlm1
Xlm7 lm7 lmo vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 $ feedback, minimum
Xlm8 lm1 lckb lm7 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 $ feedback, minimum
Xlm9 lm1 lck lm9 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ feedback, minimum
Xlm10 lm9 lmo vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ feedback, minimum
Xls1 lmo lck ls1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ slave gate, minimum
Xls2 lmo lckb ls1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ slave gate, minimum
Xls3 lead ls1 ls3 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ nor, stacked p doubled
Xls4 ls3 rst vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ as xls3
Xls5 lead ls1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ drives the logic input
Xls6 lead rst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ as xls5
Xls7 ls7 lead vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 $ feedback, minimum
Xls8 ls1 lck ls7 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 $ feedback, minimum
Xls9 ls1 lckb ls9 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ feedback, minimum
Xls10 ls9 lead vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ feedback, minimum

* window delay
Xo1 no1 ui vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ nor, stacked p doubled
Xo2 nud di no1 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ as xo1
Xo3 nud ui vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum
Xo4 nud di vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum
Xw1 ora nud vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ drives the rc
Xw2 ora nud vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ as xw1
Xwr ora orr vss rppd w=0.5u l=78u $ about 40 kohm with its own distributed capacitance sets the 250 ps window
Xw3 ndl orr vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ small load on the rc
Xw4 ndl orr vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ threshold near mid-rail

* near flip-flop, clocked by the end of both pulses
Xnc1 nckb nud vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum
Xnc2 nckb nud vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum
Xnc3 nck nckb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum
Xnc4 nck nckb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum
Xnm1 ndl nckb nm1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ input gate, minimum
Xnm2 ndl nck nm1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ input gate, minimum
Xnm3 nmo nm1 nm3 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ nor, stacked p doubled
Xnm4 nm3 rst vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ as xnm3
Xnm5 nmo nm1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum
Xnm6 nmo rst vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum
Xnm7 nm7 nmo vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 $ feedback, minimum
Xnm8 nm1 nckb nm7 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 $ feedback, minimum
Xnm9 nm1 nck nm9 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ feedback, minimum
Xnm10 nm9 nmo vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ feedback, minimum
Xns1 nmo nck ns1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ slave gate, minimum
Xns2 nmo nckb ns1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ slave gate, minimum
Xns3 near ns1 ns3 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ nor, stacked p doubled
Xns4 ns3 rst vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ as xns3
Xns5 near ns1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ drives the logic input
Xns6 near rst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ as xns5
Xns7 ns7 near vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 $ feedback, minimum
Xns8 ns1 nck ns7 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 $ feedback, minimum
Xns9 ns1 nckb ns9 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ feedback, minimum
Xns10 ns9 near vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ feedback, minimum

* wire estimates
Cw1 up vss 4f $ wire estimate, 20 um to the pump
Cw2 upb vss 4f $ wire estimate, 20 um to the pump
Cw3 dn vss 4f $ wire estimate, 20 um to the pump
Cw4 dnb vss 4f $ wire estimate, 20 um to the pump
Cw5 lead vss 10f $ wire estimate, 50 um to the logic
Cw6 near vss 10f $ wire estimate, 50 um to the logic
Cw7 rr vss 2f $ wire estimate
Cw8 rx vss 2f $ wire estimate
Cw9 nud vss 2f $ wire estimate
Cw10 ui vss 2f $ wire estimate
Cw11 di vss 2f $ wire estimate
Cw12 ref vss 2f $ wire estimate
Cw13 fb vss 2f $ wire estimate
.ends
