.subckt vctl_monitor vdd vss vctl vlow vhigh vctl_low vctl_high

* bias
xrbias vdd nbias vss rppd w=0.5u l=200u ; about 100 kohm, 6 uA
xnbias nbias nbias vss vss sg13_lv_nmos w=2u l=2u ng=2 ; two units
xntail ntail nbias vss vss sg13_lv_nmos w=1u l=2u ng=1 ; one unit, 3 uA
xnpbias pbias nbias vss vss sg13_lv_nmos w=1u l=2u ng=1
xpbias pbias pbias vdd vdd sg13_lv_pmos w=2u l=2u ng=1 ; pmos unit
xptail ptail pbias vdd vdd sg13_lv_pmos w=2u l=2u ng=1

* low comparator, pmos pair for the 0.4 V threshold
* The small device on vlow is steered to the side that is winning, which moves the trip point
* by a few mV either way and gives the hysteresis without a bias of its own.
xlowin lowa vctl ptail vdd sg13_lv_pmos w=2u l=0.5u ng=1 ; vctl side drains into the diode, so its gate sees little swing
xlowref lowb vlow ptail vdd sg13_lv_pmos w=2u l=0.5u ng=1
xlowhys lowh vlow ptail vdd sg13_lv_pmos w=0.3u l=1.5u ng=1 ; sets the hysteresis
xlowtoa lowh vctl_low lowa vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xlowtob lowh lowbar lowb vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xlowdiode lowa lowa vss vss sg13_lv_nmos w=1u l=4u ng=1 ; long, so the output level at the decision hardly matters
xlowmirror lowb lowa vss vss sg13_lv_nmos w=1u l=4u ng=1

* low output
xlowinvp vctl_low lowb vdd vdd sg13_lv_pmos w=0.3u l=1u ng=1 ; long, since lowb only rises to about 0.85 V
xlowinvn vctl_low lowb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xlowbarp lowbar vctl_low vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xlowbarn lowbar vctl_low vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* high comparator, nmos pair for the 0.8 V threshold
xhighin higha vctl ntail vss sg13_lv_nmos w=2u l=0.5u ng=1 ; as xlowin
xhighref highb vhigh ntail vss sg13_lv_nmos w=2u l=0.5u ng=1
xhighhys highh vhigh ntail vss sg13_lv_nmos w=0.3u l=0.5u ng=1 ; sets the hysteresis
* Transmission gates steer the high side, because higha sits within a pmos threshold of vss at the
* slow corner when cold, where a pmos switch alone stays off and the hysteresis vanishes.
xhightoa highh highbar higha vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xhightoan highh vctl_high higha vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xhightob highh vctl_high highb vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xhightobn highh highbar highb vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xhighdiode higha higha vdd vdd sg13_lv_pmos w=4u l=4u ng=1 ; long for output resistance, wide for the headroom of the pair at the slow corner
xhighmirror highb higha vdd vdd sg13_lv_pmos w=4u l=4u ng=1

* high output
xhighinvp highbar highb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xhighinvn highbar highb vss vss sg13_lv_nmos w=0.3u l=1u ng=1 ; long, since highb only falls to about 0.35 V
xhighoutp vctl_high highbar vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xhighoutn vctl_high highbar vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* wire estimates
cw1 lowb vss 2f
cw2 highb vss 2f
.ends
