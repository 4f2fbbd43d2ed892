charge pump preset, vctl settling to vmid through the transmission gate

.include ../analog/charge_pump.spice

.option method=trap
.param v0=0.3 tpre=1n

vsup vdd 0 {vdd}
iib vdd ib 20u

* vmid from a bypassed rppd divider, as the bias block makes it
xm1 vdd vmid 0 rppd w=0.5u l=190u
xm2 vmid 0 0 rppd w=0.5u l=190u
xm3 vmid 0 cap_cmim w=36u l=36u

* pump idle, detector outputs low
vlo lo 0 0
xbu up lo vdd 0 sg13g2_buf_1
xbd dn lo vdd 0 sg13g2_buf_1
xiu upb lo vdd 0 sg13g2_inv_1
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
.endc

.end
