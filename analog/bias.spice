.subckt bias vdd vss en ib_rx ib_line ib_int ib_cp ib_strobe vsw vmid vwin_low vwin_high

* divider, six equal units
xdiv1 vdd upper vss rppd w=1u l=155u ; 40 kohm unit, 5 uA through the string
xdiv2 upper vsw vss rppd w=1u l=155u
xdiv3 vsw vmid vss rppd w=1u l=155u
xdiv4 vmid vref vss rppd w=1u l=155u
xdiv5 vref lower vss rppd w=1u l=155u
xdiv6 lower vss vss rppd w=1u l=155u

* vsw is bypassed to vdd and vref to vss, so at 50 MHz neither vdd - vsw nor the
* reference current follows a supply ripple, while below about 2 MHz both follow vdd/3
xcsw vdd vsw cap_cmim w=50u l=50u ; 3.7 pF
xcref vref vss cap_cmim w=36u l=36u ; 1.9 pF
xcmid vmid vss cap_cmim w=26u l=26u ; 1 pF

* window references for the vctl monitor, vdd/3 and 2 vdd/3
* The taps pass through resistors so that comparator kickback stays off vsw and the amplifier input.
xwinlow vref vwin_low vss rppd w=0.5u l=40u ; about 20 kohm, carries no current
xwinhigh vsw vwin_high vss rppd w=0.5u l=40u ; as xwinlow

* reference resistor, two units in parallel
xref1 sense vss vss rppd w=1u l=155u ; same unit as the divider, so 20 uA is (vdd/3)/20 kohm
xref2 sense vss vss rppd w=1u l=155u

* amplifier
xptail tail pgate vdd vdd sg13_lv_pmos w=2u l=2u ng=1 ; quarter of a mirror device
xpin1 mirror sense tail tail sg13_lv_pmos w=4u l=1u ng=1 ; pmos pair for the 0.4 V input level
xpin2 pgate vref tail tail sg13_lv_pmos w=4u l=1u ng=1
xnmir mirror mirror foot vss sg13_lv_nmos w=1u l=1u ng=1
xnout pgate mirror foot vss sg13_lv_nmos w=1u l=1u ng=1

* start-up current keeps the amplifier alive when pgate sits at vdd
xpstart tail enb vdd vdd sg13_lv_pmos w=1u l=2u ng=1 ; 6 to 13 uA over the corners

* reference and output mirrors
xpref sense pgate vdd vdd sg13_lv_pmos w=8u l=2u ng=2 ; long for output resistance, about 0.25 V overdrive
xprx ib_rx pgate vdd vdd sg13_lv_pmos w=8u l=2u ng=2
xpline ib_line pgate vdd vdd sg13_lv_pmos w=8u l=2u ng=2
xpint ib_int pgate vdd vdd sg13_lv_pmos w=8u l=2u ng=2
xpcp ib_cp pgate vdd vdd sg13_lv_pmos w=8u l=2u ng=2
xpstrobe ib_strobe pgate vdd vdd sg13_lv_pmos w=8u l=2u ng=2 ; strobe converter tail at the lane
xcgate vdd pgate cap_cmim w=14u l=14u ; 0.3 pF, holds vdd - pgate under ripple

* enable
xpinv enb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; minimum inverter
xninv enb en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xpoff pgate en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; overrides the amplifier output
* the amplifier foot is opened as well, because pgate at vdd otherwise drives
* current back through xpin2 into the nmos mirror
xnfoot foot en vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; a few mV at 10 uA

.ends
