.subckt charge_pump vdd vss up upb dn dnb ib preset vmid vctl

* bias from ib
Xb1 ib ib vss vss sg13_lv_nmos w=4u l=1u ng=2 $ 20 uA diode, long for matching
Xb2 vbt ib vss vss sg13_lv_nmos w=3u l=1u ng=2 $ 15 uA for the p tail diode
Xb3 vbt vbt vdd vdd sg13_lv_pmos w=6u l=1u ng=2 $ p tail diode

* output branch
Xo1 sp vbp vdd vdd sg13_lv_pmos w=20u l=0.5u ng=5 $ 50 uA, five units of xr1, set for the line's delay gain
Xo2 vctl upb sp vdd sg13_lv_pmos w=6u l=0.13u ng=1 $ wide for headroom at vctl = 0.9 V on the slow corner
Xo3 dummy up sp vdd sg13_lv_pmos w=6u l=0.13u ng=1 $ as xo2
Xo4 vctl dn sn vss sg13_lv_nmos w=2u l=0.13u ng=1 $ low drop at 50 uA
Xo5 dummy dnb sn vss sg13_lv_nmos w=2u l=0.13u ng=1 $ as xo4
Xo6 sn ib vss vss sg13_lv_nmos w=10u l=1u ng=5 $ 50 uA, five units of xr4

* replica branch at vctl
Xr1 sr vbp vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 $ one fifth of xo1
Xr2 rep vss sr vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 $ always on, one fifth of xo2 for the same drop
Xr3 rep vdd snr vss sg13_lv_nmos w=0.4u l=0.13u ng=1 $ always on, one fifth of xo4 for the same drop
Xr4 snr ib vss vss sg13_lv_nmos w=2u l=1u ng=1 $ one fifth of xo6
Xr5 rep vss cap_cmim w=16u l=16u $ dominant pole of the replica loop

* replica amplifier, n and p pairs for the 0.3 to 0.9 V range
Xa1 vbp vbp vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 $ mirror input, unit of xo1
Xa2 vbp vctl tn vss sg13_lv_nmos w=4u l=0.5u ng=2 $ n pair
Xa3 vdd rep tn vss sg13_lv_nmos w=4u l=0.5u ng=2 $ n pair
Xa4 tn ib vss vss sg13_lv_nmos w=4u l=1u ng=2 $ 20 uA tail, one pair alone near either end still supplies xa1
Xa5 tp vbt vdd vdd sg13_lv_pmos w=8u l=1u ng=2 $ as xa4
Xa6 vss vctl tp vdd sg13_lv_pmos w=8u l=0.5u ng=2 $ p pair
Xa7 fp rep tp vdd sg13_lv_pmos w=8u l=0.5u ng=2 $ p pair
Xa8 fp fp vss vss sg13_lv_nmos w=2u l=1u ng=1 $ folds the p pair into vbp
Xa9 vbp fp vss vss sg13_lv_nmos w=2u l=1u ng=1 $ as xa8

* dummy buffer, unity gain
Xf1 fa fa vdd vdd sg13_lv_pmos w=6u l=0.5u ng=2 $ n half load
Xf2 dummy fa vdd vdd sg13_lv_pmos w=6u l=0.5u ng=2 $ n half load
Xf3 fa vctl tf vss sg13_lv_nmos w=4u l=0.5u ng=2 $ n pair
Xf4 dummy dummy tf vss sg13_lv_nmos w=4u l=0.5u ng=2 $ n pair
Xf5 tf ib vss vss sg13_lv_nmos w=4u l=1u ng=2 $ 20 uA tail, also carries the pulse imbalance
Xf6 fq fq vss vss sg13_lv_nmos w=4u l=1u ng=2 $ p half load
Xf7 dummy fq vss vss sg13_lv_nmos w=4u l=1u ng=2 $ p half load
Xf8 fq vctl tq vdd sg13_lv_pmos w=8u l=0.5u ng=2 $ p pair
Xf9 dummy dummy tq vdd sg13_lv_pmos w=8u l=0.5u ng=2 $ p pair
Xf10 tq vbt vdd vdd sg13_lv_pmos w=8u l=1u ng=2 $ as xf5
Xf11 dummy vss cap_cmim w=26u l=26u $ 1 pF, a 100 ps single pulse moves dummy by about 10 mV

* preset
Xp1 presetb preset vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ static input
Xp2 presetb preset vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ static input
Xp3 vctl preset vmid vss sg13_lv_nmos w=1u l=0.13u ng=1 $ a few kohm against 1.2 pF
Xp4 vctl presetb vmid vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ as xp3

* loop capacitor
Xc1 vctl vss cap_cmim w=28.3u l=28.3u $ 1.2 pF

* wire estimates
Cw1 sp vss 2f $ wire estimate
Cw2 sn vss 2f $ wire estimate
Cw3 vbp vss 4f $ wire estimate, 20 um
Cw4 dummy vss 2f $ wire estimate
.ends
