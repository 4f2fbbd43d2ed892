charge pump preset, vctl settling to vmid through the transmission gate and the pump steered off vctl

.include ../analog/charge_pump.spice

.option method=trap
.param v0=0.3 tpre=1n au=0 per=1.6667n

vsup vdd 0 {vdd}
iib vdd ib 20u

* vmid from a bypassed rppd divider, as the bias block makes it
xm1 vdd vmid 0 rppd w=0.5u l=190u
xm2 vmid 0 0 rppd w=0.5u l=190u
xm3 vmid 0 cap_cmim w=36u l=36u

* detector outputs low, or up pulses of 200 ps every cycle while preset is high
vlo lo 0 0
vupin upin 0 pulse(0 {au*vdd} 2n 40p 40p 200p {per})
xbu up upin vdd 0 sg13g2_buf_1
xbd dn lo vdd 0 sg13g2_buf_1
xiu upb upin vdd 0 sg13g2_inv_1
xid dnb lo vdd 0 sg13g2_inv_1

vprein prein 0 pwl(0 0 {tpre} 0 {tpre+40p} {vdd})
xpre preset prein vdd 0 sg13g2_buf_1

xc vdd 0 up upb dn dnb ib preset vmid vctl charge_pump
.ic v(vctl)={v0} v(vmid)={vdd/2}

.control
set noaskquit
setplot const
let tpre = 1e-9
let tend = tpre + 30e-9
alterparam tpre = $&tpre

foreach v 0.3 0.9
  alterparam v0 = $v
  reset
  tran 10p $&tend 0 50p
  let verr = v(vctl) - v(vmid)
  meas tran error_end find verr at=$&tend
  let error_mv = 1e3*error_end
  echo start_v $v
  if $v = 0.3
    meas tran tin when verr=-5e-3 rise=1
  else
    meas tran tin when verr=5e-3 fall=1
  end
  let settle_ns = 1e9*(tin - tpre)
  print settle_ns error_mv
end

* up pulses with preset high, at the same start and with the pump idle
* Unsteered, 200 ps of about 120 uA every cycle is about 14 uA into the divider and moves vmid by
* about 0.1 V within the run, so a shift of a few mV shows that the current goes to the dummy.
alterparam v0 = 0.6
alterparam au = 0
reset
tran 10p $&tend 0 50p
meas tran vmid_idle find v(vmid) at=$&tend
set vmid_idle_v = "$&vmid_idle"
alterparam au = 1
reset
tran 10p $&tend 0 50p
meas tran vmid_pulsed find v(vmid) at=$&tend
let preset_pulse_shift_mv = 1e3*abs(vmid_pulsed - $vmid_idle_v)
print preset_pulse_shift_mv
.endc

.end
