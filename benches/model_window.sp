vctl window comparators, trip points rising and falling

vsup vdd 0 {vdd}

* window references from an rppd divider, as the bias block makes them
xr1 vdd vhigh 0 rppd w=1u l=155u
xr2 vhigh vlow 0 rppd w=1u l=155u
xr3 vlow 0 0 rppd w=1u l=155u

vcontrol vctl 0 0.6
xdut vdd 0 vctl vlow vhigh vctl_low vctl_high vctl_monitor
xsyncl ql vctl_low 0 vdd vdd 0 sg13g2_dfrbpq_1
xsynch qh vctl_high 0 vdd vdd 0 sg13g2_dfrbpq_1

.control
set noaskquit
dc vcontrol 0.2 1.0 0.001
let half = v(vdd)[0]/2
meas dc low_up when v(vctl_low)=$&half fall=1
meas dc high_up when v(vctl_high)=$&half rise=1
dc vcontrol 1.0 0.2 -0.001
let half = v(vdd)[0]/2
meas dc high_down when v(vctl_high)=$&half fall=1
meas dc low_down when v(vctl_low)=$&half rise=1
.endc
