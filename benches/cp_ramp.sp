charge pump currents while vctl slews, and the replica loop's step, on the corner's bias

.include ../analog/bias.spice
.include ../analog/charge_pump.spice

.option method=trap
.param su=0 sd=0 share=0.5 slew=0 tm=40n tstep=60n di=0

vsup vdd 0 {vdd}
ven en 0 {vdd}
xbias vdd 0 en ib_rx ib_line ib_int ib_cp ib_strobe vsw vmid vwin_low vwin_high bias

* the bias block's other outputs into diode loads
xlrx ib_rx ib_rx 0 0 sg13_lv_nmos w=4u l=1u ng=2
xlline ib_line ib_line 0 0 sg13_lv_nmos w=4u l=1u ng=2
xlint ib_int ib_int 0 0 sg13_lv_nmos w=4u l=1u ng=2
xlstrobe ib_strobe ib_strobe 0 0 sg13_lv_nmos w=4u l=1u ng=2

* steering inputs through kit buffers
vupin upin 0 {su*vdd}
vupbin upbin 0 {(1-su)*vdd}
vdnin dnin 0 {sd*vdd}
vdnbin dnbin 0 {(1-sd)*vdd}
xbu up upin vdd 0 sg13g2_buf_1
xbub upb upbin vdd 0 sg13g2_buf_1
xbd dn dnin vdd 0 sg13g2_buf_1
xbdb dnb dnbin vdd 0 sg13g2_buf_1
vlo lo 0 0
xpre preset lo vdd 0 sg13g2_buf_1

xc vdd 0 up upb dn dnb ib_cp preset vmid vctl charge_pump

* vctl passes share*vdd at tm on a ramp of slew volts a second
vhold vctl 0 pwl(0 {share*vdd-slew*tm} {tstep} {share*vdd+slew*(tstep-tm)})

* a step of di into the replica node, as a step of the replica's own mismatch
istep 0 xc.rep pwl(0 0 {tstep} 0 {tstep+100p} {di})

.control
set noaskquit

* ramps through three points of the window
* A state's current is the average of i(vhold) over 2 ns at tm, and the pump's current is the
* state's less the idle state's, which takes out the loop capacitor's share.
foreach share 0.4167 0.5 0.5833
  foreach slew 0 -3e6 3e6
    alterparam share = $share
    alterparam slew = $slew
    alterparam su = 0
    alterparam sd = 0
    reset
    tran 10p 41n 0 20p
    meas tran level avg i(vhold) from=39n to=41n
    set idle = "$&level"
    alterparam su = 1
    reset
    tran 10p 41n 0 20p
    meas tran level avg i(vhold) from=39n to=41n
    set upward = "$&level"
    alterparam su = 0
    alterparam sd = 1
    reset
    tran 10p 41n 0 20p
    meas tran level avg i(vhold) from=39n to=41n
    let up_ua = 1e6*($upward - $idle)
    let down_ua = -1e6*(level - $idle)
    echo "ramp share=$share slew_v_per_s=$slew up_ua=$&up_ua down_ua=$&down_ua"
    let net_ua = up_ua - down_ua
    if $slew = 0
      set held_net = "$&net_ua"
      let mean_ua = (up_ua + down_ua)/2
      set held_mean = "$&mean_ua"
      let mismatch_pct = 100*net_ua/mean_ua
      print mismatch_pct
    else
      let net_shift_pct = 100*(net_ua - $held_net)/$held_mean
      print net_shift_pct
    end
  end
end

* replica loop step, idle pump at vmid, 0.5 uA into rep
* With the loop's phase margin at 60 degrees or more, vbp passes its final level by at most about
* 9 % of its step.
alterparam share = 0.5
alterparam slew = 0
alterparam su = 0
alterparam sd = 0
alterparam tstep = 30n
alterparam di = 0.5u
reset
tran 10p 90n 0 20p
meas tran before avg v(xc.vbp) from=26n to=30n
meas tran after avg v(xc.vbp) from=80n to=90n
meas tran highest max v(xc.vbp) from=30n to=90n
meas tran lowest min v(xc.vbp) from=30n to=90n
let change = after - before
let beyond = highest - after
if change < 0
  let beyond = after - lowest
end
let vbp_step_mv = 1e3*change
let vbp_overshoot_pct = 100*beyond/abs(change)
print vbp_step_mv vbp_overshoot_pct
.endc

.end
