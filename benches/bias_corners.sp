bias reference over corners
.param vdd=1.2
.option method=trap

* supply ramp, then a 20 mV pk-pk 50 MHz ripple from 4 us
vramp supply 0 pwl(0 0 100n {vdd})
vripple vdd supply sin(0 10m 50meg 4u)

* enable through a kit buffer, low from 2 us to 3 us
ven en_in 0 pwl(0 0 100n {vdd} 2u {vdd} 2.05u 0 3u 0 3.05u {vdd})
xen en en_in vdd 0 sg13g2_buf_1

xdut vdd 0 en ib_rx ib_line ib_int ib_cp ib_strobe vsw vmid vwin_low vwin_high bias

* consumer diodes from 0.38 to 0.6 V, behind current sensors
vmrx ib_rx load_rx 0
vmline ib_line load_line 0
vmint ib_int load_int 0
vmcp ib_cp load_cp 0
vmstrobe ib_strobe load_strobe 0
xdrx load_rx load_rx 0 0 sg13_lv_nmos w=4u l=0.5u ng=1
xdline load_line load_line 0 0 sg13_lv_nmos w=2u l=1u ng=1
xdint load_int load_int 0 0 sg13_lv_nmos w=1.5u l=1u ng=1
xdcp load_cp load_cp 0 0 sg13_lv_nmos w=1u l=1u ng=1
xdstrobe load_strobe load_strobe 0 0 sg13_lv_nmos w=2u l=0.5u ng=1
cwrx ib_rx 0 20f ; wire estimate, 100 um route
cwline ib_line 0 20f ; wire estimate, 100 um route
cwint ib_int 0 20f ; wire estimate, 100 um route
cwcp ib_cp 0 20f ; wire estimate, 100 um route
cwstrobe ib_strobe 0 20f ; wire estimate, 100 um route
cwsw vsw 0 20f ; wire estimate, 100 um route
cwmid vmid 0 20f ; wire estimate, 100 um route

* times in ns as nodes, so that a failed crossing fails alone
btime time_ns 0 v=time*1e9
benable enable_time_ns 0 v=(time-3u)*1e9

.control
tran 0.1n 4.2u 0 0.4n

* settled values before the enable test
meas tran ib_line find i(vmline) at=1.9u
meas tran ib_rx find i(vmrx) at=1.9u
meas tran ib_int find i(vmint) at=1.9u
meas tran ib_cp find i(vmcp) at=1.9u
meas tran ib_strobe find i(vmstrobe) at=1.9u
meas tran vsw_v find v(vsw) at=1.9u
meas tran vdd_v find v(vdd) at=1.9u
meas tran vmid_v find v(vmid) at=1.9u
meas tran supply find i(vramp) at=1.9u
let ib_line_ua = ib_line*1e6
let ib_rx_ua = ib_rx*1e6
let ib_int_ua = ib_int*1e6
let ib_cp_ua = ib_cp*1e6
let ib_strobe_ua = ib_strobe*1e6
let high = (ib_rx_ua+ib_line_ua+abs(ib_rx_ua-ib_line_ua))/2
let high = (high+ib_int_ua+abs(high-ib_int_ua))/2
let high = (high+ib_cp_ua+abs(high-ib_cp_ua))/2
let high = (high+ib_strobe_ua+abs(high-ib_strobe_ua))/2
let low = (ib_rx_ua+ib_line_ua-abs(ib_rx_ua-ib_line_ua))/2
let low = (low+ib_int_ua-abs(low-ib_int_ua))/2
let low = (low+ib_cp_ua-abs(low-ib_cp_ua))/2
let low = (low+ib_strobe_ua-abs(low-ib_strobe_ua))/2
let copy_spread_pct = 200*(high-low)/(high+low)
let swing_ref_v = vdd_v-vsw_v
let power_uw = -supply*vdd_v*1e6
print ib_line_ua ib_rx_ua ib_int_ua ib_cp_ua ib_strobe_ua copy_spread_pct vsw_v swing_ref_v vmid_v power_uw

* start-up and enable
let threshold = 0.9*ib_line
meas tran startup_ns find v(time_ns) when i(vmline)=$&threshold cross=1
meas tran ib_off find i(vmline) at=2.9u
let ib_off_ua = ib_off*1e6
meas tran enable_ns find v(enable_time_ns) when i(vmline)=$&threshold cross=last from=3u to=3.9u
meas tran peak max i(vmline) from=3u to=3.9u
let overshoot_pct = 100*(peak/ib_line-1)

* supply ripple
let swing = v(vdd)-v(vsw)
meas tran ib_pp pp i(vmline) from=4.06u to=4.16u
meas tran ib_mean avg i(vmline) from=4.06u to=4.16u
meas tran swing_pp pp swing from=4.06u to=4.16u
meas tran swing_mean avg swing from=4.06u to=4.16u
let mismatch = swing/swing_mean-i(vmline)/ib_mean
meas tran mismatch_pp pp mismatch from=4.06u to=4.16u
let ib_ripple_pct = 100*ib_pp/ib_mean
let swing_ripple_pct = 100*swing_pp/swing_mean
let delay_ripple_pct = 100*mismatch_pp
print startup_ns enable_ns ib_off_ua overshoot_pct ib_ripple_pct swing_ripple_pct delay_ripple_pct
.endc
.end
