vctl monitor trip points, hysteresis, kickback onto vctl and supply current
.param vdd=1.2
.option method=trap

.include ../analog/vctl_monitor.spice

vsup vdd 0 {vdd}
vmon vdd vdd_mon 0

* window references from an rppd divider, as the bias block makes them
xr1 vdd vhigh 0 rppd w=1u l=155u
xr2 vhigh vlow 0 rppd w=1u l=155u
xr3 vlow 0 0 rppd w=1u l=155u
xc1 vhigh 0 cap_cmim w=36u l=36u
xc2 vlow 0 cap_cmim w=36u l=36u

* vctl on the loop capacitor, ramped by a small current from 0.1 V to about 1.1 V and back at about 10 mV/us
* The same current into a bare capacitor gives the ramp without the monitor.
iramp 0 vctl pwl(0 0 1u 0 1.01u 12n 101u 12n 101.02u -12n 201u -12n 201.01u 0)
iideal 0 ideal pwl(0 0 1u 0 1.01u 12n 101u 12n 101.02u -12n 201u -12n 201.01u 0)
xcl vctl 0 cap_cmim w=28.3u l=28.3u
xci ideal 0 cap_cmim w=28.3u l=28.3u
.ic v(vctl)=0.1 v(ideal)=0.1

xdut vdd_mon 0 vctl vlow vhigh vctl_low vctl_high vctl_monitor

* logic inputs and 50 um of wire
xsyncl ql vctl_low 0 vdd vdd 0 sg13g2_dfrbpq_1
xsynch qh vctl_high 0 vdd vdd 0 sg13g2_dfrbpq_1
cwl vctl_low 0 10f
cwh vctl_high 0 10f

.control
set noaskquit
tran 2n 203u 0 2n uic

let half = v(vdd)[0]/2
let kick = v(vctl) - v(ideal)

* trip points on the rising and falling ramps
meas tran t_low_off when v(vctl_low)=$&half fall=1 td=5u
meas tran t_high_on when v(vctl_high)=$&half rise=1 td=5u
meas tran t_high_off when v(vctl_high)=$&half fall=1 td=101u
meas tran t_low_on when v(vctl_low)=$&half rise=1 td=101u
meas tran low_up find v(vctl) at=$&t_low_off
meas tran high_up find v(vctl) at=$&t_high_on
meas tran high_down find v(vctl) at=$&t_high_off
meas tran low_down find v(vctl) at=$&t_low_on
meas tran vlow_v find v(vlow) at=$&t_low_off
meas tran vhigh_v find v(vhigh) at=$&t_high_on
let low_trip_v = (low_up + low_down)/2
let high_trip_v = (high_up + high_down)/2
let low_hysteresis_mv = 1e3*(low_up - low_down)
let high_hysteresis_mv = 1e3*(high_up - high_down)
let low_offset_mv = 1e3*(low_trip_v - vlow_v)
let high_offset_mv = 1e3*(high_trip_v - vhigh_v)
print vlow_v low_trip_v low_hysteresis_mv low_offset_mv
print vhigh_v high_trip_v high_hysteresis_mv high_offset_mv

* kickback, peak to peak of vctl against the bare ramp within 0.3 us of each decision
let a1 = t_low_off - 0.3u
let b1 = t_low_off + 0.3u
let a2 = t_high_on - 0.3u
let b2 = t_high_on + 0.3u
let a3 = t_high_off - 0.3u
let b3 = t_high_off + 0.3u
let a4 = t_low_on - 0.3u
let b4 = t_low_on + 0.3u
meas tran k1 pp kick from=$&a1 to=$&b1
meas tran k2 pp kick from=$&a2 to=$&b2
meas tran k3 pp kick from=$&a3 to=$&b3
meas tran k4 pp kick from=$&a4 to=$&b4
let ka = (k1 + k2 + abs(k1 - k2))/2
let kb = (k3 + k4 + abs(k3 - k4))/2
let kickback_mv = 1e3*(ka + kb + abs(ka - kb))/2
print kickback_mv

* levels far outside and inside the window
meas tran t_0v2 when v(vctl)=0.2 rise=1
meas tran t_0v6 when v(vctl)=0.6 rise=1
meas tran t_0v9 when v(vctl)=0.9 rise=1
meas tran low_at_0v2 find v(vctl_low) at=$&t_0v2
meas tran high_at_0v2 find v(vctl_high) at=$&t_0v2
meas tran low_at_0v6 find v(vctl_low) at=$&t_0v6
meas tran high_at_0v6 find v(vctl_high) at=$&t_0v6
meas tran low_at_0v9 find v(vctl_low) at=$&t_0v9
meas tran high_at_0v9 find v(vctl_high) at=$&t_0v9
let outputs = vector(6)
let outputs[0] = abs(low_at_0v2 - 2*half)
let outputs[1] = abs(high_at_0v2)
let outputs[2] = abs(low_at_0v6)
let outputs[3] = abs(high_at_0v6)
let outputs[4] = abs(low_at_0v9)
let outputs[5] = abs(high_at_0v9 - 2*half)
let output_error_v = vecmax(outputs)
print output_error_v

* supply current below, inside and above the window
let t_0v2_end = t_0v2 + 2u
let t_0v6_end = t_0v6 + 2u
let t_0v9_end = t_0v9 + 2u
meas tran i_below avg i(vmon) from=$&t_0v2 to=$&t_0v2_end
meas tran i_inside avg i(vmon) from=$&t_0v6 to=$&t_0v6_end
meas tran i_above avg i(vmon) from=$&t_0v9 to=$&t_0v9_end
let currents = vector(3)
let currents[0] = i_below
let currents[1] = i_inside
let currents[2] = i_above
let monitor_power_uw = 1e6*2*half*vecmax(currents)
print monitor_power_uw
.endc
.end
